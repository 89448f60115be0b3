Channel charge of the load bias filter
======================================

Failure
  The first hold of the load bias put sixteen nfet_01v8 W 0.5 L 20 in
  series between vbp and the M4 gates, gates on vdd, with a 0.45 pF hold
  capacitor. In the margins bench at tt_1v80_27C (schematic, no samples,
  vbp and the hold node saved, reset released at 2 us) vbp stood at
  0.728 V at the release against 0.608 V settled, the middle of the chain
  at 1.21 V, and the hold node rose from 0.724 V to 0.796 V in the 2 us
  after the release. M4 carried too little current and the baseline moved
  with the hold node.

Cause
  The chain holds 1.36 pF of channel. As the supply ramps, the forming
  channels lift their nodes, and the charge can only leave through the
  90 nA sink of the vbp stack, which pulls the node down slowly and up
  hard. After the release the chain's own nodes kept feeding the hold
  node.

Fix
  The resistor is three pfet_01v8_lvt W 0.42 L 20 in series, gates on vss
  and well on vbp, so their channels pull their nodes down at power-up,
  where the stack pulls hard. The hold capacitor is 0.2 pF on vss, and the
  stack has five units at 160 nA instead of ten at 90 nA, which settles
  vbp within the reset time with the hold capacitor on it.
