Smaller cascode and DAC bias branches
=====================================

Failure
  The vcasn branch was cut to one vbd copy into a stack half as long
  (L 3, 10 and 3), and the DAC bias to two vbd copies into five diode
  units, which saves about 0.65 uA. The channel bench still counted
  correctly, but the calibration bench without mismatch samples gave a
  residual offset of -160 e at tt_1v80_27C and -104 e at ss_1v71_m20C,
  against 80 e. With the DAC bias restored the residual came back to
  -18 and -29 e, but the untrimmed offset rose from 47 to 271 e at tt and
  from 116 to 338 e at ss (schematic, no samples).

Cause
  Half the DAC bias charges the 1.2 pF of unit gates on vbt at half the
  rate, so the first decisions of the search ran with a DAC that was
  still short of its current. The shorter devices of the vcasn stack run
  at a different threshold from the long ones, so vcasn, and with it M1's
  drain voltage and the baseline, moved against the global reference, and
  the trim spends codes on it.

Fix
  Both branches stay as they were. A smaller DAC bias needs a precharge of
  vbt that costs no current once vbt has settled, and a smaller vcasn
  branch a stack of the same length per unit of current.
