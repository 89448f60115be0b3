Discriminator recovery against the shorter search
=================================================

Failure
  The search now samples comp three and a half clock cycles (350 ns) after
  each code change. The extracted discriminator needs 453 to 604 ns to
  settle to 0.25 LSB past its trip point after a full-scale step, and the
  schematic 273 to 349 ns (signoff sim signoff/disc.toml disc, at the
  three CI corners, extracted and with --schematic). At ss_1v71_m20C the
  extracted stage resolves 0.3 mV (0.25 LSB) in 517 ns, 0.6 mV in 395 ns,
  1.2 mV in 289 ns and 2.4 mV in 205 ns.

Cause
  Three attempts at ss_1v71_m20C show where the time goes. Second-stage
  mirror devices of L 1 in place of L 2, with the same W/L, took the
  extracted recovery from 604 to 574 ns and the fall recovery from 266 up
  to 325 ns. An lvt device in the high clamp, which holds comp 0.3 V
  nearer the inverter's threshold, gave 320 against 349 ns on the
  schematic. Five thirds of the second stage's current gave 347 ns. The
  step is therefore set by the first stage, whose cross-coupled loads hold
  its time constant at about four times that of a diode load, and not by
  comp's swing or load.

Fix
  None yet. The first stage's bandwidth also holds the double-count rate
  down, so it is left as it is. The calibration bench over ten samples
  at ss_1v71_m20C on the extracted cells gives the same offsets with the
  shorter search (-45.0 to 48.7 e) as with the 40-cycle one (-45.0 to
  49.1 e), because a decision taken early errs only for offsets within a
  fraction of an LSB of a trip. The recovery row of the discriminator's
  own configuration stays on the pending list with its figures.
