Longer input replica device
===========================

Failure
  The input replica's device M1r was made W 5.33, L 2 (four times the area
  at the same W/L) to cut its threshold mismatch from 2.4 to 1.1 mV. In
  operating-point transients of the short pulse deck (schematic, nominal)
  inr sat 20 mV below IN at tt_1v80_27C and 16 mV below at ss_1v71_m20C,
  against 5 and 7 mV above with the L 1 device.

Cause
  M1 is L 1. The threshold of an L 2 device differs by about 25 mV and
  moves differently with temperature, so the replica no longer tracks IN,
  and Mf's current goes as exp((V_inr - V_IN)/UT).

Fix
  M1r stays W 2.67, L 1, the length of M1.
