import numpy as np
import pytest

from measure import edge, sampling
from tests.test_post import run, write_transient

PERIOD, VDD, STEP = 25e-9, 1.8, 1e-12


def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


def edge_record(leads_p, leads_n, levels_p=(0.25, 0.25, 0.65, 0.65), off_cycles=1, well_drop=0.0):
    """clk with idle cycles and then a sampling edge a period. Each side's gate falls at 10 V/ns through its
    input + 0.5 V 80 ps after the clk edge, and phi2 rises through 0.5 V lead ps after side p's gate. The
    well sits well_drop below the input from 20 ps before the opening."""
    cycles = off_cycles + len(leads_p)
    time = np.arange(0, cycles * PERIOD + 5e-9, STEP)
    falls = PERIOD / 2 + np.arange(cycles) * PERIOD
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    phi2 = np.zeros(time.size)
    columns = {"v(clk)": clock}
    for side, leads, levels in (("p", leads_p, levels_p), ("n", leads_n, tuple(0.9 - level for level in levels_p))):
        source = np.full(time.size, levels[0])
        gate = np.zeros(time.size)
        well = source.copy()
        for index, (fall, lead) in enumerate(zip(falls[off_cycles:], leads)):
            level = levels[index]
            start, end = fall - PERIOD / 2, fall + PERIOD / 2
            span = (time >= start) & (time < end)
            source[span] = level
            boosted = level + 1.8
            opening = fall + 80e-12
            falling = np.clip(level + 0.5 - (time[span] - opening) * 1e10, 0, boosted)
            gate[span] = np.minimum(ramp(time[span], start + 0.2e-9, 0.2e-9, 0, boosted), falling)
            well[span] = level - ramp(time[span], opening - 20e-12, 1e-12, 0, well_drop)
            if side == "p":
                rise = opening + lead
                phi2[span] = np.maximum(phi2[span], ramp(time[span], rise - 50e-12, 100e-12, 0, 1.0))
        columns[f"v(in{side})"] = source
        columns[f"v(xdut.xsampler.gate_{side})"] = gate
        columns[f"v(xdut.xsampler.well_{side})"] = well
    columns["v(xdut.phi2)"] = phi2
    return time, columns


def side_edges(time, columns, side):
    return edge.sampling_edges(time, columns["v(clk)"], VDD, side, columns[f"v(xdut.xsampler.gate_{side})"], columns[f"v(in{side})"],
                               columns[f"v(xdut.xsampler.well_{side})"], columns["v(xdut.phi2)"])


def test_lead_and_offset_of_a_known_edge():
    time, columns = edge_record([60e-12] * 4, [60e-12] * 4, well_drop=0.08)
    found = side_edges(time, columns, "p")
    assert len(found) == 4
    assert [item.lead for item in found] == pytest.approx([60e-12] * 4, abs=1e-12)
    assert [item.offset for item in found] == pytest.approx([0.08] * 4, abs=1e-6)
    assert [item.level for item in found] == pytest.approx([0.25, 0.25, 0.65, 0.65], abs=1e-6)


def test_phi2_first_reads_negative():
    time, columns = edge_record([-40e-12] * 4, [0] * 4)
    found = side_edges(time, columns, "p")
    assert [item.lead for item in found] == pytest.approx([-40e-12] * 4, abs=1e-12)


def test_idle_clock_edges_are_skipped():
    time, columns = edge_record([60e-12] * 4, [60e-12] * 4, off_cycles=3)
    assert len(side_edges(time, columns, "n")) == 4


def test_gate_that_never_falls_fails():
    time, columns = edge_record([60e-12] * 4, [60e-12] * 4)
    columns["v(xdut.xsampler.gate_p)"] = columns["v(xdut.xsampler.gate_p)"] + 3.0 * (time > 2.5 * PERIOD)
    with pytest.raises(sampling.SamplingError, match="gate does not fall"):
        side_edges(time, columns, "p")


def test_coarse_steps_at_the_edge_fail():
    time, columns = edge_record([60e-12] * 4, [60e-12] * 4)
    coarse = time[::20]
    with pytest.raises(sampling.SamplingError, match="steps 20.0 ps"):
        side_edges(coarse, {name: values[::20] for name, values in columns.items()}, "p")


def test_missing_level_fails():
    time, columns = edge_record([60e-12] * 4, [60e-12] * 4, levels_p=(0.25,) * 4)
    found = side_edges(time, columns, "p") + side_edges(time, columns, "n")
    with pytest.raises(sampling.SamplingError, match="0 sampling edges with its input at 0.65 V"):
        edge.check_levels(found, ("p", "n"), (0.25, 0.65), 2)


@pytest.mark.parametrize("late", ["p", "n"])
def test_post_takes_the_least_lead_and_largest_offset_in_either_order(tmp_path, capsys, late):
    # phi2 is shared, so the sides differ by where their gates open; side n's gate is shifted 30 ps later
    time, columns = edge_record([70e-12, 90e-12, 80e-12, 100e-12], [70e-12] * 4, well_drop=0.05)
    shift = 30e-12
    other = "n" if late == "p" else "p"
    for name in (f"v(xdut.xsampler.gate_{late})", f"v(xdut.xsampler.well_{late})"):
        columns[name] = np.interp(time - shift, time, columns[name])
    columns[f"v(xdut.xsampler.well_{other})"] = columns[f"v(in{other})"] - 0.12 * (time > 0)
    write_transient(tmp_path / "edge.raw", time, **columns)
    code, values, _ = run(capsys, "edge", "--dir", tmp_path)
    assert code == 0
    assert values["well_lead_ps"] == pytest.approx(70 - 30, abs=1)
    assert values["well_offset_mv"] == pytest.approx(120, abs=0.1)
    assert values["edges"] == 8


def test_post_without_a_well_node_fails(tmp_path, capsys):
    time, columns = edge_record([60e-12] * 4, [60e-12] * 4)
    del columns["v(xdut.xsampler.well_n)"]
    write_transient(tmp_path / "edge.raw", time, **columns)
    code, values, err = run(capsys, "edge", "--dir", tmp_path)
    assert code == 1
    assert values == {}
    assert "well_n" in err
