REITH datasheet
===============

REITH is a differential track-and-hold hard macro on SKY130 for a 10-bit SAR ADC at 40 MS/s. It
takes a 0.8 Vpp differential input at a 0.45 V common mode, holds it on MIM capacitors and drives
the SAR's sampling capacitance, 0.5 pF a side, at a 1.2 V output common mode. While clk is high
the macro tracks, the falling edge of clk samples, and the outputs carry the held value until clk
rises again. A single en pin powers the macro down, and ready tells the SAR when the outputs have
settled after en rises.

Each side samples through a bootstrapped nfet_01v8 that sits in its own p-well inside deep n-well.
While tracking, the p-well follows the input, so the switch sees neither body effect nor a change in
gate drive, and its on-resistance stays within a few percent over the input range. While holding,
the p-well is grounded. The bootstrap keeps every device terminal within the supply even though the
switch gate rises above it. The held value drives a PMOS source follower (pfet_01v8_lvt, body on its
source). A replica loop on a five-transistor OTA sets the follower current so that the output common
mode sits at vref.

Block diagram
-------------

::

   clk ----> [reith_clkgen: non-overlapping phases, gated by run]
                     | phi1 phi1_b phi2
                     v
   inp ---+--[reith_sampler: bootstrap switch]-- hold_p --[reith_buffer: PMOS follower]-- outp
   inn ---+--[reith_sampler: bootstrap switch]-- hold_n --[reith_buffer: PMOS follower]-- outn
          |                                                            ^ vcs
          |                                                            |
          +--> 2 x 50 kOhm --> fast replica ---------+--> 5T OTA ------+
               held replica (on hold_p, hold_n) -----+      ^ vref (1.2 V)

   en ---+--> [reith_ctrl: en synchroniser on clk, ready counter] --> run (to reith_clkgen), ready
         +--> [reith_bias: beta multiplier] -- ibias, 10 uA --> reith_buffer
         +--> reith_buffer (power-down)

The five blocks are:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Contents
   * - reith_clkgen
     - clk input gated by run, NAND-pair non-overlap generator, drivers of the track phase (phi1,
       phi1_b) and the hold phase (phi2); phi2 rises only once phi1_b has discharged the switch
       gates, and falls before phi1 rises
   * - reith_sampler
     - both bootstrapped switches with bulk switching, the bootstrap capacitors, and the hold
       capacitors (2 pF MIM a side in eight units, common centroid); drawn in Magic, 133.7 x 105.6 um
   * - reith_buffer
     - two PMOS source followers of eight 2/0.35 um units each, their current sources, an output MIM of
       about 1.2 pF on each output, the held and fast replicas, the OTA and the output pull-downs
   * - reith_bias
     - beta multiplier with res_high_po, start-up and power-down
   * - reith_ctrl
     - two flops that synchronise en on the falling clk edge into run, and a counter that raises
       ready; kit standard cells, clocked through the kit's clock gate

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 30 46

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - one supply for every block; the deep n-well sits at vdd
   * - inp, inn
     - analog in
     - 0.45 V common mode, 0.8 Vpp differential (0.25 to 0.65 V a side)
     - tracked while clk is high
   * - outp, outn
     - analog out
     - 1.2 V common mode, about 0.69 Vpp differential at full scale (tt)
     - held value, each output drives 0.5 pF
   * - clk
     - digital in
     - 40 MHz, 50 % duty
     - high is track, the falling edge samples
   * - en
     - digital in
     - high is on
     - low powers the macro down, asynchronous, and must be low while the supply comes up
   * - ready
     - digital out
     - vdd logic
     - high once the outputs have settled after en rises
   * - vref
     - analog in
     - 1.2 V
     - output common-mode reference, a gate input only

The benches drive the macro as the receiver will: each input through 100 ohm, clk and en from
50 ohm drivers with 0.1 ns edges, vref through 1 kOhm, and each output loaded with a 0.5 pF kit MIM.
A driver of the inputs must settle the hold capacitor through its own resistance and the switch
(about 36 ohm at tt) within the 12.5 ns of track. With 100 ohm this is about 0.3 ns a time
constant. Between inp and inn the macro also puts two 50 kOhm resistors in series, which take the
input common mode for the replica.

Timing
------

The SAR reads the outputs at the end of hold, just before clk rises. The held value appears at the
outputs through the follower, whose lag on a full-scale step near Nyquist mostly recovers during
hold, so the held-value rows (gain, held error, SFDR, pedestal) are read at that moment. In the
function bench of the run that the table below comes from, the gain from input to output is 0.866
at tt, 0.894 at slow_cold and 0.843 at fast_hot, and the line fit puts the effective sampling
instant 1.76 ns after the falling clk edge at tt (2.79 ns at slow_cold, 1.17 ns at fast_hot).

::

   clk   ___/~~~~~~\______/~~~~~~\______/~~~~~~\______
            track   hold    track   hold    track
                    ^ sample        ^ sample
                                    read outputs ^ (end of hold)

en is asynchronous. Two flops in reith_ctrl synchronise it on the falling edge of clk into run,
which starts the clock driver, so sampling starts at the second falling edge after en rises, at any
phase of clk. ready rises a fixed count of falling edges later, 31 (775 ns at 40 MHz), which is
twice the slowest settling of the output common mode to 10 mV over the corners (378 ns at
slow_cold). ready therefore arrives 0.80 to 0.83 us after en, by the phase of clk, inside the 1 us
that the row ``ready_delay`` holds at every corner, and the row ``ready_settled`` holds the output
common mode within 10 mV of its final value from ready on. The SAR should use held values only while
ready is high. When en falls, run and ready fall within 2 ns, whether or not clk is running, because
every flop is cleared asynchronously while en is low. They are released by the clock after en rises
again, and an en pulse shorter than two falling edges leaves run low. The stress deck shows these
edges on the kit's extracted cells at every corner.

::

   clk   _/~\_/~\_/~\_/~\_/~\_ ... _/~\_/~\_/~\_
   en    ___/~~~~~~~~~~~~~~~~~ ... ~~~~~~~~~~~~~~~~~~~~\______
   run   _______/~~~~~~~~~~~~~ ... ~~~~~~~~~~~~~~~~~~~~\______
   ready _______________________ ... ___/~~~~~~~~~~~~~~~\______
                <-- 2 falling edges --><-- 31 falling edges -->

en must be held low while the supply comes up, because the controller is cleared by en low and by
nothing else. With en high during power-up (en tied to vdd, say) the flops start in whatever state
they wake in, and ready can rise before the outputs have settled.

The controller is clocked through the kit's clock gate, enabled by en, so none of its flops toggles
in power-down. It was taken through the stock OpenROAD flow on sky130hd with a 25 ns clock at the
kit's slow and fast corners with a 5 % derate, and its gate netlist is what the decks simulate.

Supply and power-down
---------------------

The macro runs from one supply of 1.62 to 1.98 V over -40 to 125 C. At tt it takes 1.92 mW at
40 MS/s into the stated load, most of it in the two followers.

With en low the bias is off, the OTA's tail is off, the current-source gates are pulled to vdd and
small NMOS devices pull both outputs to vss. The clock driver's first gate is a NAND with run, so
nothing inside the macro follows clk in power-down, and the controller's flops sit behind the kit's
clock gate with a NAND of clk and en ahead of it. The supply current with en low at 125 C, with the
controller as the kit's extracted cells, is 0.66 uA at tt and 0.10 uA at slow_cold (process and
supply of the corner), but 6.4 uA at fast_hot. That misses the 2 uA stretch goal, and most of it is
leakage of the clock driver's wide devices.

After en rises, the bias current is within 5 % of its final value in 70 to 193 ns, and the output
common mode is within 10 mV of its final value from 153 ns (fast_hot) to 378 ns (slow_cold) on, as
the wake-up figure below shows. The settled common mode sits 6 to 9 mV below vref, because the
loop sees about half of the common-mode pedestal.

Electrical characteristics
--------------------------

Every row of the three sign-off configurations is listed with its limit and its figure at each corner.
The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and
fast_hot (ff, 1.98 V, 125 C, low resistors and capacitors). The noise and power-down rows run at
125 C with each corner's process and supply, ``sfdr_fast_low_supply`` runs at fast_hot with
1.62 V, and ``well_open_high_supply`` at slow_cold with 1.98 V. A row limited to one corner shows no figure at the others.

The source column tells what was simulated. Every whole-circuit row runs on the sampler and the
clock driver as Magic extracted them from the drawn layouts (capacitance only), with the buffer and
bias as schematics with the kit's models, junction areas and estimated wire loads. The loop-gain and
start-up rows run on the buffer and bias alone. ``sampler_ron_flatness`` runs on the extracted
sampler alone with the schematic clock driver, and ``phase_delay`` on the extracted clock driver
into the extracted sampler. The controller runs as the kit's extracted cells in the stress and
powerdown decks, as its settled state in the noise deck, whose operating point cannot decide the
flops' state, and as its gate netlist in Icarus in the other whole-circuit decks. The model rows
come from the model bench, which also runs the transistor tone. A stretch row is a goal and gates
nothing. Noise is an estimate from .noise, because ngspice has no periodic noise analysis.

.. include:: electrical_table.rst

The rows that are not met yet are these:

- ``overstress``, the specification's limit of vdd + 100 mV on every terminal voltage of every
  device, reads -216.7, -185.6 and -162.6 mV at tt, slow_cold and fast_hot over the stress bench,
  with the controller as the kit's extracted cells. The kit's flops and latches trap charge on a
  node of their master latch each time they store a 1. The clock gate (dlclkp_1), whose latch has
  no reset and wakes in either state, sets it at tt and slow_cold in the clock period after en
  rises, with the bench starting the latch at 0, the state that reads the lower margin; the clock
  enable's and2_1 sets it at fast_hot as en falls with clk high. Three recorded attempts on the
  controller left it unmet; the design notes give them and the analysis. Outside the controller
  the worst device keeps 18.0, 50.9 and 32.2 mV (the buffer's fast replica source at tt and
  fast_hot, a sampler device at slow_cold).
- ``overstress_target`` is the project's own margin of 50 mV over the same bench, and is set by
  the same devices.
- ``powerdown_stretch`` misses its 2 uA at fast_hot, as described above. It is a stretch goal.

Curves
------

The figures are drawn by ``doc/plot_figures.py`` from the run folders of a CI run (or of
``make figures``, single runs of one bench at one corner each), the model's curves by
``doc/sweeps.py`` from ``make sweeps``, and the layout by ``doc/plot_layout.py`` from the built GDS. The line at the foot
of each figure names the bench, the corners, the commit and the date of its runs and what was
simulated.

.. figure:: figures/spectrum.png

   Spectrum of 64 held values of the 19.375 MHz, 0.8 Vpp differential tone at 40 MS/s. Runs of the
   sfdr bench at tt, slow_cold and fast_hot, the CI run of commit eb05bf8, 2026-12-24, extracted
   sampler with the clock driver, buffer and bias as schematics and the controller's gate netlist in
   Icarus.

.. figure:: figures/sfdr_frequency.png

   SFDR of the behavioural model against input frequency at 0.8 Vpp differential, at the three
   corners, with transistor points at tt. ``make sweeps`` on commit 4514dac, 2026-12-24, before the
   controller was placed; the model is fitted at each corner from block runs on the extracted
   sampler. The tables are in ``doc/sweeps.rst``.

.. figure:: figures/sfdr_amplitude.png

   SFDR of the behavioural model against amplitude near Nyquist, from the same run.

.. figure:: figures/ron.png

   On-resistance of the switch against the input level at the end of track, both sides. Runs of the
   ron bench at tt, slow_cold and fast_hot, the CI run of commit eb05bf8, 2026-12-24, extracted
   sampler with the clock driver, buffer and bias as schematics and the controller's gate netlist in
   Icarus.

.. figure:: figures/noise.png

   Differential output noise density in track mode at 125 C, from .noise. Runs of the noise bench at
   tt, slow_cold and fast_hot with the temperature set to 125 C, the CI run of commit eb05bf8,
   2026-12-24, extracted sampler with the clock driver, buffer and bias as schematics and the
   controller in its settled state.

.. figure:: figures/wakeup.png

   Output common mode at the end of each hold after en rises from power-down, with the Nyquist tone
   at the inputs. Runs of the wakeup bench at tt, slow_cold and fast_hot, the CI run of commit
   eb05bf8, 2026-12-24, extracted sampler with the clock driver, buffer and bias as schematics and
   the controller's gate netlist in Icarus. ready is drawn below the common mode, and the error from
   the final value at the foot.

.. figure:: figures/cmloop.png

   Loop gain of the replica common-mode loop. Runs of the cmloop bench at tt, slow_cold and
   fast_hot, the CI run of commit eb05bf8, 2026-12-24, buffer and bias as schematics.

.. figure:: figures/reith_sampler.png

   The drawn sampler, 133.7 x 105.6 um, from ``layout/reith_sampler.tcl`` at commit 2c8eb70. The two
   sides are mirrored about the centre line, and the sixteen hold units form a 4 x 4 common centroid
   array inside a ring of dummies.
