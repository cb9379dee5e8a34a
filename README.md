# REITH

REITH is a differential track-and-hold hard macro on SKY130 for the 10-bit SAR of a radio receiver's
baseband. It samples at 40 MS/s with 60 dB SFDR for a 0.8 Vpp differential tone near Nyquist, takes
its input at a 0.45 V common mode and drives the SAR's 0.5 pF a side at a 1.2 V common mode. It has a
power-down pin and a defined wake-up.

Each side samples through a bootstrapped nfet_01v8 in deep n-well. While tracking, the switch's
p-well follows its source, so neither its gate drive nor its threshold depends on the input, and the
on-resistance stays flat. While holding, the well is grounded. The bootstrap keeps every terminal
voltage within the supply even though the gate rises above it. The held value drives a PMOS source
follower (pfet_01v8_lvt, body on source), whose current a replica loop on a five-transistor OTA trims
so that the outputs sit at the 1.2 V reference. The replica follows the held values, as the outputs
do, for its DC level, and a one-unit replica on the input common mode gives the loop its speed. A beta
multiplier biases the loop, and en powers everything down. A small controller of kit standard cells
synchronises en to the clock and raises ready once the outputs have settled. The datasheet,
`doc/datasheet.rst`, describes the macro as a SAR team integrates it.

```
              vdd                                     vref (1.2 V, 1 kOhm)
               |                                        |
 inp --100R--+--[reith_sampler: bootstrap switch]--hold_p--[reith_buffer: PMOS SF]-- outp --0.5 pF
 inn --100R--+--[reith_sampler: bootstrap switch]--hold_n--[reith_buffer: PMOS SF]-- outn --0.5 pF
             |         ^ phi1 phi1_b phi2                |         ^ vcs
             |                                  held replica (4 + 4 units) --25k--+
             +-- 2 x 50 kOhm averager -> vicm -> fast replica (1 unit) ---1 pF----+-> 5T OTA (against vref)
 clk -->[reith_clkgen: run-gated NAND non-overlap]   [reith_bias: beta multiplier] -> ibias (10 uA)
 en  --> bias, buffer, [reith_ctrl: en synchroniser on the falling clk edge, ready counter] -> run, ready
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply; the deep n-well sits at vdd |
| inp, inn | analog in | 0.45 V common mode, 0.8 Vpp differential | tracked while clk is high |
| outp, outn | analog out | 1.2 V common mode | each drives 0.5 pF |
| clk | digital in | 40 MHz, 50 % duty | high is track, the falling edge samples |
| en | digital in | high is on | low powers the macro down, and must be low while the supply comes up |
| vref | analog in | 1.2 V | output common-mode reference, a gate input only |
| ready | digital out | vdd logic | high once the outputs have settled after en rises |

en is asynchronous. reith_ctrl synchronises it on the falling clk edge with two flops into run,
which starts the clock driver, so sampling starts at the second falling edge after en rises at any
phase. ready rises 31 falling edges later, twice the slowest settling of the output common mode to
10 mV (378 ns at slow_cold), which puts it 0.80 to 0.83 us after en by the phase of clk (0.819 us in
the wakeup bench at every corner). When en falls, run and ready fall within 2 ns, whether clk runs
or not, because every flop is cleared asynchronously while en is low. The controller's flops are
clocked through the kit's clock gate, enabled by en, so nothing in it toggles in power-down.
en must be held low while the supply comes up, because only en low clears the controller. With
en high during power-up the flops wake in any state, and ready can rise before the outputs have
settled.
The SAR should take held values only while ready is high, and the sfdr and function benches read
theirs after ready.

## Results

The table below is written by `doc/results.py` from the folders of the CI run named under it, and
its netlist column from what each run simulated. Every whole-circuit row runs on the extracted
sampler and clock driver (Magic's extraction of `layout/reith_sampler.tcl` and
`layout/reith_clkgen.tcl`, capacitance only) with the buffer and bias as schematics (transistors
with the kit's models, junction areas and the estimated wire loads between the blocks) and the
controller in one of its three views. The row `sampler_ron_flatness` runs on the extracted sampler
alone, and `phase_delay` on the extracted clock driver into the extracted sampler. The model rows
come from the model bench, which fits the model and runs the transistor tone in the same bench; the
controller's rows come from Icarus and the stock flow, and `ctrl_cells_sequence` from the stress
bench. Rows in `signoff/pending` are open; the
verdict of each configuration is SIGNOFF OPEN (`reith`) and SIGNOFF PASS (`reith_sampler`,
`reith_clkgen`).

The run: `.ci/run` (`make check`) on a fresh clone of commit 258dac1, 2026-12-25, with the
distribution's python3 first on PATH and an empty HOME.

| Row | Limit | tt | slow_cold | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| held_gain_typical | 0.85 to 1 | 0.866 |  |  | extracted clock driver, sampler; schematic buffer, bias; controller's gate netlist in Icarus | pass |
| held_error | at most 2 mV | 0.195 mV | 0.257 mV | 0.258 mV | extracted clock driver, sampler; schematic buffer, bias; controller's gate netlist in Icarus | pass |
| sfdr | at least 60 dB | 78.7 dB | 73.2 dB | 69.0 dB | extracted clock driver, sampler; schematic buffer, bias; controller's gate netlist in Icarus | pass |
| ron_flatness | at most 10 % | 4.542 % | 6.126 % | 2.615 % | extracted clock driver, sampler; schematic buffer, bias; controller's gate netlist in Icarus | pass |
| overstress | at least 0 mV | -216.7 mV | -185.6 mV | -162.6 mV | extracted clock driver, sampler; schematic buffer, bias; controller as the kit's extracted cells | open (signoff/pending) |
| pedestal_sigma | at most 3 mV, sigma of 30 samples | 0.048 mV |  |  | extracted clock driver, sampler; schematic buffer, bias; controller's gate netlist in Icarus | pass |
| wakeup_cm | at most 10 mV | 1.156 mV | 3.607 mV | 0.598 mV | extracted clock driver, sampler; schematic buffer, bias; controller's gate netlist in Icarus | pass |
| power | at most 3.6 mW | 1.924 mW |  |  | extracted clock driver, sampler; schematic buffer, bias; controller's gate netlist in Icarus | pass |
| noise | at most 200 uV | 128.2 uV (temp=125) | 115.7 uV (temp=125) | 141.2 uV (temp=125) | extracted clock driver, sampler; schematic buffer, bias; controller's settled state | pass |
| model_sfdr | at most 3 dB | 2.875 dB |  |  | model | pass |
| sfdr_stretch | at least 66 dB, stretch | 78.7 dB | 73.2 dB | 69.0 dB | extracted clock driver, sampler; schematic buffer, bias; controller's gate netlist in Icarus | stretch, gates nothing |
| powerdown_stretch | at most 2 uA, stretch | 0.664 uA (temp=125) | 0.101 uA (temp=125) | 6.391 uA (temp=125) | extracted clock driver, sampler; schematic buffer, bias; controller as the kit's extracted cells | stretch, gates nothing |
| cm_loop_stability | at least 60 deg | 67.6 deg | 68.7 deg | 66.0 deg | schematic bias, buffer | pass |
| bias_startup | at most 1000 ns | 99.6 ns | 192.9 ns | 69.8 ns | schematic bias, buffer | pass |
| ctrl_bench | at most 0 | 0.000 |  |  | controller RTL and gate netlist in Icarus | pass |
| ctrl_reset | at most 0 | 0.000 |  |  | controller RTL and gate netlist in Icarus | pass |
| ctrl_routed | at most 0 | 0.000 |  |  | controller through the stock flow | pass |
| ctrl_slack_slow | at least 0 ns | 0.581 ns |  |  | controller through the stock flow | pass |
| ctrl_slack_fast | at least 0 ns | 0.167 ns |  |  | controller through the stock flow | pass |
| sfdr_fast_low_supply | at least 60 dB |  |  | 63.0 dB (vdd=1.62) | extracted clock driver, sampler; schematic buffer, bias; controller's gate netlist in Icarus | pass |
| overstress_target | at least 50 mV | -216.7 mV | -185.6 mV | -162.6 mV | extracted clock driver, sampler; schematic buffer, bias; controller as the kit's extracted cells | open (signoff/pending) |
| pwell_forward_bias | at most 300 mV | 81.9 mV | 96.8 mV | 94.3 mV | extracted clock driver, sampler; schematic buffer, bias; controller as the kit's extracted cells | pass |
| well_open | at least 50 ps | 664.9 ps | 991.7 ps | 540.5 ps | extracted clock driver, sampler; schematic buffer, bias; controller's gate netlist in Icarus | pass |
| well_open_high_supply | at least 50 ps |  | 604.4 ps (vdd=1.98) |  | extracted clock driver, sampler; schematic buffer, bias; controller's gate netlist in Icarus | pass |
| noise_operating_point | at least 0.8 | 0.847 (temp=125) | 0.860 (temp=125) | 0.830 (temp=125) | extracted clock driver, sampler; schematic buffer, bias; controller's settled state | pass |
| cm_offset | -30 to 30 mV | -7.897 mV | -6.287 mV | -9.335 mV | extracted clock driver, sampler; schematic buffer, bias; controller's gate netlist in Icarus | pass |
| cm_offset_mismatch | -30 to 30 mV, 3sigma of 30 samples | -18.3 to 2.418 mV |  |  | extracted clock driver, sampler; schematic buffer, bias; controller's gate netlist in Icarus | pass |
| ready_delay | at most 1000 ns | 818.7 ns | 818.7 ns | 818.6 ns | extracted clock driver, sampler; schematic buffer, bias; controller's gate netlist in Icarus | pass |
| ready_settled | at most 10 mV | 1.156 mV | 3.607 mV | 0.598 mV | extracted clock driver, sampler; schematic buffer, bias; controller's gate netlist in Icarus | pass |
| ctrl_cells_sequence | at most 0 | 0.000 | 0.000 | 0.000 | extracted clock driver, sampler; schematic buffer, bias; controller as the kit's extracted cells | pass |
| ctrl_netlist_current | at most 0 | 0.000 |  |  | controller through the stock flow | pass |
| model_sfdr_floor | at least 60 dB | 75.9 dB |  |  | model | pass |
| sampler_ron_flatness | at most 10 % | 3.445 % | 5.627 % | 2.307 % | extracted sampler; schematic clock driver | pass |
| phase_delay | at least 250 ps | 785.4 ps | 1150 ps | 651.4 ps | extracted clock driver, sampler | pass |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and
fast_hot (ff, 1.98 V, 125 C, low resistors and capacitors). The noise and power-down rows run at
125 C at each corner's process and supply, `sfdr_fast_low_supply` at fast_hot with 1.62 V, and
`well_open_high_supply` at slow_cold with 1.98 V. The crossings beyond these corners are in
`doc/crossings.rst`, from `make crossings` on commit 79d48aa with the controller as the kit's
extracted cells and the drawn clock driver; that page lists each miss with what stands for it.

Beside the noise row, the model's kT/C estimate of the hold and output nodes alone is 78.6 uV at tt
(model bench, same run). The model gives 75.9 dB of SFDR at tt against 78.7 dB from the transistors
in the same bench, 2.9 dB apart against the 3 dB of `model_sfdr`, and a Ron spread of 3.73 %. The
controller's flow run took 79 s and gives 31 cells. In the stress bench, with the controller as the
kit's extracted cells, run rises at most 1.18, 2.16 and 0.89 ns after its falling clk edge at tt,
slow_cold and fast_hot, ready 0.85, 1.47 and 0.64 ns after its edge, and en low drops both within
0.97, 1.50 and 0.76 ns. The edge bench puts the well's release (`well_open`) 664.9, 991.7 and
540.5 ps after the switch's gate has passed its input + 0.5 V, and either p-well at most 36.0,
33.4 and 43.1 mV from its input at that moment (39.8 mV at slow_cold with 1.98 V).

### Overstress

The overstress margin is vdd + 100 mV less the worst VGS, VGD, VDS or VGB of any device over the
stress bench: the whole macro with the controller as the kit's extracted cells, a full-scale tone,
and en rising with clk low and high, falling with clk high, low and stopped, and a pulse shorter
than a period, every device scanned. The devices that set it in the run above:

| Corner | Whole macro | Outside the controller |
|---|---|---|
| tt | -216.7 mV, clock gate xclock_gate (dlclkp_1), its latch's PMOS x15 (VDS) in the clock period after en rises | 18.0 mV, buffer xloop.xsr (VDS, fast replica source) |
| slow_cold | -185.6 mV, clock gate xclock_gate (dlclkp_1), x15 (VDS) in the clock period after en rises | 50.9 mV, sampler x50 as extracted (VGS) |
| fast_hot | -162.6 mV, clock enable xclock_enable (and2_1), x5 (VDS) as en falls with clk high | 32.2 mV, buffer xloop.xsr (VDS) |

The clock gate's latch has no reset and is shut while en is low, so it wakes in either state; the
bench starts it at 0, the state that reads the lower margin (design notes, "Clock gate's latch
woke in the solver's state").

The kit's flops and latches trap charge on a node of their master latch each time they store a 1,
2.08 V across a device at a 1.8 V supply at tt, and every kit flop and latch has that stack
(design notes, "What no kit flop avoids"; each kit cell alone in `doc/cell_stress.rst`). Three
recorded attempts on the controller did not bring it inside the limit, so the locked `overstress`
row and our own target of 50 mV (`overstress_target`) stand in `signoff/pending`, with their best
figures and the attempts. Over the five crossings that `make crossings` runs, the margin is
-229.2 mV at worst (ss, -40 C, 1.98 V, the clock gate; `make crossings` on 79d48aa, before the
bench set the latch's state). The row also fails at ff, -40 C, 1.98 V
(low resistors and capacitors), a crossing that those five do not include.

### Wire loads

The drawn sampler and clock driver carry their own wiring. reith_top still estimates the wires
between the blocks: 16 fF on each hold net (about 120 um of metal 2 from the sampler's hold pins to
the follower gates), 30 fF on each of the three phase lines (about 250 um of metal 2 from the clock
driver to both sides of the sampler), and 10 fF on run (about 80 um of metal 2 from the controller
to the clock driver). The buffer, bias and controller are not drawn yet, so their inner wiring is
not counted.

### CI time

| Configuration | Part | Time |
|---|---|---|
| everything | `.ci/run` from a fresh clone, venv, tests, layouts and controller view included | 1273 s |
| set-up | venv, `make test`, both layouts, the controller's Icarus view | 34 s |
| reith | spec rows, three corners and 30 mismatch samples, the model bench, ctrl_sim and ctrl_flow | 885 s |
| reith | planted faults (swapped OTA inputs, late ready, regular-VT followers) | 215 s |
| reith_clkgen | DRC 8 s, LVS 1 s, extraction 1 s, clkgen_phase 35 s, planted fault 39 s | 74 s |
| reith_sampler | DRC 7 s, LVS 2 s, extraction 2 s, sampler_ron 59 s, planted fault 4 s | 63 s |

These come from the run above, on 8 cores with nothing else of ours running, read from the time
stamps of its build folders and signoff's own times per group. The spec rows end with the stress
bench, whose three runs (one for each corner) start 161 to 170 s into them and took 571 to 713 s.
Before the stress deck used KLU as its solver, those runs took 1175 to 1791 s on this machine and
the whole `.ci/run` 2559 s (on 398aaf6, while the function bench's runs also took about 1.4 times
as long as in the run above); on the CI machine that commit's run failed its spec
group after 2395 s, a time that fits those runs cut at signoff's 30 minutes for a run (design
notes, "Stress runs cut at signoff's 30 minutes"). Each simulation runs on one thread; we have not
timed the run on fewer cores.

The datasheet's figures are drawn by `doc/plot_figures.py` from the waveforms of the CI run named
above, and the model's SFDR curves by `doc/sweeps.py` from `make sweeps`; each figure names its run.

![Held-value spectrum](doc/figures/spectrum.png)

## Drawn sampler

`layout/reith_sampler.tcl` draws the sampler as one flat cell in Magic from the kit's device
generators, and `make layout` writes `build/layout/reith_sampler.gds`. The two sides are mirrored
about the centre line. Each side's main switch and bulk switch sit in their own p-well inside deep
n-well with its ring on vdd. The sixteen hold units form a 4 x 4 common-centroid array in columns
p n n p with a ring of 20 dummies, and the two C_boot (16 x 16 um) sit at the outer edges. The cell is
133.7 x 105.6 um. Every port and the nets well_p, well_n, gate_p, gate_n, top_p and top_n are labelled
on metal 3, and reith_top attaches the well junctions, which Magic does not extract, to those labels
with the drawn areas. The picture is drawn by `doc/plot_layout.py` from the built GDS.

![Drawn sampler](doc/figures/reith_sampler.png)

## Drawn clock driver

`layout/reith_clkgen.tcl` draws the clock driver as one flat cell from the same device procedures
(`layout/devices.tcl`), and `make layout` writes `build/layout/reith_clkgen.gds` beside the
sampler. The stages stand in one row in signal order, from the run-gated clock input at the west end
to the three phase drivers at the east end, which faces the sampler's phase pins. Each net has one
metal 3 track in a channel below the row, and the damping MIMs sit below the channel under each
net's first device. The cell is 163.5 x 41.1 um, and every port is labelled on metal 3.
`signoff/reith_clkgen.toml` holds it, extracted and driving the extracted sampler, to the time from
phi1_b rising to phi2 rising (row `phase_delay`, at least 250 ps), which keeps the p-well tied to
the input until the switch has opened. The picture is drawn by `doc/plot_layout.py` from the built
GDS.

![Drawn clock driver](doc/figures/reith_clkgen.png)

## Blocks

| Cell | File | Contents |
|---|---|---|
| reith_clkgen | ip/reith_clkgen.spice | clk buffer, NAND-pair non-overlap generator, run gating, phase drivers |
| reith_sampler | ip/reith_sampler.spice, layout/reith_sampler.tcl | both bootstrapped switches with bulk switching, bootstrap and hold capacitors; drawn, and only what is drawn |
| reith_buffer | ip/reith_buffer.spice | PMOS followers, current sources, output MIMs, held and fast replicas, OTA, power-down |
| reith_bias | ip/reith_bias.spice | beta multiplier with res_high_po, start-up, power-down |
| reith_ctrl | rtl/reith_ctrl.sv; ip/reith_ctrl.spice (generated) | en synchroniser, ready counter, clock gate; through the stock OpenROAD flow on sky130hd |
| reith_top | ip/reith_top.spice | the five blocks wired, the sampler's well junctions (ip/reith_sampler_wells.spice), and the wire loads between the blocks |

The benches are plain ngspice decks in `benches/`. Each feeds the macro through 100 ohm a side,
clk through 50 ohm with 0.1 ns edges and vref through 1 kOhm, and loads each output with a 0.5 pF
kit MIM. The measurement code that reads their waveforms (held samples at the end of hold, FFT and
SFDR, the line fit, Ron, the terminal-voltage scan, the loop margin) lives in `measure/` and has its
own tests in `tests/`.

The controller reaches the decks in one of three views of the same gate netlist. `flow/run.sh` takes
`rtl/reith_ctrl.sv` through the stock flow, and `flow/ctrl_netlist.py` types the final netlist out as
`ip/reith_ctrl.spice`, with each kit cell's VPWR and VPB on vdd and VGND and VNB on vss. The long
decks include `benches/ctrl_cosim.spice`, in which Icarus runs the gate-level Verilog of that netlist
(`make ctrl` writes and compiles it) through ngspice's d_cosim, with bridges at vdd/2 and 0.1 ns
edges, and run and ready leave through kit buffers at transistor level; sfdr, function, wakeup and
pedestal use this view. The stress and powerdown decks include `ip/reith_ctrl.spice` itself, as the
kit's extracted cells, so the overstress scan reaches every transistor of the controller and none of
the Icarus view's stand-in buffers. The noise deck
includes `benches/ctrl_settled.spice`, the state that every wake-up ends in, because an operating
point cannot decide the state of the flops and Icarus cannot be restarted for a second analysis.
`ctrl_sim` runs the self-checking testbench and the reset test in `tests/ctrl/` on the RTL and on the
gate netlist, and `ctrl_flow` runs the flow and reads its timing, DRC and antenna reports.

`model/` is the behavioural model. Its command bench `model` simulates the blocks at the corner (the
sampler at eleven DC levels for Ron(vin), the pedestal and the hold feedthrough, and a DC sweep of
the buffer for its static curve), fits the parameters, computes the held output and its SFDR at the
sfdr bench's tone, and runs that tone on the transistors in the same bench for comparison. At tt the
follower's static curve sets the spur. `make sweeps` runs the model over input frequency and
amplitude at the three corners and writes `doc/sweeps.rst` and the datasheet's SFDR curves; it is
not part of CI. The design review is in `doc/design_review.rst` and the design notes, with
every failure met so far, in `doc/design_notes.rst`.

## Sign-off

The project needs these tools on the machine: ngspice (with its XSPICE d_cosim and ivlng library),
Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen and
KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off command. The netlists in `ip/` use
the kit's combined ngspice library (`$PDK_ROOT/sky130A/libs.tech/combined`), which `signoff` loads;
the sampler's deep n-well junction (`sky130_fd_pr__model__parasitic__diode_ps2dn`) exists only there,
so the older `libs.tech/ngspice` library does not load them.

`signoff run signoff/reith.toml` runs every bench of the whole macro at the three corners (tt; ss at
1.62 V and -40 C with high resistors and capacitors; ff at 1.98 V and 125 C with low ones), with
fixed-seed mismatch where a row asks for it, on the extracted sampler and clock driver and the
other blocks as schematics. `signoff run signoff/reith_sampler.toml` holds the drawn sampler to DRC,
LVS and extraction and runs the sampler alone for its on-resistance spread, and
`signoff run signoff/reith_clkgen.toml` does the same for the drawn clock driver with its
phi1_b-to-phi2 delay into the extracted sampler. The last line of each is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in `signoff/pending` with its reason.

Set-up and use, from a clone:

```
make sfdr
make check
```

Both make a virtual environment under `build/venv` from the pinned `requirements.txt` on first use,
because a distribution's python3 refuses a bare `pip install`. Where `python3 -m venv` is missing,
install the distribution's python3-venv package first. `make sfdr` prints the typical SFDR from one
run of the sfdr bench. `make check` runs the tests of the measurement code, then `signoff run` on
every configuration in `signoff/`, after `make layout` has drawn the sampler and the clock driver under `build/layout`
and `make ctrl` has compiled the controller for Icarus, then prints the open items. CI runs the same through `.ci/run`. `make crossings` runs each block's
shortest benches at five crossings beyond the sign-off corners and writes `doc/crossings.rst`,
`make figures` draws the datasheet's figures from single bench runs, `make sweeps` runs the model's
sweeps, and `make ctrl-netlist` runs the flow again and types its netlist out into `ip/`. None of
these is part of CI.
