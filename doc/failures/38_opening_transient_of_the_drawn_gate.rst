Opening transient of the drawn gate
===================================

Failure
  On the drawn amplifier with 2.63 um Cf plates the channel's baseline
  settled 5.72 and 5.77 us after the supply ramp at tt_1v80_27C and
  ff_1v89_70C, against the 4 us of the startup row, while the schematic
  settles in 2.19 us (channel bench, signoff run signoff/pixel.toml and
  signoff sim signoff/pixel.toml channel --schematic). csa_out stays
  within 0.06 mV of its final level from 4.5 us until done rises at
  6.55 us, then dips by 1.0 mV and comes back within 0.2 us, so the 1 mV
  band is left at done. With the 2.75 um plates the CI run gives 2.75 us
  at tt and still 5.73 us at ff.

Cause
  A probe of the pulse fixture on the extracted amplifier at tt (done at
  6.65 us) shows vgm and vgf falling together by 7.3 mV for a few
  nanoseconds when done_n falls, while the switch still joins them. The
  drawn wiring couples done_n and done_d to vgf by 0.16 fF each, and to
  vgm by 0.06 and 0.08 fF. Mf nearly stops for those nanoseconds, csa_out
  rises by 0.5 mV and then undershoots by 1.0 mV at 6.70 us. The final
  step of vgm is +0.23 mV and of csa_out +0.07 mV, so only the transient
  leaves the band.

Fix
  None yet. The next drawing should keep done_n and done_d off vgf as
  well as off vgm, for example by running the two slow inverters' outputs
  below the switch row and guarding vgf on both sides. The row stands on
  the pending list.
