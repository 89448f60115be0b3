Opening step of the feedback gate hold
======================================

Failure
  The first hold of Mf's gate drove its transmission gate (W 0.42, L 0.15
  each side) straight from done and from a minimum inverter. When done
  rose, vgm stepped by -1.1 mV at tt and -3.2 mV at ff against the settled
  vgf, about 3 % and 9 % of tau_f, while the hold is meant to start from
  vgf within about 1 mV (signoff sim of a probe deck on the pulse fixture,
  schematic, gear with reltol 1e-4).

Attempts
  Each row is the step of vgm against vgf's level before the opening, on
  the same probe deck.

  ===========================================  ========  ========  ========
  Change                                       tt (mV)   ss (mV)   ff (mV)
  ===========================================  ========  ========  ========
  none                                         -1.11     -         -3.17
  n-channel dummy W 0.42 L 0.15 on vgm         +8.43     -         +10.10
  n-channel switch L 0.3 and that dummy        +7.70     -         +7.68
  p-channel switch W 0.84                      +2.37     -         +0.50
  p-channel switch W 0.65                      +0.89     +1.25     -1.07
  both gates driven by L 4 inverters           +0.63     +0.65     +0.01
  ===========================================  ========  ========  ========

  The dummy takes back both overlap charges of its gate, about twice the
  switch's own share, so it overshoots. Sizing the two halves against each
  other leaves a spread of about 2 mV between tt and ff, because vgf sits
  at 1.11 V at tt and 0.98 V at ff and the halves' channel charges move
  in opposite directions with that level.

Cause
  With a 1 ns edge the switch turns off before its channel charge can
  leave through the switch, so each half dumps about half of it on the
  40 fF of vgm.

Fix
  done reaches the n-channel half through an inverter of L 4 and the
  p-channel half through a second one, so both gates move over tens of
  nanoseconds and most of the charge flows back to vgf while the switch
  still conducts. The step is 0.6 mV or less on the schematic.
