Feedback time constant after the bias fix
=========================================

Failure
  Once M1's current and drain voltage were corrected, tau_f fell from
  about 115 ns to 60 to 80 ns over the corners, below the 100 ns floor, and
  the gain at ff_1v89_70C rose to 30 mV/ke.

Cause
  Mf's source is IN, while its replicas in the bias have their sources at
  vbl. Mf's current follows exp((vbl - V_IN)/UT), so the few millivolts by
  which vbl now sits above IN raise Mf's conductance by 16 to 39 % over the
  corners. With less of each pulse lost during the rise, the gain at the
  fast corner also went up.

Fix
  Cf plates of 2.63 um (7.7 fF in series), Cref of 4.22 um (38 fF) and a
  hold capacitor of four times Cref. With the later fixes, the CI run
  gives a gain of 17.1 to 25.1 mV/ke and tau_f of 108 to 142 ns over the
  three CI corners.
