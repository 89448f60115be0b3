Wide feedback transistor over mismatch
======================================

Failure
  With Mf and its eight replicas at W 3.36, L 0.5 and no other change, the
  short pulse deck over 10 fixed-seed samples at tt_1v80_27C (schematic)
  gave a sigma of ln tau_f of 0.24 and tau_f of 69 to 234 ns. Only 4 of
  10 samples met every pulse row: 5 missed tau_f and 1 the return
  (1.74 us). Gain (21.4 to 23.1 mV/ke) and linearity (3.0 to 4.1 %) held.

Cause
  The wide Mf cuts the term of Mf against its replicas from 0.45 to about
  0.08, but two terms of similar size remain: IN against the input
  replica (about 3 mV, 0.12) and the reference mirror, Pf against Pa
  (about 4 mV at 10 nA, 0.09). The return is about 11 times the shortest
  tau_f, so the window for tau_f is only 100 to 135 ns.

Fix
  Gate coupling of about a fifth of the output step onto vgf (note 16).
