First decision taken during the reset release
=============================================

Failure
  One of the ten mismatch samples at tt_1v80_27C ended with an offset of
  83 electrons after calibration, against the limit of 80, and one at
  ff_1v89_70C with 96 electrons in an earlier run. Both searches had
  cleared the most significant bit and then kept every lower bit, ending
  one code below the right one.

Cause
  The amplifier reset is released on the first clock edge of the search,
  and the release steps csa_out by a few millivolts, which settles in
  about 0.4 us. The most significant bit was decided on comp as sampled
  four cycles after the release, while the discriminator was still
  recovering from that step.

Fix
  sar_cal waits two more cycles before the first decision, so calibration
  takes 40 cycles instead of 38, which is the limit of the specification.
  The redundant test at the final code can only step down, so it does not
  repair a most significant bit that was cleared too early.
