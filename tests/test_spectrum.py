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
