#!/usr/bin/env python3
"""Draws the datasheet figures in doc/figures from the run folders of `signoff sim` or `signoff run`."""

import argparse
import datetime
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import results  # noqa: E402
from measure import loop, post, ron, sampling, spectrum, waveform  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}

# the wakeup bench's own settings of measure.post
WAKEUP = argparse.Namespace(settle=2e-6, final=4e-6, band=10e-3)


class FigureError(Exception):
    """A run that a figure needs is missing, is there twice, or lacks what the figure reads."""


class Runs:
    """The run folders of one or more `signoff sim --out` or `signoff run` folders, by bench and corner."""

    def __init__(self, roots, origin=None):
        self.roots = [pathlib.Path(root) for root in roots]
        self.origin = origin

    def find(self, bench, corner, condition=""):
        """The one folder of a bench at a corner; condition is the --at part of its name (temp_125)."""
        name = f"{corner}_{condition}" if condition else corner
        found = []
        for root in self.roots:
            for folder in sorted((root / "spec" / bench).glob(name + "*")):
                rest = folder.name[len(name):]
                if folder.is_dir() and (rest == "" or (condition and re.fullmatch(r"(\.0+)?", rest))):
                    found.append(folder)
        if not found:
            raise FigureError(f"no run of {bench} at {name} under {', '.join(map(str, self.roots))}")
        if len(found) > 1:
            raise FigureError(f"{len(found)} runs of {bench} at {name}: {', '.join(map(str, found))}")
        return found[0]

    def stamp(self, folder):
        """Commit and date of a run: from origin.txt beside its spec folder, else from --origin."""
        root = folder.parents[2]
        origin = root / "origin.txt"
        if origin.is_file():
            lines = origin.read_text().split("\n")
            if len(lines) < 2 or not lines[0].startswith("commit ") or not re.fullmatch(r"\d{4}-\d\d-\d\d", lines[1]):
                raise FigureError(f"{origin}: expected a commit line and a date line")
            return f"{lines[0]}, {lines[1]}"
        if not self.origin:
            raise FigureError(f"{root} has no origin.txt, so give --origin with its commit")
        day = datetime.datetime.fromtimestamp((folder / "run.sp").stat().st_mtime, datetime.timezone.utc)
        return f"{self.origin}, {day:%Y-%m-%d}"

    def caption(self, bench, folders, condition=""):
        """One line naming the bench, its runs and what was simulated."""
        stamps = sorted({self.stamp(folder) for folder in folders})
        sources = sorted({results.describe(folder) for folder in folders})
        corners = ", ".join(CORNERS) + (f" at {condition}" if condition else "")
        return f"bench {bench} at {corners}; {'; '.join(stamps)}; {'; '.join(sources)}"


def transient(folder, bench):
    return waveform.read_plot(folder / f"{bench}.raw", "Transient")


def printed(folder, name):
    """A figure that the deck printed as `name = value` in its log."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", (folder / "run.log").read_text(), re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"{folder / 'run.log'}: {len(found)} lines print {name}, and one is needed")
    return float(found[0])


def ron_figure(runs, figure):
    axes = figure.gca()
    folders = [runs.find("ron", corner) for corner in CORNERS]
    for corner, folder in zip(CORNERS, folders):
        plot = transient(folder, "ron")
        for side, style in (("p", "-"), ("n", "--")):
            found = post.ron_side(plot, side, 55e-9, 100.0, 5e-3)
            levels, values = np.array(list(found)), np.array(list(found.values()))
            label = f"{corner}, side {side}, spread {ron.variation_pct(values):.1f} %"
            axes.plot(levels, values, style, marker="o", markersize=3, color=COLOURS[corner], label=label)
    axes.set(xlabel="input level, V", ylabel="Ron, ohm", ylim=(0, None))
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    axes.set_title("Switch on-resistance at the end of track", fontsize=9)
    return runs.caption("ron", folders)


def noise_figure(runs, figure):
    axes = figure.gca()
    folders = [runs.find("noise", corner, "temp_125") for corner in CORNERS]
    for corner, folder in zip(CORNERS, folders):
        plot = waveform.read_plot(folder / "noise.raw", "Noise")
        frequency, density = np.real(plot.scale), np.abs(plot["onoise_spectrum"])
        if frequency.size < 10 or not np.all(np.isfinite(density)):
            raise FigureError(f"{folder / 'noise.raw'}: the density is too short or not finite")
        total = np.sqrt(np.trapezoid(density ** 2, frequency)) * 1e6
        label = f"{corner}, {printed(folder, 'out_uv'):.1f} uV rms (area {total:.1f})"
        axes.loglog(frequency, density * 1e9, color=COLOURS[corner], label=label)
    axes.set(xlabel="frequency, Hz", ylabel="differential output noise, nV/rtHz")
    axes.legend(fontsize=7, title="125 C, 1 kHz to 10 GHz", title_fontsize=7)
    axes.set_title("Output noise density in track mode, an estimate from .noise", fontsize=9)
    return runs.caption("noise", folders, "125 C")


def wakeup_figure(runs, figure):
    folders = [runs.find("wakeup", corner) for corner in CORNERS]
    plots = [transient(folder, "wakeup") for folder in folders]
    ready = all("ready" in plot for plot in plots)
    ratios = [3, 1, 2] if ready else [3, 2]
    if ready:
        figure.set_size_inches(6.4, 5.6)
    panels = figure.subplots(len(ratios), 1, gridspec_kw={"height_ratios": ratios})
    common_axes, error_axes = panels[0], panels[-1]
    for corner, plot in zip(CORNERS, plots):
        vdd = post.supply(plot)
        start = sampling.crossings(plot.scale, plot["en"], vdd / 2, rising=True)[0]
        moments = np.asarray(sampling.end_of_hold(plot.scale, plot["clk"], vdd, after=start))
        moments = moments[moments <= start + WAKEUP.final]
        common = sampling.at(plot.scale, (plot["outp"] + plot["outn"]) / 2, moments)
        found = post.wakeup(plot, WAKEUP)
        final = found["cm_final_v"]
        label = (f"{corner}, final {final:.3f} V, within 10 mV from {found['settle_ns']:.0f} ns, "
                 f"{found['cm_error_mv']:.1f} mV after 2 us")
        if ready:
            rises = sampling.crossings(plot.scale, plot["ready"], vdd / 2, rising=True)
            label += f", ready at {(rises[0] - start) * 1e9:.0f} ns" if rises.size else ", ready never rises"
            panels[1].plot((plot.scale - start) * 1e6, plot["ready"] / vdd, color=COLOURS[corner])
        after = (moments - start) * 1e6
        common_axes.plot(after, common, linewidth=0.9, color=COLOURS[corner], label=label)
        error_axes.plot(after, (common - final) * 1e3, linewidth=0.9, color=COLOURS[corner])
    common_axes.set(xlim=(-0.05, 1.0), ylabel="common mode, V")
    common_axes.legend(fontsize=6.5)
    common_axes.set_title("Wake-up with the Nyquist tone, output common mode at the end of each hold", fontsize=9)
    if ready:
        panels[1].set(xlim=(-0.05, 1.0), ylabel="ready / vdd")
    panels[-2].set(xlabel="time after en rises, us")
    error_axes.axhspan(-10, 10, color="grey", alpha=0.15, linewidth=0)
    error_axes.axvline(2.0, color="grey", linewidth=0.6)
    error_axes.set(xlim=(-0.05, 4.05), ylim=(-15, 15), xlabel="time after en rises, us", ylabel="from final, mV")
    return runs.caption("wakeup", folders)


def spectrum_figure(runs, figure):
    axes = figure.gca()
    folders = [runs.find("sfdr", corner) for corner in CORNERS]
    for offset, (corner, folder) in zip((-0.2, 0.0, 0.2), zip(CORNERS, folders)):
        plot = transient(folder, "sfdr")
        pairs = post.hold_pairs(plot, post.supply(plot), 64)
        values = post.differential(plot, "outp", "outn", pairs[:, 1])
        power = spectrum.power_bins(values)
        found = spectrum.sfdr(values, 31)
        relative = 10 * np.log10(np.maximum(power / power[31], 1e-14))
        bins = np.arange(1, power.size) + offset
        axes.vlines(bins, -130, relative[1:], color=COLOURS[corner], linewidth=1.2)
        axes.plot(bins, relative[1:], "o", markersize=2.5, color=COLOURS[corner],
                  label=f"{corner}, SFDR {found.sfdr_db:.1f} dB, spur in bin {found.spur_bin}")
    axes.set(xlabel="bin (40 MS/s, 64 held values, tone in bin 31)", ylabel="dBc", ylim=(-130, 5), xlim=(0, 33))
    axes.legend(fontsize=7, loc="center left")
    axes.set_title("Held-value spectrum, 19.375 MHz, 0.8 Vpp differential", fontsize=9)
    return runs.caption("sfdr", folders)


def loop_figure(runs, figure):
    magnitude, phase = figure.subplots(2, 1, sharex=True)
    folders = [runs.find("cmloop", corner) for corner in CORNERS]
    for corner, folder in zip(CORNERS, folders):
        frequency, gain = post.cmloop_gain(waveform.read_plots(folder / "cmloop.raw", "AC"))
        found = loop.margin(frequency, gain)
        label = f"{corner}, {found.phase_margin_deg:.1f} deg at {found.unity_hz / 1e6:.1f} MHz"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[corner], label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=COLOURS[corner])
    magnitude.axhline(0, color="grey", linewidth=0.6)
    magnitude.set(ylabel="loop gain, dB")
    magnitude.legend(fontsize=7)
    phase.set(xlabel="frequency, Hz", ylabel="phase, deg")
    magnitude.set_title("Common-mode loop gain, double injection at the OTA's non-inverting input", fontsize=9)
    return runs.caption("cmloop", folders)


FIGURES = {"ron": ron_figure, "noise": noise_figure, "wakeup": wakeup_figure, "spectrum": spectrum_figure,
           "cmloop": loop_figure}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", metavar="RUN_FOLDER",
                        help="the --out folder of each signoff sim, or build/signoff/reith of a signoff run")
    parser.add_argument("--origin", help="commit of runs that carry no origin.txt, as in 'commit 2c8eb70'")
    parser.add_argument("--out", default="doc/figures")
    parser.add_argument("--only", nargs="+", choices=sorted(FIGURES), default=sorted(FIGURES))
    args = parser.parse_args(argv)
    runs = Runs(args.roots, args.origin)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = False
    for name in args.only:
        figure = plt.figure(figsize=(6.4, 5.0 if name == "wakeup" else 4.0), dpi=90)
        try:
            caption = FIGURES[name](runs, figure)
        except (FigureError, results.ResultsError, waveform.WaveformError, sampling.SamplingError,
                spectrum.SpectrumError, loop.LoopError, ron.RonError, OSError) as error:
            print(f"plot_figures: {name}: {error}", file=sys.stderr)
            plt.close(figure)
            failed = True
            continue
        figure.tight_layout(rect=(0, 0.05, 1, 1))
        figure.text(0.01, 0.01, caption, fontsize=5.5, color="dimgrey")
        figure.savefig(out / f"{name}.png")
        plt.close(figure)
        print(f"wrote {out / name}.png: {caption}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
