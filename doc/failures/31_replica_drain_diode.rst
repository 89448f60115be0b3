Replica drains held by a low-threshold diode
============================================

Failure
  The drains of the eight Mf replicas were taken to vgf through a diode
  of eight nfet_01v8_lvt devices (W 3.36, L 0.5, gate and drain on vgf),
  which holds them 112 to 123 mV above inr, and Cref was re-centred to
  3.86 um. On the schematic the cold to hot ratio of tau_f at ff fell
  from 1.33 to 1.23, and the return at ss_1v71_m20C_low came to 1.444 us
  (from 1.680), but ff_1v89_m20C still returned in 1.640 us (from 2.024),
  against 1.5 us (signoff sim benches/crossings.toml pulse --schematic
  --corner ss_1v71_m20C_low,ff_1v89_m20C). To meet the crossing return,
  tau_f moved near its floor: 103.7 ns at its shortest at ff_1v89_70C on
  the nominal pixel, and over 10 samples at tt_1v80_27C the sigma of
  ln tau_f was 0.22 with 4 of 10 samples meeting every pulse row.

Cause
  The rest of the ratio comes from the switched-capacitor reference,
  about 6 % short of PTAT, from the offset of inr against IN, which
  moves with the corner, and from the 100 pA of leakage, a larger share
  of I_s when cold. The return at ss_1v71_m20C_low is about 14 times its
  shortest tau_f, which leaves tau_f a window of 100 to about 107 ns
  there.

Fix
  Not taken into the channel. It moves the nominal tau_f to within 4 %
  of the 100 ns floor, where the drawn amplifier's wiring and the
  calibration over mismatch have not been run. The cold crossings stay
  on the pending list.
