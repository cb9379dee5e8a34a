#!/usr/bin/env python3
"""The controller's kit cells one at a time: writes the per-cell deck, judges its runs and tables them."""

import argparse
import bisect
import functools
import json
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flow"))
import ctrl_netlist  # noqa: E402
from measure import stress, waveform  # noqa: E402

CONFIG = ROOT / "benches" / "cell_stress.toml"
DECK = ROOT / "benches" / "cell_stress.sp"
STEPS = ROOT / "benches" / "cell_stress.json"
TESTBENCH = ROOT / "tests" / "ctrl" / "reith_ctrl_tb.sv"
CORNERS = ("tt", "slow_cold", "fast_hot")

OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM", "Z"}
DRIVER = "sky130_fd_sc_hd__inv_1"

# Icarus changes that come within this of each other are one step of the controller, ps
GROUP_PS = 1500
# one unit delay of the gate view is played as this many ns
UNIT_NS = 0.3
SOURCE_EDGE_NS = 0.2
SETTLE_NS = 5.0
GAP_NS = 3.0
STEP_NS = 0.01
# the outputs are compared with the gate view this long before the next step, ns
SAMPLE_NS = 0.5
MOST_LOADS = 8


class CellStressError(Exception):
    """A record, deck, run or table that can't be read or doesn't fit the others."""


# the controller's sequences from the gate view in Icarus

def read_vcd(path):
    """{net: [(time_ps, value)]} of the dut scope, values '0', '1' or 'x'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CellStressError(f"{path}: no such record")
    names, changes, scope, time = {}, {}, [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "$scope":
            scope.append(words[2])
        elif words[0] == "$upscope":
            scope.pop()
        elif words[0] == "$var":
            if scope[-1:] == ["dut"] and words[2] == "1":
                names[words[3]] = words[4]
        elif words[0].startswith("#"):
            time = int(words[0][1:])
        elif time is not None and words[0][0] in "01xzXZ" and len(words) == 1:
            net = names.get(words[0][1:])
            if net is not None:
                value = words[0][0] if words[0][0] in "01" else "x"
                history = changes.setdefault(net, [])
                if not history or history[-1][1] != value:
                    history.append((time, value))
    if not changes:
        raise CellStressError(f"{path}: no change of any net of the controller")
    return changes


def value_at(history, time):
    """The value of a net at time, ps; 'x' before its first change."""
    index = bisect.bisect_right(history, (time, "~")) - 1
    return history[index][1] if index >= 0 else "x"


def record(spice, work):
    """Runs the controller testbench on the gate view of spice and returns its record."""
    work.mkdir(parents=True, exist_ok=True)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    if not (kit / "sky130_fd_sc_hd.v").is_file():
        raise CellStressError(f"no kit Verilog in {kit}")
    gates = work / "reith_ctrl_gates.v"
    gates.write_text(ctrl_netlist.write_verilog(spice))
    compiled, dump = work / "reith_ctrl_tb.vvp", work / "reith_ctrl_tb.vcd"
    commands = [
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-Wno-timescale", "-s", "reith_ctrl_tb", "-o", str(compiled),
         str(TESTBENCH), str(gates), str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v")],
        ["vvp", "-n", str(compiled), f"+vcd={dump}"],
    ]
    for command in commands:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
        if result.returncode != 0:
            raise CellStressError(f"{command[0]} failed: {(result.stderr or result.stdout).strip()[-400:]}")
    failures = re.findall(r"^failures = (\d+)$", result.stdout, re.M)
    if failures != ["0"]:
        raise CellStressError(f"the controller testbench on the gate view reports failures {failures}, so its record is no sequence to play")
    return read_vcd(dump)


def cells_of(spice):
    """[(instance, cell, {pin: net})] of the netlist, supplies left out."""
    pins = ctrl_netlist.kit_pins()
    found = []
    for name, cell, nodes in ctrl_netlist.read_instances(spice, pins):
        found.append((name, cell, {pin: node for pin, node in zip(pins[cell], nodes) if pin not in ctrl_netlist.SUPPLY}))
    return found


def fanout(found, net):
    """Cell inputs on a net, with one more for a port that leaves the controller."""
    count = sum(1 for _, _, connections in found for pin, node in connections.items() if node == net and pin not in OUTPUTS)
    return count + (ctrl_netlist.PORTS.get(net) == "output")


def label(changes, time):
    """What the controller's ports did at a step, for the tables."""
    clk, en = changes["clk"], changes["en"]
    events = [(t, "clk", v) for t, v in clk if t <= time] + [(t, "en", v) for t, v in en if t <= time]
    if not events:
        return "power-up"
    when, port, value = max(events)
    if port == "clk":
        return f"clk {'rises' if value == '1' else 'falls'}, en {'high' if value_at(en, time) == '1' else 'low'}"
    level = value_at(clk, time)
    before = [t for t, _ in clk if t <= when]
    after = [t for t, _ in clk if t > when]
    stopped = (not before or when - before[-1] > 25000) and (not after or after[0] - when > 25000)
    clock = f"clk stopped {'high' if level == '1' else 'low'}" if stopped else f"clk {'high' if level == '1' else 'low'}"
    text = f"en {'rises' if value == '1' else 'falls'}, {clock}"
    rises = [t for t, v in en if t < when and v == "1"]
    if value == "0" and rises and when - rises[-1] < 25000:
        text += f", {(when - rises[-1]) / 1000:g} ns pulse"
    return text


def steps(changes, inputs, outputs):
    """The steps of one cell: its input changes grouped as the controller makes them, from the first known state.

    Each step holds the inputs and outputs before it, its changes as (offset_ps, pin, value), the outputs
    after it and its start in the record.
    """
    nets = [net for net in {**inputs, **outputs}.values()]
    for net in nets:
        if net not in changes:
            raise CellStressError(f"the record lacks the net {net}")
    # from the moment every net of the cell is known for good: at power-up the clock gate's latch,
    # and so the gated clock, is unknown for a while, with every flop held cleared
    known = []
    for net in nets:
        last = max((index for index, (_, value) in enumerate(changes[net]) if value == "x"), default=-1)
        if last + 1 == len(changes[net]):
            raise CellStressError(f"the net {net} ends unknown in the record")
        known.append(changes[net][last + 1][0])
    start = max(known)

    times = sorted({t for net in inputs.values() for t, _ in changes[net] if t > start})
    groups = []
    for time in times:
        if groups and time - groups[-1][-1] <= GROUP_PS:
            groups[-1].append(time)
        else:
            groups.append([time])
    end = max(t for net in nets for t, _ in changes[net]) + 1

    def state(time, pins):
        return {pin: value_at(changes[net], time) for pin, net in pins.items()}

    found = []
    for index, group in enumerate(groups):
        first = group[0]
        following = groups[index + 1][0] if index + 1 < len(groups) else end
        edits = [(t - first, pin, v) for pin, net in inputs.items()
                 for t, v in changes[net][bisect.bisect_left(changes[net], (first, "")):bisect.bisect_right(changes[net], (group[-1], "~"))]]
        found.append({
            "time_ps": first,
            "inputs": state(first - 1, inputs),
            "outputs": state(first - 1, outputs),
            "changes": sorted(edits),
            "after": state(following - 1, outputs),
        })
    return {"inputs": state(start, inputs), "outputs": state(start, outputs), "steps": found}


def key(step):
    return (tuple(sorted(step["inputs"].items())), tuple(sorted(step["outputs"].items())), tuple(map(tuple, step["changes"])))


def end_state(step):
    inputs = dict(step["inputs"])
    for _, pin, value in step["changes"]:
        inputs[pin] = value
    return (tuple(sorted(inputs.items())), tuple(sorted(step["after"].items())))


def start_state(step):
    return (tuple(sorted(step["inputs"].items())), tuple(sorted(step["outputs"].items())))


def compress(trace):
    """The steps with every loop cut that returns to a state and brings no step not met before."""
    kept, seen, since, last_new = [], set(), {}, 0
    for step in trace:
        if key(step) not in seen:
            seen.add(key(step))
            kept.append(step)
            since, last_new = {}, len(kept)
            continue
        since.setdefault(start_state(step), len(kept))
        kept.append(step)
        loop = since.get(end_state(step))
        if loop is not None:
            del kept[loop:]
            since = {state: index for state, index in since.items() if index < loop}
    return kept[:last_new]


def plan(spice, changes, extra=()):
    """The cells to drive: one entry for every instance whose steps another instance of its cell doesn't hold."""
    found = cells_of(spice)
    entries = []
    for name, cell, connections in found:
        inputs = {pin: net for pin, net in connections.items() if pin not in OUTPUTS}
        outputs = {pin: net for pin, net in connections.items() if pin in OUTPUTS and not net.startswith(f"open_{name}_")}
        if not inputs:
            played = {"inputs": {}, "outputs": {}, "steps": []}
        else:
            played = steps(changes, inputs, outputs)
            played["steps"] = compress(played["steps"])
        for step in played["steps"]:
            step["label"] = label(changes, step["time_ps"])
        entries.append({
            "cell": cell, "instance": name, "connections": connections,
            "loads": {pin: max(1, min(MOST_LOADS, fanout(found, net))) for pin, net in connections.items()},
            **played,
        })
    kit = ctrl_netlist.kit_pins()
    for cell in extra:
        pins = [pin for pin in kit[cell] if pin not in ctrl_netlist.SUPPLY]
        inputs = [pin for pin in pins if pin not in OUTPUTS]
        if len(inputs) != 1:
            raise CellStressError(f"{cell} may be used by the flow and has {len(inputs)} inputs, but the controller gives it no sequence")
        pin = inputs[0]
        rise = {"time_ps": 0, "inputs": {pin: "0"}, "outputs": {}, "changes": [[0, pin, "1"]], "after": {}, "label": "input rises"}
        fall = {"time_ps": 0, "inputs": {pin: "1"}, "outputs": {}, "changes": [[0, pin, "0"]], "after": {}, "label": "input falls"}
        entries.append({"cell": cell, "instance": "a cell that the flow may add",
                        "connections": {p: p for p in pins}, "loads": {p: 1 for p in pins},
                        "inputs": {pin: "0"}, "outputs": {}, "steps": [rise, fall]})

    # an instance adds nothing when another one of its cell plays all its steps, and more or first
    held = [{key(step) for step in entry["steps"]} for entry in entries]
    keep = []
    for index, entry in enumerate(entries):
        if not any(other != index and entries[other]["cell"] == entry["cell"] and held[index] <= held[other]
                   and (held[index] < held[other] or other < index) for other in range(len(entries))):
            keep.append(entry)
    return keep


# the deck

def schedule(entries):
    """Start of every step in the deck, ns: step k of every cell starts at the same moment."""
    count = max((len(entry["steps"]) for entry in entries), default=0)
    starts, moment = [], SETTLE_NS
    for index in range(count):
        starts.append(moment)
        longest = max((entry["steps"][index]["changes"][-1][0] / 1000 * UNIT_NS for entry in entries
                       if index < len(entry["steps"]) and entry["steps"][index]["changes"]), default=0.0)
        moment += longest + SOURCE_EDGE_NS + GAP_NS
    return starts, moment


def pwl(initial, changes, edge):
    """PWL points of one input, (time_ns, level) with level 0 or 1; each edge is centred on its change."""
    points, level = [(0.0, initial)], initial
    for moment, value in changes:
        if value != level:
            begin = max(moment - edge / 2, points[-1][0] + 0.001)
            points += [(begin, level), (begin + edge, value)]
            level = value
    return points


@functools.cache
def kit_text():
    return ctrl_netlist.kit_spice().read_text()


def kit_nodes(cell):
    """Inner nodes of a kit cell, as ngspice names them in its extracted netlist."""
    text = kit_text()
    match = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise CellStressError(f"{cell} is not in the kit's SPICE")
    ports = set(match.group(1).split())
    nodes = set()
    for line in match.group(2).splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "Xx":
            nodes.update(word for word in words[1:-1] if word not in ports)
    return sorted(node.replace("#", "").lower() for node in nodes)


def write_deck(entries, listed, netlist):
    pins = ctrl_netlist.kit_pins()
    starts, stop = schedule(entries)
    for entry in entries:
        if entry["cell"] not in listed:
            raise CellStressError(f"{entry['cell']} has no [[cell]] in {CONFIG.name}, so it would not run as its extracted layout")
    if DRIVER not in listed:
        raise CellStressError(f"{DRIVER} has no [[cell]] in {CONFIG.name}")

    lines = [
        "* REITH cell_stress: each kit cell of the controller alone, driven by kit inverters through the controller's own input sequences",
        f"* Generated by flow/cell_stress.py from {netlist} and its gate view's record"
        " under tests/ctrl/reith_ctrl_tb.sv; do not edit.",
        ".param vdd=1.8",
        "vsupply vdd 0 {vdd}",
    ]
    saved = ["vdd"]
    for number, entry in enumerate(entries):
        dut = f"xdut{number}"
        cell, connections = entry["cell"], entry["connections"]
        lines += ["", f"* {cell}, as {entry['instance']}"]
        nodes = []
        for pin in pins[cell]:
            if pin in ctrl_netlist.SUPPLY:
                nodes.append(ctrl_netlist.SUPPLY[pin].replace("vss", "0"))
                continue
            net = f"{dut}_{pin.lower()}"
            nodes.append(net)
            saved.append(net)
            if pin in OUTPUTS:
                lines += [f"xload_{net}_{k} {net} 0 0 vdd vdd load_{net}_{k} {DRIVER}" for k in range(entry["loads"][pin])]
                continue
            changes = []
            for step, start in zip(entry["steps"], starts):
                changes += [(start + offset / 1000 * UNIT_NS, int(value)) for offset, name, value in step["changes"] if name == pin]
            # the driver is an inverter pair, and the first one's input ramps like a loaded net
            points = pwl(int(entry["inputs"][pin]), changes, SOURCE_EDGE_NS)
            text = " ".join(f"{moment:.3f}n {'{vdd}' if level else '0'}" for moment, level in points)
            lines.append(f"vsource_{net} source_{net} 0 pwl(")
            words = text.split(" ")
            for index in range(0, len(words), 12):
                lines.append("+ " + " ".join(words[index:index + 12]))
            lines[-1] += ")"
            lines += [
                f"xfirst_{net} source_{net} 0 0 vdd vdd middle_{net} {DRIVER}",
                f"xside_{net} middle_{net} 0 0 vdd vdd side_{net} {DRIVER}",
                f"xdrive_{net} middle_{net} 0 0 vdd vdd {net} {DRIVER}",
            ]
            lines += [f"xload_{net}_{k} {net} 0 0 vdd vdd load_{net}_{k} {DRIVER}" for k in range(1, entry["loads"][pin])]
        lines.append(f"{dut} {' '.join(nodes)} {cell}")
        saved += [f"{dut}.{node}" for node in kit_nodes(cell)]

    lines += ["", ".control", "set num_threads=1"]
    for index in range(0, len(saved), 8):
        lines.append("save " + " ".join(saved[index:index + 8]))
    # Steps of at most 10 ps: with 0.1 ns the trapezoidal rule rings on the cells' floating inner nodes,
    # and an edge's overshoot lasts a few tens of ps.
    lines += [f"tran {STEP_NS * 1000:g}p {stop:.3f}n", "write cell_stress.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", starts, stop


def listed_cells():
    config = tomllib.loads(CONFIG.read_text())
    return {cell["name"] for cell in config.get("cell", []) if cell.get("parasitics") == "c"}


def allowed_cells():
    """The logic cells that flow/config.mk lets the flow use, by their kit names."""
    text = (ROOT / "flow" / "config.mk").read_text().replace("\\\n", " ")
    match = re.search(r"^export REITH_CELLS = (.*)$", text, re.M)
    if not match:
        raise CellStressError("flow/config.mk sets no REITH_CELLS")
    return [ctrl_netlist.KIT + name for name in match.group(1).split()]


def deck(args):
    netlist = pathlib.Path(args.netlist)
    changes = record(netlist, ROOT / "build" / "cell_stress" / "record")
    used = {cell for _, cell, _ in cells_of(netlist)}
    extra = [] if args.netlist_only else [cell for cell in allowed_cells() if cell not in used]
    entries = plan(netlist, changes, extra)
    text, starts, stop = write_deck(entries, listed_cells(), args.netlist)
    pathlib.Path(args.deck).write_text(text)
    duts = [{"dut": f"xdut{number}", "cell": entry["cell"], "instance": entry["instance"], "outputs": entry["outputs"],
             "steps": [{"time_ps": step["time_ps"], "label": step["label"], "after": step["after"]} for step in entry["steps"]]}
            for number, entry in enumerate(entries)]
    pathlib.Path(args.steps).write_text(json.dumps({"generated": "by flow/cell_stress.py deck; do not edit", "netlist": args.netlist,
                                 "unit_ns": UNIT_NS, "starts_ns": starts, "stop_ns": stop, "duts": duts}, indent=1) + "\n")
    print(f"cell_stress: {len(entries)} cells, {len(starts)} steps, {stop:.0f} ns", file=sys.stderr)


# a run

def step_at(starts, moment):
    """Index of the step that was playing at moment, ns."""
    return max(0, bisect.bisect_right(starts, moment) - 1)


def judge(plot, found, plan_data, vdd):
    """Worst terminal voltage of each cell and the replay's output mismatches."""
    starts = plan_data["starts_ns"]
    duts = {entry["dut"]: entry for entry in plan_data["duts"]}
    by_dut = {}
    for device in found:
        top = device.name.split(".")[0]
        if top in duts:
            by_dut.setdefault(top, []).append(device)
    # a tie cell holds only resistors, and no transistor of its to judge
    missing = {dut for dut, entry in duts.items() if dut not in by_dut and entry["steps"]}
    if missing:
        raise CellStressError(f"the netlist that ran has no transistor under {', '.join(sorted(missing))}")

    cells, mismatches = {}, []
    for dut, entry in duts.items():
        if dut not in by_dut:
            continue
        worst = stress.worst(stress.terminal_extremes(plot, by_dut[dut]))
        index = step_at(starts, worst.time * 1e9)
        step = entry["steps"][index] if index < len(entry["steps"]) else None
        result = {"volts": worst.volts, "margin_mv": (vdd + 0.1 - worst.volts) * 1000, "device": worst.device, "pair": worst.pair,
                  "time_ns": worst.time * 1e9, "instance": entry["instance"],
                  "step": f"step {index}, {step['label']} at {step['time_ps'] / 1000:g} ns of the record" if step else "settling"}
        if entry["cell"] not in cells or result["volts"] > cells[entry["cell"]]["volts"]:
            cells[entry["cell"]] = result

        # every output must end each step where the gate view left it
        for index, step in enumerate(entry["steps"]):
            moment = (starts[index + 1] if index + 1 < len(starts) else plan_data["stop_ns"]) - SAMPLE_NS
            for pin, value in step["after"].items():
                level = level_at(plot, f"{dut}_{pin.lower()}", moment * 1e-9)
                if (level > vdd / 2) != (value == "1"):
                    mismatches.append(f"{dut} ({entry['cell']}) {pin} at {moment:.2f} ns, step {index}, expected {value}")
    return cells, mismatches


def level_at(plot, node, moment):
    if node not in plot:
        raise CellStressError(f"the waveforms lack {node}")
    return float(np.interp(moment, plot.scale, plot[node]))


def short(cell):
    return cell.replace("sky130_fd_sc_hd__", "")


def post(args):
    folder = pathlib.Path(args.dir)
    plan_data = json.loads(pathlib.Path(args.steps).read_text())
    plot = waveform.read_plot(folder / "cell_stress.raw", "Transient")
    vdd = float(np.median(plot["vdd"]))
    if plot.scale[-1] < plan_data["stop_ns"] * 1e-9 * 0.999:
        raise CellStressError(f"the run stopped at {plot.scale[-1] * 1e9:.1f} ns of {plan_data['stop_ns']:.1f} ns")
    cells, mismatches = judge(plot, stress.devices(folder / "run.sp"), plan_data, vdd)
    for line in mismatches[:20]:
        print(f"cell_stress mismatch: {line}")
    for cell, result in sorted(cells.items()):
        print(f"cell_stress {short(cell)}: {result['device']} {result['pair']} {result['volts']:.4f} V at {result['time_ns']:.3f} ns, "
              f"{result['instance']}, {result['step']}")
    for cell, result in sorted(cells.items()):
        print(f"{short(cell)}_volts = {result['volts']:.4f}")
        print(f"{short(cell)}_margin_mv = {result['margin_mv']:.1f}")
    print(f"margin_mv = {min(result['margin_mv'] for result in cells.values()):.1f}")
    print(f"mismatches = {len(mismatches)}")
    (folder / "cell_stress.json").write_text(json.dumps({"vdd": vdd, "cells": cells, "mismatches": mismatches}, indent=1) + "\n")


# the table of the corners

def corner_results(folder, corner, bench):
    """The post's results of one corner's run under folder."""
    path = folder / corner / "spec" / bench / corner / "cell_stress.json"
    if not path.is_file():
        raise CellStressError(f"{path}: no results, so the run at {corner} did not finish")
    return json.loads(path.read_text())


def table(args):
    folder = pathlib.Path(args.folder)
    results = {corner: corner_results(folder, corner, args.bench) for corner in CORNERS}
    run = (folder / "run.txt").read_text().split() if (folder / "run.txt").is_file() else []
    if len(run) < 2:
        raise CellStressError(f"{folder / 'run.txt'} does not name the commit and date of the run")
    cells = sorted(set().union(*(result["cells"] for result in results.values())))
    for corner, result in results.items():
        if set(result["cells"]) != set(cells):
            raise CellStressError(f"the run at {corner} judged other cells than the rest")

    lines = [
        ".. This table is generated by flow/cell_stress.py from the runs of `make cell-stress`; edit the script, not the table.",
        "",
        f"From ``make cell-stress`` on commit {run[0]} ({run[1]}), each kit cell as its extracted layout. A cell's",
        "figure is the largest VGS, VGD, VDS or gate-to-bulk voltage of any of its transistors over the deck,",
        "with its margin against vdd + 100 mV, and the device, instance and step that set the worst corner.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Cell",
        *(f"     - {corner}" for corner in CORNERS),
        "     - Worst device at the worst corner",
        "     - Sequence",
    ]
    for cell in cells:
        worst = min(CORNERS, key=lambda corner: results[corner]["cells"][cell]["margin_mv"])
        found = results[worst]["cells"][cell]
        lines.append(f"   * - {short(cell)}")
        for corner in CORNERS:
            found_here = results[corner]["cells"][cell]
            lines.append(f"     - {found_here['volts']:.3f} V ({found_here['margin_mv']:.1f} mV)")
        lines.append(f"     - {found['device'].split('.', 1)[1]} {found['pair'].upper()} in {found['instance']} at {worst}")
        lines.append(f"     - {found['step']}")
    counts = ", ".join(f"{len(results[corner]['mismatches'])} at {corner}" for corner in CORNERS)
    lines += ["", f"Outputs that ended a step off the gate view: {counts}."]
    sys.stdout.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("deck", help="write benches/cell_stress.sp and its steps from the controller's record")
    making.add_argument("--netlist", default="ip/reith_ctrl.spice")
    making.add_argument("--deck", default=str(DECK), help="the deck to write")
    making.add_argument("--steps", default=str(STEPS), help="the steps to write beside it, which the post reads")
    making.add_argument("--netlist-only", action="store_true",
                        help="drive only the netlist's cells, for a netlist that the present flow/config.mk did not make")
    judging = commands.add_parser("post", help="judge one run of the deck")
    judging.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    judging.add_argument("--steps", default=str(STEPS))
    tabling = commands.add_parser("table", help="write the page of the three corners' runs to standard output")
    tabling.add_argument("folder", help="the folder of make cell-stress, with one run folder a corner")
    tabling.add_argument("--bench", default="cell_stress", help="the bench that the runs hold")
    args = parser.parse_args(argv)
    try:
        {"deck": deck, "post": post, "table": table}[args.command](args)
    except (CellStressError, ctrl_netlist.NetlistError, stress.NetlistError, waveform.WaveformError, OSError, KeyError) as error:
        print(f"cell_stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
