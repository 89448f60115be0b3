Low clamp of the discriminator gated from the tail
==================================================

Failure
  Driven at the amplifier's baseline (0.60 to 0.68 V from the baseline
  reference), the discriminator bench gave a first-stage gain across the
  trip of 2.75 at tt_1v80_27C against 5.15 with the low clamp removed.
  Longer clamps (W 0.42 L 4 and W 0.5 L 20) gave 3.45 at tt_1v80_27C and
  2.08 at ss_1v71_m20C. A clamp gated from vbd kept the gain at tt but gave
  3.90 at ff_1v89_70C, and at ss_1v71_m20C the comparator recovered in
  698 ns after the far-side step, against 400 ns (disc bench, schematic,
  no samples).

Cause
  Near the trip comp sits only about 50 mV above trim_p, so the low clamp
  conducts from comp to trim_p whenever its gate is a threshold above
  trim_p. From the tail its gate voltage over trim_p is the input pair's
  source-gate voltage, 0.43 V at ff and 0.72 V at ss, cold, which spans
  more than the clamp's own threshold does. vbd follows the supply, not
  the trip level, so the clamp engages too early at ff and too late at ss.

Fix
  The clamp's gate comes from two diodes at about 12 nA, which copy the
  output inverter's threshold and the clamp's own threshold at a far lower
  density than either works at. The clamp then engages about 0.2 V below the trip at every
  corner and stays off at the trip.
