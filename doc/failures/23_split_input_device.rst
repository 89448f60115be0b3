Input device drawn as two fingers
=================================

Failure
  The pulse bench at tt_1v80_27C on the first extracted amplifier gave
  tau_f of 139 to 158 ns and a return of 1.42 us, against 122 to 139 ns and
  1.28 us on the schematic (signoff sim signoff/pixel.toml pulse, extracted csa
  and disc).

Cause
  M1 (W 8, L 1) was drawn as two fingers of W 4, which the extraction
  returns as two W 4 devices. They fall in another model bin than one W 8
  device, so IN settles a few millivolts away from the input replica in
  the bias, which is drawn from the W 8 device. Mf's current follows
  exp((V_source - V_IN)/UT), so a few millivolts change tau_f by a tenth.

Fix
  M1 is drawn as one W 8 finger. The pulse bench at tt_1v80_27C on the
  extracted cells then gives tau_f of 124 to 142 ns and a return of
  1.28 us (the same run). Every other device is drawn
  with fingers of the width of its schematic unit.
