Discriminator kick on the amplifier baseline
============================================

Failure
  After calibration the discriminator sits at its trip point until VTH
  steps up, so hit toggles on small disturbances. Each toggle moved
  csa_out by 1 to 2.5 mV for about 200 ns, and the channel bench at
  ff_1v89_70C gave a start-up time of 6.6 us against the 4 us limit.

Cause
  The pull-up of the output inverter is starved by two vbd copies, and
  their drain swings by about a volt when hit toggles. That kick reached
  vbd, the cascode bias of the amplifier follows vbd, and M1's drain moved
  csa_out through M1's output conductance and gate-drain capacitance.

Fix
  The starve devices take their gate from vbd through three W 0.5 L 20
  NMOS in series (1.3 to 2.3 Mohm over the corners) and 200 fF, and vbd
  has 400 fF to vss. In a schematic transient at tt_1v80_27C with VTH
  swept across the trip point, the gate filter brings the movement of
  csa_out from 1.93 to 0.66 mV peak to peak, and that of vcasn from 2.68
  to 0.77 mV. Without the 400 fF on vbd, csa_out moves by 0.80 mV.
