Release step of the redrawn amplifier
=====================================

Failure
  With the amplifier redrawn for the held gate, the row first_decision
  was missed in every sample at every CI corner: csa_out stood 0.22 to
  0.80 mV below its settled baseline when the first decision sampled
  comp, against 0.12 mV (calibration bench, 10 fixed-seed samples, signoff
  run signoff/pixel.toml, Cf plates of 2.63 um). With the 2.75 um plates
  it stands 0.04 to 1.21 mV below, in 29 of the 30 samples.

Cause
  In sample 10 at tt_1v80_27C csa_out falls 19 mV within 50 ns of the
  reset release and comes back with the pixel's tau_f (about 170 ns):
  -8.1 mV at 0.25 us, -1.1 mV at 0.65 us and -0.65 mV at the first
  decision, 0.75 us after the release. The previous drawing stepped 7 to
  16 mV up (design failure note on the first decision's baseline window).
  The redrawn cell guards mid with vss, and mid now sees rst and rst_n
  equally (0.28 fF each), but IN sees 0.21 fF of rst and 0.32 fF of
  rst_n, so the release leaves about 0.2 fC on IN. tau_f is also about
  25 % longer than before, because the held gate allows it, so the step
  is 4 to 5 tau_f old at the first decision instead of about 6.

Fix
  None yet. Balancing IN's coupling to rst and rst_n in the drawing, as
  mid's already is, would bring the step back near the schematic's 2 mV.
  The row stands on the pending list.
