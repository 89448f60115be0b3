PMOS cascode margin at the low-supply crossings
===============================================

Failure
  The margins bench at ff_1v71_70C (schematic, no samples) gave M3 only
  0.039 V of saturation margin at the 10,000-electron peak, and 0.195 V at
  ss_1v71_m20C_low, against 0.2 V. M4 kept 0.43 and 0.26 V. The three CI
  corners hold 0.214 V or more.

Cause
  vcasp is a diode drop below vdd, so the cascode node n2 moves with the
  supply, while the peak of csa_out is set from vss. Between the peak plus
  M3's saturation voltage and vdd less M4's, only 0.46 V is left at
  ff_1v71_70C. A node n2 near 1.26 V at every corner would give both
  devices at least 0.2 V there, and a diode from vdd cannot hold it.
  Widening M3 from W 4 to W 8 gained 0.03 V on each device. One diode of
  L 20 instead of two in series moves n2 by the same amount at every
  corner, so it trades the ss margin of M4 for that of M3.

Fix
  None yet. A generator set from vss, which follows M3's lvt threshold
  with its body effect, is needed. Three such generators were tried and
  none holds 0.2 V over mismatch samples; the design failure note on the
  PMOS cascode bias set from vss gives the figures. Both crossings stay
  listed as pending.
