Discriminator kick on the amplifier baseline
============================================

Failure
  After calibration the discriminator sits at its trip point until VTH
  steps up, so hit toggles on small disturbances. Each toggle moved
  csa_out by 1 to 2.5 mV for about 200 ns, and the channel bench at
  ff_1v89_70C gave a start-up time of 6.6 us against the 4 us limit.

Cause
  The pull-up of the output inverter was starved by two vbd copies, and
  their drain swings by about a volt when hit toggles. That kick reached
  vbd, the cascode bias of the amplifier follows vbd, and M1's drain moved
  csa_out through M1's output conductance and gate-drain capacitance.

Fix
  The pull-up is one W 0.5 L 20 PMOS with its gate on vss, which bounds
  the crossing current to 0.46 to 0.88 uA over the corners and leaves vbd
  with no switching load. In a schematic transient at tt_1v80_27C with VTH
  swept across the trip point, csa_out now moves by 0.50 mV peak to peak
  instead of 1.93 mV, and vcasn by 0.02 mV instead of 2.68 mV. A first fix
  fed the starved pull-up through 1.3 to 2.3 Mohm and 200 fF from vbd; it
  cut the kick to 0.66 mV, but charging its capacitor held vbd, and so the
  amplifier's cascode bias, away from its level for 2 us after power-up at
  ff_1v89_70C.
