Cascoded replicas with a separate gate bias
===========================================

Failure
  Cascodes of W 1, L 0.5 on the drains of the eight Mf replicas, with the
  replicas' gates on vgf and the cascodes' gate vcr set by a diode on inr
  at sixteen times their density (fed with 17 nA from two copies of Pf),
  held the replicas' drain 87 mV above inr at tt_1v80_27C. The pulse bench
  at the three CI corners (signoff sim signoff/pixel.toml pulse
  --schematic --corner tt_1v80_27C,ss_1v71_m20C,ff_1v89_70C, nominal)
  then gave a gain of 14.79 to 14.84 mV/ke at tt and ss, a linearity of
  18.6 % at tt and 7.5 % at ss, and a tau_f of 44 ns on the first pulse
  of the run without leakage. In an operating-point transient of the same
  deck vgf sat at vdd until 3.5 us and reached its level only at 4.5 us.

Cause
  The cascodes' gate bias took its current from vp, which comes up last.
  Until then the cascodes were off, nothing pulled vgf down from the
  start-up injector's level, and the first pulses met a strong Mf. A
  follower from ks on vcr did not help, because ks reaches only 0.8 to
  1.1 V while the reference is off. Feeding vcr from two W 0.5, L 20
  copies of vbd (40 nA) brought vgf to its level by 3 us and met every
  row at the three CI corners, but it needs a bias branch of its own.

Fix
  None kept. The next attempt held the replicas' drain with a diode of
  low-threshold devices, which needs no bias branch (note 31).
