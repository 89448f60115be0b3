Clock feedthrough taken for charge pulses
=========================================

Failure
  The pulse finder of benches/measure.py took every clock edge as a charge
  pulse. The current meter in series with the injection capacitor sees the
  small currents that each clock and logic edge couples into IN, and the
  finder counted them, so the gain and tau_f figures were taken after the
  wrong events.

Cause
  Any non-zero current was treated as a pulse, with no floor on its size
  or on its charge.

Fix
  A pulse is a run of current above 0.2 nA that carries at least 15
  electrons. The smallest real pulse of the benches is 30 electrons at
  0.48 nA for 10 ns. tests/test_measure.py holds a case with feedthrough
  spikes beside a real pulse.
