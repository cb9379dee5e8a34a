import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flow"))
import cell_stress  # noqa: E402
from measure import stress, waveform  # noqa: E402
from tests import rawwriter  # noqa: E402

VCD = """\
$timescale 1ps $end
$scope module reith_ctrl_tb $end
$var reg 1 % clk $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 1 " en $end
$var wire 1 # y $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
x!
x"
x#
0%
$end
#1000
0!
0"
1#
#20000
1"
#21000
1!
#22000
0#
#40000
0"
#60000
0!
1"
#61000
1!
#62000
"""


def record(tmp_path, text=VCD):
    path = tmp_path / "record.vcd"
    path.write_text(text)
    return cell_stress.read_vcd(path)


def test_record_keeps_the_dut_scope_and_drops_repeats(tmp_path):
    changes = record(tmp_path)
    assert set(changes) == {"clk", "en", "y"}
    assert changes["clk"] == [(0, "x"), (1000, "0"), (21000, "1"), (60000, "0"), (61000, "1")]
    assert cell_stress.value_at(changes["en"], 39999) == "1"
    assert cell_stress.value_at(changes["en"], 40000) == "0"


@pytest.mark.parametrize("text", ["", "$enddefinitions $end\n#0\n", VCD.replace("module dut", "module other")])
def test_record_without_the_controller_fails(tmp_path, text):
    with pytest.raises(cell_stress.CellStressError):
        record(tmp_path, text)


def test_missing_record_fails(tmp_path):
    with pytest.raises(cell_stress.CellStressError):
        cell_stress.read_vcd(tmp_path / "none.vcd")


def nand_steps(tmp_path):
    return cell_stress.steps(record(tmp_path), {"A": "clk", "B": "en"}, {"Y": "y"})


def test_steps_group_changes_a_unit_apart_and_keep_their_order(tmp_path):
    played = nand_steps(tmp_path)
    assert played["inputs"] == {"A": "0", "B": "0"} and played["outputs"] == {"Y": "1"}
    first, second, third = played["steps"]
    # en at 20 ns and clk 1 ns later are one step
    assert first["time_ps"] == 20000
    assert first["changes"] == [(0, "B", "1"), (1000, "A", "1")]
    assert first["outputs"] == {"Y": "1"} and first["after"] == {"Y": "0"}
    # en falls alone with clk high
    assert second["changes"] == [(0, "B", "0")] and second["inputs"] == {"A": "1", "B": "1"}
    # clk falls and en rises together, then clk rises a unit later
    assert third["changes"] == [(0, "A", "0"), (0, "B", "1"), (1000, "A", "1")]


def test_steps_of_a_net_that_is_never_known_fail(tmp_path):
    with pytest.raises(cell_stress.CellStressError):
        cell_stress.steps(record(tmp_path, VCD.replace("1#\n", "").replace("0#\n", "")), {"A": "clk", "B": "en"}, {"Y": "y"})
    with pytest.raises(cell_stress.CellStressError):
        cell_stress.steps(record(tmp_path), {"A": "clk", "B": "nothing"}, {"Y": "y"})


def step(before, change, outputs, after):
    return {"time_ps": 0, "inputs": {"A": before}, "outputs": {"Y": outputs}, "changes": [(0, "A", change)], "after": {"Y": after}}


def test_compress_cuts_a_loop_that_brings_nothing_new():
    rise, fall = step("0", "1", "1", "0"), step("1", "0", "0", "1")
    trace = [rise, fall, dict(rise), dict(fall), dict(rise)]
    kept = cell_stress.compress(trace)
    assert [cell_stress.key(item) for item in kept] == [cell_stress.key(rise), cell_stress.key(fall)]


def test_compress_keeps_a_step_first_met_late_with_what_leads_to_it():
    rise, fall = step("0", "1", "1", "0"), step("1", "0", "0", "1")
    late = {**step("1", "0", "0", "1"), "changes": [(0, "A", "0"), (300, "A", "0")]}
    trace = [rise, fall, dict(rise), late]
    kept = cell_stress.compress(trace)
    assert kept[-1] is late
    # the state before the late step is reached by the step kept before it
    assert cell_stress.end_state(kept[-2]) == cell_stress.start_state(late)


def test_pwl_centres_each_edge_and_skips_repeats():
    points = cell_stress.pwl(0, [(10.0, 1), (12.0, 1), (20.0, 0)], 0.2)
    assert [level for _, level in points] == [0, 0, 1, 1, 0]
    assert [moment for moment, _ in points] == pytest.approx([0.0, 9.9, 10.1, 19.9, 20.1])


def test_pwl_keeps_time_increasing_for_changes_closer_than_an_edge():
    points = cell_stress.pwl(0, [(10.0, 1), (10.05, 0)], 0.2)
    times = [moment for moment, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert points[-1][1] == 0


def plot_of(times, nodes):
    data = {"time": np.asarray(times, dtype=float)}
    data.update({f"v({name})": np.asarray(values, dtype=float) for name, values in nodes.items()})
    return waveform.Plot("Transient Analysis", False, list(data), data)


PLAN = {
    "starts_ns": [5.0, 12.0],
    "stop_ns": 20.0,
    "duts": [
        {"dut": "xdut0", "cell": "sky130_fd_sc_hd__nand2_1", "instance": "a", "outputs": {"Y": "y"},
         "steps": [{"time_ps": 1000, "label": "en falls, clk low", "after": {"Y": "1"}},
                   {"time_ps": 2000, "label": "clk rises, en high", "after": {"Y": "0"}}]},
        {"dut": "xdut1", "cell": "sky130_fd_sc_hd__nand2_1", "instance": "b", "outputs": {"Y": "y"},
         "steps": [{"time_ps": 3000, "label": "clk falls, en high", "after": {"Y": "1"}},
                   {"time_ps": 4000, "label": "clk rises, en high", "after": {"Y": "0"}}]},
    ],
}


def devices():
    return [
        stress.Device("xdut0.x1", "sky130_fd_pr__nfet_01v8", ("xdut0_y", "xdut0_a", "xdut0.n", "0")),
        stress.Device("xdut1.x1", "sky130_fd_pr__nfet_01v8", ("xdut1_y", "xdut1_a", "xdut1.n", "0")),
        stress.Device("xdrive.x1", "sky130_fd_pr__nfet_01v8", ("xdut1_y", "xdut1_a", "big", "0")),
    ]


def waves(first_peak, second_peak, last_y=0.0):
    times = [0e-9, 6e-9, 11e-9, 13e-9, 19e-9, 20e-9]
    return plot_of(times, {
        "xdut0_y": [1.8, 1.8, 1.8, 1.8, 0.0, 0.0],
        "xdut0_a": [0.0] * 6,
        "xdut0.n": [0.0, -first_peak, 0.0, 0.0, 0.0, 0.0],
        "xdut1_y": [1.8, 1.8, 1.8, 1.8, last_y, last_y],
        "xdut1_a": [0.0] * 6,
        "xdut1.n": [0.0, 0.0, 0.0, -second_peak, 0.0, 0.0],
        "big": [-5.0] * 6,
    })


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_judge_takes_the_worst_instance_of_a_cell_in_either_order(first, second):
    cells, mismatches = cell_stress.judge(waves(first, second), devices(), PLAN, 1.8)
    found = cells["sky130_fd_sc_hd__nand2_1"]
    assert found["volts"] == pytest.approx(1.8 + max(first, second))
    assert found["margin_mv"] == pytest.approx((0.1 - max(first, second)) * 1000)
    assert found["pair"] == "vds"
    worse = "a" if first > second else "b"
    assert found["instance"] == worse
    # the driver's own device is not the cell's
    assert found["device"].startswith("xdut")
    assert found["step"].startswith("step 0" if worse == "a" else "step 1")
    assert mismatches == []


def test_judge_counts_an_output_that_ends_a_step_off_the_gate_view():
    cells, mismatches = cell_stress.judge(waves(0.3, 0.1, last_y=1.8), devices(), PLAN, 1.8)
    assert len(mismatches) == 1 and "xdut1" in mismatches[0] and "step 1" in mismatches[0]


def test_judge_fails_without_a_node_or_a_cell():
    plot = waves(0.3, 0.1)
    del plot.data["v(xdut1.n)"]
    with pytest.raises(stress.NetlistError):
        cell_stress.judge(plot, devices(), PLAN, 1.8)
    with pytest.raises(cell_stress.CellStressError):
        cell_stress.judge(waves(0.3, 0.1), devices()[:1], PLAN, 1.8)


def test_table_fails_without_a_corner(tmp_path, capsys):
    (tmp_path / "run.txt").write_text("abc1234 2026-01-01 ip/reith_ctrl.spice\n")
    result = {"vdd": 1.8, "cells": {}, "mismatches": []}
    for corner in cell_stress.CORNERS[:2]:
        folder = tmp_path / corner / "spec" / "cell_stress" / corner
        folder.mkdir(parents=True)
        (folder / "cell_stress.json").write_text(json.dumps(result))
    assert cell_stress.main(["table", str(tmp_path)]) == 1
    assert "fast_hot" in capsys.readouterr().err


def test_post_of_a_missing_run_fails(tmp_path, capsys):
    (tmp_path / "steps.json").write_text(json.dumps(PLAN))
    assert cell_stress.main(["post", "--dir", str(tmp_path), "--steps", str(tmp_path / "steps.json")]) == 1
    assert "cell_stress:" in capsys.readouterr().err


def test_steps_start_once_every_net_stays_known(tmp_path):
    # the clock is unknown again for a while after power-up, as the gated clock is
    text = VCD.replace("#20000\n1\"\n", "#15000\nx!\n#20000\n1\"\n").replace("#21000\n1!\n", "#20500\n0!\n#21000\n1!\n")
    played = cell_stress.steps(record(tmp_path, text), {"A": "clk", "B": "en"}, {"Y": "y"})
    assert played["inputs"] == {"A": "0", "B": "1"}
    assert [step["time_ps"] for step in played["steps"]] == [21000, 40000, 60000]


NETLIST = """\
* cell stress test deck
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
xdut0 xdut0_a xdut0_b 0 0 vdd vdd xdut0_y sky130_fd_sc_hd__nand2_1
xdrive_xdut0_a m m 0 0 vdd vdd xdut0_a sky130_fd_sc_hd__nand2_1
"""


def post_run(tmp_path, trapped, y_end=1.8):
    time = np.linspace(0, 20e-9, 201)
    inner = np.where((time > 6e-9) & (time < 8e-9), -trapped, 0.0)
    y = np.where(time < 15e-9, 1.8, y_end)
    (tmp_path / "run.sp").write_text(NETLIST)
    steps = {**PLAN, "duts": [{**PLAN["duts"][0], "steps": [{**PLAN["duts"][0]["steps"][0], "after": {"Y": "1"}},
                                                             {**PLAN["duts"][0]["steps"][1], "after": {"Y": "1"}}]}]}
    (tmp_path / "steps.json").write_text(json.dumps(steps))
    rawwriter.write(tmp_path / "cell_stress.raw", "Transient Analysis", {
        "time": time, "v(vdd)": np.full(time.size, 1.8), "v(xdut0_y)": y, "v(xdut0_a)": np.zeros(time.size),
        "v(xdut0_b)": np.zeros(time.size), "v(xdut0.n)": inner, "v(m)": np.zeros(time.size)})
    return cell_stress.main(["post", "--dir", str(tmp_path), "--steps", str(tmp_path / "steps.json")])


def test_post_prints_each_cell_and_the_worst(tmp_path, capsys):
    assert post_run(tmp_path, 0.25) == 0
    out = capsys.readouterr().out
    assert "nand2_1_volts = 2.0500" in out
    assert "nand2_1_margin_mv = -150.0" in out
    assert "margin_mv = -150.0" in out and "mismatches = 0" in out
    assert "xdut0.x0 vds" in out and "step 0, en falls, clk low" in out
    saved = json.loads((tmp_path / "cell_stress.json").read_text())
    assert saved["vdd"] == pytest.approx(1.8) and saved["cells"]["sky130_fd_sc_hd__nand2_1"]["pair"] == "vds"


def test_post_counts_an_output_off_the_gate_view(tmp_path, capsys):
    assert post_run(tmp_path, 0.05, y_end=0.0) == 0
    assert "mismatches = 1" in capsys.readouterr().out


def test_post_of_a_garbled_record_fails(tmp_path, capsys):
    post_run(tmp_path, 0.25)
    capsys.readouterr()
    path = tmp_path / "cell_stress.raw"
    path.write_bytes(path.read_bytes()[:400])
    assert cell_stress.main(["post", "--dir", str(tmp_path), "--steps", str(tmp_path / "steps.json")]) == 1
    assert "cell_stress:" in capsys.readouterr().err


def corner_folder(root, corner, volts, margin):
    folder = root / corner / "spec" / "cell_stress" / corner
    folder.mkdir(parents=True)
    cell = {"volts": volts, "margin_mv": margin, "device": "xdut0.x1", "pair": "vds", "time_ns": 5.0,
            "instance": "_1_", "step": f"step 3 at {corner}"}
    (folder / "cell_stress.json").write_text(json.dumps({"vdd": 1.8, "cells": {"sky130_fd_sc_hd__nand2_1": cell}, "mismatches": []}))


def test_table_names_the_worst_corner_and_its_sequence(tmp_path, capsys):
    (tmp_path / "run.txt").write_text("abc1234 2026-01-01 ip/reith_ctrl.spice\n")
    corner_folder(tmp_path, "tt", 2.0, -100.0)
    corner_folder(tmp_path, "slow_cold", 1.9, -180.0)
    corner_folder(tmp_path, "fast_hot", 2.1, -20.0)
    assert cell_stress.main(["table", str(tmp_path)]) == 0
    page = capsys.readouterr().out
    assert "abc1234" in page and "   * - nand2_1" in page
    assert "2.000 V (-100.0 mV)" in page and "1.900 V (-180.0 mV)" in page and "2.100 V (-20.0 mV)" in page
    assert "x1 VDS in _1_ at slow_cold" in page and "step 3 at slow_cold" in page
