Crossings
=========

Outside CI, the whole-macro benches were run once at the two crossings that the specification's
ranges allow beyond the three corners: fast devices at 125 C with the lowest supply (ff, 1.62 V,
low resistors and capacitors) and slow devices at 125 C with the lowest supply (ss, 1.62 V, high
resistors and capacitors). The runs were ``signoff sim signoff/reith.toml sfdr ron stress cmloop
startup function --corner fast_hot --at vdd=1.62 --at temp=125`` and the same at ``--corner
slow_cold --at temp=125``. Every figure comes from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 125 C, 1.62 V
     - ss, 125 C, 1.62 V
     - Limit or budget
   * - held gain
     - 0.830
     - 0.862
     - 0.85 to 1.0 (held only at tt)
   * - held error
     - 0.97 mV
     - 1.69 mV
     - at most 2 mV
   * - SFDR
     - 63.2 dB
     - 67.1 dB
     - at least 60 dB
   * - Ron spread
     - 6.0 %
     - 4.5 %
     - at most 10 %
   * - largest Ron
     - 58.3 ohm
     - 60.6 ohm
     - 60 ohm (plan budget)
   * - overstress margin
     - 28 mV
     - 34 mV
     - at least 0
   * - p-well forward bias
     - 129 mV
     - 118 mV
     - at most 300 mV
   * - CM loop phase margin
     - 79.0 deg
     - 79.5 deg
     - at least 60 deg
   * - bias start-up
     - 118 ns
     - 155 ns
     - at most 1000 ns

Every limit holds at both crossings. Ron reaches 60.6 ohm at ss, 125 C, 1.62 V, just over the
plan's budget of 60 ohm; its spread and the SFDR there are well inside their limits, so we keep the
switch width for now. The held gain of 0.830 at ff, 125 C, 1.62 V is the follower's loss where its
current source has the least headroom; the gain row applies at tt only.

Not run yet: slow passives on fast transistors and the reverse. They are listed in
``signoff/pending``.
