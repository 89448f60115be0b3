Pulse rows over mismatch with gate coupling
===========================================

Failure
  The final design (Mf and eight replicas at W 3.36, L 0.5, 16 fF from
  csa_out onto vgf, the vgf start-up injector and Cref re-centred) meets
  every pulse row on the nominal pixel at the three CI corners, but the
  short pulse deck over 10 fixed-seed samples (schematic) still misses
  some samples. The table below gives, for each row, how many of the 10
  samples pass and the worst figure.

  ================  ===================  ===================  ===================
  Row               tt_1v80_27C          ss_1v71_m20C         ff_1v89_70C
  ================  ===================  ===================  ===================
  tau_f             9, 98.8 ns           9, 96.0 ns           5, 88.5 ns
  return            8, 2.00 us           9, 1.95 us           8, 1.93 us
  gain              10, 20.5 to 21.6     10, 16.7 to 17.3     8, 26.45 mV/ke
  linearity         10, 0.47 %           10, 1.58 %           10, 0.97 %
  all rows          7                    8                    3
  ================  ===================  ===================  ===================

  The sigma of ln tau_f is 0.20, 0.23 and 0.17 at tt, ss and ff. Without
  the coupling and with the old Cref, 4 of 10 samples passed at tt. A Cf
  2.5 % larger, with Cref re-centred to keep tau_f, passed 7, 7 and 2 of
  10 samples, and the slowest sample still reached 26.10 mV/ke at ff, so
  it was not kept.

Cause
  The coupling cut the return from about 11 to about 10.5 times the
  shortest tau_f at tt, and linearity now has a wide margin, but the
  window for tau_f is still narrow at ff_1v89_70C, where the output swing
  over UT and the spread of the four tau_f figures are largest (the
  return is 12 to 13 times the shortest tau_f). The spread itself is set
  by three terms of similar size: Mf against its replicas (about 0.08 in
  ln tau_f), IN against the input replica (about 0.12) and Pf against the
  reference mirror (about 0.09).

Fix
  Not found within the specification's topology so far. The remaining
  levers are a larger input replica, at up to 4 uA more, larger devices
  in the reference mirror, whose gate load slows the reference at the
  slow corner, and a coupling that lasts through the whole return, which
  needs a Mf gate node isolated from the replicas at low frequency. The
  rows stay in signoff/pending with these figures.
