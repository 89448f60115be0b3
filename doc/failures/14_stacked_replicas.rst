Replicas held at a small drain voltage
======================================

Failure
  Diode-connected devices stacked on the drains of the eight Mf replicas
  were tried to hold the replicas near Mf's own drain-source voltage and
  remove their drain-induced barrier lowering. With a stack of Mf's size
  and length the replica current per device halved and the gate load on
  vgf doubled, so vgf settled with a time constant near 0.75 us and came
  from below, 3 to 5 us after the supply ramp (operating-point transients
  of the short pulse deck, tt_1v80_27C, schematic). With a short stack
  (W 3.36, L 0.15) and the start-up injector, the pulse bench at the three
  CI corners (schematic, nominal) gave tau_f of 73 to 84 ns at tt, 59 to
  65 ns at ss_1v71_m20C and 73 to 84 ns at ff_1v89_70C. No Cref then meets
  tau_f of at least 100 ns at ss together with a return of at most 1.5 us
  at ff.

Cause
  The short stack sets the replicas' drain voltage by its current ratio to
  them, which moves with temperature (1.1 UT at ss, 2.2 UT at ff), and so
  overturned the cold-to-hot ratio instead of removing it. The return is
  9 to 13 tau_f and grows with the output swing over UT, which is largest
  at ff. A tau_f that is the same at every corner therefore does not
  centre the window either.

Fix
  The stack was dropped. The gate coupling of note 16 shortens the return
  relative to tau_f, and Cref was re-centred on the window that is left.
  The cold-to-hot ratio of tau_f stays near 1.2.
