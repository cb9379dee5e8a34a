Design notes
============

These notes keep the measurements that set the first sizes and every design failure met on the way,
with its cause and its fix. Figures come from the schematic, with the kit's models, unless a note says
otherwise.

First measurement: the replica follower's current
-------------------------------------------------

The common-mode loop holds each follower's VSG near 1.2 - 0.45 = 0.75 V, so the follower current
follows the LVT threshold over the corners. Before sizing the buffer we measured one pfet_01v8_lvt
at L = 0.35 um with VSG = 0.75 V, VSD = 1.2 V and its body on its source, one short DC run a corner.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - slow_cold
     - fast_hot
   * - W = 10 um
     - 178.4 uA
     - 66.1 uA (0.37 of tt)
     - 312.8 uA (1.75 of tt)
   * - unit, W = 2 um
     - 34.1 uA
     - 13.6 uA (0.40 of tt)
     - 59.1 uA
   * - side, eight units
     - 272 uA
     - 108 uA
     - 473 uA

At slow_cold each output carries its own MIM and the SAR load at the high cap corner, about 2.0 pF
with wiring, and must follow the Nyquist tone's 23 mV/ns. That asks for 2 x 2.0 pF x 23 mV/ns =
92 uA a side. Eight 2 um units give 108 uA, so a side is 16 um and the replica is one unit (one
eighth). Power at tt then follows.

.. list-table::
   :header-rows: 1

   * - Item
     - Power at tt
   * - followers, 2 x 272 uA x 1.8 V
     - 0.98 mW
   * - replica
     - 0.06 mW
   * - OTA tail, 40 uA
     - 0.07 mW
   * - bias, 20 uA
     - 0.04 mW
   * - clocks and bootstrap (plan)
     - 0.30 mW
   * - total
     - 1.45 mW, inside the 2.0 mW budget

Design failures
---------------

Common-mode OTA did not regulate
   The first OTA had a pfet_01v8 mirror load. Its threshold is 1.0 to 1.1 V at tt and when cold, so
   the diode needed 1.37 V of VSG and pushed the NMOS pair into triode, and the outputs sat at 1.47
   to 1.61 V. An LVT load of 10/1 um and a 20/1 um pair fixed it.

vcs too low at slow_cold
   With the current sources at L = 0.5 um the loop put vcs at 0.555 V at slow_cold, below the
   0.6 V floor of the OTA's output range, because pfet_01v8 has a threshold of 1.12 V at ss and
   -40 C. The plan had assumed about 0.9 V there. At L = 0.35 um vcs is 0.60 V.

Current sources load the outputs
   Each 240 um current-source unit adds about 0.15 pF of drain junction and gate-drain
   capacitance, about 1.2 pF a side. C_out is therefore near 3 pF, not 1.7 pF, and the follower
   lags the Nyquist tone at slow_cold while it tracks. The lag mostly recovers by the end of hold.
   A follower sized for the continuous tone would cost about 3.7 mW.

Knee of the current source at ff, 125 C, 1.62 V
   HD3 of the follower comes from the current-source curvature at 0.22 V of VSD, even with Vdsat
   at 0.07 V. Four times the width gained only 1 dB in the continuous-tone run.

Start-up cannot be shown by an operating point
   A copy of the bias without its start-up device still lands on the working state in .op, even
   with a nodeset at the zero state, yet stays off in a transient from power-down. Start-up is
   therefore shown by the transient from the all-off state (the startup bench), never by .op.

A positive-feedback loop latched in the loop-gain run
   With the OTA inputs swapped, the loop-gain run latched vcs to a rail at its operating point,
   where the loop gain is below unity and no margin can be read. The cmloop bench now pins the
   operating point where the loop must balance, through an inductor on vcs that opens above a few
   hertz, so a wrong wiring reads a margin near -100 degrees.
