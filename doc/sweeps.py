#!/usr/bin/env python3
"""Writes doc/sweeps.rst and the two sweep figures from the runs that `make sweeps` leaves under build/sweeps."""

import csv
import datetime
import math
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
FITTED = re.compile(r"^fitted (\w+): (\S+) ?(.*)$")
SHOWN = [("ron_{side}_ohm", "Ron at 0.45 V", "ohm"), ("ron_{side}_slope_ohm_per_v", "Ron slope", "ohm/V"),
         ("pedestal_{side}_mv", "pedestal at 0.45 V", "mV"), ("pedestal_{side}_slope_mv_per_v", "pedestal slope", "mV/V"),
         ("hold_{side}_pf", "hold node in hold", "pF"), ("feedthrough_{side}_pct", "hold feedthrough", "%"),
         ("buffer_{side}_gain", "buffer gain at 0.45 V", ""), ("buffer_{side}_hd3_dbc", "buffer HD3 at 0.8 Vpp", "dBc")]


def corner_run(folder, corner):
    """(rows of sweep.csv, fitted parameters, failure) of one corner's run."""
    run = folder / corner / "spec" / "sweeps" / corner
    log = run / "command.log"
    table = run / "sweep.csv"
    fitted = {}
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = FITTED.match(line.strip())
            if match:
                fitted[match[1]] = float(match[2])
    if not table.is_file():
        reason = "no run folder"
        if log.is_file():
            errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
            reason = errors[-1] if errors else "empty log"
        elif (folder / f"{corner}.log").is_file():
            lines = [line.strip() for line in (folder / f"{corner}.log").read_text(errors="replace").splitlines() if line.strip()]
            reason = lines[-1] if lines else reason
        return [], fitted, reason
    with table.open() as handle:
        rows = list(csv.DictReader(handle))
    return rows, fitted, ""


def value(row):
    return float(row["sfdr_db"]) if not row["failure"] else math.nan


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return head + (" with uncommitted changes" if dirty.strip() else "")


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + lines:
        out.append("   * - " + row[0])
        out += [f"     - {cell}" for cell in row[1:]]
    return out + [""]


def cell(number, unit="dB"):
    return "failed" if math.isnan(number) else f"{number:.1f} {unit}".strip()


def draw(runs, sweep, axis, label, path):
    figure, plot = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner in CORNERS:
        points = [row for row in runs[corner][0] if row["sweep"] == sweep]
        if points:
            plot.plot([float(row[axis]) for row in points], [value(row) for row in points], "-o", markersize=3,
                      color=COLOURS[corner], label=f"model, {corner}")
    measured = [row for row in runs["tt"][0] if row["sweep"] == "transistors"]
    if sweep == "frequency" and measured:
        plot.plot([float(row["tone_mhz"]) for row in measured], [value(row) for row in measured], "ks", markersize=5,
                  label="transistors, tt")
    if sweep == "amplitude" and measured:
        at_tone = [row for row in measured if abs(float(row["tone_mhz"]) - 19.375) < 1e-6]
        plot.plot([float(row["vpp_differential"]) for row in at_tone], [value(row) for row in at_tone], "ks", markersize=5,
                  label="transistors, tt")
    plot.axhline(60, color="grey", linewidth=0.8, linestyle="--")
    plot.set_xlabel(label)
    plot.set_ylabel("SFDR (dB)")
    plot.grid(alpha=0.3)
    plot.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    folder = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "sweeps"
    runs = {corner: corner_run(folder, corner) for corner in CORNERS}
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")

    lines = ["Model sweeps", "============", ""]
    lines += ["The behavioural model is fitted at each corner from block runs of the transistors (the extracted",
              "sampler in the whole macro at eleven DC levels, and a DC sweep of the buffer with its loop), then gives",
              "the held output for any tone. These tables hold its SFDR over input frequency and amplitude, which the",
              "transistor benches are too slow to cover. Every held record has 64 values at 40 MS/s, as in the sfdr",
              "bench, so each tone is a whole number of cycles of the record.", "",
              f"The run: ``make sweeps`` on commit {commit()}, {date}. Model curves come from the model fitted at each",
              "corner. The transistor points come from the sfdr bench's deck at other tones, run on the extracted",
              "sampler with the other blocks as schematics, at tt only.", ""]

    frequencies = sorted({float(row["tone_mhz"]) for corner in CORNERS for row in runs[corner][0] if row["sweep"] == "frequency"})
    amplitudes = sorted({float(row["vpp_differential"]) for corner in CORNERS for row in runs[corner][0] if row["sweep"] == "amplitude"})
    measured = {float(row["tone_mhz"]): value(row) for row in runs["tt"][0] if row["sweep"] == "transistors"}

    def lookup(corner, sweep, axis, target):
        for row in runs[corner][0]:
            if row["sweep"] == sweep and abs(float(row[axis]) - target) < 1e-9:
                return value(row)
        return math.nan

    lines += ["SFDR against input frequency", "----------------------------", "",
              "A 0.8 Vpp differential tone at each odd bin from 3 to 31 of 64.", ""]
    lines += table(["Tone", "tt, model", "slow_cold, model", "fast_hot, model", "tt, transistors"],
                   [[f"{tone:.3f} MHz"] + [cell(lookup(corner, "frequency", "tone_mhz", tone)) for corner in CORNERS]
                    + [cell(measured[tone]) if tone in measured else ""] for tone in frequencies])
    lines += [".. image:: figures/sfdr_frequency.png", ""]

    lines += ["SFDR against amplitude", "----------------------", "", "The 19.375 MHz tone of the sfdr bench.", ""]
    lines += table(["Amplitude", "tt, model", "slow_cold, model", "fast_hot, model"],
                   [[f"{amplitude:.1f} Vpp"] + [cell(lookup(corner, "amplitude", "vpp_differential", amplitude)) for corner in CORNERS]
                    for amplitude in amplitudes])
    lines += [".. image:: figures/sfdr_amplitude.png", ""]

    lines += ["Fitted parameters", "-----------------", ""]
    shown = [(key.format(side=side), f"{label}, side {side}", unit) for key, label, unit in SHOWN for side in "pn"]
    shown.append(("output_pf", "output node", "pF"))
    lines += table(["Parameter"] + list(CORNERS),
                   [[f"{label} ({unit})" if unit else label] + [f"{runs[corner][1][key]:.4g}" if key in runs[corner][1] else "none"
                                                                 for corner in CORNERS] for key, label, unit in shown])

    lines += ["Failures", "--------", ""]
    failures = [f"{corner}: the run gave no sweep ({runs[corner][2]})" for corner in CORNERS if runs[corner][2]]
    failures += [f"{corner}, {row['sweep']} {row['tone_mhz']} MHz {row['vpp_differential']} Vpp: {row['failure']}"
                 for corner in CORNERS for row in runs[corner][0] if row["failure"]]
    lines += [f"- {failure}" for failure in failures] if failures else ["No corner and no point failed in this run."]
    (ROOT / "doc" / "sweeps.rst").write_text("\n".join(lines).rstrip() + "\n")

    draw(runs, "frequency", "tone_mhz", "input tone (MHz), 0.8 Vpp differential", ROOT / "doc" / "figures" / "sfdr_frequency.png")
    draw(runs, "amplitude", "vpp_differential", "amplitude (Vpp differential), 19.375 MHz", ROOT / "doc" / "figures" / "sfdr_amplitude.png")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
