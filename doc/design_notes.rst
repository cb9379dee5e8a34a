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

Sampler and clock driver
~~~~~~~~~~~~~~~~~~~~~~~~

Top plate overstressed with the bottom plate grounded on phi2
   With C_boot's bottom plate held at the input until phi2, the top plate stayed at vin + vdd while
   the gate discharged to 0 V, which put 2.2 V across the pass device, the charger and the pass-gate
   pull-up. The bottom plate is now grounded on phi1_b together with the gate discharge. R5's
   concern (a diffusion in the floating p-well pulled to ground before the well) is met another way:
   the bottom-plate switches are substrate devices, and the p-well holds only the main switch and
   its bulk-to-input switch.

Slow gate discharge
   With the pass device's gate held at the input, the pass device stayed on during the discharge,
   drained C_boot and left the gate at 2.1 V when phi2 rose. The pass gate now follows the bottom
   plate through a phi1 device and is lifted by a phi1_b device at the sampling edge.

Bottom plate at the start of track
   Left floating, the bottom plate dipped to -0.47 V while the gate charged. Tied to the input early,
   it lifted the top plate above gate + vdd. A short release delay now holds it at ground while a wide
   charger supplies the gate charge from vdd, then releases it to the input.

Non-overlap gap spread
   Short-channel inverters spread the gap 2.2 to 1 over the corners, so 0.3 to 0.6 ns could not be
   met. A starved stage with a long-channel resistor and feedback from the phase drivers' inputs
   brought the spread to 1.75 to 1 (0.33 to 0.57 ns).

Clock driver stack node below ground
   When run falls with clk low, both devices of the gating stack are off and the gate charge of the
   lower one left their common node at -0.18 V, so the upper device saw vdd + 0.18 V. A 20 fF MIM on
   that node holds it.

Well diode model stops the transient
   The kit's pw2dn model of the p-well to deep n-well junction made ngspice's transient fail with
   "timestep too small" at clock edges. The kit's pw2nd_05v5 diode stands in, its area chosen for the
   same 30 fF at 1.35 V of reverse bias (within 3 % from 0.97 to 1.98 V). The same runs completed
   with the diode removed and with the substitute.

Boosted net larger once drawn
   Extracted, each boosted net (gate and top plate) carries 40.9 fF to other nets, against the
   10 fF that the schematic assumed, and the top plate's n-well adds about 23 fF of junction at
   1.8 V. With C_boot at 13.99 um (0.40 pF) the boosted VGS in the noise run fell to 0.819, 0.832
   and 0.804 of vdd (tt, slow_cold, fast_hot, 125 C, extracted sampler). C_boot is now 16 um
   (about 0.52 pF), and each deep n-well and top-plate n-well is cut to the height of its own
   device row, which gives 0.848, 0.860 and 0.831.

A drawn track kicked bot_release above vdd
   In the first drawn sampler the bot_release track ran beside bot_clamp's (3.2 fF). When
   bot_clamp rose, bot_release was kicked 113 mV above vdd and xreleasen saw a VDS of 1.733 V at
   slow_cold, 13 mV over the limit, which the schematic never showed. bot_release now runs between
   vdd and an empty track.

Old cells drawn over on a rebuild
   Rebuilding the layout loaded .mag files left from an earlier run and drew the new cell over
   them, and DRC failed on metal 4. The script now empties build/layout first.

Miller kicks in the clock driver
   At slow_cold almost every internal node of the clock driver went 40 to 90 mV past a rail
   (hold_delay to -90 mV, track_nand and hold_nand to +85 mV), because a fast input edge couples
   through a gate's own gate-drain capacitance into a lightly loaded output. Capacitance added to a
   node removes its kick but adds gap delay, which spreads about 3 to 1 from slow_cold to fast_hot
   against the 2 to 1 that the 0.3 to 0.6 ns window allows. Damping the NAND outputs with 20 fF on
   the starve nodes put the gap at 0.73 ns at slow_cold. One long-channel device in place of the
   starving pair overshot track_slow by 113 mV. A weaker phi1 pull-up (3 um) moved the worst
   device into the sampler at fast_hot (4 mV). 20 fF on track_slow and hold_slow added 0.24 ns of
   gap. 1 um NAND pull-ups helped slow_cold (29.4 mV) and hurt fast_hot (16.1 mV). What was kept:
   9 fF on track_delay, hold_delay and track_early, 20 fF on phi1_off and phi1_b_nand, the delay
   stages' pull-ups at 1.5 um, xearlyn at 1.5 um and the starving devices at L = 1.2 um. The
   margin rose from 9.1 to 22.9 mV at slow_cold and from 17.1 to 21.5 mV at fast_hot (schematic).

Clock input stage running in power-down
   The input inverters followed clk while run was low, about 2 uA at 125 C. The first stage is now
   a NAND of clk and run with clk at the bottom of the stack, and 20 fF on the stack node. With
   run low, the largest swing inside the driver is 50 mV of clk feedthrough on that node.

Bottom plate and release node kicked at the start of track
   When the pass device opens, C_boot's bottom plate sinks about 1 mA of displacement current
   through its clamp. With a 6 um clamp bot_p and bot_n dipped to -72 mV at tt and -106 mV at
   fast_hot, pgate followed through xpgon, and the sampler's own margin was 22 mV at fast_hot
   (xbotin_n). The clamp is now 12 um in two fingers, which halves the dip. A clamp of 18 um moved
   the worst device to xclampp, because xreldn's channel charge kicked release_delay to -59 mV into
   a depleted NMOS capacitor. That capacitor is now a PMOS to vdd, fully on while the node sits at
   vss, and the node stops at -39 mV. A capacitor on release_rail stalled ngspice at ss, 125 C,
   1.62 V, and a 24 um clamp pulled bot_clamp below vss at hold start, so both were dropped. On the
   extracted sampler the sampler's own worst device now keeps 48.4 mV at tt, 58.8 at fast_hot,
   62.2 at ff, 125 C, 1.62 V, 55.0 at ss, 125 C, 1.62 V and 40.6 at ss, -40 C, 1.98 V. An earlier
   version of this note gave 50.3 mV at slow_cold, which was wrong: the stress bench of the CI run
   of c8f1775 puts the sampler's worst device at slow_cold at 35.3 mV (x33, xreldp2 as extracted,
   VGD), and the widened stress bench at 36.1 mV (same device, old controller as kit cells). What is left is the gate falling to -50 mV as the track phase starts (xdis's channel
   charge through the cascode, then xpass's gate-drain capacitance) and release_rail lifted above
   vdd at hold start at ss, -40 C, 1.98 V.

Clock driver, second round
   The NAND outputs now carry about 9 fF of NMOS gate capacitance (2/0.5 um), which removed the
   77 mV overshoot of track_nand at slow_cold. The same gate capacitors replace the MIMs on
   track_delay and hold_delay, because MIM on all four nodes put the slowest gap at 0.647 ns and
   gate capacitance, which falls away as the node leaves the rail, gives 0.580 ns. The starving
   devices are wider (1.1 and 0.97 um at L = 1.2 um) so that the long channel carries most of the
   gap, whose delay spreads only 1.6 to 1 over the corners. phi2_b drives only its wire and is now
   4/2 um, since at 8/4 um phi2's rise coupled it 56 mV over vdd. Swapping the NAND stack order left
   the stack node at -138 mV through hold, res_high_po starving resistors spread the gap 2.35 to 1,
   and every way tried to speed phi1_b took a driver device below 50 mV. Every clock-driver device
   now keeps at least 53 mV at the three corners and the three crossings, and the gap is 0.324 to
   0.580 ns. phi1_b now rises only 42 ps before phi2 at slow_cold and 23 ps at ss, -40 C, 1.98 V.

Well grounded before the switch opens
   The edge bench (DC inputs of 0.25 and 0.65 V on each side, four sampling edges) shows phi2,
   which turns on xwellgnd, rising through 0.5 V before the main switch's gate has fallen through
   the input + 0.5 V at every corner. The lead reads -83.1 ps at tt, -140.6 ps at slow_cold,
   -48.5 ps at fast_hot and -118.3 ps at ss, -40 C, 1.98 V (one ``signoff sim`` run each,
   extracted sampler, schematic clock driver, controller in Icarus). At that moment the well is
   already 51, 84, 46 and 144 mV below its input, so the switch opens with a body bias that
   depends on the input. The rows ``well_open`` and ``well_open_high_supply`` hold the lead to at
   least 50 ps, and they failed on that clock driver. The next note gives the repair and the
   figures after it.
phi2 rose before the switch had opened
   The hold NAND took track_slow, beside the path that makes phi1_b, so phi2 rose 23 to 106 ps
   after phi1_b while the switch gates still stood 1.1 to 1.7 V above the inputs. Until a gate
   passed vin + 0.5 V, xbulk tied its p-well to the input while xwellgnd pulled it to ground, so
   the switch opened with a reverse body bias that depended on vin. The hold NAND now takes phi1_b
   itself, so phi2 rises only after phi1_b has started the discharge, through the hold path's
   four stages, and the starving device xdel2br sets how long after. The discharge takes 100 to
   160 ps from phi1_b's mid-point to vin + 0.5 V over the conditions below. We sized xdel2br at
   ss, -40 C and 1.98 V: at its old 0.97 um phi2 rose 252 ps after the later gate there, and at
   2 um 181 ps, which left ff, 125 C with slow passives the tightest at 152 ps. The capacitor that
   the stress run then asked for on hold_delay (next note) added about 30 ps everywhere.

   The table gives the lead, the least time from the later gate passing its input + 0.5 V to
   phi2 rising through 0.5 V, and the offset, the largest distance of either p-well from its
   input at its own gate's crossing, over two sampling edges with each side at 0.25 V and two at
   0.65 V. The runs are ``signoff sim`` of a sizing deck that was not committed (the extracted
   sampler with the schematic clock driver, run held high, 8 ps steps), except tt before, which
   is the same measurement on the whole macro. With phi2 late, xwellgnd is still off at the
   crossing, so the offset that is left is the sampler's own: the falling gate couples into the
   well as xbulk turns off.

   .. list-table::
      :header-rows: 1

      * - Condition
        - Lead before
        - Lead after
        - Offset before
        - Offset after
      * - tt
        - -83 ps
        - 239 ps
        - 51.1 mV
        - 35.6 mV
      * - slow_cold
        - -140 ps
        - 360 ps
        - 84.5 mV
        - 33.4 mV
      * - fast_hot
        - -48 ps
        - 185 ps
        - 46.1 mV
        - 43.6 mV
      * - ff, 125 C, 1.62 V
        - -28 ps
        - 268 ps
        - 32.9 mV
        - 34.7 mV
      * - ss, 125 C, 1.62 V
        - -96 ps
        - 362 ps
        - 35.0 mV
        - 31.1 mV
      * - ss, -40 C, 1.98 V
        - -118 ps
        - 215 ps
        - 143.6 mV
        - 39.7 mV
      * - ff, 1.98 V, 125 C, slow passives
        - -82 ps
        - 181 ps
        - 71.5 mV
        - 44.3 mV
      * - ss, 1.62 V, -40 C, fast passives
        - -89 ps
        - 364 ps
        - 35.4 mV
        - 32.7 mV

   phi1_b still rises at least 326 ps ahead of phi2 (mid-points), and phi2 still falls at least
   313 ps before phi1 rises as track starts, at every condition above. The change removes no cause
   of a kick that a damping capacitor holds. xc_hold_nand holds the bump on hold_nand as its input
   rises, and phi1_b's edge is faster than track_slow's, so every damping capacitor stays.

   The benches at tt and the SFDR at fast_hot with vdd = 1.62 moved as below (``signoff sim``,
   extracted sampler, schematic clock driver, buffer and bias, the controller's gate netlist in
   Icarus; before at commit 6f18c12). The pedestal bench ran with two mismatch samples, because
   its deck asks for statistical models, which ``signoff sim`` refuses with ``--samples 0``. The
   draws follow the netlist's device order, so the two capacitors of the next note give the after
   run other draws. Before they were added, the same run gave -0.237 and -0.276 mV and -4.93 and
   -16.41 mV, against the same draws before.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - After
      * - ron.variation_pct, tt
        - 4.158 %
        - 3.762 %
      * - sfdr.sfdr_db, tt
        - 75.23 dB
        - 74.66 dB
      * - sfdr.sfdr_db, fast_hot, vdd = 1.62 V
        - 62.91 dB
        - 62.71 dB
      * - function.error_mv, tt
        - 0.255 mV
        - 0.243 mV
      * - function.gain, tt
        - 0.8664
        - 0.8664
      * - pedestal.diff_mv, tt, two samples
        - -0.241 and -0.259 mV
        - -0.253 and -0.273 mV
      * - pedestal.cm_offset_mv, tt, two samples
        - -4.91 and -16.38 mV
        - -10.24 and -10.02 mV

hold_delay and run past the rails with phi1_b starting the hold path
   With the hold NAND on phi1_b, the stress run at slow_cold put xdel2ap at 49.6 mV of the
   overstress limit. phi1_b's edge drops hold_nand faster than track_slow did and kicked hold_delay
   to -51 mV, where its NMOS capacitor is depleted. A PMOS capacitor to vdd (2/0.5 um), inverted
   while the node is low, now sits beside it. The same runs showed the run input 60 to 75 mV past a
   rail at its edges (xinp2 at 25.4 mV of the limit at slow_cold, xinn1 at 38.4 mV at tt), because
   the kit buffer that drives run is kicked by its own input edge. A 20 fF MIM on run holds it.
   Over the clock driver's devices the stress bench now gives 58.1 mV at tt (xdrv1bp), 52.9 mV at
   slow_cold (xphi1offn) and 51.0 mV at fast_hot (xdrv1bp), with the schematic clock driver and
   the extracted sampler.

phi2_b drove nothing
   Nothing in the sampler used phi2_b, so the clock driver drove a 4/2 um inverter and 30 fF of
   estimated wire every cycle for no load. The port, its inverter, the sampler's port, the stub
   track that the drawn sampler carried for it and its wire estimates in reith_top and the
   sampler_ron bench are gone. The drawn sampler keeps the empty slot below phi2, so that its
   other tracks stay where they were. The sampler's well junctions, which reith_top and the
   sampler_ron bench each wrote out, now sit once in ip/reith_sampler_wells.spice on the sampler's
   labelled well nets, and the sampler_ron bench gains the two deep n-well diodes that it lacked.
   After this change the ron bench at tt read 4.430 % against 3.762 % just before it, with the
   largest level's Ron 0.19 ohm higher (a 19 uV larger drop at 100 uA). We have not found what
   moved it. The drawn sampler's extracted capacitances are unchanged to 0.1 fF.

Drawn clock driver slower than its schematic
   layout/reith_clkgen.tcl draws the clock driver as one row of devices in signal order, the
   three phase drivers at the east end that faces the sampler's phase pins, with one metal 3
   track a net in a channel below the row and the damping MIMs under the channel. The first
   draft placed every MIM at the west end, so the tracks of phi1_b_nand, phi1_off and
   track_early ran across the cell, and the extracted nets carried 15 to 39 fF (hold_slow 39 fF,
   phi1_b_nand 37 fF, phi1 31 fF), about as much as the damping each node already had. With the
   extracted sampler as its load, phi2 then rose through 0.5 V 905 ps after phi1_b at tt, against
   349 ps with the schematic clock driver, and phi1_b rose 5.6 ns after clk fell at slow_cold,
   against 2.9 ns. A track pitch of 1.6 um in place of 0.9 um raised every net, because the stubs
   to the lower tracks grew more than the coupling between tracks fell. Each MIM now sits below
   its net's first device, and the long nets around the phase drivers take the top tracks, whose
   stubs are the shortest, which cut hold_slow to 29 fF and phi1_off to 16 fF. The drawn clock
   driver is 163.5 x 41.1 um.

   The latency still cost SFDR. With the extracted clock driver in the whole circuit, phi1 fell
   5.2 ns after clk at slow_cold, the held value had that much less of the hold phase to settle in
   before the bench read it, and the sfdr bench at slow_cold read 66.0 dB (HD3) against 82.0 dB
   in the last CI run. Per stage, the worst were clk_b rising through the input NAND's 0.42 um
   PMOS (1.39 ns), track_nand rising through 0.5 um (0.76 ns) and track_delay falling through
   0.42 um (0.67 ns). The stages from clk to phi1 are now twice as wide (the input NAND 1.26 and
   1.68 um, clk_buf 2.52/1.26 um, track_b 2/1.5 um, the track NAND's pull-ups 1 um, xdel1an
   0.84 um), and phi1 falls 2.65 ns after clk at slow_cold (extracted; 2.43 ns in the old
   schematic). phi2 still falls 1.25 ns before phi1 rises and phi1_b 0.31 ns before, there. The
   sfdr bench at slow_cold then read 74.9 dB. The wider stages kicked their neighbours harder:
   track went 63 mV past either rail at slow_cold and input_stack 66 mV below ground at tt, which
   left xnand1n2 and xinn1 36 to 37 mV from the overstress limit. The MIMs on input_stack and
   track are now 4 x 4 um and those on clk_b and clk_buf 3 x 3 um.

   The first stress run on the extracted clock driver gave -6.7 mV at tt and -7.6 mV at fast_hot,
   set by the phi2 driver. hold_slow, which only the 1 um pull-up holds at vdd through track, ran
   beside phi1_b_nand and was kicked 81 mV over vdd as phi1_b_nand rose at the start of track,
   and 1.7 fF from track_b reached it across two empty tracks. hold_slow and track_b now run
   beside the vss and vdd tracks, and the MIMs' bottom plates reach vss through a riser each.

   The first LVS of the drawn clock driver failed on xdel2br, which the script still drew at
   0.97 um after the schematic had moved to 2 um. The layout scripts now share their drawing
   procedures in layout/devices.tcl, and each builds in its own folder under build/layout, because
   the sampler's script emptied build/layout and would have removed the clock driver.

   signoff/reith.toml now gives reith_clkgen its layout, so every whole-circuit row runs on the
   extracted clock driver as well as the extracted sampler. reith_top estimated no wire inside the
   clock driver, and its estimates for run and the phase lines, which lie outside it, stay. The
   sfdr bench at tt (tt and tt at 1.62 V, one ``signoff sim``) took 319.5 s of CPU with the
   extracted clock driver and 308.8 s with its schematic, one after the other, 3.5 % more. It read
   74.6 and 69.6 dB with the extracted clock driver, against 75.9 and 70.6 dB.

Row of the drawn clock driver
   signoff/reith_clkgen.toml holds the drawn clock driver to the time from phi1_b rising through
   vdd/2 to phi2 rising through 0.5 V (clkgen_phase bench, the extracted clock driver into the
   extracted sampler, the phase lines' wire estimates and the sampler's well junctions). The edge
   needs phi2 at least 50 ps after the later gate has passed its input + 0.5 V, and the same
   bench puts that crossing at most 182 ps after phi1_b (ss, 125 C, 1.62 V, with the first
   drawn clock driver; 111 to 158 ps at the three corners now). So the row asks for at least
   250 ps at every corner.

   ``signoff run signoff/reith_clkgen.toml`` on the merge of the drawn clock driver into the
   controller's and the stress bench's work read 651.6 ps at fast_hot, and up to 1149.9 ps over
   the three corners (extracted clock driver and sampler). Its planted fault
   (``tests/faults/early_phi2.patch``) puts the hold NAND back on track_slow in the netlist and
   the layout; the row then read 231.1 to 343.2 ps and failed at fast_hot only. With the drawn
   wiring the old order leaves phi2 later than the 23 to 106 ps that the review measured on the
   schematic, so the fault is caught by a margin of 19 ps, and at fast_hot alone.

   In the CI run of 457322c (extracted sampler and clock driver, controller in Icarus) the edge
   bench read a lead of 664.9, 991.7 and 540.5 ps at tt, slow_cold and fast_hot, and 604.4 ps at
   slow_cold with 1.98 V, against 239, 360, 185 and 215 ps with the schematic clock driver in the
   table above; the well offset read 36.0, 33.4, 43.1 and 39.8 mV. ``make crossings`` on 79d48aa
   read 537 to 1015 ps over the five crossings. phase_delay, from phi1_b to phi2, read 785.4,
   1150 and 651.4 ps in that run, against 349 ps at tt with the schematic clock driver (note
   "Drawn clock driver slower than its schematic"), which is where the extra lead comes from. The
   offset, the sampler's own, moved by at most 0.5 mV.

   The bench first stepped at most 5 ps over its whole 106 ns, 80 s for the three corners. It now
   keeps the edge bench's window of 4 ps steps from 0.45 to 7.45 ns after each falling clk edge and
   100 ps elsewhere: 28 s, and the row reads 651.41 ps at fast_hot against 651.61 ps, and 1149.8 ps
   at most against 1149.9 ps (``signoff run --only spec``, three corners side by side).

Bias and buffer
~~~~~~~~~~~~~~~

Start-up node pulled below ground at enable
   The bias start-up node (kick) went to -0.5 V at every rising edge of en, first with its pull-up's
   gate on en_b and then with the pull-up's source on en, so the inject device saw vdd + 0.5 V. The
   pull-up is now always on (0.5 uA, also in power-down) and the clear device is short.

en_b past the rails
   The 0.1 ns edge of en kicked the enable inverters' outputs of the bias and buffer about 0.1 V
   past the rails through the gate-drain capacitance. A 9 fF MIM on each en_b holds them.


Held replica moved vcs with the signal
   With the replica moved onto the held values (four units on each hold net) the loop saw the
   even-order tone and the pedestal step, and SFDR at ff, 125 C and 1.62 V fell to 62.0 dB. The
   loop now takes its DC from the held replica through 25 kOhm and everything above about 6 MHz
   from a one-unit replica on the input common mode through 1 pF. Both answer vcs alike, so the
   loop gain is unchanged, and the same run reads 62.7 dB.

Wake-up slowed by the held replica
   The held replica put 25 source units on vcs in place of 17, and the settling of the output
   common mode at slow_cold grew from about 330 to 553 ns, too slow for a ready count of twice the
   worst settling within 1 us. The OTA tail went from 40 to 80 uA with the pair and load doubled at
   the same density (453 ns). That showed the rest: in power-down the fast replica floats to
   0.46 V while rep sits at 0.09 V, and the charge on the 1 pF blend capacitor overshot the outputs
   by 223 mV after the slew, draining with a 50 ns time constant. A small switch on en_b now shorts
   the blend capacitor in power-down. With both, settling takes 228, 378 and 153 ns at tt,
   slow_cold and fast_hot (extracted sampler), and the phase margin is 66.0 to 68.7 degrees. A tail
   of 120 uA overshot by 330 mV, and a 3 pF blend slowed the tail of the settling. The price is a
   replica node kicked below ground at enable, which leaves the fast replica's source 17.8 mV of
   overstress margin at tt.

Replica outputs below ground at enable
   While vcs slewed down at enable, the replica sources' gate-drain capacitance pulled rep_p and
   rep_n to -0.1 V, which put 2.08 V across xsrn1 at fast_hot. A 0.3 pF MIM on each holds them.

Start-up pull-up gated in power-down
   The start-up pull-up was always on, 0.5 uA at tt and 0.88 uA at fast_hot in power-down. A PMOS
   switch on its supply side, as first tried, pulled kick to -0.45 V at enable. An NMOS switch on
   en passed kick only to about 0.9 V, and the bias never started at slow_cold. The pull-up is now
   switched by a PMOS on en_b, with 11 fF on each side of the switch, and kick stays between
   -19 mV and 1.54 V.

Current sources do not leak in power-down
   The review expected the 240 um current-source units at VGS = 0 to leak. Each measures 0.22 nA
   at fast_hot, and the buffer as a whole 6 nA. The largest paths in power-down at fast_hot are
   the clock driver's wide devices (5.3 uA) and the sampler's top-plate chargers (1.0 uA each).

Common mode under mismatch
   The first landing missed the project's row on the output common mode under mismatch: -46.0 mV
   at three sigma against 30 mV, with a mean of -17.1 mV and a sigma of 9.6 mV. The replica sat
   on the input common mode, which the followers never see, because they follow the held values
   after the pedestal, and it was one 2 um unit against a side of eight. Each attempt below is
   one ``signoff sim`` run of the pedestal bench at tt with 30 mismatch samples, schematic
   sampler.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Mean
        - Sigma
        - Three sigma
      * - first landing, one unit on the input common mode
        - -17.1 mV
        - 9.6 mV
        - -46.0 mV
      * - four units on each hold net, averaged, straight to the OTA
        - -6.7 mV
        - 3.43 mV
        - -17.0 mV
      * - the same, blended with a fast replica through 50 kOhm and 2 pF
        - +82 mV
        - 4.19 mV
        - +95.1 mV (loop not settled)
      * - blend through 25 kOhm and 1 pF, hold nodes started at the input level
        - -8.1 mV
        - 4.07 mV
        - -20.3 mV
      * - two units on each hold net, 15 kOhm blend
        - -9.8 mV
        - 5.61 mV
        - -26.6 mV
      * - 25 kOhm and 1 pF blend, 0.3 pF on each held replica output (kept)
        - -8.9 mV
        - 3.85 mV
        - -20.4 mV

   About -8 mV of systematic offset remains, because the loop averages the held replica over
   track and hold, so about half of the common-mode pedestal is left. Removing it would need the
   replica sensed on phi2 only.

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

HD3 at ff, 125 C and 1.62 V
   The sfdr bench at fast_hot with vdd = 1.62 V read 63.15 dB on the schematic, the spur being HD3
   (bin 29) at -63.2 dBc. A run of the same bench that also saved the hold nodes put the hold
   nodes' HD3 at -96.3 dBc (81.4 dB SFDR), and the output HD3 is the same at the end of track, in
   the middle of hold and at the end of hold. The distortion is therefore static and sits in the
   buffer. A DC sweep of one buffer side over 0.2 V about the common mode gave -62.5 dBc of HD3 for
   the static curve (gain 0.835, 61.4, 58.7 and 55.7 uA a unit at outputs of 1.03, 1.20 and 1.36 V).
   With an ideal current source in place of the PMOS source the follower alone gives -70.9 dBc, and
   with an ideal source and a linear 7.7 kOhm of the same output conductance -71.0 dBc. The cause is
   the curvature of the source's output characteristic between a VSD of 0.59 and 0.26 V, not its
   small-signal conductance. We tried twice and four times the width at L = 0.35 um (-63.2 and
   -63.5 dBc), L = 0.5, 0.7 and 1.0 um at two to four times the width (-62.0 to -62.6 dBc) and an
   LVT source, with which the loop could not balance at slow_cold. None moved the curve by more than
   1 dB, so the source stays as it was, and the row ``sfdr_fast_low_supply`` on the extracted sampler
   decides. At fast_hot with its own 1.98 V the static curve gives -69.3 dBc.

Start-up cannot be shown by an operating point
   A copy of the bias without its start-up device still lands on the working state in .op, even
   with a nodeset at the zero state, yet stays off in a transient from power-down. Start-up is
   therefore shown by the transient from the all-off state (the startup bench), never by .op.

Controller in the whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

XSPICE tightened the truncation tolerance
   With the Icarus view in place, ngspice lowers trtol from 7 to 1 wherever an A device is present
   ("Reducing trtol to 1 for xspice 'A' devices"). The wakeup deck at tt then took 111,427 time
   points and 7 minutes against 71,847 points before. The Icarus view sets ``.option xtrtol=7``,
   so the analog part keeps the tolerance with which every row was measured. The wakeup deck at
   slow_cold then took 4 minutes.

Icarus cannot be restarted within one ngspice run
   A deck that runs a transient and then an operating point loses the logic in the second
   analysis. ngspice warns "mismatched XSPICE/co-simulator input counts: 2/0" and the bridges
   give 0, so run falls. A deck that holds the Icarus view therefore runs exactly one analysis.
   A missing .vvp file gives plain ngspice only a warning ("Unable to open input file"), while
   signoff stops such a run ("sim_args: there is no file"). The wakeup measurement also fails
   unless run and ready each rise exactly once.

Ideal bridge stopped the stress transient
   The stress deck at tt stopped at 45.55 ns, on run's first edge, with "timestep too small" at
   the source of the bias's kick-sense device, with trtol 1 or 7 alike. The output bridge is an
   ideal source, as the benches' first logic drivers were. 50 ohm in series, as the benches'
   logic drivers have, lets the deck through.

run dipped below ground at its rising edge
   With nothing on run but the clock driver's input, the kit buffer's output fell to -94 mV as its
   first stage switched, and its output PMOS set the overstress margin at 6.4 mV in the first
   60 ns of the stress deck at tt. reith_top had left out the wire from the controller to the clock
   driver. It now carries 10 fF (about 80 um of metal 2), and the margin in that window rose to
   23.3 mV, set by the same buffer's first-stage node, which the 0.1 ns input edge lifts 77 mV above
   vdd.

Operating point cannot decide the controller's state
   The noise deck runs a transient, then an operating point and .noise, so it first held the
   controller as the kit's extracted cells. With clk standing still the flops hold either state,
   and the operating point fell into a different one from run to run. Gmin and source stepping
   failed, the transient operating point left run low, and the same deck read 66.4, 141.2 or
   164.5 uV at fast_hot, with no change but a print line or the .spiceinit. With a nodeset on
   every flop output the first operating point landed with run high, yet the figure read 164.5 uV,
   so the operating point that .noise solves again was not the same one. The noise deck now holds a settled-state view of the controller (run and
   ready follow en through the same kit buffers as the Icarus view), the state that every wake-up
   ends in, and reads 141.2 uV at fast_hot as before.

Controller's own cells past the overstress limit
   The stress bench runs the controller as its Icarus view, so no row looked at the controller's
   own transistors. A terminal scan of the first 120 ns of the ctrl_cells deck at slow_cold, with
   the kit's extracted cells, read -231 mV against vdd + 100 mV: an internal node of the kit's
   xnor2_1 put 1.95 V across a device at a 1.62 V supply, and the flow's port buffer
   clkdlybuf4s15_1 read -84 mV when its input had a 0.1 ns edge. These are the kit's cells as the
   flow placed them, with their extracted coupling, and nothing in the controller has been changed
   for it yet. The ctrl_cells deck now scans every device of the controller over its whole run, and
   the row ``ctrl_cells_overstress`` holds the margin to 0 mV. Over the whole deck it reads -378.6,
   -384.0 and -201.7 mV at tt, slow_cold and fast_hot, worst as en falls and clears the flops
   (mux2i_1 and a31o_2 internal nodes). The three attempts that followed are under "Controller and
   the overstress limit" below.

Overstress scanned on a stand-in for the controller
   The stress bench ran the controller as its Icarus view, so the locked overstress row scanned
   the view's kit output buffers, which the product does not hold, and never the controller's own
   cells. At slow_cold its 3.9 mV came from such a buffer driven by the bridge's ideal edge. The
   ctrl_cells deck ran the controller's cells but scanned only those. The two decks are now one
   stress deck: the whole macro with the controller as the kit's extracted cells, the full-scale
   tone, and every mode change of both (en rising with clk low and high, falling with clk high after
   ready, falling with clk low and rising again with the tone, a pulse shorter than a period over a
   falling edge, falling with the clock stopped), with every device scanned. It prints the
   controller's sequence misses as well. ``ctrl_cells_overstress`` has gone, since the locked row
   now sees those devices.

Stress deck's step limit
   Terminal voltages peak within about 4 ns of a clk or en edge, and the charge trapped in the
   controller's cells makes their peaks sharp. The step limit was chosen on the deck's first
   160 ns at slow_cold, with en falling with clk high at 110 ns and a 15 ns pulse over the
   falling edge at 142.55 ns, run once at each limit (schematic clock driver, buffer and bias,
   extracted sampler, the controller's extracted cells, six simulations sharing eight cores):

   .. list-table::
      :header-rows: 1

      * - Step limit
        - Time points
        - Run time
        - Worst device, V
        - Largest change of a block's worst
      * - 4 ps
        - 42,015
        - 474 s
        - 2.1240 (controller)
        - reference
      * - 10 ps
        - 16,928
        - 200 s
        - 2.1231
        - 1.1 mV
      * - 15 ps
        - 11,241
        - 139 s
        - 2.1242
        - 1.5 mV
      * - 20 ps
        - 8,387
        - 103 s
        - 2.1171
        - 6.9 mV
      * - 100 ps
        - 1,786
        - 29 s
        - 1.9923
        - 132 mV

   The worst device outside the controller (xsampler.x33, 1.6845 V at 4 ps) moved by at most 0.7 mV
   down to 20 ps. At 100 ps the controller's worst read 132 mV low, and single trapped-charge peaks up
   to 258 mV low. Fine steps only within 3.5 ns of each clk edge and 4 ns of each en edge (a 12.5 GHz
   XSPICE square wave setting breakpoints, 100 ps elsewhere) read within 1.8 mV but took as many time
   points as 15 ps throughout, because the clock has an edge every 12.5 ns.

   The whole deck (1115 ns, a record of about 1.4 GB) at 15 ps took 1169 s at tt, 1194 s at
   slow_cold and 767 s at fast_hot with four to six simulations sharing the eight cores, against
   300 to 450 s for the old stress deck and 279 to 414 s for ctrl_cells in CI, which made it too
   slow for CI's budget. At 20 ps it took 886 s at slow_cold and read the margin 3.6 mV higher
   (-388.2 against -391.8 mV) and the worst device outside the controller 0.2 mV lower, so the
   deck uses 20 ps. It then took 859 s at tt, 868 s at slow_cold and 730 s at fast_hot under the
   same load, and read the margin at -373.0, -388.2 and -201.7 mV, set by the controller's mux2i_1
   as en falls with the clock stopped (tt, slow_cold) and its a31o_2 as en falls with clk high
   after ready (fast_hot). Outside the controller the worst devices keep 18.0 mV
   (xbuffer.xloop.xsr), 36.1 mV (xsampler.x33) and 32.2 mV (xbuffer.xloop.xsr). The sequence shows
   no miss at any corner.

Shortened stress deck missed the controller's worst state
   To save time, one version of the merged deck let en fall with clk low just after ready and
   stopped the clock on the edge that raised run, 1005 ns in all. At slow_cold it read -304.4 mV,
   set by a31o_2 as en fell after ready, against -389.6 mV from a version in which en fell with clk
   low one count after run (mux2i_1, 2.109 V at 1.62 V). The state of the counter when en clears it
   decides which stack traps charge. The deck keeps the ctrl_cells deck's states: en falls with clk
   high after ready, and with clk low and with the clock stopped each one count after run.

Stress runs cut at signoff's 30 minutes
   The CI run of 398aaf6 on the project's CI machine failed the spec group after 2395 s. The part
   of its output that was kept names no row, and its time fits the three stress runs cut at
   signoff's 30 minutes for a run, after which make stops before reith_clkgen and reith_sampler.
   On this machine the CI run of the same commit took 1175 to 1791 s for them, started about 220 s
   into the spec rows with the other runs on the remaining cores, against 850 s for the tt run
   alone. Each time point solves the 2,821 equations of the macro with the controller's extracted
   cells, and the 20 ps step limit sets the points (59,735 at tt). A coarser limit does not serve:
   at 50 ps (runs of the deck as signoff wrote it for that CI run, the whole record, eight runs at
   once) the worst device read 85 mV higher at fast_hot and single devices of the controller moved
   by up to 316 mV. KLU in place of ngspice's default sparse solver took the transient of the
   deck's first 40 ns at slow_cold from 13.9 to 7.5 s (two runs at once), and its first 160 ns with
   the operating point from 112 to 82 s (three at once). The deck now uses KLU. Its operating
   point then took more than ngspice's default 100 Newton iterations at tt and fast_hot, so ngspice
   fell back to gmin stepping, and at fast_hot to its transient operating point, which left stack
   nodes of the clock driver and the flops up to 209 mV from the operating point; signoff noted it
   in the CI run of dd24be8. With 500 iterations (itl1) the operating point converges at each
   corner without either.

Clock gate's latch woke in the solver's state
   The clock gate's latch (dlclkp_1) has no reset, and the NAND of clk and en ahead of it holds its
   clock high while en is low, so the latch stays shut from power-up until the first clk edge after
   en rises, in the state that the operating point gave it. In the CI run of 398aaf6 that was 1 at
   tt and 0 at slow_cold and fast_hot; with KLU it was 0 at tt and fast_hot, and midway, both nodes
   at 0.68 V, at slow_cold. Holding 0, the latch takes en's 1 in the clock period after en rises,
   and its PMOS x15 then reads the deck's worst VDS at tt. Runs of the whole deck with KLU and each
   state set by .ic (the deck as signoff wrote it for that CI run: extracted sampler and clock
   driver, schematic buffer and bias, the controller's extracted cells; six runs at once, 503 to
   849 s of transient each) read:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Latch holds 0
        - Latch holds 1
      * - tt
        - -216.7 mV, xclock_gate.x15 VDS at 30.73 ns
        - -182.9 mV, xstage_1.x3 VDS
      * - slow_cold
        - -185.6 mV, xclock_gate.x15 VDS at 42.73 ns
        - -163.7 mV, xstage_1.x3 VDS
      * - fast_hot
        - -162.6 mV, xclock_enable.x5 VDS at 860.47 ns
        - -162.6 mV, the same device

   Neither state missed an edge of run or ready, and outside the controller the worst device moved
   by at most 1.0 mV between them. The deck now sets the latch to 0 by .ic, and the measurement
   fails unless the latch's node starts low. With the latch in the same state the solver alone
   moved the margin by 0 mV at slow_cold (-185.552 mV with both), 2.8 mV at tt (-180.1 against
   -182.9 mV, latch at 1) and 9.8 mV at fast_hot (-152.8 against -162.6 mV, latch at 0), through
   the controller's trapped-charge peaks, as a change of step limit does.

Controller leakage in power-down
   With the controller's extracted cells in the powerdown deck, the supply current at fast_hot and
   125 C rose from 6.74 to 8.00 uA. The clock gate keeps the flops still, so the 1.26 uA is the
   cells' leakage. The stretch row was already missed.

Controller
~~~~~~~~~~

Unknown outputs after power-up with clk low
   The gate-level reset test found 2548 unknown samples. With clk held low from power-up and en
   raised before clk ever rose, the clock gate's latch, which has no reset, was unknown. The kit's
   flop model turns a reset release under an unknown clock into an unknown state, and the count
   stayed unknown until the next reset. A release latch now frees the flops only while clk is high
   with en high, when the gated clock is known to be low.

A clock tree on the ungated clk
   Once the release latch took clk, the clock tree builder balanced it against the flops and put
   four clkbuf_8 on the ungated clk, which would toggle in power-down. The flow now skips clk
   (``set_cts_config -skip_nets``). The gated clock drives its flops directly with no slew or
   capacitance violation.

Clock gate toggling in power-down
   With a plain inverter ahead of the clock gate, the inverter and the gate's own clock stage still
   switched in power-down: the controller alone drew 1.03 uA at tt and 1.24 uA at fast_hot with clk
   running and en low. A NAND of clk and en ahead of the gate brings this to 0.002 and 0.057 uA.

Hold buffers from the setup uncertainty
   The flow inserted five hold buffers while the 0.25 ns clock uncertainty applied to hold too. The
   SDC now sets 0.05 ns for hold, and no buffer is inserted. The slack was then 0.72 ns at the slow
   corner and 0.18 ns at the fast one, and with the ripple counter it is 0.58 and 0.17 ns.

Controller and the overstress limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification's overstress limit holds for the controller's kit cells as for every other
transistor of the macro. Two decks judged them. ``ctrl_cells`` ran the whole macro with the
controller as the kit's extracted cells, and its margin over the controller's devices is the figure
of each attempt below. The stress bench has since taken ``ctrl_cells`` in, with the full-scale tone
and every mode change of both decks, and it gives the locked overstress row its figure over every
device of the macro (``Stress deck's step limit`` above). The per-cell deck of ``make cell-stress`` drives each kit cell type alone, so
that a cell can be judged before the flow is allowed to use it.

The per-cell deck
   ``flow/cell_stress.py`` writes the deck from the controller itself. It runs the controller
   testbench on the gate view of ``ip/reith_ctrl.spice`` in Icarus with unit delays and records
   every net. For each cell instance, input changes less than 1.5 ns apart are one step, played with
   0.3 ns for each unit delay, so that changes that come from the same edge arrive together and in
   their order. The testbench has en rising at every phase of clk, en falling with clk high and with
   clk low, en falling with clk stopped high and stopped low, en pulses of 2 to 24 ns, and en dropped
   while counting. Steps that bring the cell back to an input and output state it has been in, with
   nothing new on the way, are cut, and an instance whose steps another instance of the same cell
   already plays is left out. The present controller then needs 88 steps, 322 ns. Each input comes
   from a kit inv_1 driven by another inv_1 that also drives a third, from a 0.2 ns source edge, and
   each input and output net carries as many inv_1 loads as the controller hangs on it, up to eight.
   The inverters and buffers that the flow may add get one rising and one falling input. The run
   steps at most 10 ps and saves the cells' inner nodes, and the post prints each cell type's worst
   terminal voltage, its margin, and the device, pair and step that set it. It also compares every
   output at the end of each step with the gate view. The outputs that differ, counted under the
   table, come from races where en moves within a unit delay of clk: the analog clock gate's latch
   and release latch take the other outcome, and a flop behind them takes or misses one edge until
   the next clear. The steps after them agree again.

.. include:: cell_stress.rst

The deck's drivers are kit inverters, not the controller's own gates, and its flops read worse than
in ``ctrl_cells`` (dfrtn_1 -266.6 mV at slow_cold against -184.1 mV there). The deck ranks the cells
and shows which sequence hurts each, and ``ctrl_cells`` gives the controller's figure.

Charge trapped between two gates
   A series stack traps charge on its inner node when the device on the supply side turns off while
   the device on the output side is already off. The inner node then floats, the channel charge of
   the device that just turned off lifts it past the rail, and it stays there until one of the two
   devices turns on again. If the output sits at the other rail meanwhile, the output-side device
   sees vdd plus the trapped voltage. In the per-cell deck at tt, nand2_1 (clk on A, en on B) keeps
   its inner node near -0.23 V with its output at 1.8 V from the moment en falls with clk low, so a
   single gate turning off does this as readily as two. The first controller's complex gates met it whenever
   the clear changed several of their inputs at once: as en fell, and3_1 put 2.30 V and a31o_2
   2.20 V across a device at tt.

The first controller's cells, one at a time
   The per-cell deck on the first controller's netlist (``ip/reith_ctrl.spice`` of commit 6f18c12,
   with the deck generator of commit 3eff2d6) gave these margins against vdd + 100 mV, each the
   cell's worst over the deck, with the step that set the worst corner. Only inv_1 stayed inside the
   limit at every corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt
     - slow_cold
     - fast_hot
     - Worst step
   * - a31o_2
     - -301.6 mV
     - -338.1 mV
     - -215.8 mV
     - en falls, clk high (slow_cold)
   * - and3_1
     - -404.8 mV
     - -427.0 mV
     - -351.6 mV
     - en falls, clk low (slow_cold)
   * - clkdlybuf4s15_1
     - -49.6 mV
     - -86.8 mV
     - -18.2 mV
     - en falls, clk low (slow_cold)
   * - dfrtp_1
     - -172.0 mV
     - -225.9 mV
     - -145.8 mV
     - clk falls, en high (slow_cold)
   * - dlclkp_1
     - -182.9 mV
     - -166.4 mV
     - -129.0 mV
     - en falls, clk low, 2 ns pulse (tt)
   * - dlrtn_1
     - -140.9 mV
     - -143.7 mV
     - -130.0 mV
     - clk rises, en high (slow_cold)
   * - ha_1
     - -281.0 mV
     - -326.8 mV
     - -170.4 mV
     - clk falls, en high (slow_cold)
   * - inv_1
     - 27.7 mV
     - 14.5 mV
     - 44.6 mV
     - clk falls, en high (slow_cold)
   * - mux2_4
     - -117.4 mV
     - -95.4 mV
     - -109.1 mV
     - clk falls, en high (tt)
   * - mux2i_1
     - -194.5 mV
     - -160.3 mV
     - -149.0 mV
     - en falls, clk low (tt)
   * - nand2_1
     - -145.6 mV
     - -158.8 mV
     - -135.9 mV
     - clk rises, en low (slow_cold)
   * - nand4_4
     - -217.2 mV
     - -313.6 mV
     - -75.2 mV
     - clk falls, en high (slow_cold)
   * - nor2b_4
     - -2.3 mV
     - -12.4 mV
     - -38.0 mV
     - clk falls, en high (fast_hot)
   * - xnor2_1
     - -220.8 mV
     - -266.8 mV
     - -89.0 mV
     - en falls, clk low (slow_cold)

First attempt: a ripple counter on a restricted cell list
   The counter became five toggling dfrtp_1 stages, each clocked through an inverter by the one
   before, so that no gate in the controller has two inputs that switch together, and the flow
   was restricted by DONT_USE_CELLS to inverters, buffers, nand2_1 and the storage cells. Each
   ripple stage has a generated clock from flow/post_cts.tcl, since the clock tree builder crashes
   on them and OpenSTA stalls on a generated clock whose source is a pin inside the design, so the
   clocks take their edges from the clk port. ``ctrl_cells`` read -279.0, -254.7 and -153.5 mV at
   tt, slow_cold and fast_hot (the first controller had -378.6, -384.0 and -201.7 mV). At tt and
   slow_cold the worst was X18 of the flops that held a 1 (ready, run and meta), the clocked PMOS
   between the slave node and a_1270_413, as en fell with clk high. The clock gate's latch had kept
   en, so its output rose as en fell, and the clear reached those flops with their clock high. The
   slave is then open, a_1270_413 is trapped at 2.18 V, and the clear pulls the slave node to 0.
   At fast_hot the worst was X3 of stage_1 in plain counting.

Second attempt: the flops' clock held low at the clear
   en now also takes the gated clock low through an and2_1, with the clock gate's output on B, the
   lower input of its NMOS stack, and en on A, and the flow swaps no pins (SKIP_PIN_SWAP). The
   clear reaches the release latch through two more inverters, after the flops' clock has fallen.
   ``ctrl_cells`` read -194.7, -195.0 and -151.0 mV. The clear no longer set the worst; every
   corner was set by X3 of a ripple stage while counting. The AND has a trap of its own: as en
   falls with clk high, the clock gate's latch still catches en and its output gives a runt pulse
   after A has fallen, and B falling at the end of it leaves the AND's inner node at -0.23 V at
   fast_hot (-127 mV in the third attempt's run).

Third attempt: falling-edge ripple stages clocked through buffers
   The later stages became dfrtn_1 clocked by the stage before through a clkbuf_1, so that their
   clocks rest low with the count cleared; with a rising-edge stage behind an inverter they rest
   high. In a short run of three-stage counters of each kind (kit cells extracted, 10 ps steps),
   the worst margin at the clear went from -98 to -34 mV at tt and from -175 to -71 mV at
   slow_cold, while counting stayed at -176 to -185 and -154 to -163 mV. A generated clock on a
   stage's own output gave its toggle path a launch without the ripple latency and false hold
   violations of up to -2.86 ns, so the clocks sit on the buffers, which the SDC keeps from the
   flow's buffer removal with set_dont_touch. ``ctrl_cells`` read -188.6, -184.5 and
   -147.8 mV, set by X3 of run as it took meta's 1 (tt), of stage_4 (slow_cold) and of stage_0
   (fast_hot). This is the design kept: ctrl_bench 0 failures, ctrl_reset 0 unknown outputs, no
   routing or DRC violation, 0.58 ns of slack at the slow corner and 0.17 ns at the fast one,
   ctrl_cells_sequence 0 misses at the three corners, and ready 818.66, 818.75 and 818.65 ns after
   en in the wakeup bench at tt, slow_cold and fast_hot (controller in Icarus). The powerdown bench
   at fast_hot and 125 C reads 6.78 uA with the controller's extracted cells.

What no kit flop avoids
   The figure that remains is set by a_651_413 in the master of dfrtp_1 and dfrtn_1. The feedback
   PMOS X21 (gate a_761_289, the master's inverted output) and the reset PMOS X25 feed it from vdd,
   and the clocked PMOS X3 joins it to the master node a_543_47. Each time a flop takes a 1, X3
   turns off as the master opens, the master node falls and X21 turns off after it, so the node is
   left alone with X21's channel charge: at tt run's a_651_413 reached 2.086 V and held it for the
   12.5 ns until the master closed again, with the master node at 0. Every flop that ever stores a
   1 takes this step, and run and ready must store one. No other kit cell with a clear helps. In
   every kit flop and latch (the df, dl and sdf cells), each stack with a clocked device has it at
   the stored node and the device that the stored value drives at the rail, three to six such
   stacks to a cell, so any change of the stored value through the data input traps charge like
   this. The per-cell runs of flops toggling at tt read -176 mV for dfrtp_1, dfrtp_4 and dfrbp_1,
   -183 mV for dfrtn_1, -153 mV for dlrtp_1, -161 mV for dlrbp_1, -207 mV for dlrtn_1, -211 mV for
   dfxtp_1 and -335 mV for dfstp_1. The clock gate that the plan asks for, dlclkp_1, keeps the
   same kind of latch and reads -112 to -183 mV over the corners in either deck, and nand2_1 ahead
   of it -122 to -146 mV after en falls with clk low. The locked overstress row over the merged
   stress bench therefore stays unmet, with -188.6, -184.5 and -147.8 mV over the controller's
   devices in the third attempt's ``ctrl_cells`` runs as its best figures; these runs do not show
   whether a design of other cells could meet it. In the CI run of 457322c the merged stress bench,
   with the extracted sampler and clock driver, read -180.1, -185.6 and -152.8 mV at tt, slow_cold
   and fast_hot: the trap above in xstage_1 (dfrtn_1, X3) at tt, and the clock gate's latch
   (dlclkp_1, X15, 1.905 V at 1.62 V and 2.231 V at 1.98 V) at the other two. ``make crossings``
   on 79d48aa read -131.2 to -229.2 mV, the clock gate at every crossing, -229.2 mV at ss, -40 C,
   1.98 V.

Trapezoidal ringing at 0.1 ns steps
   The per-cell deck first stepped at most 0.1 ns. dfrtp_1's worst read -304 mV at tt there,
   -216 mV with Gear integration and -185 mV at 10 ps with the trapezoidal rule, and one fast_hot
   run put a floating node at -0.93 V in a few steps of alternating sign. The deck now steps at most
   10 ps. ``ctrl_cells`` still steps 0.1 ns, but in the third attempt's runs at the three corners
   the worst node holds its level for nanoseconds, so those figures are traps and not this ringing.

Inverters and buffers past the limit at slow_cold
   A kit inverter or buffer overshoots its rail as a fast input edge couples through its gate-drain
   capacitance, and at slow_cold this goes past the limit. In the per-cell deck, driven by a kit
   inverter and loaded by one inv_1, they read -14 (inv_1) to -75 mV (clkbuf_2) at slow_cold, -46
   to +20 mV at tt and -2 to +43 mV at fast_hot. In the third attempt's ``ctrl_cells`` run at
   slow_cold the port buffer on run (buf_1) reads -50.4 mV, a ripple clock buffer (clkbuf_1)
   -42.0 mV and an inverter -14.7 mV. That is far short of the flops' -184.5 mV there, and no kit
   cell switches without it, so the restricted cell list keeps them.

Behavioural model
~~~~~~~~~~~~~~~~~

Scatter read as curvature
   The first model fitted the pedestal as a cubic over eleven DC levels. The readings scatter by
   about 0.1 mV from level to level, and the fit read that scatter as an HD3 of -83 dBc, which
   cancelled part of the follower's. The model then gave 80.9 dB against 77.0 dB from the
   transistors at tt. Every fit now drops its highest term while that term is smaller than twice its
   standard error, and the model gives 75.9 dB, 1.1 dB from the transistors.

Feedthrough depended on the step's direction
   The hold feedthrough read 0.47 % for a rising step and 0.60 % for a falling one, because the
   hold node drifts through hold. The drift of a quiet cycle is now taken off the step, and the
   pedestal is read at the end of hold, where the output is read.

The follower's knee under the planted fault
   A polynomial of degree 7 for the buffer's static curve could not follow the knee that the
   planted fault puts in it (1.5 mV residual), so the bench failed instead of giving a figure. The
   curve is now a cubic spline through the DC sweep, which gives the same 75.9 dB on the design.

A fault that the model could not see
   Tying the followers' n-wells to vdd was the first planted slip, but it gave 63.1 dB on one side
   and 75.9 dB on both, neither below 60 dB. The planted fault is now followers drawn as regular-VT
   pfet_01v8 with the replicas left LVT, which gives 31.8 dB in the model and 34.4 dB on the
   transistors against 75.9 and 77.0 dB without it.

The model bench without the well junctions
   When the sampler's well junctions moved out of reith_top into their own file, which reith_top
   includes, the model bench kept writing its decks from reith_top with every .include taken out,
   so the first CI run after it (fresh clone of ffdd3c1) stopped with "unknown subckt
   reith_sampler_wells", gave no model_sfdr or model_sfdr_floor, and the planted fault
   regular_vt_followers could catch nothing. No bench or test that we had run since the move
   reads the model. The model's decks now take the wells' file beside reith_top. ``signoff sim``
   of the model bench at tt then gave 75.87 dB from the model against 78.75 dB from the
   transistors (extracted sampler and clock driver), a difference of 2.88 dB against the 3 dB of
   model_sfdr. In the last CI run that ran the model (c8f1775, schematic clock driver) the
   transistors read 75.2 dB and the model 75.8 dB. The transistors have gained 3.5 dB at tt since,
   over the drawn clock driver and the edge repair, and the model, whose HD3 comes from the
   buffer's static curve (75.6 dB alone), has not; we have not traced which change gave the gain.

Benches
~~~~~~~

Loop gain read through an unloaded break
   The first cmloop bench broke the loop with a 1 GH inductor between rep and the OTA's input and
   drove the input alone. The input device's gate then no longer loaded rep, which carries the
   second pole, and the margin read 80.0 degrees at tt, 80.7 at slow_cold, 79.0 at fast_hot and 79.0
   at ff, 125 C and 1.62 V. With a copy of the input device restored on rep the same break read 72.7,
   75.0, 70.5 and 71.4 degrees. The bench now injects a voltage and then a current at the OTA's
   non-inverting input, with the loop closed at DC, and combines the two runs by Tian's method, so
   both sides keep their loads. From the schematic, one ``signoff sim`` run of the cmloop bench a
   corner:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Phase margin
        - Loop gain
      * - tt
        - 75.5 deg
        - 48.8 dB
      * - slow_cold
        - 76.5 deg
        - 41.4 dB
      * - fast_hot
        - 74.1 deg
        - 49.4 dB

   The unity-gain frequency at tt is 26.6 MHz. At the crossings the margin reads 74.5 degrees at ff, 125 C, 1.62 V, 75.1 at ss, 125 C, 1.62 V,
   75.9 at ss, -40 C, 1.98 V, 77.2 with slow passives on ff devices and 72.7 with fast passives on
   ss devices. The planted fault with swapped OTA inputs reads -104.1 degrees at tt.

Ideal sources stopped the transients
   With ideal voltage sources for the supply, clk and en, whole-macro transients stopped with
   "timestep too small" on the sources' branch currents. The fixture now drives every node from a
   Norton equivalent of the same source and resistance (the supply through 1 ohm), and measures the
   supply current with a 0 V source in series.

Held values at the simulator's resolution
   With the default reltol of 1e-3 the 64 held values carried numerical spurs near -58 dBc at tt;
   a 20 ps step limit only moved them to -67 dBc. With reltol 1e-4 the typical SFDR reads 75.6 dB
   and with 1e-5 it reads 76.1 dB, so the benches use 1e-4 (and the ron bench 1e-5).

Held error read from a ripple on the input pins
   The function bench's held error read 1.85, 3.17 and 1.12 mV at tt, slow_cold and fast_hot against
   2 mV, spread evenly over every bin, falling as reltol tightened and unmoved by changes to the
   clock driver or the buffer. The cause was the measurement. The fit holds the held values against
   the input plus the fitted delay times its slope, and the slope was a difference over 50 ps either
   side of the sampling edge. The clock edge and the switch's kick ripple the input pins by about
   0.1 mV within a few ns of that edge, and over 100 ps that ripple reads as a slope error of 0.5 to
   1 mV/ns. The fitted delay (1.2 ns at fast_hot, 1.75 ns at tt, 2.8 ns at slow_cold) turned it into
   1 to 3.5 mV of residual. The slope is now taken 5 ns either side of the edge, and the held error
   reads 0.22, 0.31 and 0.25 mV at the fixture's reltol of 1e-4, so the bench no longer tightens it.
   The hold nodes showed the same false scatter as the outputs, and their own droop in hold is
   linear in the input. A test now plants a ripple and a kick at each edge.

Held values taken before the loop had settled
   With the controller in place, the clock starts at the second falling edge after en, about 40 ns
   later than before. The sfdr bench then read 72.7 dB at tt and 64.4 dB at 1.62 V, against 76.0 and
   70.5 dB with 400 ns more lead-in, because its first held values came while the common-mode loop
   was still settling. The sfdr and function benches now take their 64 held values after ready,
   the moment from which the SAR uses them.
   The pedestal bench read its common-mode offset at 206 ns, and its 30 mismatch samples spread
   from -316 to 101 mV. Three samples read the same -16.8 to -5.3 mV at 406, 806 and 1206 ns, so
   the bench now runs to 406 ns.

Two branch currents of one name
   The stress deck saves every vector, and one output bridge for both run and ready put its two
   branch currents into the raw file under one name. spicelib's reader refused the file ("field
   occurs more than once"), which the old reader had let through. Each output now has its own
   bridge.

Wake-up error at slow_cold is a ripple
   The wakeup bench's 3.3 mV at slow_cold is a steady ripple of the output common mode with a
   0.8 us period, 1.25 MHz, the tone's second harmonic (38.75 MHz) folded by the 40 MHz sampling.
   The final value, the mean of the last 16 samples, spans half a period and sits near a trough, so
   the figure holds ripple and that offset rather than settling. The row is met with that reading.

Planted fault no longer applied
   After the OTA pair was widened for the doubled tail, the swapped-input fault's patch still
   carried the old pair lines, patch refused its hunk and the fault check failed with an error in
   the first CI run of this revision. The patch now swaps the inputs of the 40/1 um pair.

Test current changing at the moment of measurement
   The first ron bench ended its test current pulse on the same clock edge at which it read the
   drop, so it read a current halfway down its edge and Ron about 30 % high. The pulse now lasts until
   after the switch opens.

A positive-feedback loop latched in the loop-gain run
   With the OTA inputs swapped, the loop-gain run latched vcs to a rail at its operating point,
   where the loop gain is below unity and no margin can be read. The cmloop bench now pins the
   operating point where the loop must balance, through an inductor on vcs that opens above a few
   hertz, so a wrong wiring reads a margin near -100 degrees.

Edge bench too slow at a 4 ps step limit
   The first edge deck ran its 145 ns at a 4 ps step limit and took 390 s at tt (54,000 time
   points). At 100 ps it took 7 s and read the same lead within 1 ps, but the well offset 19 mV
   high, because the well leaves the input at about 3 mV/ps just as the gate crosses. The deck now
   keeps 100 ps and sets a breakpoint every 20 ps from 0.45 to 4.45 ns after each sampling edge,
   with a 25 GHz XSPICE square wave that drives nothing, so ngspice steps about 4 ps there. The
   lead then reads -83.1 ps as with 4 ps throughout, the offset 51.1 mV against 50.3 mV, and a run
   takes 20 to 47 s. The measurement fails where a crossing lies between points more than 10 ps
   apart.

Edge window too short for the drawn clock driver
   The first ``make crossings`` with the drawn clock driver gave no edge figure at ss, 125 C,
   1.62 V or at ss, -40 C, 1.62 V with fast passives: the gate opened 4.5 ns after the clk edge,
   past the end of the fine-step window at 4.45 ns, and the measurement refused the 36 to 100 ps
   steps there. The drawn wiring and its wider stages put phi1 up to 3.4 ns after clk, and phi2 up
   to 1.2 ns after phi1_b. The window now runs from 0.45 to 7.45 ns after each sampling edge, the
   measurement looks 8 ns past each edge, and the record runs to 151 ns, 8.45 ns past the last one.

Input level read after the switch opened
   The edge measurement first read each edge's input level at the gate crossing and found no edge
   with its input at 0.25 V: the opening kicks the input pin about 30 mV down through the 100 ohm
   source. The level is now read at the falling clk edge, and the well offset still against the
   pin at the crossing.

Edge record ending before the last opening
   At slow_cold the gate of the last sampling edge (142.55 ns) fell through the input + 0.5 V after
   the record's end at 145 ns, and the measurement failed, as it must. The deck now runs to 148 ns.

Set-up
~~~~~~

pip refused by the distribution's Python
   On a machine whose python3 is the distribution's (3.13 here), ``python3 -m pip install`` stops
   with "externally-managed-environment", so the first README's set-up failed there and so did CI
   with that python3 first on PATH. The Makefile now builds a virtual environment under build/ from
   the pinned requirements and runs the measurement code with its Python, and CI installs the venv
   package by apt where ``python3 -m venv`` is missing.

Icarus 12 first on PATH
   With /usr/bin first on PATH, ``make sfdr`` compiled the controller with the distribution's
   Icarus 12, and every deck with the Icarus view stopped with "VVP input file 12.0 can not be run
   with run time version 13.0", because ngspice's d_cosim carries the runtime of the Icarus 13
   installed beside it. The Makefile now compiles with the iverilog beside ngspice, as CI does.
   ``make sfdr`` with /usr/bin first on PATH and an empty HOME then read 75.2 dB at tt.
