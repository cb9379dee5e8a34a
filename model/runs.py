"""Block runs that the model is fitted from, and the transistor tone that it is compared with."""

import argparse
import dataclasses
import re

import numpy as np

from measure import post, sampling, spectrum, waveform

from . import decks

SOURCE_OHMS = 100.0
PERIOD = 25e-9
FIRST_FALL = 17.55e-9
SAMPLE_HZ = 40e6

# sampler run: eleven levels a side, four clock cycles each, after six cycles of lead-in
LEVELS = np.round(np.arange(-0.25, 0.2501, 0.05), 4)
LEAD_CYCLES = 6
# moments after the falling clock edge: the pedestal is read at the end of hold, as the output is
PEDESTAL_AT = 12.3e-9
SLOPE_FROM, SLOPE_TO = 6.5e-9, 10.5e-9
FEEDTHROUGH_FROM, FEEDTHROUGH_TO = 4.5e-9, 11.5e-9
TEST_AMPS = 100e-6
HOLD_AMPS = 10e-6


class RunError(Exception):
    """A block run lacks the cycles, levels or values that a fit needs."""


def _level_changes():
    """(time, differential half-swing) of the input steps, each in the middle of a hold phase."""
    changes = [(0.0, LEVELS[0])]
    for index in range(1, LEVELS.size + 1):
        value = LEVELS[index] if index < LEVELS.size else LEVELS[-2]
        changes.append((FIRST_FALL + 5e-9 + PERIOD * (LEAD_CYCLES - 1 + 4 * index), value))
    return changes


def _pwl(sign):
    """Norton current of one input for its level sequence, each step 0.1 ns long."""
    points, level = [], None
    for time, value in _level_changes():
        current = (0.45 + sign * value) / SOURCE_OHMS
        if level is None:
            points.append(f"0 {current:.6e}")
        else:
            points += [f"{time - 0.05e-9:.5e} {level:.6e}", f"{time + 0.05e-9:.5e} {current:.6e}"]
        level = current
    return "pwl(" + " ".join(points) + ")"


def sampler_body():
    stop = FIRST_FALL + PERIOD * (LEAD_CYCLES + 4 * LEVELS.size) - 5e-9
    first = FIRST_FALL + PERIOD * LEAD_CYCLES
    return f"""{decks.macro()}
* the sampler's own readings need the resolution of the ron bench
.option reltol=1e-5

iclk 0 clk pulse(0 {{vdd / 50}} 5n 0.1n 0.1n 12.4n 25n)

* differential DC levels, stepped in the middle of a hold phase, so that the step shows the hold node's feedthrough
iinp 0 inp {_pwl(+1)}
iinn 0 inn {_pwl(-1)}

* test current into each hold node through the track phase of the first two cycles of a level, one of
* each sign, and a small current through the hold phase of the first; the third cycle is left alone
ipositivep 0 xdut.hold_p pulse(0 {TEST_AMPS} {first - 12.05e-9:.5e} 0.2n 0.2n 12.8n 100n)
inegativep 0 xdut.hold_p pulse(0 {-TEST_AMPS} {first - 12.05e-9 + PERIOD:.5e} 0.2n 0.2n 12.8n 100n)
ipositiven 0 xdut.hold_n pulse(0 {TEST_AMPS} {first - 12.05e-9:.5e} 0.2n 0.2n 12.8n 100n)
inegativen 0 xdut.hold_n pulse(0 {-TEST_AMPS} {first - 12.05e-9 + PERIOD:.5e} 0.2n 0.2n 12.8n 100n)
iholdp 0 xdut.hold_p pulse(0 {HOLD_AMPS} {first + 5e-9:.5e} 0.2n 0.2n 5.8n 100n)
iholdn 0 xdut.hold_n pulse(0 {HOLD_AMPS} {first + 5e-9:.5e} 0.2n 0.2n 5.8n 100n)

.control
set num_threads=1
save v(vdd) v(clk) v(inp) v(inn) v(xdut.hold_p) v(xdut.hold_n)
save @ipositivep[current] @inegativep[current] @ipositiven[current] @inegativen[current] @iholdp[current] @iholdn[current]
tran 0.1n {stop:.5e}
write sampler.raw
.endc""", stop


@dataclasses.dataclass
class SamplerSide:
    levels: np.ndarray
    ron: np.ndarray
    pedestal: np.ndarray
    hold_farads: np.ndarray
    feedthrough: np.ndarray


def read_transient(path, stop):
    plot = waveform.read_plot(path, "Transient")
    if plot.scale[-1] < stop * (1 - 1e-6):
        raise RunError(f"{path}: the run stopped at {plot.scale[-1]:.4g} s, short of {stop:.4g} s")
    return plot


def sampler_side(plot, side):
    vdd = post.supply(plot)
    falls = sampling.crossings(plot.scale, plot["clk"], vdd / 2, rising=False)
    cycles = np.round((falls - FIRST_FALL) / PERIOD).astype(int)
    if np.any(np.abs(falls - FIRST_FALL - cycles * PERIOD) > 1e-9):
        raise RunError("a falling clock edge lies off the 25 ns grid")
    by_cycle = dict(zip(cycles, falls))
    pin, hold = plot[f"in{side}"], plot[f"xdut.hold_{side}"]
    test = plot[f"i(@ipositive{side}[current])"] + plot[f"i(@inegative{side}[current])"]
    held_current = plot[f"i(@ihold{side}[current])"]

    def at(values, moments):
        return sampling.at(plot.scale, values, moments)

    levels, resistances, pedestals, farads, feedthroughs = [], [], [], [], []
    for index in range(LEVELS.size):
        first = LEAD_CYCLES + 4 * index
        if any(cycle not in by_cycle for cycle in range(first, first + 4)):
            raise RunError(f"the record lacks the cycles of level {index}")
        plus, minus, quiet, stepped = (by_cycle[first + offset] for offset in range(4))
        moments = np.array([plus, minus])
        currents = at(test, moments)
        drops = at(hold, moments) - at(pin, moments)
        if not currents[0] - currents[1] > TEST_AMPS:
            raise RunError(f"the test current at level {index} of side {side} does not change sign")
        resistances.append(float((drops[0] - drops[1]) / (currents[0] - currents[1])))

        levels.append(float(at(pin, quiet)))
        pedestals.append(float(at(hold, quiet + PEDESTAL_AT) - at(pin, quiet)))

        slope = (at(hold, plus + SLOPE_TO) - at(hold, plus + SLOPE_FROM)) / (SLOPE_TO - SLOPE_FROM)
        amps = float(np.mean(at(held_current, np.linspace(plus + SLOPE_FROM, plus + SLOPE_TO, 5))))
        if not slope > 0 or not amps > 0:
            raise RunError(f"the hold current at level {index} of side {side} does not charge the hold node")
        farads.append(amps / slope)

        # The hold node still drifts a little through the hold phase, so the drift of the quiet cycle
        # over the same span is taken off the step.
        step = at(pin, stepped + FEEDTHROUGH_TO) - at(pin, stepped + FEEDTHROUGH_FROM)
        if abs(step) < 0.02:
            raise RunError(f"the input does not step in the hold phase of level {index}")
        drift = at(hold, quiet + FEEDTHROUGH_TO) - at(hold, quiet + FEEDTHROUGH_FROM)
        moved = at(hold, stepped + FEEDTHROUGH_TO) - at(hold, stepped + FEEDTHROUGH_FROM)
        feedthroughs.append(float((moved - drift) / step))
    return SamplerSide(*(np.asarray(values, float) for values in (levels, resistances, pedestals, farads, feedthroughs)))


BUFFER_SWEEP = 0.6


def buffer_body():
    return f"""* the buffer and its bias, inputs at the 0.45 V common mode through 100 ohm
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdd 0 en ibias reith_bias
xbuffer vdd 0 hold_p hold_n inp inn outp outn vref en ibias reith_buffer
vcm cm 0 0.45
rinp cm inp 100
rinn cm inn 100
vrefsource refsource 0 1.2
rref refsource vref 1k
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* The static curve must resolve spurs near -80 dBc, far below the default tolerance of the DC solution.
.option reltol=1e-6 vntol=1e-9

* hold nodes driven differentially about the common mode
vdifference difference 0 0
bholdp hold_p 0 v=0.45 + v(difference) / 2
bholdn hold_n 0 v=0.45 - v(difference) / 2

* probe of the output node's admittance
iprobe 0 outp dc 0 ac 1

.control
set num_threads=1
dc vdifference {-BUFFER_SWEEP} {BUFFER_SWEEP} 0.005
write buffer.raw v(hold_p) v(hold_n) v(outp) v(outn)
ac dec 20 1meg 1g
write buffer_ac.raw v(outp)
.endc"""


@dataclasses.dataclass
class BufferRun:
    holds: dict
    outputs: dict
    output_farads: float
    output_siemens: float


def read_buffer(folder):
    sweep = waveform.read_plot(folder / "buffer.raw", "DC")
    if sweep.scale.size < 100 or sweep.scale[0] > -0.5 or sweep.scale[-1] < 0.5:
        raise RunError(f"{folder / 'buffer.raw'}: the sweep does not span the hold range")
    admittance_plot = waveform.read_plot(folder / "buffer_ac.raw", "AC")
    frequency = admittance_plot.scale
    admittance = 1 / admittance_plot["outp"]
    chosen = np.argmin(np.abs(frequency - 200e6))
    farads = float(admittance[chosen].imag / (2 * np.pi * frequency[chosen]))
    low = np.argmin(np.abs(frequency - 1e6))
    if not farads > 0:
        raise RunError("the output node shows no capacitance at 200 MHz")
    return BufferRun({side: sweep[f"hold_{side}"] for side in "pn"}, {side: sweep[f"out{side}"] for side in "pn"},
                     farads, float(admittance[low].real))


TONE_LINE = re.compile(r"^(iin[pn] 0 in[pn] sin\(\{0\.45 / 100\} \{-?)0\.2( / 100\} )19\.375meg( .*)$", re.MULTILINE)


def tone_body(raw, tone_hz=19.375e6, amplitude=0.2):
    """The sfdr bench's own deck at another tone or amplitude (a side's peak, V), saving the hold nodes too
    and writing the waveforms to the given raw file."""
    text = decks.project_text("benches/sfdr.sp")
    lines = text.splitlines()
    if not lines[0].startswith("*"):
        raise decks.DeckError("benches/sfdr.sp has no title line")
    body = "\n".join(lines[1:])
    body, count = TONE_LINE.subn(lambda match: f"{match[1]}{amplitude:.6g}{match[2]}{tone_hz:.9g}{match[3]}", body)
    if count != 2:
        raise decks.DeckError("benches/sfdr.sp no longer has the two tone sources that the model rewrites")
    body, count = re.subn(r"^save v\(vdd\) v\(clk\) v\(outp\) v\(outn\)$",
                          "save v(vdd) v(clk) v(outp) v(outn) v(xdut.hold_p) v(xdut.hold_n) v(inp) v(inn)", body, flags=re.MULTILINE)
    if count != 1:
        raise decks.DeckError("benches/sfdr.sp no longer has the save line that the model extends")
    body, count = re.subn(r"^write sfdr\.raw$", f"write {raw}", body, flags=re.MULTILINE)
    if count != 1:
        raise decks.DeckError("benches/sfdr.sp no longer writes sfdr.raw")
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE)
    stop = re.search(r"^tran \S+ (\S+)n$", body, flags=re.MULTILINE)
    if not stop:
        raise decks.DeckError("benches/sfdr.sp no longer has a tran line in ns")
    return decks.macro() + "\n" + body, float(stop[1]) * 1e-9


@dataclasses.dataclass
class ToneRun:
    output: np.ndarray
    hold: np.ndarray
    sfdr_db: float
    hold_sfdr_db: float
    spur_bin: int


def read_tone(path, stop, tone_hz, count=64):
    plot = read_transient(path, stop)
    figures = post.sfdr(plot, argparse.Namespace(count=count, tone=tone_hz))
    vdd = post.supply(plot)
    pairs = post.hold_pairs(plot, vdd, count)
    output = post.differential(plot, "outp", "outn", pairs[:, 1])
    hold = post.differential(plot, "xdut.hold_p", "xdut.hold_n", pairs[:, 1])
    tone = spectrum.coherent_bin(tone_hz, SAMPLE_HZ, count)
    return ToneRun(output, hold, figures["sfdr_db"], spectrum.sfdr(hold, tone).sfdr_db, int(figures["spur_bin"]))
