import csv
import re

import numpy as np
import pytest
from numpy.polynomial import Polynomial

from measure import spectrum, waveform
from model import __main__ as command
from model import decks, parameters, runs, track_hold
from model.decks import ROOT

CM, AMPLITUDE, TONE_HZ, TONE_BIN = 0.45, 0.2, 19.375e6, 31
OMEGA = 2 * np.pi * TONE_HZ


def centred(*coefficients):
    """A polynomial in (v - 0.45) with the given coefficients, as a polynomial in v."""
    return Polynomial(coefficients)(Polynomial([-CM, 1]))


def ideal_side(ron=None, pedestal=None, buffer=None, feedthrough=0.0, farads=2e-12):
    return parameters.Side(ron or Polynomial([1e-3]), pedestal or Polynomial([0.0]), farads, feedthrough,
                           buffer or centred(0.0, 1.0), {})


def model(p_side, n_side=None, source_ohms=0.0, output_farads=2e-12, temp=27.0):
    return parameters.Parameters({"p": p_side, "n": n_side or p_side}, source_ohms, output_farads, temp)


def carrier_and_levels(record):
    levels = spectrum.harmonics(record, TONE_BIN, orders=(2, 3))
    return np.sqrt(2 * spectrum.power_bins(record)[TONE_BIN]), levels


def test_ideal_sides_give_the_tone_alone():
    record = track_hold.tone_record(model(ideal_side()), TONE_HZ, AMPLITUDE)
    amplitude, levels = carrier_and_levels(record)
    assert amplitude == pytest.approx(2 * AMPLITUDE, rel=1e-6)
    assert max(levels.values()) < -150


def test_constant_ron_gives_the_rc_gain():
    side = ideal_side(ron=Polynomial([37.0]))
    record = track_hold.tone_record(model(side, source_ohms=100.0), TONE_HZ, AMPLITUDE)
    tau = 137.0 * 2e-12
    assert carrier_and_levels(record)[0] == pytest.approx(2 * AMPLITUDE / np.hypot(1, OMEGA * tau), rel=1e-6)


def test_buffer_cubic_gives_its_third_harmonic():
    gain, cubic = 0.87, -0.05
    record = track_hold.tone_record(model(ideal_side(buffer=centred(1.2, gain, 0.0, cubic))), TONE_HZ, AMPLITUDE)
    expected = 20 * np.log10(abs(cubic) * AMPLITUDE ** 2 / 4 / (gain + 0.75 * cubic * AMPLITUDE ** 2))
    assert carrier_and_levels(record)[1][3] == pytest.approx(expected, abs=0.01)


def test_buffer_square_term_cancels_between_equal_sides():
    record = track_hold.tone_record(model(ideal_side(buffer=centred(1.2, 0.87, 0.3))), TONE_HZ, AMPLITUDE)
    assert carrier_and_levels(record)[1][2] < -150


def test_pedestal_cubic_gives_its_third_harmonic():
    cubic = 0.02
    record = track_hold.tone_record(model(ideal_side(pedestal=centred(-0.017, 0.0, 0.0, cubic))), TONE_HZ, AMPLITUDE)
    expected = 20 * np.log10(cubic * AMPLITUDE ** 2 / 4 / (1 + 0.75 * cubic * AMPLITUDE ** 2))
    assert carrier_and_levels(record)[1][3] == pytest.approx(expected, abs=0.01)


def test_ron_slope_on_one_side_gives_second_harmonic():
    slope, resistance, farads = 100.0, 37.0, 2e-12
    sloped = ideal_side(ron=centred(resistance, slope), farads=farads)
    flat = ideal_side(ron=Polynomial([resistance]), farads=farads)
    record = track_hold.tone_record(model(sloped, flat, source_ohms=100.0), TONE_HZ, AMPLITUDE)
    tau = (100.0 + resistance) * farads
    gain_once, gain_twice = (1 / np.hypot(1, order * OMEGA * tau) for order in (1, 2))
    expected = 20 * np.log10(slope * farads * OMEGA * AMPLITUDE * gain_once * gain_twice / 4)
    assert carrier_and_levels(record)[1][2] == pytest.approx(expected, abs=0.1)
    # the same slope on both sides cancels
    record = track_hold.tone_record(model(sloped, sloped, source_ohms=100.0), TONE_HZ, AMPLITUDE)
    assert carrier_and_levels(record)[1][2] < -120


def test_feedthrough_adds_the_input_step_over_the_hold_phase():
    ratio = 0.006
    record = track_hold.tone_record(model(ideal_side(feedthrough=ratio)), TONE_HZ, AMPLITUDE)
    instants = track_hold.FIRST_FALL + np.arange(64) / track_hold.SAMPLE_HZ
    angle = OMEGA * instants + np.deg2rad(30)
    later = angle + OMEGA * track_hold.HOLD_SECONDS
    expected = 2 * AMPLITUDE * (np.sin(angle) + ratio * (np.sin(later) - np.sin(angle)))
    assert np.allclose(record, expected, atol=1e-6)


def test_mechanism_switched_off_keeps_its_common_mode_value():
    side = ideal_side(buffer=centred(1.2, 0.87, 0.0, -0.05), pedestal=centred(-0.017, 0.0, 0.0, 0.02))
    alone = track_hold.tone_record(model(side), TONE_HZ, AMPLITUDE, mechanisms=track_hold.ALONE["pedestal"])
    # the buffer's cubic is off, so only the pedestal's third harmonic is left
    expected = 20 * np.log10(0.02 * AMPLITUDE ** 2 / 4 / (1 + 0.75 * 0.02 * AMPLITUDE ** 2))
    assert carrier_and_levels(alone)[1][3] == pytest.approx(expected, abs=0.01)


def test_noise_is_kt_over_c_of_both_nodes():
    found = track_hold.noise_uv(model(ideal_side(buffer=centred(1.2, 1.0)), output_farads=2e-12))
    assert found == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300.15 * (1 / 2e-12 + 1 / 2e-12)) * 1e6, rel=1e-9)


def test_fit_recovers_a_cubic():
    levels = np.linspace(0.2, 0.7, 11)
    truth = centred(-0.017, -0.006, 0.001, 0.02)
    curve, residual = parameters.fit(levels, truth(levels), 3, "pedestal", 1e-9)
    assert np.allclose(curve.coef, truth.coef, atol=1e-9)
    assert residual < 1e-12


def test_fit_with_too_few_points_fails():
    with pytest.raises(parameters.FitError, match="do not carry"):
        parameters.fit([0.4, 0.45, 0.5], [1.0, 1.1, 1.2], 2, "Ron", 1.0)


def test_fit_that_leaves_large_residuals_fails():
    levels = np.linspace(0.2, 0.7, 11)
    values = 36.0 + np.where(np.arange(11) % 2, 3.0, -3.0)
    with pytest.raises(parameters.FitError, match="leaves"):
        parameters.fit(levels, values, 2, "Ron", 2.0)


def test_fit_of_values_that_are_not_finite_fails():
    levels = np.linspace(0.2, 0.7, 11)
    with pytest.raises(parameters.FitError):
        parameters.fit(levels, np.r_[np.nan, np.ones(10)], 2, "Ron", 2.0)


def test_tone_deck_is_the_sfdr_bench_at_another_tone():
    body, stop = runs.tone_body("tone.raw", 9.375e6, 0.1)
    bench_stop = re.search(r"^tran \S+ (\S+)n$", (ROOT / "benches/sfdr.sp").read_text(), re.MULTILINE)
    assert stop == pytest.approx(float(bench_stop[1]) * 1e-9)
    assert "iinp 0 inp sin({0.45 / 100} {0.1 / 100} 9375000 0 0 30)" in body
    assert "iinn 0 inn sin({0.45 / 100} {-0.1 / 100} 9375000 0 0 30)" in body
    assert "write tone.raw" in body and "v(xdut.hold_p)" in body
    assert ".param vdd" not in body and ".include" not in body and "\n.end\n" not in body


def test_sampler_levels_span_the_widest_tone():
    body, stop = runs.sampler_body()
    currents = [float(word) for word in body.split("iinp 0 inp pwl(")[1].split(")")[0].split()[1::2]]
    assert min(currents) * 100 == pytest.approx(0.2) and max(currents) * 100 == pytest.approx(0.7)
    assert stop > runs.FIRST_FALL + runs.PERIOD * (runs.LEAD_CYCLES + 4 * runs.LEVELS.size - 1) + runs.PEDESTAL_AT


def test_corner_without_signoff_settings_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="SIGNOFF_HEADER"):
        decks.Corner({"SIGNOFF_DIR": str(tmp_path)})


def test_corner_whose_header_has_another_supply_fails(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.62"}
    with pytest.raises(decks.DeckError, match="is not SIGNOFF_VDD"):
        decks.Corner(environ)
    environ["SIGNOFF_VDD"] = "1.8"
    assert decks.Corner(environ).vdd == 1.8


def test_deck_that_ngspice_refuses_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nx1 a 0 nokit_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(decks.DeckError, match="broken.sp"):
        decks.run(deck)


def test_missing_buffer_run_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such waveform file"):
        runs.read_buffer(tmp_path)


def test_command_outside_signoff_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert command.main(["bench"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_sweep_point_that_fails_is_kept_with_its_reason():
    row = command._point(model(ideal_side()), "frequency", 19.4e6, AMPLITUDE)
    assert np.isnan(row["sfdr_db"]) and "not coherent" in row["failure"]
    row = command._point(model(ideal_side(buffer=centred(1.2, 0.87, 0.0, -0.05))), "frequency", TONE_HZ, AMPLITUDE)
    assert row["failure"] == "" and row["spur_bin"] == 29


def test_sweep_point_beyond_the_buffer_sweep_is_kept_as_a_failure():
    side = ideal_side(buffer=parameters.buffer_curve(np.linspace(0.15, 0.75, 241), 1.2 + 0.87 * (np.linspace(0.15, 0.75, 241) - CM)))
    assert command._point(model(side), "amplitude", TONE_HZ, 0.25)["failure"] == ""
    row = command._point(model(side), "amplitude", TONE_HZ, 0.5)
    assert np.isnan(row["sfdr_db"]) and "outside the buffer sweep" in row["failure"]
    assert row["vpp_differential"] == pytest.approx(2.0)


def test_sweep_writes_every_point_at_its_amplitude(tmp_path, monkeypatch, capsys):
    holds = np.linspace(0.15, 0.75, 241)
    fitted = model(ideal_side(ron=Polynomial([37.0]), buffer=parameters.buffer_curve(holds, 1.2 + 0.87 * (holds - CM) - 0.05 * (holds - CM) ** 3)),
                   source_ohms=100.0)
    corner = type("Corner", (), {"folder": tmp_path, "name": "slow_cold"})()
    monkeypatch.setattr(decks, "Corner", lambda: corner)
    monkeypatch.setattr(command, "_simulate", lambda corner, jobs, tones: (fitted, {}))
    assert command.main(["sweep", "--transistors-at", "tt"]) == 0
    with (tmp_path / "sweep.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    amplitudes = [float(row["vpp_differential"]) for row in rows if row["sweep"] == "amplitude"]
    assert amplitudes == pytest.approx(list(np.arange(0.2, 1.001, 0.1)))
    assert all(row["failure"] == "" for row in rows)
    # the cubic's third harmonic grows as the square of the amplitude
    levels = {float(row["vpp_differential"]): float(row["sfdr_db"]) for row in rows if row["sweep"] == "amplitude"}
    assert levels[0.4] - levels[0.8] == pytest.approx(20 * np.log10(4), abs=0.1)
    assert "failed_points = 0" in capsys.readouterr().out
