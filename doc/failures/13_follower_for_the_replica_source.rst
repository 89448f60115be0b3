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
  Without that copy inr sat 4 to 9 mV above IN, moving with the corner.

Cause
  The follower tracks IN, which stays near or below 0 V until the end of
  the supply ramp. The wide replicas then pull vgf down to a low inr, and
  10 nA from Pf needs microseconds to lift their gates again.

Fix
  The cascoded input replica stays, because it comes up with the load bias
  during the ramp. vgf got a start-up injector of its own (note 14).
