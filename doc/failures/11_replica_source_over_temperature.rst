Feedback time constant over temperature
=======================================

Failure
  The pulse bench at the crossing corners gave tau_f of 91 to 99 ns at ss,
  1.71 V and 70 C, below the 100 ns floor, and 152 to 184 ns at ff, 1.89 V
  and -20 C, with the three CI corners between them.

Cause
  Mf's current goes as exp((V_source - V_IN)/UT), so its replicas must have
  their sources at the voltage of IN. They sat at vbl, the output of the
  stacked M1 replica that biases the load chain. vbl is a diode stack at
  1 uA, and M1 is a single device at 6 uA with its drain held by the
  cascode, so the two moved apart by 16 mV between the corners, mostly
  with temperature.

Fix
  A cascoded copy of the input branch (two M4 units, both cascodes and a
  W 2.67 L 1 input device) gives the node inr, and the Mf replicas sit on
  it. inr stays 3.4 to 7.3 mV above IN at the three CI corners and at
  ss, 70 C and ff, -20 C (operating-point transients of the schematic).
  A first copy from one M4 unit with a W 1.33 input device was 1.3 to
  17.7 mV above IN, because of its narrow input device. The copy adds 2 uA
  to the supply current.
