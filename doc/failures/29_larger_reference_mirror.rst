Larger reference mirror
=======================

Failure
  The reference mirror (Pa0/1, Pb0/1 and Pf, each W 1, L 4) runs at about
  10 nA per device in weak inversion, where the kit's PMOS threshold sigma
  of 3.5 mV gives about 0.08 in ln I per device, and Pf against the mean
  of Pa0/1 about 0.10 in ln tau_f. All five devices were made W 2, L 8
  (four times the area, the same W/L). In operating-point transients of
  the short pulse deck (tt_1v80_27C, schematic, nominal) the reference
  started only 8 to 10 us after the supply ramp, and the pulse bench at
  the three CI corners could not measure a decay. With W 1, L 8 (twice
  the area) the reference started at about 5 us at tt_1v80_27C and
  6 us at ss_1v71_m20C, against about 3 us with W 1, L 4, past the 4 us
  start-up limit.

  Over 10 fixed-seed samples at tt_1v80_27C with the mirror left at
  W 1, L 4 and the low-threshold diode on the replicas' drains of
  note 31 (signoff
  sim signoff/pixel.toml pulse_mismatch --schematic --corner tt_1v80_27C
  --samples 10), the sigma of ln tau_f is 0.22, tau_f spans 73 to 185 ns
  and 4 of 10 samples meet every pulse row (5 miss tau_f, 1 the return
  at 1.76 us).

Cause
  vp carries the gates of the whole mirror, and the start-up injector
  and the sense device of the reference were sized for that load. The
  gate capacitance of the larger devices, in weak inversion, slows both
  the injector and the reference loop.

Fix
  The mirror stays at W 1, L 4. A larger mirror needs a start-up
  injector sized for it, and the remaining terms (Mf against its
  replicas, about 0.09, and IN against inr, about 0.10) are of the same
  size, so the spread stays about three times what the return window
  allows.
