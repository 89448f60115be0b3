Reference density ratio of six
==============================

Failure
  With the held gate, the return after 10,000 electrons fell to about six
  times the shortest tau_f, so tau_f had to move up by about 15 % to sit
  in the middle of its window. The first way taken was the reference's
  density ratio, six Nb devices instead of eight (UT ln 6 on Cref). The
  shortest tau_f became 145, 146 and 142 ns at tt, ss and ff, but vgf
  settled 4.51, 4.18 and 4.19 us after the fast supply ramp, against the
  4 us of the reference_startup row (signoff sim of the startup bench,
  schematic, gear with reltol 1e-4).

Attempts
  The table gives the start-up bench's settling times on the schematic.

  ======================================  ==============  ===========  ===========
  Change                                  Reference, tt   vgf, tt      settle, ss
  ======================================  ==============  ===========  ===========
  ratio 6, 8 replicas                     3.62 us         4.51 us      4.18 us
  and Csh of four units                   4.17 us         4.93 us      -
  and Cgf, Cgc halved                     3.63 us         4.39 us      -
  and sense device Ss W 6                 4.26 us         5.36 us      5.11 us
  and sense device Ss W 8                 4.77 us         5.94 us      5.77 us
  ratio 8, 9 replicas                     3.01 us         3.70 us      3.63 us
  ratio 8, 9 replicas, Ss W 3             2.96 us         3.55 us      3.63 us
  ratio 8, 10 replicas, Ss W 3            2.96 us         3.58 us      3.63 us
  ======================================  ==============  ===========  ===========

Cause
  The core's current grows from about 1.2 us, once vbd has come down and
  the start-up injector acts, until its node vp has slewed about 0.55 V at
  a few nanoamperes. A ratio of 6 cuts that current by 14 %. vgf then
  follows the reference with the replicas' own time constant, their gate
  capacitance and that of vgm over their conductance, about 0.7 us.

Fix
  The ratio stays 8, and the number of Mf replicas that share half the
  reference current sets tau_f: ten replicas give the shortest tau_f of
  157, 154 and 155 ns with the settling at 3.58, 3.63 and 2.91 us at tt,
  ss and ff. The sense device is W 3, which keeps the injector on while
  the core grows.
