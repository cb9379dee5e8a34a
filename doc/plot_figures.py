#!/usr/bin/env python3
"""Draws the datasheet figures in doc/figures from the waveforms of the last `signoff run signoff/reith.toml`."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import loop, post, sampling, spectrum, waveform  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


def transient(runs, bench, corner):
    return waveform.read_plot(runs / bench / corner / f"{bench}.raw", "Transient")


def held(plot, count=64):
    vdd = post._supply(plot)
    pairs = post._pairs(plot, vdd, count)
    return pairs, post._differential(plot, "outp", "outn", pairs[:, 1])


def spectrum_figure(runs, figure):
    for corner in CORNERS:
        _, values = held(transient(runs, "sfdr", corner))
        power = spectrum.power_bins(values)
        relative = 10 * np.log10(np.maximum(power / power[31], 1e-14))
        figure.gca().plot(np.arange(power.size), relative, marker="o", markersize=3, linewidth=0.8,
                          label=f"{corner}, SFDR {spectrum.sfdr(values, 31).sfdr_db:.1f} dB")
    axes = figure.gca()
    axes.set(xlabel="bin (40 MS/s, 64 held values, tone in bin 31)", ylabel="dBc", ylim=(-120, 5))
    axes.legend(fontsize=8)
    axes.set_title("Held-value spectrum, 19.375 MHz, 0.8 Vpp differential", fontsize=9)


def ron_figure(runs, figure):
    for corner in CORNERS:
        found = post.ron_side(transient(runs, "ron", corner), "p", 55e-9, 100.0, 5e-3)
        figure.gca().plot(list(found), list(found.values()), marker="o", label=corner)
    axes = figure.gca()
    axes.set(xlabel="input, V", ylabel="Ron, ohm", ylim=(0, None))
    axes.legend(fontsize=8)
    axes.set_title("Switch on-resistance at the end of track, side p", fontsize=9)


def wakeup_figure(runs, figure):
    for corner in CORNERS:
        plot = transient(runs, "wakeup", corner)
        vdd = post._supply(plot)
        start = sampling.crossings(plot.scale, plot["en"], vdd / 2, rising=True)[0]
        moments = np.asarray(sampling.end_of_hold(plot.scale, plot["clk"], vdd, after=start))
        common = sampling.at(plot.scale, (plot["outp"] + plot["outn"]) / 2, moments)
        figure.gca().plot((moments - start) * 1e6, common, linewidth=0.9, label=corner)
    axes = figure.gca()
    axes.axhline(1.2, color="grey", linewidth=0.6)
    axes.set(xlabel="time after en, us", ylabel="output common mode at end of hold, V")
    axes.legend(fontsize=8)
    axes.set_title("Wake-up with the Nyquist tone", fontsize=9)


def loop_figure(runs, figure):
    magnitude, phase = figure.subplots(2, 1, sharex=True)
    for corner in CORNERS:
        frequency, gain = post.cmloop_gain(waveform.read_plots(runs / "cmloop" / corner / "cmloop.raw", "AC"))
        found = loop.margin(frequency, gain)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{corner}, {found.phase_margin_deg:.0f} deg")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.axhline(0, color="grey", linewidth=0.6)
    magnitude.set(ylabel="loop gain, dB")
    magnitude.legend(fontsize=8)
    phase.set(xlabel="frequency, Hz", ylabel="phase, deg")
    magnitude.set_title("Common-mode loop, double injection at the OTA's non-inverting input", fontsize=9)


FIGURES = {"spectrum": spectrum_figure, "ron": ron_figure, "wakeup": wakeup_figure, "cmloop": loop_figure}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/reith/spec", help="the spec folder of the run")
    parser.add_argument("--out", default="doc/figures")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in FIGURES.items():
        figure = plt.figure(figsize=(6, 3.6), dpi=80)
        draw(pathlib.Path(args.runs), figure)
        figure.tight_layout()
        figure.savefig(out / f"{name}.png")
        plt.close(figure)
        print(f"wrote {out / name}.png")


if __name__ == "__main__":
    main()
