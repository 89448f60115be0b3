Reset pedestal of 67 mV
=======================

Failure
  When the amplifier reset was released at the start of the search,
  csa_out jumped by about 67 mV and was still a few millivolts high when
  the first bit was decided, so the search could keep a bit that it should
  have cleared.

Cause
  The reset switch is split at the middle node of Cf. The dummy on IN took
  back the charge that the inner switch put on IN, but the middle node
  received half the channel charge of both switches, and nothing took it
  back. That charge comes out as a step of csa_out through the outer
  plate.

Fix
  A dummy of the full switch width with both ends on the middle node,
  driven by the reset complement. With the final schematic, csa_out rises
  by 2.2 mV at tt_1v80_27C, 1.5 mV at ss_1v71_m20C and 2.1 mV at
  ff_1v89_70C when the reset is released, including the drop that Mf needs
  to carry the 100 pA of leakage (schematic transients of the amplifier
  and bias with the reset released at 3.05 us).
