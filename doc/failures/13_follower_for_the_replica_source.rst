Follower in place of the input replica
======================================

Failure
  A five-transistor follower (W 4 L 2 pair, 0.2 uA) was tried in place of
  the cascoded copy of the input branch, to hold inr at IN with a smaller
  offset and 1.8 uA less supply current. In operating-point transients of
  the short pulse deck (tt_1v80_27C and ss_1v71_m20C, schematic, nominal
  sample) vgf reached its level only 4 to 6 us after the supply ramp, so
  the first pulses and the noleak tau_f figures were taken on a drifting
  vgf. Lifting vgf during the reset through a switched pull-up dragged inr
  to 0.9 to 1.1 V, because the follower can only sink its tail current,
  and inr then undershot after the release. Balancing the replica current
  with a copy of Pf on the diode side kept the follower from starting.

  With the start-up injector of the final design on vgf, a follower with
  four tail units (0.36 uA) came up within 1.5 us at the three CI corners,
  but inr then sat 3.6 mV above IN at ss_1v71_m20C and 6.7 mV above it at
  ff_1v89_70C. That shortens tau_f at ff against ss by about a fifth, at
  the corner whose window is already the narrowest.

Cause
  The follower tracks IN, which stays near or below 0 V until the end of
  the supply ramp. The wide replicas then pull vgf down to a low inr, and
  10 nA from Pf needs microseconds to lift their gates again. Once up, the
  replicas' 10 nA unbalances the pair by an amount that grows with
  temperature.

Fix
  The cascoded input replica stays. It comes up with the load bias during
  the ramp, and its offset to IN (7.0 mV at ss, 3.5 mV at ff) leans the
  other way, towards the longer tau_f that the cold corner can take. vgf
  got a start-up injector of its own in the bias.
