Hold capacitor of the load bias on vdd
======================================

Failure
  With the hold capacitor of the M4 gates (0.45 pF) on vdd, the channel
  bench at tt_1v80_27C (schematic) never started: csa_out stayed between
  20 and 50 mV up to 12 us, and the measurement failed because the record
  ended before the idle window.

Cause
  A capacitor on vdd follows the supply ramp and holds the M4 gates near
  vdd, so M4 is off. The switch then has to discharge 0.54 pC into vbp,
  whose stack sinks only its 90 nA mirror current, which takes about 6 us.

Fix
  The hold capacitor sits on vss. It starts at 0 V, and the diode stack,
  which sources current hard, charges it during the reset.
