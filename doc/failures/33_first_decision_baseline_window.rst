First decision read against a kicked baseline
=============================================

Failure
  The row first_decision was met in 3, 10 and 3 of 10 samples at
  tt_1v80_27C, ss_1v71_m20C and ff_1v89_70C, worst -0.16 and -0.28 mV at
  tt and ff (calibration bench, drawn csa and disc extracted). The
  baseline seemed to move for microseconds after the reset release, more
  slowly than tau_f, and almost every sample read low.

Cause
  In most samples the release settles within about 0.6 us. At
  ff_1v89_70C, sample 2 (signoff sim signoff/pixel.toml calibration
  --samples 2), the release lifts csa_out by 21.7 mV within 55 ns, vgf
  by 2.5 mV through Cgc and the middle node of Cf by 6.6 mV. csa_out
  falls back with about 80 ns and stays within 0.03 mV of one level from
  0.55 us after the release until VTH moves, 4.1 us later, apart from
  the short kicks of the trim steps. vgf relaxes through the replicas
  with about 0.36 us (-0.41 mV at 0.35 us, -0.14 mV at 0.75 us), vcasn
  moves by 0.15 mV, and vbp and IN by under 0.01 mV, none of which shows
  in csa_out. The middle node drifts down from +0.28 mV with about 1.6
  us, but it floats between the two plates and Mf alone sets the level
  of csa_out.

  The settled baseline was the mean of csa_out over the 100 ns before
  the gain pulse at 19 us. The bench drops VTH by 6 mV at 18.7 to 18.8 us,
  just before that window, and the discriminator toggles. csa_out dips by
  0.4 mV, is kicked 0.65 mV above its earlier level at 18.83 us and is
  still ringing inside the window, so the reference stood 0.05 to
  0.29 mV above the level that csa_out had held since the release. In
  sample 2 the first decision read -0.205 mV against that reference and
  0.000 mV against csa_out just before VTH moves.

  What remains is the tail of the release step in the slower pixels. The
  step is 7 to 16 mV at tt_1v80_27C, 1 to 11 mV at ss_1v71_m20C and 12
  to 25 mV at ff_1v89_70C on the extracted csa, against about 2 mV on
  the schematic, because the extracted wiring of rst and rst_n onto IN
  and the middle node leaves charge that the dummies do not take back. At ff, sample 1 still stands 0.08 mV
  above its level at 0.75 us, falling with about 90 ns.

Fix
  The baseline is now the mean of csa_out over the 100 ns before VTH
  leaves its trimmed level, or before the gain pulse if that comes first.
  The first decision's sampling time, the limit and the circuits are
  unchanged, so the waveforms are those of the earlier runs. The
  following table gives the row over ten samples with both references
  (signoff sim signoff/pixel.toml calibration --samples 10, drawn csa and
  disc extracted).

  ============  ==================  ==================  =============
  Corner        Old reference (mV)  New reference (mV)  Offset (e)
  ============  ==================  ==================  =============
  tt_1v80_27C   -0.162 to -0.007    -0.045 to 0.114     -10.6 to 57.3
  ss_1v71_m20C  -0.107 to -0.034    -0.023 to 0.053     -47.4 to 63.9
  ff_1v89_70C   -0.283 to -0.064    -0.064 to 0.104     -12.4 to 42.8
  ============  ==================  ==================  =============

  The pulse and noise benches at tt_1v80_27C gave tau_f 134.6 ns, gain
  19.97 mV/ke and noise 133.3 e, and do not depend on this change.
  The row is now met in every sample at the three CI corners. Its
  margin is set by the slowest pixels, whose release step is still
  falling at the first decision (0.114 mV at tt_1v80_27C, sample 7).

  A wider dummy on IN was tried in the extracted csa netlist at
  ff_1v89_70C, sample 2, to take back the rest of the release charge.
  The next table gives csa_out against its level 1.6 us after the
  release.

  ========  ==============  ==============
  Mrd W     At 0.1 us (mV)  At 0.75 us (mV)
  ========  ==============  ==============
  0.42      +18.2           -0.08
  0.55      -4.6            -0.05
  0.64      -12.9           -0.04
  ========  ==============  ==============

  About W 0.5 would cancel the step at ff, but the step moves by several
  millivolts between samples and by about 10 mV between tt and ff, and a
  dip recovers faster than a rise because Mf then conducts in reverse.
  The wider dummy is not taken, because it needs the drawn cell, its DRC
  and LVS, and the calibration over the samples at every corner.
