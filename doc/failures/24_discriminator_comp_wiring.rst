Discriminator recovery on the extracted layout
==============================================

Failure
  The first drawn discriminator recovered from a full-scale step of the
  opposite sign to 0.25 LSB past its trip point in 987 ns at tt_1v80_27C,
  against 315 ns on the schematic and the 400 ns of four 10 MHz cycles
  (signoff sim signoff/disc.toml disc, extracted disc). The delay of
  the counting step rose from 40 to 83 ns.

Cause
  comp, the output of the second stage, is driven by a fraction of a
  microampere and carries only about 8 fF of device capacitance. The
  first floor plan ran comp and mirror on long adjacent tracks across the
  whole channel, which added 13 fF to comp, 5 fF of it to mirror. Deleting
  the extracted capacitors of comp alone brought the recovery back to
  344 ns. Its coupling to trim_p weighs about four times more per fF than
  its load to ground, because the second stage's gain multiplies it.

Fix
  The second stage and the output inverter sit together at the bottom
  right, with their p-channel devices in a well of their own beside them,
  so comp and mirror stay on short tracks next to their devices, and
  their contacts keep 0.3 um from the gates. comp now carries 4.6 fF of
  wiring, 0.8 fF of it to trim_p, and the recovery is 537, 604 and 453 ns
  at tt_1v80_27C, ss_1v71_m20C and ff_1v89_70C (signoff run
  signoff/disc.toml, extracted). The row is still missed and stays on the
  pending list. The layout cannot take out the rest, because comp's
  remaining wiring is mostly the contacts and gate heads of its own six
  devices; the second stage needs more current or fewer devices on comp.
