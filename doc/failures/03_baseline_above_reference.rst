Amplifier baseline above the global reference
=============================================

Failure
  In the first calibration runs at tt_1v80_27C every sample ended at a rail
  of the trim code and hit never toggled on the threshold ramps.

Cause
  The amplifier baseline sat about 22 mV above the global reference, past
  the +/-20 mV reach of the trim. Two errors added: the input device M1
  carried 7.6 uA instead of 6 uA, because the 100 nA sink of the load bias
  gave 115 nA and ten load units in series do not copy one unit exactly;
  and the NMOS cascode bias put M1's drain at 0.11 V, so M1 worked near its
  linear region and needed a larger gate voltage than the diode-connected
  replicas of the reference.

Fix
  The sink of the load bias is W 1 L 15, which sets M1 at 6.0 uA, and the
  NMOS cascode bias is raised to about 1.09 V, which puts M1's drain near
  0.34 V. The baseline now sits 2.5 mV above the reference at tt_1v80_27C,
  1.6 mV at ss_1v71_m20C and 3.5 mV at ff_1v89_70C (operating-point
  transients of the final schematic with 100 pA drawn from IN), and the
  trim covers the rest.
