Low clamp of the discriminator at the amplifier's baseline
==========================================================

Failure
  Driven at the amplifier's baseline (0.60 to 0.68 V from the baseline
  reference), the discriminator bench gave a first-stage gain across the
  trip of 2.75 at tt_1v80_27C against 5.15 with the low clamp removed.
  Longer clamps (W 0.42 L 4 and W 0.5 L 20) gave 3.45 at tt_1v80_27C and
  2.08 at ss_1v71_m20C. A clamp gated from vbd kept the gain at tt but gave
  3.90 at ff_1v89_70C, and at ss_1v71_m20C the comparator recovered in
  698 ns after the far-side step, against 400 ns. An nfet_01v8_lvt diode in
  series with the tail-gated clamp brought the gain back to 5.0 to 5.4,
  but the comparator then recovered in 595 ns at ss_1v71_m20C and 477 ns
  at ff_1v89_70C (W 0.42 diode), and in 476 and 384 ns with a W 2 diode
  (disc bench, schematic, no samples, all five runs).

Cause
  Near the trip comp sits only about 50 mV above trim_p, so the low clamp
  conducts from comp to trim_p whenever its gate is a threshold above
  trim_p. From the tail its gate voltage over trim_p is the input pair's
  source-gate voltage, 0.43 V at ff and 0.72 V at ss, cold, which spans
  more than the clamp's own threshold does. vbd follows the supply, not
  the trip level, so the clamp engages too early at ff and too late at ss.
  A blocking diode adds its own gate-source voltage, so comp fell to
  0.11 V (ss) and 0.31 V (ff) before the clamp held it, and at 0.25 LSB of
  overdrive the second stage charges comp back with only tens of nA.

Fix
  The clamp's gate comes from two diodes at about 12 nA, which copy the
  output inverter's threshold and the clamp's own threshold at a far lower
  density than either works at. The clamp then engages about 0.2 V below
  the trip at every corner and stays off at the trip.
