Slow start of the cascode bias
==============================

Failure
  The channel bench at tt_1v80_27C gave a start-up time of 4.13 us against
  the 4 us limit. The baseline was still 0.8 mV low during the search and
  crept up until 7 us.

Cause
  vcasn came from a 126 um long diode stack fed with 75 nA from the load
  bias. Its gate area and low current, and the load bias that fed it,
  settled with time constants near 1 us, and M1's drain voltage moved the
  baseline through the output conductance of M1.

Fix
  The stack is 32 um long and is fed with 0.5 uA from two copies of the
  discriminator bias, and the transmission gate of its filter is L 4
  instead of L 20. vcasn now settles within 2 us of the supply ramp, and
  the baseline within 1 mV by 3 to 4 us at the three CI corners
  (schematic transients with the supply ramp and the reset released at
  2 us).
