Small low-threshold stack and stacked input replica
===================================================

Failure
  Two changes were tried together on top of the low-threshold diode on
  the replicas' drains (note 31). The diode devices were narrowed from W 3.36 to
  W 0.42, so that the drop across the replicas (68 mV at ff_1v89_70C,
  93 mV at ff_1v89_m20C) leaves them a few percent short of saturation
  when hot and so shortens tau_f cold against hot. The input replica's
  device M1r (W 2.67, L 1) was replaced by three devices of M1's own size
  (W 8, L 1) in series, which keeps M1's current density and width and
  cuts its threshold sigma from 2.4 to about 0.7 mV. With Cref at 3.78 um
  the pulse bench at the three CI corners (schematic, nominal) gave a
  shortest tau_f of 98.8 ns at ff_1v89_70C, under the 100 ns floor, and
  the crossings (signoff sim benches/crossings.toml pulse --schematic
  --corner ss_1v71_m20C_low,ff_1v89_m20C) returned in 1.736 us at
  ss_1v71_m20C_low and 1.721 us at ff_1v89_m20C (tau_f 114.0 and
  135.3 ns at its shortest).

Cause
  The stacked M1r does track IN better: inr now sits 1.8 to 4.0 mV above
  IN at the four corners probed, against 3.0 to 6.0 mV with the single
  device (operating-point transients of the short deck). The larger
  offset of the single device at ss had been lifting Mf's current there,
  so removing it lengthened tau_f by about a fifth at ss_1v71_m20C_low,
  the crossing with the least margin. The narrow diode shortened tau_f
  hot and left it cold at 135 ns, because a smaller drop also removes
  the replicas' remaining barrier lowering, which is worth more when
  cold. The ratio of the cold to the hot tau_f at ff rose from 1.25 to
  1.37.

Fix
  Both were reverted. M1r stays at W 2.67, L 1.
