"""Behavioural model of the REITH track-and-hold.

`python -m model bench` fits the model and compares its SFDR with the transistors' at the sfdr bench's
tone. `python -m model sweep` fits it and writes its SFDR over input frequency and amplitude.
"""

import argparse
import concurrent.futures
import csv
import sys

import numpy as np

from measure import sampling, spectrum, waveform

from . import decks, parameters, runs, track_hold

TONE_HZ = 19.375e6
AMPLITUDE = 0.2
SWEEP_BINS = range(3, 32, 2)
SWEEP_AMPLITUDES = np.round(np.arange(0.2, 1.001, 0.1), 3)
TRANSISTOR_BINS = (3, 15, 31)
FAILURES = (decks.DeckError, runs.RunError, parameters.FitError, waveform.WaveformError, sampling.SamplingError,
            spectrum.SpectrumError, RuntimeError)


def _simulate(corner, jobs, tones):
    """Runs the sampler levels, the buffer sweep and each transistor tone, then fits the model."""
    body, sampler_stop = runs.sampler_body()
    work = {"buffer": decks.write(corner, "buffer", f"REITH model: buffer sweep at {corner.name}", runs.buffer_body()),
            "sampler": decks.write(corner, "sampler", f"REITH model: sampler levels at {corner.name}", body)}
    stops = {}
    for name, (tone_hz, amplitude) in tones.items():
        tone_text, stops[name] = runs.tone_body(f"{name}.raw", tone_hz, amplitude)
        work[name] = decks.write(corner, name, f"REITH model: transistor tone {tone_hz / 1e6:.4g} MHz at {corner.name}", tone_text)

    # longest first, so that two workers finish together
    order = ["sampler"] + list(tones) + ["buffer"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(decks.run, work[name]) for name in order}
        for future in futures.values():
            future.result()

    buffer = runs.read_buffer(corner.folder)
    plot = runs.read_transient(corner.folder / "sampler.raw", sampler_stop)
    sides = {side: parameters.side(runs.sampler_side(plot, side), buffer.holds[side], buffer.outputs[side]) for side in "pn"}
    fitted = parameters.Parameters(sides, runs.SOURCE_OHMS, buffer.output_farads, corner.temp)
    measured = {name: runs.read_tone(corner.folder / f"{name}.raw", stops[name], tone_hz)
                for name, (tone_hz, _) in tones.items()}
    return fitted, measured


def _print_parameters(fitted):
    for name, value, unit in fitted.table():
        print(f"fitted {name}: {value:.5g} {unit}".rstrip())
    for name, side in fitted.sides.items():
        for what, residual in side.residuals.items():
            print(f"fitted {name} side, largest {what} residual: {residual:.3g}")


def bench(args):
    corner = decks.Corner()
    fitted, measured = _simulate(corner, args.jobs, {"tone": (TONE_HZ, AMPLITUDE)})
    _print_parameters(fitted)
    transistor = measured["tone"]
    found = track_hold.sfdr(fitted, TONE_HZ, AMPLITUDE)
    figures = {"sfdr_db": found.sfdr_db, "spur_bin": found.spur_bin, "transistor_sfdr_db": transistor.sfdr_db,
               "transistor_spur_bin": transistor.spur_bin, "sfdr_delta_db": abs(found.sfdr_db - transistor.sfdr_db),
               "transistor_hold_sfdr_db": transistor.hold_sfdr_db,
               "hold_sfdr_db": track_hold.sfdr(fitted, TONE_HZ, AMPLITUDE, mechanisms=track_hold.Mechanisms(buffer=False)).sfdr_db}
    for name, mechanisms in track_hold.ALONE.items():
        figures[f"sfdr_{name}_alone_db"] = track_hold.sfdr(fitted, TONE_HZ, AMPLITUDE, mechanisms=mechanisms).sfdr_db
    figures["ron_variation_pct"] = fitted.ron_variation_pct()
    figures["noise_uv"] = track_hold.noise_uv(fitted)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise RuntimeError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def sweep(args):
    corner = decks.Corner()
    tones = {}
    if corner.name in args.transistors_at:
        tones = {f"tone_bin{bin_}": (bin_ * track_hold.SAMPLE_HZ / 64, AMPLITUDE) for bin_ in TRANSISTOR_BINS}
    fitted, measured = _simulate(corner, args.jobs, tones)
    _print_parameters(fitted)
    # a side's peak is a quarter of the differential peak-to-peak amplitude
    rows = []
    for bin_ in SWEEP_BINS:
        rows.append(_point(fitted, "frequency", bin_ * track_hold.SAMPLE_HZ / 64, AMPLITUDE))
    for amplitude in SWEEP_AMPLITUDES:
        rows.append(_point(fitted, "amplitude", TONE_HZ, amplitude / 4))
    for name, run in measured.items():
        tone_hz = tones[name][0]
        rows.append({"sweep": "transistors", "tone_mhz": tone_hz / 1e6, "vpp_differential": 4 * AMPLITUDE,
                     "sfdr_db": run.sfdr_db, "spur_bin": run.spur_bin, "failure": ""})
    with (corner.folder / "sweep.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    found = [row["sfdr_db"] for row in rows if not row["failure"] and row["sweep"] != "transistors"]
    print(f"points = {len(rows)}")
    print(f"failed_points = {len(rows) - len(found) - len(measured)}")
    if not found:
        raise RuntimeError("every model point of the sweep failed")
    print(f"worst_sfdr_db = {min(found):.6g}")


def _point(fitted, kind, tone_hz, amplitude):
    """One model point; a point whose record can't give a spectrum is kept, with its reason."""
    row = {"sweep": kind, "tone_mhz": tone_hz / 1e6, "vpp_differential": 4 * amplitude}
    try:
        found = track_hold.sfdr(fitted, tone_hz, amplitude)
        row.update(sfdr_db=found.sfdr_db, spur_bin=found.spur_bin, failure="")
    except (spectrum.SpectrumError, RuntimeError) as error:
        row.update(sfdr_db=float("nan"), spur_bin=-1, failure=str(error))
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model", description=__doc__.split("\n")[0])
    parser.add_argument("command", choices=["bench", "sweep"])
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (default 1)")
    parser.add_argument("--transistors-at", nargs="*", default=[], metavar="CORNER",
                        help="sweep: also run the transistors at a few tones at these corners")
    args = parser.parse_args(argv)
    try:
        (bench if args.command == "bench" else sweep)(args)
    except FAILURES as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
