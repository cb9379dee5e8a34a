#!/usr/bin/env python3
"""Prints the README's results table, or writes the datasheet's, from the folders that `signoff run` leaves under build/signoff."""

import argparse
import csv
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "fast_hot")


class ResultsError(Exception):
    """A run folder lacks the report or the table that the results are read from."""


def entries_of(config, kind="spec"):
    """{name: entry} of the [[spec]] or [[bench]] tables of a configuration and every file that it includes."""
    text = tomllib.loads((ROOT / config).read_text())
    entries = {}
    for included in [text["include"]] if isinstance(text.get("include"), str) else text.get("include", []):
        entries.update(entries_of(included, kind))
    entries.update({entry["name"]: entry for entry in text.get(kind, [])})
    return entries


def limit(spec):
    bounds = []
    if "min" in spec:
        bounds.append(f"at least {spec['min']:g}")
    if "max" in spec:
        bounds.append(f"at most {spec['max']:g}")
    text = " and ".join(bounds) if len(bounds) < 2 else f"{spec['min']:g} to {spec['max']:g}"
    unit = spec.get("unit", "")
    text = f"{text} {unit}".strip()
    if "statistic" in spec:
        text += f", {spec['statistic']} of {spec.get('samples', '')} samples"
    return text + (", stretch" if spec.get("stretch") else "")


def figure(value, unit):
    number = float(value)
    digits = 3 if abs(number) < 10 else 1 if abs(number) < 1000 else 0
    return f"{number:.{digits}f} {unit}".strip()


def pending():
    """Rows listed as open in signoff/pending, as (configuration, row)."""
    keys = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    return {(key.split(":")[0], key.split(":")[2]) for key in keys if key.count(":") == 2}


def figures(folder, corners=CORNERS):
    """The figures of a run's spec/values.csv, each with the corner and condition of its place split out."""
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise ResultsError(f"{folder}: no spec/values.csv, so the run did not finish")
    found = []
    with values.open() as handle:
        for record in csv.DictReader(handle):
            corner, _, condition = record["where"].split(",")[0].partition(" ")
            if corner not in corners:
                raise ResultsError(f"{values}: row {record['row']} is at an unknown corner {record['where']!r}")
            found.append({**record, "value": float(record["value"]), "corner": corner, "condition": condition.strip()})
    return found


def judged(folder):
    """{row: status} from a run's report, and its figures."""
    report = folder / "report.json"
    if not report.is_file():
        raise ResultsError(f"{folder}: no report.json, so the run did not finish")
    return {item["name"]: item["status"] for item in json.loads(report.read_text())["checks"]["spec"]["items"]}, figures(folder)


def corner_cells(specs, values):
    """{row: {corner: text}} of a run's figures. signoff gives a three-sigma row two figures, the mean less
    and the mean plus three sigma, which read as a range; other figures at one corner are listed, each
    with its condition where the conditions differ."""
    found = {}
    for record in values:
        found.setdefault(record["row"], {}).setdefault(record["corner"], []).append(record)
    cells = {}
    for row, corners in found.items():
        for corner, records in corners.items():
            if specs.get(row, {}).get("statistic") == "3sigma" and len(records) == 2:
                low, high = sorted(record["value"] for record in records)
                text = f"{figure(low, '')} to {figure(high, records[0]['unit'])}" + where(records[0])
            elif len({record["condition"] for record in records}) > 1:
                text = "; ".join(figure(record["value"], record["unit"]) + where(record) for record in records)
            else:
                text = "; ".join(figure(record["value"], record["unit"]) for record in records) + where(records[0])
            cells.setdefault(row, {})[corner] = text
    return cells


def where(record):
    """The condition of a figure beside it, as ' (temp=125)'."""
    return f" ({record['condition']})" if record["condition"] else ""


def table(folder):
    name = folder.name
    status, values = judged(folder)
    status.update({row: "open (signoff/pending)" for config, row in pending() if config == name and row in status})
    specs, benches = entries_of(f"signoff/{name}.toml"), entries_of(f"signoff/{name}.toml", "bench")
    found = corner_cells(specs, values)
    lines = []
    for row, spec in specs.items():
        cells = found.get(row)
        if cells is None:
            lines.append(f"| {row} | {limit(spec)} | | | | no figure | {status.get(row, 'not run')} |")
            continue
        verdict = "stretch, gates nothing" if spec.get("stretch") else status.get(row, "not judged")
        bench = spec["figure"].split(".")[0]
        netlist = run_source(folder, bench, benches[bench])
        lines.append(f"| {row} | {limit(spec)} | " + " | ".join(cells.get(corner, "") for corner in CORNERS)
                     + f" | {netlist} | {verdict} |")
    return lines


def netlists(run):
    """(extracted, schematic) cell names of one run, from the cells that signoff wrote and the deck's own subcircuits."""
    cells = run / "cells.spice"
    deck = run / "run.sp"
    if not cells.is_file() or not deck.is_file():
        raise ResultsError(f"{run}: no cells.spice or run.sp, so the netlist of the run is unknown")
    extracted, schematic = [], []
    for line in cells.read_text().splitlines():
        found = re.fullmatch(r"\* (reith_\w+)(, extracted by Magic)?", line.strip())
        if found and found.group(1) in BLOCK_NAMES:
            (extracted if found.group(2) else schematic).append(found.group(1))
    # signoff writes a deck's own includes inline, so a block that a bench takes from ip/ itself shows
    # as a subcircuit in run.sp (reith_buffer_loop is the buffer)
    for line in deck.read_text().splitlines():
        found = re.match(r"\s*\.subckt\s+(reith_[a-z]+)", line, re.IGNORECASE)
        if found and found.group(1).lower() in BLOCK_NAMES and found.group(1).lower() not in extracted + schematic:
            schematic.append(found.group(1).lower())
    if not extracted and not schematic:
        raise ResultsError(f"{run}: cells.spice names no REITH cell")
    return extracted, schematic


ABOUT = {
    "sfdr_stretch": "SFDR as in the sfdr row, stretch goal",
    "powerdown_stretch": "supply current with en low, clk running, 125 C",
    "ctrl_bench": "controller RTL and gate netlist, self-checking bench in Icarus, failures",
    "ctrl_reset": "controller RTL and gate netlist, reset test in Icarus, unknown outputs",
    "ctrl_routed": "controller through the stock OpenROAD flow, routing violations",
    "ctrl_slack_slow": "controller slack at the flow's slow corner, 5 % derate",
    "ctrl_slack_fast": "controller slack at the flow's fast corner, 5 % derate",
}

COMMAND_SOURCES = {"model": "model", "ctrl_sim": "controller RTL and gate netlist in Icarus", "ctrl_flow": "controller through the stock flow"}

BLOCK_NAMES = {"reith_sampler": "sampler", "reith_clkgen": "clock driver", "reith_buffer": "buffer", "reith_bias": "bias",
               "reith_ctrl": "controller"}


def controller_view(run, names):
    """Which of the controller's three views a run held: Icarus, the kit's extracted cells, or the settled state."""
    if "reith_ctrl" not in names:
        return None
    names.remove("reith_ctrl")
    deck = (run / "run.sp").read_text()
    body = re.search(r"^\.subckt reith_ctrl .*?^\.ends", deck, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ResultsError(f"{run}: run.sp holds no reith_ctrl subcircuit")
    # the Icarus and settled views hold kit output buffers only
    cells = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", body.group(0), re.IGNORECASE | re.MULTILINE))
    if cells - {"sky130_fd_sc_hd__buf_2"}:
        return "controller as the kit's extracted cells"
    if "d_cosim" in body.group(0):
        return "controller's gate netlist in Icarus"
    return "controller's settled state"


def describe(run):
    """The netlist of one run in words, as 'extracted sampler; schematic clock driver, buffer, bias'."""
    words, controller = [], None
    for kind, names in zip(("extracted", "schematic"), netlists(run)):
        controller = controller or controller_view(run, names)
        if names:
            words.append(kind + " " + ", ".join(BLOCK_NAMES[name] for name in names))
    return "; ".join(words + ([controller] if controller else []))


def run_source(folder, bench, entry):
    """Model, or which blocks were extracted and which schematic, in the first run of a bench."""
    if "command" in entry:
        return COMMAND_SOURCES.get(bench, "command")
    runs = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        raise ResultsError(f"{folder}: the bench {bench} has no run folder")
    return describe(runs[0])


def datasheet_rows(folder):
    """Rows of one configuration's run: name, description, limit, {corner: figure}, source and status."""
    name = folder.name
    status, values = judged(folder)
    opened = {row for config, row in pending() if config == name}
    config = f"signoff/{name}.toml"
    specs, benches = entries_of(config), entries_of(config, "bench")
    found = corner_cells(specs, values)
    rows = []
    for row, spec in specs.items():
        bench = spec["figure"].split(".")[0]
        cells = dict(found.get(row, {}))
        if row in opened:
            verdict = "open"
        elif spec.get("stretch"):
            verdict = ("met" if status.get(row) == "pass" else "missed") + ", stretch"
        else:
            verdict = {"pass": "met", "fail": "missed"}.get(status.get(row), status.get(row, "not run"))
        if not cells:
            source = "no bench yet" if bench not in benches else "no figure"
            cells = {corner: "open" for corner in spec.get("corners", CORNERS)}
            verdict = "open" if row in opened or bench not in benches else verdict
        else:
            source = run_source(folder, bench, benches[bench])
        rows.append((row, spec.get("about", ABOUT.get(row, row.replace("_", " "))), limit(spec), cells, source, verdict))
    return rows


def rst_table(folders, origin):
    folder_names = [folder.name for folder in folders]
    names = ", ".join(folder_names[:-1]) + " and " + folder_names[-1] if len(folder_names) > 1 else folder_names[0]
    lines = [f".. Generated by doc/results.py --rst from the signoff run folders {names}. Do not edit.",
             "",
             f"Figures from {origin}.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 14 26 12 10 10 10 12 6",
             "",
             "   * - Row",
             "     - Condition",
             "     - Limit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Source", "     - Status"]
    for folder in folders:
        for row, about, bound, cells, source, verdict in datasheet_rows(folder):
            lines += [f"   * - ``{row}``", f"     - {about}", f"     - {bound}"]
            lines += [f"     - {cells.get(corner, '')}" for corner in CORNERS]
            lines += [f"     - {source}", f"     - {verdict}"]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", metavar="RUN_FOLDER", help="build/signoff/NAME of each configuration")
    parser.add_argument("--rst", metavar="FILE", help="write the datasheet's table to FILE in place of the README's")
    parser.add_argument("--origin", help="the run, as the datasheet names it (which command, commit and date)")
    args = parser.parse_args(argv[1:])
    folders = [pathlib.Path(folder) for folder in args.folders]
    try:
        if args.rst:
            if not args.origin:
                raise ResultsError("the datasheet's table must name its run: give --origin")
            pathlib.Path(args.rst).write_text(rst_table(folders, args.origin))
            return 0
        print("| Row | Limit | tt | slow_cold | fast_hot | Netlist | Status |")
        print("|---|---|---|---|---|---|---|")
        for folder in folders:
            print("\n".join(table(folder)))
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
