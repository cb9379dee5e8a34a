Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had the requirements and the plan
only, worked concrete cases through it by hand and reported the faults that they could show. The
table keeps each fault with its failing case, its severity, the fix that the plan now carries and the
row or run that covers it. Row names are those of ``signoff/reith.toml`` and the locked limits.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff, 125 C and 1.62 V the output current source has only 0.22 V above the output peak.
       With a Vdsat of 0.17 V it loses 1 to 1.5 % of its current at each positive peak, which
       gives HD3 of -51 to -58 dBc. None of the three CI corners reaches that condition.
     - Breaks SFDR
     - Current source sized for a Vdsat of at most 0.10 V there, OTA tail raised to 40 uA for the
       larger gate load.
     - Row ``sfdr_fast_low_supply`` (sfdr at fast_hot with vdd = 1.62 V), and the crossing runs.
   * - R2
     - Noise at 125 C. The follower at a fixed VSG of 0.75 V runs at a gm/Id of 3 to 4 and its
       current source at 10 to 15, so the excess factor is 3 to 4, not 1.5. With 0.9 pF per output
       the differential noise is 200 to 238 uV.
     - Breaks noise
     - A 1.2 pF MIM of its own on each output (about 1.7 pF in all), budget 180 uV.
     - Row ``noise`` at 125 C at every corner.
   * - R3
     - At slow_cold the loop holds VSG at 0.75 V while the LVT threshold rises by about 0.24 V.
       The follower current falls to a fraction of its tt value and cannot slew the 23 mV/ns
       Nyquist tone into C_out. The lag recovers in hold through the gate capacitance onto the
       floating hold node.
     - Breaks SFDR, may bind power
     - Measure the replica current at the three corners first, size the follower for
       2 x C_out x 23 mV/ns at slow_cold, then check power at tt.
     - Row ``sfdr`` at slow_cold, row ``power`` at tt, and the first measurement in the design notes.
   * - R4
     - The classic bootstrap keeps the NMOS that passes the input to the pass-gate PMOS on the
       substrate, where its gate-to-bulk voltage reaches 2.07 V against 1.90 V. A clock-doubled
       top-plate charger sees about 3.1 V.
     - Breaks overstress
     - Every NMOS with a boosted gate sits in its side's p-well. The top plate is charged by a PMOS
       whose gate is the boosted node.
     - Row ``overstress``, which names the worst device.
   * - R5
     - At the sampling edge, a bottom-plate ground device on phi1_b pulls a diffusion in the
       floating p-well to 0 V for 0.3 to 0.6 ns before phi2 grounds the well. About 50 uA flows,
       part of which silicon collects on the hold side. The simulator shows no failing figure.
     - Risk to SFDR
     - The bottom plate is grounded on phi2, no earlier than the bulk.
     - Row ``pwell_forward_bias``: the stress bench prints the largest forward bias of any junction
       in the two p-wells.
   * - R6
     - At fast_hot, with the discharge device as wide as its cascode, the node between them falls
       to about 0.25 V while the gate is still at 2.43 V, so the cascode sees 2.18 V for tens of ps.
     - Breaks overstress
     - Discharge device about half the width of its cascode. The stress bench steps by a few ps at
       the clock edges.
     - Row ``overstress``.
   * - R7
     - In the noise run, gmin across every junction beats a 1 TOhm holding resistor, so the boosted
       node sits near 0.7 V at 27 C and near ground at 125 C. The switch is then off, kT/C_H leaves
       the band and the figure reads about 80 uV low.
     - False verdict
     - The boosted nodes are held at their end-of-track values through 10 MOhm, and the deck
       prints the boosted VGS and fails below 0.8 x vdd.
     - Row ``noise_operating_point``, and the deck's own error line.
   * - R8
     - A loop broken at vcs puts the bench source on the current-source gates, so the dominant pole
       moves up about 200 times and the margin reads near zero on a loop with about 85 degrees.
     - False verdict
     - The loop is opened at the OTA's non-inverting input, where vcs stays loaded.
     - Row ``cm_loop_stability``, and the planted fault with swapped OTA inputs.
   * - R9
     - A wake-up figure taken from the continuous output common mode sees the pedestal square
       wave and the dip that the tone causes each cycle, so the row could never pass and real
       settling was never measured.
     - False verdict
     - The common mode is sampled at the end of each hold, the final value is the mean of the last
       16 samples before 4 us, and the worst sample after 2 us is reported, with the tone.
     - Row ``wakeup_cm``.

Second review
-------------

A second reading of the plan against the specification found four more cases. Each one holds for
the plan as it was written.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The 60 dB SFDR row runs on the schematic sampler only. Extra capacitance on the drawn boosted
       node (100 fF against 0.4 pF) would lower the gate drive by about 20 % and make it depend on
       the input, while the schematic row still passes.
     - Main row unproven
     - The configuration that holds the drawn sampler carries the ``sfdr`` row itself, with the
       extracted sampler in the full chain, at every corner and at ff, 125 C, 1.62 V.
     - Not built yet: listed in ``signoff/pending`` until the sampler is drawn.
   * - S2
     - en acts on the bias and buffer directly but reaches ready only through the clocked
       synchroniser. If clk stops before two falling edges after en falls, or en drops for less
       than a clock period, the flops never see the low level and ready stays high through a
       power-down and the next wake-up.
     - Invalid samples
     - Both synchroniser flops and the ready counter are cleared asynchronously while en is low
       and released by the clock. The controller's bench runs both sequences.
     - Not built yet: listed in ``signoff/pending`` with the controller.
   * - S3
     - A MOS model holds source and drain junctions only. The junction of each switched p-well to
       the deep n-well (50 to 100 fF for a 10 x 10 um well) is missing, so the bulk switch wins its
       race against the gate more easily in simulation than on silicon.
     - Breaks overstress on silicon
     - The sampler carries the kit's p-well to deep n-well diode on each switched p-well, the deep
       n-well's diode to the substrate, and a junction to the substrate on each n-well that is not
       tied to vdd, with the planned areas.
     - Rows ``overstress`` and ``pwell_forward_bias``. The extracted netlist must carry the same
       diodes once the sampler is drawn.
   * - S4
     - No figure compares the settled output common mode with the 1.2 V reference. The wake-up
       figure subtracts its own final value, so a 50 mV error would pass every row.
     - SAR sees a wrong common mode
     - The wakeup bench prints the settled common mode less vref, and the pedestal bench prints
       it under mismatch. Budget 30 mV: common-mode pedestal about 10 mV, loop error 2 mV,
       replica and OTA mismatch 15 mV at three sigma.
     - Rows ``cm_offset`` (every corner) and ``cm_offset_mismatch`` (30 samples at tt).

Review of the sampler as built
------------------------------

The first sampler departs from the plan: C_boot's bottom plate is grounded on phi1_b with the gate
discharge (not on phi2), it reaches the input through two substrate switches, the NMOS that passed
the input to the pass-gate PMOS is gone, a short release delay holds the bottom plate at ground at the
start of track, and a pw2nd diode stands in for the p-well to deep n-well junction. A reviewer who had
no part in the design worked these through at tt, slow_cold, fast_hot and ff and ss at 125 C and
1.62 V, by hand and with block simulations, and found three faults. R5's failing case no longer
applies, since no bottom-plate diffusion sits in the p-well; the largest p-well forward bias stays
near 0.12 V.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - run falls while clk is low. Both devices of the clock driver's gating stack are then off and
       the lower one's gate charge leaves their node at -0.18 V, so the upper device sees vdd + 0.18 V
       (-80 mV of margin at tt, -90 mV at fast_hot) until the next clk edge, or for as long as clk
       stays low.
     - Breaks overstress
     - A 20 fF MIM on the stack node.
     - Row ``overstress`` (the stress bench lowers en while clk is low).
   * - A2
     - In the noise run at fast_hot, 9 nA of leakage out of the boosted node through the 10 MOhm
       holding resistor pulls the gate 87 mV below its end-of-track value, the ratio reads 0.78 and
       the deck fails although the switch really runs at 0.82 x vdd.
     - False verdict
     - Hold the boosted node through 1 MOhm.
     - Row ``noise_operating_point``.
   * - A3
     - The clock input buffer and the clk input of the gating NAND switch at 40 MHz in power-down,
       about 2 uA at 125 C on their own.
     - Misses a stretch row
     - Gate clk with run at the input stage. Done: the first stage is a NAND of clk and run.
     - Stretch row ``powerdown_stretch``, printed by every run.

Review of the first landing
---------------------------

The first whole circuit was read device by device against the plan, its benches were read, CI was run
on a clean clone, and short schematic runs worked through the cases below. A second bench, outside the
project, measured the sampler alone at its hold node with REITH's own clock driver. Every row held at
the three corners except the common-mode offset under mismatch. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - On a machine whose python3 is the distribution's (3.13), the README's ``python3 -m pip
       install`` stops with "externally-managed-environment", and so does CI with that python3
       first on PATH and an empty HOME.
     - Set-up fails
     - The Makefile builds a virtual environment under build/ from the pinned requirements and
       runs the measurement code with its Python. The README's commands are ``make sfdr`` and
       ``make check``. CI installs the venv package by apt where ``python3 -m venv`` is missing.
     - ``.ci/run`` on a fresh clone with the distribution's python3 first on PATH and an empty HOME.
   * - L2
     - The cmloop bench broke the loop between rep and the OTA's input, which took the input
       device's gate off rep, the node of the second pole. The margin read 80.0, 80.7, 79.0 and
       79.0 degrees (tt, slow_cold, fast_hot, ff at 125 C and 1.62 V) against 72.7, 75.0, 70.5
       and 71.4 with that load restored.
     - False margin
     - Loop gain by double injection at the OTA's non-inverting input (Tian's method), with the
       loop closed at DC, so both sides keep their loads.
     - Row ``cm_loop_stability`` and the planted fault with swapped OTA inputs.
   * - L3
     - stress at slow_cold: 9.1 mV of margin, set by the clock driver's xdel2ap, because
       hold_delay is kicked to -91 mV at every sampling edge. fast_hot: 17.1 mV (xdel2br, its
       starved node kicked below ground after enable). ss, -40 C, 1.98 V: 22 mV (xearlyn).
     - Binding row on a thin margin
     - Stop the kicks at their cause in the clock driver, so that at least 50 mV remains at
       every corner and crossing. Every clock-driver device now keeps 53 mV or more at the three
       corners and three crossings. The sampler (48.4 mV at tt, 40.6 mV at ss, -40 C, 1.98 V) and
       the buffer's replica sources (17.8 mV at tt) still miss 50 mV, so the own row
       ``overstress_target`` is open.
     - Row ``overstress``, which names the device that sets the margin, and the stress bench at
       the crossings.
   * - L4
     - At fast_hot the boosted VGS in the noise run was 0.817 vdd against the 0.8 floor. About
       10 fF more on the drawn boosted net would take it to 0.800.
     - Own row fails once drawn
     - Budget the drawn boosted net and size C_boot for at least 0.82 vdd on the extracted net
       at every corner. The drawn net carries 40.9 fF, and C_boot at 16 um gives 0.847, 0.860
       and 0.830.
     - Row ``noise_operating_point`` on the extracted sampler.
   * - L5
     - The sampler's netlist carried the well junction diodes, which no drawn device matches, so
       LVS of the drawn sampler could not match. ps2dn exists only in the kit's combined library.
     - LVS fails once drawn
     - The drawn cell holds only drawn devices, the junctions sit in reith_top on the sampler's
       labelled well nets with the drawn areas, and the README names the kit library.
     - LVS in ``signoff/reith_sampler.toml``, and every whole-circuit run, which carries the
       junctions.
   * - L6
     - SFDR at ff, 125 C and 1.62 V was 63.2 dB with HD3 as the spur. The sampler alone kept HD3
       below -85 dBc at its hold node.
     - Thin margin on the main row
     - Locate the HD3 (hold node against output) and raise the margin where the cause allows.
       The HD3 is the static curvature of the follower's current source. No sizing moved it by
       more than 1 dB (design notes).
     - Row ``sfdr_fast_low_supply`` on the extracted sampler.
   * - L7
     - cm_offset_mismatch: 3 sigma of -46.0 mV against 30 mV. The mean of -17.1 mV came from the
       common-mode pedestal and the sigma of 9.6 mV from the one-unit replica follower.
     - Own row missed
     - Remove the systematic part at its cause and reduce the replica's mismatch. The replica
       now sits on the held values (four units a side) blended with a fast one on the input
       common mode, and the row reads -20.1 mV at three sigma.
     - Row ``cm_offset_mismatch`` (30 samples at tt).
   * - L8
     - Power-down at 125 C: 3.2 uA at tt and 10.0 uA at fast_hot against the 2 uA stretch row.
       The clock input stage still toggled (A3), and about 4 mm of current-source PMOS sat at
       VGS = 0 with the whole supply across it.
     - Stretch row missed
     - Tabulate the power-down current by branch at fast_hot, gate the clock input stage, cut the
       largest leakage path. The current sources leak only 6 nA in all. The clock input stage is
       gated and the bias start-up pull-up is switched off, which gives 6.7 uA at fast_hot. The
       rest is leakage of the clock driver's wide devices and the sampler's top-plate chargers,
       so the stretch row is still missed.
     - Stretch row ``powerdown_stretch``.

Review of the updated plan
--------------------------

The plan's new parts (the drawn sampler, the controller, the model and CI's time) were read once more
before they were built. Three faults were shown, each with a short simulation or by reading the
kit's cells.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The controller's gate netlist as the kit's cells at transistor level inside the macro made
       each time step about five times dearer, so the stress run at slow_cold would have grown from
       about 9 to about 48 minutes, and every whole-circuit run with it.
     - Breaks CI
     - The long decks run the flow's gate netlist in Icarus through d_cosim with the kit's
       functional cells (``benches/ctrl_cosim.spice``), bridges at vdd/2 with 0.1 ns edges, run and
       ready through kit buffers at transistor level. The short deck ``ctrl_cells`` runs the same
       netlist as the kit's extracted cells at every corner. XSPICE's own tightening of trtol,
       which cost 55 % more time points, is undone in the view (design notes).
     - Row ``ctrl_cells_sequence`` at every corner, and CI's time per configuration in the README.
   * - P2
     - The flow's netlist has no supply pins, and the kit's cells carry VGND, VNB, VPB and VPWR in the
       middle of their pin lists, so a netlist typed out as it is either stops ngspice or leaves the
       cells floating.
     - Every whole-circuit deck fails to set up
     - reith_ctrl has vdd and vss ports. ``flow/ctrl_netlist.py`` types the netlist out with VPWR
       and VPB on vdd and VGND and VNB on vss in the kit's pin order, and writes the Icarus view
       from that same file.
     - ``ctrl_cells`` (the kit's extracted cells), the wakeup bench with the controller in place
       (rows ``ready_delay`` and ``ready_settled``), ``ctrl_sim`` on the gate netlist, and
       ``ctrl_netlist_current``.
   * - P3
     - With clk running in power-down, the flops' clock pins and internal clock nets switch about
       8 fF each, 4.0 to 4.6 uA for eight flops against the 2 uA stretch row.
     - Stretch row missed
     - The flops are clocked through the kit's clock gate enabled by en, and a NAND with en ahead of
       the gate stops its own clock stage too. Alone, the controller then draws 0.06 uA at fast_hot
       in power-down with clk running.
     - Stretch row ``powerdown_stretch`` with the controller's extracted cells in the powerdown
       deck, and the testbench's check that no gated clock edge comes while en is low.

Review of the second and third landings
---------------------------------------

The drawn sampler, the controller, the model and the datasheet were read against the plan after a
clean CI run, and one reviewer worked the cases below from that run's waveforms and five short runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - phi2, which turns on xwellgnd, rose 23 to 106 ps after phi1_b while the main switch's gate
       still stood 1.1 to 1.7 V above the input, so for 40 to 157 ps xbulk tied the p-well to the
       input while xwellgnd pulled it to ground. The switch opened with the well 84 to 99 mV below
       the input at slow_cold and 129 to 157 mV at ss, -40 C, 1.98 V.
     - Technique broken; SFDR and Ron at risk
     - The hold NAND takes phi1_b in place of track_slow, so phi2 rises only after the discharge
       has started, and the starving device xdel2br (2 um), sized at ss, -40 C, 1.98 V, sets how
       long after. The drawn clock driver keeps phi2 at least 250 ps behind phi1_b (design notes,
       ``phi2 rose before the switch had opened`` and ``Row of the drawn clock driver``).
     - Rows ``well_open`` (three corners) and ``well_open_high_supply`` (slow_cold at 1.98 V) on
       the edge bench, which also prints ``well_offset_mv``; row ``phase_delay`` of the drawn
       clock driver's own configuration.
   * - M2
     - As en fell, the clear and the clock reached the kit's mux2i_1 and a31o_2 together, both
       series PMOS turned off and the inner node kept 2.1 to 2.3 V: -378.6, -384.0 and -201.7 mV
       against the overstress limit at tt, slow_cold and fast_hot. The locked row passed because
       its bench ran the controller as Verilog.
     - Binding row, false pass
     - The stress bench runs the whole macro with the controller as the kit's extracted cells and
       scans every device; ``ctrl_cells`` is merged into it. A per-cell deck (``make
       cell-stress``) judges each kit cell that the flow may use. Three recorded attempts (a
       ripple counter on a restricted cell list, the flops' clock held low at the clear,
       falling-edge ripple stages) brought the controller from -384.0 to -188.6 mV at worst. No
       kit flop or latch avoids the trapped master node, so the locked row stays listed with its
       best figure (design notes, ``Controller and the overstress limit``).
     - Locked row ``overstress`` on the widened stress bench, listed in ``signoff/pending``; row
       ``ctrl_cells_sequence`` on the same deck; ``doc/cell_stress.rst``.
   * - M3
     - The locked row's 3.9 mV at slow_cold was set by a buf_2 that exists only in the bench's
       Icarus view of the controller. The pending reason quoted the sampler at 48.4 and 40.6 mV
       and left out its 35.3 mV at slow_cold, and the design notes gave 50.3 mV there.
     - False figure on a binding row
     - The stress bench no longer holds the Icarus view or its stand-in buffers, and the pending
       reason and the design notes now give the sampler's 35.3 mV at slow_cold.
     - Locked row ``overstress``; ``signoff/pending``.
   * - M4
     - With an older Icarus first on PATH, ``make sfdr`` stopped because the Makefile compiled
       the controller with the first iverilog while ngspice's d_cosim runs its own Icarus runtime.
     - README's main command fails
     - The Makefile takes iverilog and vvp from beside ngspice.
     - ``make sfdr`` with /usr/bin first on PATH and an empty HOME (75.233 dB at tt).
   * - M5
     - ``doc/crossings.rst`` came from runs before the controller and before the held-error slope
       fix, and showed held-error misses that were neither a row nor listed. The SAR's switched
       sampling capacitor, and so its kickback, was never applied as a load.
     - Stale record; an untested load
     - ``make crossings`` is run again with the controller and the drawn clock driver, and each
       miss that it shows is mended or listed. The kickback bench belongs to the part that draws
       the buffer, which this part does not build.
     - ``doc/crossings.rst``; the kickback bench is not built yet.

Review of the plan for the drawn macro
--------------------------------------

The plan's new parts (the sampling-edge order, the controller inside the overstress limit, the drawn
clock driver, buffer and bias, the assembled macro and CI's time) were read with the requirements and
the sign-off command's rules. Each fault below is fixed in the plan. Q1, Q4 and Q5 concern parts
that come after the clock driver (the drawn buffer, the CI budget of the three drawn blocks and the
assembled macro); only Q2 and Q3 are built here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A buffer drawn flat joins rep and sense inside the cell, so the loop-gain bench can no
       longer break the loop, and the locked loop-stability row would stay on the schematic loop.
     - Cannot be built; false verdict
     - rep and sense are ports of the drawn buffer, joined in reith_top. Later part: the buffer
       is not drawn yet.
     - Not built yet.
   * - Q2
     - An edge row held only at the three CI corners misses ss, -40 C, 1.98 V, where the discharge
       swing grows by a third while a starved delay gets faster.
     - False pass of an own row
     - The delay is sized at slow_cold with vdd = 1.98 V, and a row of the project's own holds
       that crossing.
     - Row ``well_open_high_supply`` on the edge bench.
   * - Q3
     - Sending the controller's cells to a row of the project's own leaves the locked overstress
       row green while the macro breaks the limit; a ripple counter keeps flops whose stacks trap
       charge too.
     - False verdict on a binding row
     - The stress bench runs the controller as extracted kit cells and scans every device; the
       unmet row stays printed with its best figure.
     - Locked row ``overstress``, listed in ``signoff/pending`` with its attempts.
   * - Q4
     - CI's budget started from 17 to 20 minutes, while the last recorded run took 1389 s and the
       drawn blocks, their configurations and a whole-macro deck would take it near 48 minutes.
     - CI time
     - Budget re-based on 1389 s, 15 % for the three drawn blocks together, the macro's row on a
       short deck. Later part: this part adds only the clock driver's configuration.
     - CI's time per configuration in the README.
   * - Q5
     - The flow streams its GDS with the platform's copy of a clock-delay cell that differs from
       the kit's, so the assembled macro would fail Magic's DRC.
     - Cannot be built
     - The assembly reads the kit's cells from PDK_ROOT first. Later part: the macro is not
       assembled yet.
     - Not built yet.
