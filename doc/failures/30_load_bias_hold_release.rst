Load bias hold at the reset release
===================================

Failure
  The load bias was held on a node of the amplifier's own (0.2 pF), joined
  to vbp by a switch while the amplifier sat in reset and by a chain of
  three lvt PMOS devices of L 20 after the release. On the drawn cells the
  calibration bench over ten samples gave offsets of 11 to 82 e at
  tt_1v80_27C, against the limit of 80 e, and the baseline stood 0.2 to
  1.0 mV above its settled level at the first decision at ff_1v89_70C
  (signoff run signoff/pixel.toml, extracted). csa_out rose by 3.9 mV in
  the 0.45 us after the release at ff_1v89_70C and still moved by 0.3 mV
  in the 8 us after the search at tt_1v80_27C. The pulse bench at
  ff_1v89_70C, which then released the reset 1 us after the supply ramp,
  could not find the decay of its 30-electron pulse, because the baseline
  drifted by 1.6 mV during the record.

Cause
  The switch leaves part of its channel charge on the hold node as it
  opens, and a hold node that the stack has not finished charging keeps
  its error. Both relax through the chain, whose resistance runs from a
  few Mohm hot to about 0.2 Gohm cold, so the relaxation lasts from one to
  tens of microseconds. M4's current follows the hold node, and M1's
  gate-source voltage, which is the baseline, follows M4's current. The
  search trims against a baseline that is still moving.

Fix
  The hold is taken out of the amplifier, and vbp is filtered in the bias
  again by the L 8 transmission gate and 100 fF behind the ten-unit stack
  at 90 nA. Half the mirror ratio (five units at 180 nA) without the hold
  raised the vbp line's noise from 75 to 95 e at tt_1v80_27C (noise_terms
  bench, schematic), because the stack's own 1/gm is part of the filter.
  The pulse benches release the reset 2 us after the supply ramp, as the
  search does.
