Amplifier gain on the drawn load bias hold
==========================================

Failure
  With the load bias hold, the coupling plate Cgc and the wide Mf first
  drawn, the amplifier's own gain row gave 17.57, 15.65 and 19.04 mV/ke
  at tt_1v80_27C, ss_1v71_m20C and ff_1v89_70C on the extracted cell,
  against at least 16 and against 20.46, 17.47 and 23.18 mV/ke on the
  schematic (signoff run signoff/csa.toml, extracted, and signoff sim
  signoff/csa.toml csa --schematic). An earlier run of the same row gave
  9.8 to 14.4 mV/ke, because the bench still fed vgf through eight Mf
  copies of W 0.42 while Mf had grown to W 3.36, which drove Mf at eight
  times its current. The bench's copies now have Mf's own size.

Cause
  Every fF from in to out adds to Cf (7.7 fF), and every fF from mid to
  out or from in to mid adds to one of its two plates. The first floor
  plan put 0.78 fF from in to out, 2.18 fF from mid to out and 1.11 fF
  from in to mid. Removing each of these alone from the extracted netlist
  raised the gain at tt_1v80_27C from 17.6 to 19.1, 18.6 and 18.1 mV/ke.
  Three layout choices caused most of it. Cgc stood 1.6 um under Cfb,
  with its out plate joined to that of Cfa by metal3 below the pair, Mf's
  in and out columns carried metal1 over their whole 3.36 um, and the
  tracks of mid and out lay side by side across the whole bottom row.

Fix
  Cgc stands right of Cfa, whose bottom plate is also out. mid runs
  between the two reset tracks. Mf is mirrored, so its out side faces the
  out drain of Mra and its in side faces Cfb, its contacts keep 0.25 um
  more from the gate, and its metal1 stops at one contact a column. The
  hold devices Mhs and Mhd moved left of the reset switches, so Mf and
  the switches stay next to Cf. The couplings are now 0.40, 1.42 and
  1.14 fF, and the row gives 18.85, 16.65 and 20.51 mV/ke at the three
  corners (signoff run signoff/csa.toml -j 1, extracted). The margin at
  ss_1v71_m20C is 0.65 mV/ke, because the couplings left are mostly
  those of the Cf plates themselves.
