DAC bias settling after the search
==================================

Failure
  Over the ten mismatch samples at tt_1v80_27C about half of the searches
  ended at code 0 or 31, although the untrimmed offsets lay within a
  quarter of the trim range, and hit then never toggled on the threshold
  ramps.

Cause
  vbt, the gate line of the DAC units, charged from the supply ramp through
  an 80 nA branch into about 1.2 pF of unit gates. It reached 0.16 V at
  3 us and 0.49 V at 10 us, so during the search the DAC gave a small
  fraction of its current and no code could cancel the offset. The
  operating-point checks missed it, because they start from a settled DC
  solution instead of a supply ramp.

Fix
  Four vbd copies (about 0.9 uA) feed ten diode units, at the same density
  as before, so vbt is within 7 mV of its final level 2 us after the ramp
  and the units are at their full current when the search starts.
