#!/usr/bin/env python3
"""Writes doc/crossings.rst from the runs that `make crossings` leaves under build/crossings."""

import pathlib
import re
import sys
import tomllib

import results
from results import entries_of

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class CrossingError(Exception):
    """A run folder lacks the tables or logs that the page is made from."""


def corners():
    """{name: settings} of the crossing corners, in the order of the configuration."""
    config = tomllib.loads((ROOT / "benches" / "crossings.toml").read_text())
    return {corner["name"]: corner for corner in config["corner"]}


def rows(folder):
    """[(row, value, unit, netlist, limit, status)] of one corner's run, from signoff's own tables."""
    table = folder / "spec" / "table.md"
    if not table.is_file():
        raise CrossingError(f"{folder}: no spec/table.md, so the run did not finish")
    try:
        found = results.figures(folder, corners=[folder.name])
    except results.ResultsError as error:
        raise CrossingError(str(error)) from None
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")][2:]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) != len(found):
        raise CrossingError(f"{table}: {len(cells)} rows in the table and {len(found)} figures in values.csv")
    result = []
    for figure, cell in zip(found, cells):
        if abs(float(cell[2]) - figure["value"]) > 1e-3 * max(1.0, abs(figure["value"])):
            raise CrossingError(f"{table}: row {figure['row']} reads {cell[2]} in the table and {figure['value']} in values.csv")
        result.append((figure["row"], figure["value"], figure["unit"], figure["netlist"], cell[1], cell[7]))
    return result


def failures(folder, benches):
    """Benches of a corner that printed no figure, with the last error line of their logs."""
    missing = []
    for bench in benches:
        runs = sorted((folder / "spec" / bench).glob("*"))
        printed = [line for run in runs for name in ("run.log", "post.log") if (run / name).is_file()
                   for line in (run / name).read_text(errors="replace").splitlines() if FIGURE.match(line.strip())]
        if not printed:
            errors = [line for run in runs for name in ("run.log", "post.log") if (run / name).is_file()
                      for line in (run / name).read_text(errors="replace").splitlines() if "error" in line.lower()]
            missing.append((bench, errors[-1].strip() if errors else "no log"))
    return missing


def worst_devices(folder):
    lines = []
    for log in sorted((folder / "spec" / "stress").glob("*/post.log")):
        lines += [line.strip() for line in log.read_text().splitlines() if line.startswith("stress ")]
    return lines


def deck_cells(folder):
    """{cell: how the decks of a corner's runs held it}, from the header line of each cell in their cells.spice."""
    held = {}
    for cells in sorted((folder / "spec").glob("*/*/cells.spice")):
        for line in cells.read_text().splitlines():
            if line.startswith("* ") and not line.startswith("* The cells of"):
                name, _, how = line[2:].partition(", ")
                held.setdefault(name, set()).add(how or "as its netlist")
    return held


def verdict(status):
    """signoff's verdict word and stretch mark, without the netlist words of a design run's table."""
    return status.replace(" on the schematic", "")


def named(cells):
    """Cells for a sentence, the kit's standard cells gathered under their library."""
    kit = "sky130_fd_sc_hd__"
    own = [f"``{cell}``" for cell in cells if not cell.startswith(kit)]
    library = [cell[len(kit):] for cell in cells if cell.startswith(kit)]
    if library:
        own.append(f"{len(library)} cells of the kit's sky130_fd_sc_hd library ({', '.join(library)})")
    return ", ".join(own) or "no cell"


def scope(entry):
    """Where the whole-circuit configuration holds a row, for the rows that it does not hold everywhere."""
    notes = []
    if entry.get("corners"):
        notes.append("held at " + ", ".join(entry["corners"]) + " only")
    for name, value in entry.get("at", {}).items():
        notes.append(f"run with {name} = {value:g}")
    return f" ({'; '.join(notes)})" if notes else ""


def misses(names, found, specs):
    """Each missed verdict, with what stands for it: an open row, a stretch, or a row not held there."""
    listed = {row for config, row in results.pending() if config == "reith"}
    text = []
    for row in dict.fromkeys(entry[0] for name in names for entry in found[name]):
        missed = [name for name in names for entry in found[name] if entry[0] == row and entry[5].startswith("missed")]
        if not missed:
            continue
        entry = specs.get(row, {})
        if row in listed:
            why = "open in signoff/pending (reith:spec:" + row + ")"
        elif entry.get("stretch"):
            why = "a stretch row, which gates nothing"
        elif entry.get("corners"):
            why = "the specification holds this row at " + ", ".join(entry["corners"]) + " only"
        else:
            why = "NOT LISTED: neither mended nor in signoff/pending"
        text.append(f"- ``{row}``, missed at {', '.join(missed)}: {why}.")
    head = ["Misses", "------", ""]
    return head + (text if text else ["No row is missed at any crossing."]) + [""]


def table(header, body):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        text.append(f"   * - {row[0]}")
        text += [f"     - {cell}" for cell in row[1:]]
    return text + [""]


def main(argv):
    if len(argv) < 3:
        print("usage: crossings.py RUNS_FOLDER BENCH [BENCH ...]", file=sys.stderr)
        return 2
    runs, benches = pathlib.Path(argv[1]), argv[2:]
    settings = corners()
    found, broken, devices, held = {}, {}, {}, {}
    for name in settings:
        folder = runs / name
        try:
            found[name] = rows(folder)
        except CrossingError as error:
            broken[name] = [("all", str(error))]
            continue
        broken[name] = failures(folder, benches)
        devices[name] = worst_devices(folder)
        held[name] = deck_cells(folder)

    record = runs / "run.txt"
    if not record.is_file():
        print(f"crossings.py: {record} is missing, so the page could not name its run", file=sys.stderr)
        return 1
    commit, _, day = record.read_text().strip().partition(" ")
    out = ["Crossings", "=========", "",
           ".. This page is generated by doc/crossings.py from the runs of `make crossings`; edit the script, not the page.", "",
           "Beyond the three sign-off corners, the specification's ranges allow these crossings of process, supply,",
           f"temperature and passives. ``make crossings`` on commit {commit} ({day}) ran the benches " +
           ", ".join(f"``{bench}``" for bench in benches),
           "once at each of them, with the drawn blocks extracted as ``signoff/reith.toml`` gives them. The limits and verdicts are",
           "signoff's own, from each run's table. A row that the configuration holds only at some corners, or runs",
           "at a set supply, says so beside its limit: its verdict at a crossing is shown, but the specification",
           "does not ask for that row there.", ""]
    extracted = sorted({cell for cells in held.values() for cell, how in cells.items() if "extracted by Magic" in how})
    netlists = sorted({cell for cells in held.values() for cell, how in cells.items() if "extracted by Magic" not in how})
    everywhere = all(set(extracted) <= {cell for cell, how in cells.items() if "extracted by Magic" in how} for cells in held.values())
    out += ["signoff sim writes each verdict of these runs as one on the schematic. Read from the header of each",
            "cell in the runs' cells.spice, the decks held " + named(extracted),
            "as extracted by Magic" + (" at every crossing" if everywhere and extracted else ", not at every crossing") +
            ", and " + (", ".join(f"``{cell}``" for cell in netlists) or "no other cell") + " as their netlists.", ""]
    out += table(["Crossing", "Process", "vdd", "Temperature", "Resistors and capacitors"],
                 [[name, corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C", f"{corner['res']}"] for name, corner in settings.items()])
    names = [name for name in settings if name in found]
    order = []
    for name in names:
        order += [row[0] for row in found[name] if row[0] not in order]
    specs = entries_of("benches/crossings.toml")
    body = []
    for row in order:
        limit = next(entry[4] for name in names for entry in found[name] if entry[0] == row) + scope(specs.get(row, {}))
        cells = []
        for name in names:
            entry = next((entry for entry in found[name] if entry[0] == row), None)
            cells.append(f"{entry[1]:.4g} {entry[2]}, {verdict(entry[5])}" if entry else "not run")
        body.append([f"``{row}``", limit] + cells)
    out += ["Results", "-------", ""]
    if body:
        out += table(["Row", "Limit"] + names, body)
    out += misses(names, found, specs)
    lines = [f"- {name}: {line}" for name in names for line in devices.get(name, [])]
    if lines:
        out += ["The stress bench names the device with the largest terminal voltage and the largest p-well forward", "bias:", ""] + lines + [""]
    failed = [f"- {name}, {bench}: {reason}" for name, items in broken.items() for bench, reason in items]
    out += ["Failures", "--------", ""]
    out += (["These runs printed no figure:", ""] + failed) if failed else ["Every bench printed its figures at every crossing."]
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
