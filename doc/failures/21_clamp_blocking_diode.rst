Blocking diode in series with the low clamp
===========================================

Failure
  An nfet_01v8_lvt diode in series with the tail-gated low clamp stopped
  it from conducting from comp to trim_p, and the first-stage gain across
  the trip came back to 5.0 to 5.4. The comparator then recovered in
  595 ns at ss_1v71_m20C and 477 ns at ff_1v89_70C after the far-side
  step (W 0.42 diode), and in 476 and 384 ns with a W 2 diode, which also
  slowed the other direction to 422 ns at ss (disc bench, schematic, no
  samples). The limit is 400 ns.

Cause
  The diode adds its own gate-source voltage to the clamp's threshold, so
  comp fell to 0.11 V (ss) and 0.31 V (ff) before the clamp held it. At
  0.25 LSB of overdrive the second stage charges comp with only tens of
  nA, so the extra travel costs hundreds of nanoseconds.

Fix
  No blocking diode. The clamp's gate follows the trip level instead
  (see the note on the clamp gated from the tail).
