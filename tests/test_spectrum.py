import numpy as np
import pytest

from measure import spectrum

COUNT, TONE = 64, 31


def tone(amplitude=0.4, third=0.0, offset=0.0, phase=0.3):
    k = np.arange(COUNT)
    angle = 2 * np.pi * TONE * k / COUNT + phase
    return offset + amplitude * np.sin(angle) + third * np.sin(3 * angle)


def test_pure_tone_has_no_spur():
    found = spectrum.sfdr(tone(), TONE)
    assert found.sfdr_db > 200
    assert found.signal == pytest.approx(0.4 ** 2 / 2, rel=1e-12)


def test_third_harmonic_at_minus_60_dbc():
    found = spectrum.sfdr(tone(0.4, 0.4e-3), TONE)
    assert found.sfdr_db == pytest.approx(60.0, abs=1e-6)
    assert found.spur_bin == 3 * TONE % COUNT if 3 * TONE % COUNT <= COUNT // 2 else COUNT - 3 * TONE % COUNT


def test_third_harmonic_at_minus_54_dbc_is_not_60():
    assert spectrum.sfdr(tone(0.4, 0.8e-3), TONE).sfdr_db == pytest.approx(60.0 - 20 * np.log10(2), abs=1e-6)


def test_dc_offset_is_not_a_spur():
    assert spectrum.sfdr(tone(0.4, 0.4e-3, offset=1.2), TONE).sfdr_db == pytest.approx(60.0, abs=1e-6)


def test_sign_of_the_record_does_not_matter():
    assert spectrum.sfdr(-tone(0.4, 0.4e-3), TONE).sfdr_db == pytest.approx(60.0, abs=1e-6)


def test_spur_above_the_named_carrier_reads_negative():
    assert spectrum.sfdr(tone(0.4e-3, 0.4), TONE).sfdr_db == pytest.approx(-60.0, abs=1e-6)


def test_largest_bin_is_taken_as_carrier_when_none_is_named():
    assert spectrum.sfdr(tone(0.4, 0.4e-3)).signal_bin == TONE


def test_coherent_bin_of_the_nyquist_tone():
    assert spectrum.coherent_bin(19.375e6, 40e6, 64) == 31
    assert spectrum.coherent_bin(1.875e6, 40e6, 64) == 3


def test_incoherent_tone_fails():
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.coherent_bin(19.4e6, 40e6, 64)


@pytest.mark.parametrize("record", [[], [1.0, 2.0], [np.nan] * 64])
def test_unusable_record_fails(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr(record, 3)


def harmonic_record(amplitude=0.4, second_dbc=-70.0, third_dbc=-65.0, count=COUNT, tone_bin=TONE, phase=0.3):
    k = np.arange(count)
    angle = 2 * np.pi * tone_bin * k / count + phase
    second, third = (amplitude * 10 ** (level / 20) for level in (second_dbc, third_dbc))
    return 1.2 + amplitude * np.sin(angle) + second * np.cos(2 * angle + 0.7) + third * np.sin(3 * angle - 1.1)


def test_second_and_third_harmonics_read_at_their_levels():
    levels = spectrum.harmonics(harmonic_record(), TONE, orders=(2, 3))
    assert levels[2] == pytest.approx(-70.0, abs=0.1)
    assert levels[3] == pytest.approx(-65.0, abs=0.1)


def test_harmonics_fold_into_the_first_band():
    assert spectrum.harmonic_bin(TONE, 2, COUNT) == 2
    assert spectrum.harmonic_bin(TONE, 3, COUNT) == 29
    assert spectrum.harmonic_bin(3, 3, COUNT) == 9


def test_harmonic_folding_onto_dc_fails():
    with pytest.raises(spectrum.SpectrumError, match="folds onto bin 0"):
        spectrum.harmonics(harmonic_record(tone_bin=16), 16, orders=(4,))


def test_sfdr_is_set_by_the_larger_harmonic_in_either_order():
    found = spectrum.sfdr(harmonic_record(second_dbc=-70, third_dbc=-65), TONE)
    assert (found.spur_bin, found.sfdr_db) == (29, pytest.approx(65.0, abs=0.1))
    found = spectrum.sfdr(harmonic_record(second_dbc=-65, third_dbc=-70), TONE)
    assert (found.spur_bin, found.sfdr_db) == (2, pytest.approx(65.0, abs=0.1))


def test_doubled_amplitude_keeps_sfdr_and_quadruples_the_carrier():
    once, twice = (spectrum.sfdr(scale * harmonic_record(), TONE) for scale in (1, 2))
    assert twice.sfdr_db == pytest.approx(once.sfdr_db, abs=1e-9)
    assert twice.signal == pytest.approx(4 * once.signal, rel=1e-12)
    assert once.signal == pytest.approx(0.4 ** 2 / 2, rel=1e-6)


def test_doubled_spur_costs_six_db():
    base = spectrum.sfdr(harmonic_record(third_dbc=-65), TONE).sfdr_db
    doubled = spectrum.sfdr(harmonic_record(third_dbc=-65 + 20 * np.log10(2)), TONE).sfdr_db
    assert base - doubled == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("tone_bin, spur_bin", [(31, 5), (3, 29)])
def test_spur_in_the_other_half_of_the_band_is_found(tone_bin, spur_bin):
    k = np.arange(COUNT)
    record = 0.4 * np.sin(2 * np.pi * tone_bin * k / COUNT) + 0.4e-3 * np.sin(2 * np.pi * spur_bin * k / COUNT + 0.5)
    found = spectrum.sfdr(record, tone_bin)
    assert found.spur_bin == spur_bin
    assert found.sfdr_db == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("cycles", [31.3, 31.01, 30.5])
def test_non_coherent_record_fails(cycles):
    k = np.arange(COUNT)
    record = 0.4 * np.sin(2 * np.pi * cycles * k / COUNT + 0.3)
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.sfdr(record, TONE)
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.harmonics(record, TONE)


def test_coherent_record_with_strong_harmonics_passes_the_coherence_check():
    assert abs(spectrum.tone_offset(harmonic_record(second_dbc=-30, third_dbc=-30), TONE)) < 1e-4
    assert spectrum.check_coherent(harmonic_record(second_dbc=-30, third_dbc=-30)) == TONE


def test_long_coherent_record():
    k = np.arange(4096)
    record = np.sin(2 * np.pi * 1001 * k / 4096) + 1e-4 * np.sin(2 * np.pi * 3003 * k / 4096)
    found = spectrum.sfdr(record)
    assert (found.signal_bin, found.spur_bin) == (1001, 4096 - 3003)
    assert found.sfdr_db == pytest.approx(80.0, abs=1e-6)


@pytest.mark.parametrize("record", [None, "garbled", [[0.1] * 8] * 2, [0.1, "x"] * 8, [np.inf] + [0.0] * 63, [1.0] * 7])
def test_missing_or_garbled_record_fails(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr(record, 3)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.harmonics(record, 3)
