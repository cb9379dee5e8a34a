"""Figures of the REITH benches, read from the waveforms that each deck writes.

Run as `python3 -m measure.post BENCH [--dir FOLDER]` after the deck; it prints `name = value` lines.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

from . import edge, fit, loop, ron, sampling, spectrum, stress, waveform

SAMPLE_HZ = 40e6


def supply(plot):
    """The supply of the run, from the vdd node, which a bench feeds from an ideal source."""
    return float(np.median(plot["vdd"]))


def hold_pairs(plot, vdd, count):
    """The last count (end of track, end of hold) pairs: each sampling edge with the hold that follows it."""
    falls = sampling.crossings(plot.scale, plot["clk"], vdd / 2, rising=False)
    rises = sampling.crossings(plot.scale, plot["clk"], vdd / 2, rising=True)
    pairs = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size:
            pairs.append((fall, later[0]))
    if len(pairs) < count:
        raise sampling.SamplingError(f"the record holds {len(pairs)} whole hold phases, and {count} are needed")
    return np.asarray(pairs[-count:])


def differential(plot, plus, minus, moments):
    return sampling.at(plot.scale, plot[plus] - plot[minus], moments)


def function(plot, args):
    vdd = supply(plot)
    pairs = hold_pairs(plot, vdd, args.count)
    held = differential(plot, "outp", "outn", pairs[:, 1])
    inputs = differential(plot, "inp", "inn", pairs[:, 0])
    # The clock edge and the switch's kick ripple the input pins by about 0.1 mV within a few ns of the
    # sampling edge. Take the slope 5 ns either side, because a 0.1 ns difference read that ripple as slope,
    # and the fitted delay of up to 3 ns turned it into millivolts of held error.
    step = 5e-9
    slopes = (differential(plot, "inp", "inn", pairs[:, 0] + step) - differential(plot, "inp", "inn", pairs[:, 0] - step)) / (2 * step)
    line = fit.line(held, inputs, slopes)
    return {"gain": line.gain, "error_mv": line.error * 1e3, "offset_mv": line.offset * 1e3, "delay_ps": line.delay * 1e12}


def sfdr(plot, args):
    vdd = supply(plot)
    pairs = hold_pairs(plot, vdd, args.count)
    held = differential(plot, "outp", "outn", pairs[:, 1])
    tone = spectrum.coherent_bin(args.tone, SAMPLE_HZ, args.count)
    found = spectrum.sfdr(held, tone)
    if int(np.argmax(spectrum.power_bins(held)[1:]) + 1) != tone:
        raise spectrum.SpectrumError(f"the largest bin is not the tone's bin {tone}, so the record does not hold the tone")
    amplitude = np.sqrt(found.signal * 2)
    return {"sfdr_db": found.sfdr_db, "spur_bin": found.spur_bin, "amplitude_mv": amplitude * 1e3}


def ron_side(plot, side, after, source_ohms, resolution):
    """{open-circuit input level: Ron} of one side, from the test current at each end of track after a time."""
    vdd = supply(plot)
    moments = np.asarray(sampling.end_of_track(plot.scale, plot["clk"], vdd, after=after))
    if moments.size < 4:
        raise sampling.SamplingError(f"the record holds {moments.size} ends of track after {after:g} s")
    currents = sampling.at(plot.scale, plot[f"i(@ipositive{side}[current])"] + plot[f"i(@inegative{side}[current])"], moments)
    pins = sampling.at(plot.scale, plot[f"in{side}"], moments)
    drops = sampling.at(plot.scale, plot[f"xdut.hold_{side}"], moments) - pins
    # The test current returns through the input's source resistance, so the open-circuit level is the
    # pin voltage less that drop.
    levels = pins - source_ohms * currents
    active = np.abs(currents) > 0.5 * np.max(np.abs(currents))
    return ron.resistances(levels[active], currents[active], drops[active], resolution=resolution)


def ron_bench(plot, args):
    found = {side: ron_side(plot, side, args.after, args.source_ohms, args.resolution) for side in ("p", "n")}
    spreads = [ron.variation_pct(values.values()) for values in found.values()]
    every = [value for values in found.values() for value in values.values()]
    return {"variation_pct": max(spreads), "ron_max_ohm": max(every), "ron_min_ohm": min(every), "levels": len(found["p"])}


def stress_bench(plot, args):
    vdd = supply(plot)
    stress.starts_low(plot, args.starts_low, vdd)
    devices = stress.devices(args.netlist)
    extremes = stress.terminal_extremes(plot, devices)
    worst = stress.worst(extremes)
    forward = stress.forward_bias(plot, devices)
    print(f"stress worst device: {worst.device} {worst.pair} {worst.volts:.4f} V at {worst.time * 1e9:.3f} ns")
    analog = [item for item in extremes if not item.device.startswith("xdut.xctrl.")]
    if analog and len(analog) < len(extremes):
        other = stress.worst(analog)
        print(f"stress worst device outside the controller: {other.device} {other.pair} {other.volts:.4f} V at {other.time * 1e9:.3f} ns")
    print(f"stress largest p-well forward bias: {forward.device} {forward.pair} {forward.volts * 1e3:.1f} mV at {forward.time * 1e9:.3f} ns")
    figures = {"margin_mv": stress.margin_mv(extremes, vdd), "forward_mv": forward.volts * 1e3, "devices": sum(bool(item.polarity) for item in devices)}
    figures.update(controller_sequence(plot, vdd, args.ready_count, args.within))
    return figures


def edge_bench(plot, args):
    vdd = supply(plot)
    found = []
    for side in ("p", "n"):
        found += edge.sampling_edges(plot.scale, plot["clk"], vdd, side, plot[f"xdut.xsampler.gate_{side}"], plot[f"in{side}"],
                                     plot[f"xdut.xsampler.well_{side}"], plot["xdut.phi2"])
    edge.check_levels(found, ("p", "n"), args.levels, args.edges)
    first = min(found, key=lambda item: item.lead)
    farthest = max(found, key=lambda item: item.offset)
    print(f"edge least lead: side {first.side}, input {first.level:.3f} V, clk edge at {first.clock * 1e9:.3f} ns, {first.lead * 1e12:.1f} ps")
    print(f"edge largest well offset: side {farthest.side}, input {farthest.level:.3f} V, clk edge at {farthest.clock * 1e9:.3f} ns, "
          f"{farthest.offset * 1e3:.1f} mV")
    return {"well_lead_ps": first.lead * 1e12, "well_offset_mv": farthest.offset * 1e3, "edges": len(found)}


def pedestal(plot, args):
    vdd = supply(plot)
    pairs = hold_pairs(plot, vdd, args.count)
    steps = differential(plot, "outp", "outn", pairs[:, 1]) - differential(plot, "outp", "outn", pairs[:, 0])
    common = sampling.at(plot.scale, (plot["outp"] + plot["outn"]) / 2 - plot["vref"], pairs[:, 1])
    return {"diff_mv": float(np.mean(steps)) * 1e3, "diff_spread_mv": float(np.ptp(steps)) * 1e3, "cm_offset_mv": float(np.mean(common)) * 1e3}


def wakeup(plot, args):
    vdd = supply(plot)
    enabled = sampling.crossings(plot.scale, plot["en"], vdd / 2, rising=True)
    if enabled.size != 1:
        raise sampling.SamplingError(f"en rises {enabled.size} times in the record, and the bench needs exactly one")
    start = float(enabled[0])
    if plot.scale[-1] < start + args.final - 1e-9:
        raise sampling.SamplingError(f"the record ends {plot.scale[-1] - start:.3g} s after en, short of {args.final:g} s")
    moments = np.asarray(sampling.end_of_hold(plot.scale, plot["clk"], vdd, after=start))
    moments = moments[moments <= start + args.final]
    common = sampling.at(plot.scale, (plot["outp"] + plot["outn"]) / 2, moments)
    final = float(np.mean(sampling.last(list(common), 16, "ends of hold before the final value")))
    late = np.abs(common[moments >= start + args.settle] - final)
    if not late.size:
        raise sampling.SamplingError(f"no end of hold lies between {args.settle:g} s after en and the final value")
    outside = moments[np.abs(common - final) > args.band]
    reference = float(np.mean(sampling.at(plot.scale, plot["vref"], moments[-16:])))

    # ready and run from the controller
    readies = sampling.crossings(plot.scale, plot["ready"], vdd / 2, rising=True)
    runs = sampling.crossings(plot.scale, plot["xdut.run"], vdd / 2, rising=True)
    if readies.size != 1 or runs.size != 1:
        raise sampling.SamplingError(f"run rises {runs.size} and ready {readies.size} times after en, and the bench needs one each")
    ready = float(readies[0])
    after_ready = np.abs(common[moments >= ready] - final)
    if not after_ready.size:
        raise sampling.SamplingError("no end of hold lies between ready and the final value")
    return {"cm_error_mv": float(late.max()) * 1e3, "cm_offset_mv": (final - reference) * 1e3,
            "cm_final_v": final, "settle_ns": (float(outside[-1]) - start) * 1e9 if outside.size else 0.0,
            "run_ns": (float(runs[0]) - start) * 1e9, "ready_ns": (ready - start) * 1e9,
            "ready_error_mv": float(after_ready.max()) * 1e3}


def controller_sequence(plot, vdd, ready_count, within):
    """Run and ready against clk and en: each edge must come on the edge that the controller's count gives."""
    clock_falls = sampling.crossings(plot.scale, plot["clk"], vdd / 2, rising=False)
    en_rises = sampling.crossings(plot.scale, plot["en"], vdd / 2, rising=True)
    en_falls = sampling.crossings(plot.scale, plot["en"], vdd / 2, rising=False)
    run_rises = sampling.crossings(plot.scale, plot["xdut.run"], vdd / 2, rising=True)
    run_falls = sampling.crossings(plot.scale, plot["xdut.run"], vdd / 2, rising=False)
    ready_rises = sampling.crossings(plot.scale, plot["ready"], vdd / 2, rising=True)
    ready_falls = sampling.crossings(plot.scale, plot["ready"], vdd / 2, rising=False)

    def next_fall(moment, count):
        later = clock_falls[clock_falls > moment]
        return float(later[count - 1]) if later.size >= count else None

    def near(found, expected):
        return [float(moment - expected) for moment in found if expected is not None and 0 <= moment - expected < within]

    # run rises on the second falling edge after en, where en then stays high for two edges
    misses = 0
    run_delays, ready_delays, drop_delays = [], [], []
    expected_runs = expected_readies = 0
    for rise in en_rises:
        fall = en_falls[en_falls > rise]
        second = next_fall(rise, 2)
        if second is None or (fall.size and fall[0] < second):
            continue
        expected_runs += 1
        found = near(run_rises, second)
        misses += len(found) != 1
        run_delays += found
        ready_edge = next_fall(second, ready_count)
        if ready_edge is not None and (not fall.size or fall[0] > ready_edge):
            expected_readies += 1
            found = near(ready_rises, ready_edge)
            misses += len(found) != 1
            ready_delays += found
    misses += abs(run_rises.size - expected_runs)

    # en low drops run, and ready where it was high, at once
    for fall in en_falls:
        run_was_high = sampling.at(plot.scale, plot["xdut.run"], [fall - 0.5e-9])[0] > vdd / 2
        ready_was_high = sampling.at(plot.scale, plot["ready"], [fall - 0.5e-9])[0] > vdd / 2
        for was_high, falls in ((run_was_high, run_falls), (ready_was_high, ready_falls)):
            if was_high:
                found = near(falls, fall)
                misses += len(found) != 1
                drop_delays += found
    if expected_runs == 0:
        raise sampling.SamplingError("en never stays high for two falling clk edges, so the record tests nothing")
    if expected_readies == 0:
        raise sampling.SamplingError(f"en never stays high for {ready_count} falling clk edges after run, so the record tests no ready")
    figures = {"misses": misses, "run_rises": run_rises.size}

    # delays of the edges that came
    for name, delays in (("run_ns", run_delays), ("ready_ns", ready_delays), ("drop_ns", drop_delays)):
        if delays:
            figures[name] = max(delays) * 1e9
    return figures


def startup(plot, args):
    vdd = supply(plot)
    enabled = sampling.crossings(plot.scale, plot["en"], vdd / 2, rising=True)
    if enabled.size != 1:
        raise sampling.SamplingError(f"en rises {enabled.size} times in the record, and the bench needs exactly one")
    current = plot["i(vsense)"]
    tail = plot.scale >= plot.scale[-1] - args.window
    final = float(np.mean(current[tail]))
    if not final > 0:
        raise sampling.SamplingError(f"the bias current ends at {final * 1e6:.3g} uA, so the bias never started")
    outside = plot.scale[np.abs(current - final) > 0.05 * final]
    settled = float(outside[-1]) if outside.size else float(enabled[0])
    if settled >= plot.scale[-1] - args.window:
        raise sampling.SamplingError("the bias current is still moving in the last part of the record")
    return {"settle_ns": (settled - float(enabled[0])) * 1e9, "ibias_ua": final * 1e6}


def cmloop_gain(plots):
    """Frequencies and loop gain from the voltage-injection run and the current-injection run, in that order."""
    if len(plots) != 2:
        raise loop.LoopError(f"the record holds {len(plots)} AC runs, and double injection needs two")
    voltage, current = plots
    if voltage.scale.shape != current.scale.shape or np.any(voltage.scale != current.scale):
        raise loop.LoopError("the two AC runs do not share their frequencies")
    # i(vprobe) flows from sense to rep inside the source, so the current on into sense is its negative
    gain = loop.double_injection(voltage["sense"], voltage["rep"], -current["i(vprobe)"], np.ones(current.scale.size))
    return voltage.scale, gain


def cmloop(plots, args):
    found = loop.margin(*cmloop_gain(plots))
    return {"phase_margin_deg": found.phase_margin_deg, "loop_gain_db": found.loop_gain_db, "unity_mhz": found.unity_hz / 1e6}


BENCHES = {"function": (function, "Transient"), "sfdr": (sfdr, "Transient"), "ron": (ron_bench, "Transient"),
           "stress": (stress_bench, "Transient"), "edge": (edge_bench, "Transient"), "pedestal": (pedestal, "Transient"),
           "wakeup": (wakeup, "Transient"), "startup": (startup, "Transient"), "cmloop": (cmloop, "AC")}
# benches whose measure takes every run of its kind in the file, in order
EVERY_RUN = {"cmloop"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post", description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--raw", help="the waveform file (default: BENCH.raw in the run folder)")
    parser.add_argument("--netlist", help="the deck that ran (default: run.sp in the run folder)")
    parser.add_argument("--count", type=int, default=64, help="held samples to read")
    parser.add_argument("--tone", type=float, default=19.375e6, help="input tone of the sfdr bench, Hz")
    parser.add_argument("--after", type=float, default=0.0, help="ignore edges before this time, s")
    parser.add_argument("--source-ohms", type=float, default=100.0, help="ron: source resistance of each input, ohm")
    parser.add_argument("--resolution", type=float, default=5e-3, help="ron: input levels closer than this are one level, V")
    parser.add_argument("--settle", type=float, default=2e-6, help="wakeup: the row holds samples from this long after en, s")
    parser.add_argument("--final", type=float, default=4e-6, help="wakeup: the final value is taken up to this long after en, s")
    parser.add_argument("--band", type=float, default=10e-3, help="wakeup: settling band for settle_ns, V")
    parser.add_argument("--ready-count", type=int, default=31, help="stress: falling edges from run to ready")
    parser.add_argument("--within", type=float, default=3e-9, help="stress: a run or ready edge counts if it comes this soon, s")
    parser.add_argument("--starts-low", action="append", default=[], metavar="NODE",
                        help="stress: a node that the deck sets low at the operating point; the run fails unless it starts low")
    parser.add_argument("--levels", type=float, nargs=2, default=(0.25, 0.65), help="edge: the two input levels of each side, V")
    parser.add_argument("--edges", type=int, default=2, help="edge: sampling edges needed at each level of each side")
    parser.add_argument("--window", type=float, default=50e-9, help="startup: the final value is the mean of this last span, s")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir)
    args.netlist = args.netlist or folder / "run.sp"
    measure, kind = BENCHES[args.bench]
    try:
        path = args.raw or folder / f"{args.bench}.raw"
        plot = waveform.read_plots(path, kind) if args.bench in EVERY_RUN else waveform.read_plot(path, kind)
        figures = measure(plot, args)
    except (waveform.WaveformError, sampling.SamplingError, spectrum.SpectrumError, fit.FitError, ron.RonError,
            stress.NetlistError, stress.StateError, loop.LoopError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{args.bench}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
