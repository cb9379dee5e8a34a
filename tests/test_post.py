import pathlib

import numpy as np
import pytest

from measure import post
from tests import rawwriter

PERIOD, EDGE, VDD = 25e-9, 0.1e-9, 1.8


def clocked(held, tracked, lead=4):
    """A record whose clk is high (track) in the first half of each period.

    The output shows tracked[k] through the track phase of period k and held[k] through the hold phase that
    follows, so a reading at the wrong edge picks the tracked value.
    """
    time, clock, output = [], [], []
    for period, (hold_value, track_value) in enumerate(zip(np.r_[[0.0] * lead, held], np.r_[[0.0] * lead, tracked])):
        start = period * PERIOD
        for moment, level, value in ((0, 0, None), (EDGE, VDD, None), (3 * EDGE, VDD, track_value), (PERIOD / 2, VDD, track_value),
                                     (PERIOD / 2 + EDGE, 0, track_value), (PERIOD / 2 + 3 * EDGE, 0, hold_value), (PERIOD - EDGE, 0, hold_value)):
            time.append(start + moment)
            clock.append(level)
            output.append(output[-1] if value is None and output else (value if value is not None else 0.0))
    end = time[-1] + EDGE
    for moment, level in ((end, 0), (end + EDGE, VDD), (end + 2 * EDGE, VDD)):
        time.append(moment)
        clock.append(level)
        output.append(output[-1])
    return np.array(time), np.array(clock), np.array(output)


def write_transient(path, time, **columns):
    return rawwriter.write(path, "Transient Analysis", {"time": time, "v(vdd)": np.full(time.size, VDD), **columns})


def tone(third):
    angle = 2 * np.pi * 31 * np.arange(64) / 64 + 0.2
    return 0.4 * np.sin(angle) + third * np.sin(3 * angle)


def run(capsys, *argv):
    code = post.main(list(map(str, argv)))
    out, err = capsys.readouterr()
    values = dict((line.split(" = ")[0], float(line.split(" = ")[1])) for line in out.splitlines() if " = " in line)
    return code, values, err


def test_sfdr_reads_the_end_of_hold(tmp_path, capsys):
    held = tone(0.4e-3)
    time, clock, output = clocked(held, tone(0.04))
    write_transient(tmp_path / "sfdr.raw", time, **{"v(clk)": clock, "v(outp)": 1.2 + output / 2, "v(outn)": 1.2 - output / 2})
    code, values, _ = run(capsys, "sfdr", "--dir", tmp_path)
    assert code == 0
    assert values["sfdr_db"] == pytest.approx(60.0, abs=1e-3)
    assert values["amplitude_mv"] == pytest.approx(400.0, rel=1e-4)


def test_pedestal_is_hold_less_track(tmp_path, capsys):
    tracked = np.full(8, 0.010)
    time, clock, output = clocked(tracked + 0.002, tracked)
    write_transient(tmp_path / "pedestal.raw", time, **{"v(clk)": clock, "v(outp)": 1.19 + output / 2, "v(outn)": 1.19 - output / 2,
                                                        "v(vref)": np.full(time.size, 1.2)})
    code, values, _ = run(capsys, "pedestal", "--dir", tmp_path, "--count", 4)
    assert code == 0
    assert values["diff_mv"] == pytest.approx(2.0, abs=1e-9)
    assert values["cm_offset_mv"] == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize("spikes", [(0.004, 0.007), (0.007, 0.004)])
def test_wakeup_takes_the_worst_late_sample_in_either_order(tmp_path, capsys, spikes):
    count = 170
    common = np.full(count, 1.19)
    common[:20] = 0.8
    common[[90, 120]] = 1.19 + np.array(spikes)
    time, clock, output = clocked(list(common), list(common - 0.05), lead=0)
    write_wakeup(tmp_path, time, clock, output, ready_at=1000e-9)
    code, values, _ = run(capsys, "wakeup", "--dir", tmp_path)
    assert code == 0
    assert values["cm_error_mv"] == pytest.approx(7.0, abs=1e-6)
    assert values["cm_offset_mv"] == pytest.approx(-10.0, abs=1e-6)
    assert values["run_ns"] == pytest.approx(45.0, abs=2)
    assert values["ready_ns"] == pytest.approx(995.0, abs=2)
    assert values["ready_error_mv"] == pytest.approx(7.0, abs=1e-6)


def write_wakeup(path, time, clock, output, ready_at):
    enable = np.where(time > 5e-9, VDD, 0.0)
    run_level = np.where(time > 50e-9, VDD, 0.0)
    ready = np.where(time > ready_at, VDD, 0.0)
    write_transient(path / "wakeup.raw", time, **{"v(clk)": clock, "v(outp)": output, "v(outn)": output,
                                                  "v(en)": enable, "v(vref)": np.full(time.size, 1.2),
                                                  "v(xdut.run)": run_level, "v(ready)": ready})


def test_wakeup_counts_the_error_from_ready_onward(tmp_path, capsys):
    common = np.full(170, 1.19)
    common[:20] = 0.8
    time, clock, output = clocked(list(common), list(common - 0.05), lead=0)
    write_wakeup(tmp_path, time, clock, output, ready_at=300e-9)
    code, values, _ = run(capsys, "wakeup", "--dir", tmp_path)
    assert code == 0
    assert values["ready_error_mv"] == pytest.approx(390.0, abs=1e-6)


def test_missing_waveform_fails_with_no_figure(tmp_path, capsys):
    code, values, err = run(capsys, "sfdr", "--dir", tmp_path)
    assert code == 1
    assert values == {}
    assert "no such waveform file" in err


def test_garbled_waveform_fails_with_no_figure(tmp_path, capsys):
    (tmp_path / "function.raw").write_bytes(b"Title: x\nPlotname: Transient Analysis\n\x00\x01garbage")
    code, values, err = run(capsys, "function", "--dir", tmp_path)
    assert code == 1
    assert values == {}
    assert err


def test_short_record_fails(tmp_path, capsys):
    time, clock, output = clocked(list(tone(0.0)[:10]), list(tone(0.0)[:10]))
    write_transient(tmp_path / "sfdr.raw", time, **{"v(clk)": clock, "v(outp)": output, "v(outn)": -output})
    code, values, err = run(capsys, "sfdr", "--dir", tmp_path)
    assert code == 1
    assert values == {}
    assert "64 are needed" in err


def ron_record(path, resistance_p, resistance_n):
    """Two levels, plus and minus 100 uA, the end of track at each falling clk edge."""
    time, clock, columns = [], [], {name: [] for name in ("v(inp)", "v(inn)", "v(xdut.hold_p)", "v(xdut.hold_n)", "i(@ipositivep[current])",
                                                           "i(@inegativep[current])", "i(@ipositiven[current])", "i(@inegativen[current])")}
    levels = [0.25] * 4 + [0.45] * 4
    for cycle, level in enumerate(levels):
        current = 1e-4 if cycle % 2 == 0 else -1e-4
        pin = level + 100 * current
        values = {"v(inp)": pin, "v(inn)": pin, "v(xdut.hold_p)": pin + current * resistance_p[level],
                  "v(xdut.hold_n)": pin + current * resistance_n[level], "i(@ipositivep[current])": max(current, 0),
                  "i(@inegativep[current])": min(current, 0), "i(@ipositiven[current])": max(current, 0), "i(@inegativen[current])": min(current, 0)}
        start = cycle * PERIOD
        for moment, level_clock in ((0.2e-9, VDD), (PERIOD / 2, VDD), (PERIOD / 2 + EDGE, 0), (PERIOD - EDGE, 0)):
            time.append(start + moment)
            clock.append(level_clock)
            for name, value in values.items():
                columns[name].append(value)
    return write_transient(path, np.array(time), **{"v(clk)": np.array(clock)}, **{name: np.array(value) for name, value in columns.items()})


@pytest.mark.parametrize("worse", ["p", "n"])
def test_ron_takes_the_worse_side_in_either_order(tmp_path, capsys, worse):
    wide, narrow = {0.25: 50.0, 0.45: 55.0}, {0.25: 50.0, 0.45: 51.0}
    ron_record(tmp_path / "ron.raw", *((wide, narrow) if worse == "p" else (narrow, wide)))
    code, values, _ = run(capsys, "ron", "--dir", tmp_path)
    assert code == 0
    assert values["variation_pct"] == pytest.approx(10.0, abs=1e-6)
    assert values["ron_max_ohm"] == pytest.approx(55.0, abs=1e-6)
    assert values["levels"] == 2


def write_probe_runs(path, runs):
    """The cmloop record: one AC plot a run, named as the deck writes them."""
    blobs = []
    for index, (frequency, columns) in enumerate(runs):
        part = path.with_suffix(f".{index}")
        rawwriter.write(part, "AC Analysis", {"frequency": frequency + 0j, **columns})
        blobs.append(part.read_bytes())
    path.write_bytes(b"".join(blobs))


def test_cmloop_combines_both_runs(tmp_path, capsys):
    from tests.test_loop import expected_margin, probed_runs, sweep
    frequency = sweep()
    voltage, current = probed_runs(frequency)
    write_probe_runs(tmp_path / "cmloop.raw", [
        (frequency, {"v(rep)": voltage[:, 0], "v(sense)": voltage[:, 1], "i(vprobe)": -voltage[:, 2]}),
        (frequency, {"v(rep)": current[:, 0], "v(sense)": current[:, 1], "i(vprobe)": -current[:, 2]})])
    code, values, _ = run(capsys, "cmloop", "--dir", tmp_path)
    assert code == 0
    assert values["phase_margin_deg"] == pytest.approx(expected_margin()[0], abs=0.2)
    assert values["loop_gain_db"] == pytest.approx(60.0, abs=0.01)


def test_cmloop_with_one_run_fails(tmp_path, capsys):
    from tests.test_loop import probed_runs, sweep
    frequency = sweep()
    voltage, _ = probed_runs(frequency)
    write_probe_runs(tmp_path / "cmloop.raw", [(frequency, {"v(rep)": voltage[:, 0], "v(sense)": voltage[:, 1], "i(vprobe)": -voltage[:, 2]})])
    code, values, err = run(capsys, "cmloop", "--dir", tmp_path)
    assert code == 1
    assert values == {}
    assert "needs two" in err


def controller_record(ready_count, run_late=0.0):
    """clk, en, run and ready of a controller that follows the rules, with run optionally a period late."""
    time = np.arange(0, 700e-9, 0.05e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    falls = np.arange(1, 40) * PERIOD - PERIOD / 2
    en_edges = [(15e-9, 330e-9), (340e-9, 355e-9), (390e-9, 690e-9)]
    enable = np.zeros(time.size)
    run_level = np.zeros(time.size)
    ready = np.zeros(time.size)
    for rise, fall in en_edges:
        enable[(time > rise) & (time <= fall)] = VDD
        later = falls[falls > rise]
        if later[1] < fall:
            run_rise = later[1] + 0.3e-9 + run_late
            run_level[(time > run_rise) & (time <= fall + 0.3e-9)] = VDD
            ready_rise = falls[falls > later[1]][ready_count - 1] + 0.3e-9
            if ready_rise < fall:
                ready[(time > ready_rise) & (time <= fall + 0.3e-9)] = VDD
    output = np.full(time.size, 1.19)
    return time, {"v(clk)": clock, "v(en)": enable, "v(xdut.run)": run_level, "v(ready)": ready,
                  "v(outp)": output, "v(outn)": output, "v(vref)": np.full(time.size, 1.2)}


MACRO_NETLIST = pathlib.Path(__file__).parent / "cases" / "macro_netlist.sp"


def macro_columns(time, columns, kicks=()):
    """The nodes of tests/cases/macro_netlist.sp: the controller's gate drives run from clk, the clock
    driver's gate drives the switch's gate from run, and the switch's well sits 0.1 V below its input.
    kicks: (node, volts, moment) spikes of 0.2 ns added on top."""
    found = {**columns, "v(xdut.phase)": VDD - columns["v(xdut.run)"], "v(inp)": np.full(time.size, 0.45),
             "v(xdut.hold)": np.full(time.size, 0.45), "v(xdut.well)": np.full(time.size, 0.35)}
    for node, volts, moment in kicks:
        found[node] = found[node] + np.where(np.abs(time - moment) < 0.1e-9, volts, 0.0)
    return found


def test_stress_finds_no_miss_in_a_correct_sequence(tmp_path, capsys):
    time, columns = controller_record(ready_count=5)
    write_transient(tmp_path / "stress.raw", time, **macro_columns(time, columns))
    code, values, _ = run(capsys, "stress", "--dir", tmp_path, "--ready-count", 5, "--netlist", MACRO_NETLIST)
    assert code == 0
    assert values["misses"] == 0
    assert values["run_rises"] == 2
    assert values["run_ns"] == pytest.approx(0.3, abs=0.06)
    assert values["drop_ns"] == pytest.approx(0.3, abs=0.06)
    assert values["margin_mv"] == pytest.approx(100.0, abs=1e-6)
    assert values["forward_mv"] == pytest.approx(-100.0, abs=1e-6)
    assert values["devices"] == 5


@pytest.mark.parametrize("worse", ["xctrl", "xclkgen"])
def test_stress_scans_the_controller_and_the_analog_blocks_in_either_order(tmp_path, capsys, worse):
    # clk past vdd stresses the controller's gate alone, phase past vdd the clock driver's gate
    time, columns = controller_record(ready_count=5)
    clock_kick, phase_kick = (0.08, 0.05) if worse == "xctrl" else (0.05, 0.08)
    write_transient(tmp_path / "stress.raw", time, **macro_columns(time, columns, [("v(clk)", clock_kick, 105e-9),
                                                                                    ("v(xdut.phase)", phase_kick, 335e-9)]))
    assert post.main(["stress", "--dir", str(tmp_path), "--ready-count", "5", "--netlist", str(MACRO_NETLIST)]) == 0
    out = capsys.readouterr().out
    assert "margin_mv = 20\n" in out
    assert f"stress worst device: xdut.{worse}.xn " in out


def test_stress_counts_a_late_run_and_a_wrong_count(tmp_path, capsys):
    time, columns = controller_record(ready_count=5, run_late=PERIOD)
    write_transient(tmp_path / "stress.raw", time, **macro_columns(time, columns))
    code, values, _ = run(capsys, "stress", "--dir", tmp_path, "--ready-count", 4, "--netlist", MACRO_NETLIST)
    assert code == 0
    assert values["misses"] >= 2


def test_stress_without_a_ready_to_check_fails(tmp_path, capsys):
    time, columns = controller_record(ready_count=5)
    write_transient(tmp_path / "stress.raw", time, **macro_columns(time, columns))
    code, values, err = run(capsys, "stress", "--dir", tmp_path, "--ready-count", 40, "--netlist", MACRO_NETLIST)
    assert code == 1
    assert values == {}
    assert "ready" in err


@pytest.mark.parametrize("start, code", [(0.0, 0), (VDD, 1), (None, 1)])
def test_stress_fails_unless_a_node_set_low_starts_low(tmp_path, capsys, start, code):
    # the latch node that the deck's .ic sets low: at 0 V, at vdd, or missing from the record
    time, columns = controller_record(ready_count=5)
    found = macro_columns(time, columns)
    if start is not None:
        found["v(xdut.xctrl.latch)"] = np.where(time < 1e-9, start, VDD - start)
    write_transient(tmp_path / "stress.raw", time, **found)
    result, values, err = run(capsys, "stress", "--dir", tmp_path, "--ready-count", 5, "--netlist", MACRO_NETLIST,
                              "--starts-low", "xdut.xctrl.latch")
    assert result == code
    if code:
        assert values == {}
        assert "xdut.xctrl.latch" in err
    else:
        assert values["misses"] == 0


def function_record(path, planted, sampling_delay=2e-9, gain=0.9):
    """A 1.875 MHz tone through a held output that lags the clk edge, with the pins rippled at each edge.

    The pins get a 0.3 mV bump of either sign in the 0.6 ns after each falling clk edge and a 1 mV kick
    3 ns after it, as the clock feedthrough and the switch's opening put on them.
    """
    step = 20e-12
    periods = 70
    time = np.arange(0, periods * PERIOD + 3 * EDGE, step)
    rises = np.arange(periods + 1) * PERIOD
    falls = rises[:-1] + PERIOD / 2
    edges = np.sort(np.r_[rises, falls])
    clock = np.interp(time, np.r_[[edges - EDGE / 2], [edges + EDGE / 2]].T.ravel(),
                      np.r_[[[0.0, VDD], [VDD, 0.0]] * periods, [[0.0, VDD]]].ravel())
    frequency = 1.875e6
    source = 0.4 * np.sin(2 * np.pi * frequency * time + 0.2)
    signs = np.random.default_rng(3).choice([-1.0, 1.0], falls.size)
    ripple = np.zeros(time.size)
    for fall, sign in zip(falls, signs):
        ripple += sign * 0.3e-3 * np.interp(time - fall, [0, 0.2e-9, 0.6e-9], [0, 1, 0], left=0, right=0)
        ripple -= 1e-3 * np.interp(time - fall, [2.8e-9, 3e-9, 3.4e-9], [0, 1, 0], left=0, right=0)
    pins = source + ripple

    # held value through each hold phase, planted errors on the last 64
    samples = 0.4 * np.sin(2 * np.pi * frequency * (falls + sampling_delay) + 0.2) * gain + 0.005
    samples[-64:] += planted
    index = np.clip(np.searchsorted(falls, time, side="right") - 1, 0, None)
    output = np.where(time >= falls[0], samples[index], 0.0)
    return write_transient(path, time, **{"v(clk)": clock, "v(inp)": 0.45 + pins / 2, "v(inn)": 0.45 - pins / 2,
                                          "v(outp)": 1.2 + output / 2, "v(outn)": 1.2 - output / 2}), falls[-64:]


def test_function_reads_the_planted_error_through_the_pin_ripple(tmp_path, capsys):
    planted = np.zeros(64)
    planted[[9, 40]] = [0.5e-3, -1e-3]
    _, falls = function_record(tmp_path / "function.raw", planted)
    moments = 2 * np.pi * 1.875e6 * falls + 0.2
    columns = np.column_stack([np.sin(moments), np.cos(moments), np.ones(64)])
    residual = planted - columns @ np.linalg.lstsq(columns, planted, rcond=None)[0]
    code, values, _ = run(capsys, "function", "--dir", tmp_path)
    assert code == 0
    assert values["error_mv"] == pytest.approx(np.max(np.abs(residual)) * 1e3, abs=0.02)
    assert values["gain"] == pytest.approx(0.9, rel=1e-3)
    assert values["delay_ps"] == pytest.approx(2000, abs=20)
