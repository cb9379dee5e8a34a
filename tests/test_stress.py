import pathlib

import numpy as np
import pytest

from measure import stress

CASE = pathlib.Path(__file__).parent / "cases" / "stress_netlist.sp"


class Plot(dict):
    def __init__(self, time, **nodes):
        super().__init__(nodes)
        self.scale = time

    def __contains__(self, name):
        return dict.__contains__(self, name)


def record(left_gate=2.0, right_gate=1.0):
    time = np.linspace(0, 1e-9, 5)
    flat = np.zeros_like(time)
    return Plot(time, **{
        "vdd": flat + 1.0, "in": flat + 0.3, "out": flat + 0.4, "xdut.mid": flat + 0.35,
        "xdut.xleft.gate": np.array([0, left_gate, 0, 0, 0]), "xdut.xright.gate": np.array([0, 0, right_gate, 0, 0]),
        "xdut.well_left": np.array([0.3, 0.3, 0.0, 0.3, 0.3]), "xdut.well_right": np.array([0.35, 0.75, 0.35, 0.35, 0.35])})


def test_hierarchy_is_flattened_with_ngspice_names():
    found = {device.name: device for device in stress.devices(CASE)}
    assert set(found) == {"xdut.xleft.xm1", "xdut.xleft.xp1", "xdut.xleft.xd1", "xdut.xright.xm1", "xdut.xright.xp1", "xdut.xright.xd1"}
    assert found["xdut.xleft.xm1"].nodes == ("xdut.mid", "xdut.xleft.gate", "in", "xdut.well_left")
    assert found["xdut.xright.xp1"].nodes == ("vdd", "xdut.xright.gate", "out", "vdd")
    assert found["xdut.xright.xm1"].polarity == "n"


@pytest.mark.parametrize("gates", [(2.0, 1.0), (1.0, 2.0)])
def test_worst_terminal_in_either_order(gates):
    extremes = stress.terminal_extremes(record(*gates), stress.devices(CASE))
    worst = stress.worst(extremes)
    assert worst.volts == pytest.approx(2.0 - 0.3 if gates[0] > gates[1] else 2.0 - 0.35)
    assert worst.device == ("xdut.xleft.xm1" if gates[0] > gates[1] else "xdut.xright.xm1")
    assert worst.pair in ("vgs", "vgb", "vgd")
    assert stress.margin_mv(extremes, 1.8) == pytest.approx((1.9 - worst.volts) * 1000)


def test_forward_bias_of_the_switched_well():
    found = stress.forward_bias(record(), stress.devices(CASE))
    assert found.volts == pytest.approx(0.75 - 0.35)
    assert found.device == "xdut.xright.xm1"


def test_missing_node_fails():
    plot = record()
    del plot["xdut.mid"]
    with pytest.raises(stress.NetlistError, match="lack the node xdut.mid"):
        stress.terminal_extremes(plot, stress.devices(CASE))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(stress.NetlistError, match="no such netlist"):
        stress.devices(tmp_path / "absent.sp")


def test_netlist_without_transistors_fails(tmp_path):
    path = tmp_path / "empty.sp"
    path.write_text("* nothing\nr1 a 0 1k\n.end\n")
    with pytest.raises(stress.NetlistError, match="no kit transistor"):
        stress.terminal_extremes(record(), stress.devices(path))
