Transient tolerance of the clocked reference
============================================

Failure
  At the crossing ff_1v89_m20C the start-up bench gave the replica
  reference 6.94 us to settle within 2 % after the 10 ns supply ramp
  (signoff sim benches/crossings.toml startup). The reference current rose
  4.5 % above its final value near 5 us and crept back over the next
  3 us, although the start-up injector was off by 3.2 us.

Attempts on the circuit
  Each was run on the start-up deck of that corner, fast ramp only.

  ==========================================  ==============  ============
  Change                                      Injector off    Settled
  ==========================================  ==============  ============
  none                                        3.23 us         6.93 us
  sense device Ss W 8 instead of W 4          1.44 us         6.94 us
  hold capacitor Csh W 10.9 instead of 7.7    2.80 us         7.07 us
  hold capacitor Csh W 3.85 instead of 7.7    3.23 us         6.78 us
  ==========================================  ==============  ============

  None of them moved the tail. With an ideal 3.96 Mohm resistor in place
  of the switched Cref, as a diagnostic only, the current rose without
  overshoot and settled in 4.15 us, so the tail came from the switched
  capacitor.

Cause
  The tail is numerical. The benches run ngspice at its default relative
  tolerance (reltol 1e-3) with a largest step of 2 ns, and at that
  setting the charge that Cref moves each cycle is integrated with an
  error of several percent. The settled reference current at
  ff_1v89_m20C then depends on the step, and converges only with a
  tighter tolerance. The table below gives the reference current and its
  settling time on the same deck.

  ==========================================  ==============  ============
  Step and options                            Current (nA)    Settled
  ==========================================  ==============  ============
  2 ns, defaults                              7.16            6.93 us
  1 ns, defaults                              7.16            4.16 us
  0.5 ns, defaults                            8.05            3.63 us
  0.2 ns, defaults                            8.11            3.60 us
  2 ns, trtol 1                               7.77            3.72 us
  2 ns, reltol 1e-4                           7.79            3.77 us
  0.5 ns, reltol 1e-4                         7.80            3.76 us
  1 ns, reltol 1e-4 and trtol 1               7.82            3.76 us
  0.2 ns, reltol 1e-4 and trtol 1             7.82            3.76 us
  ==========================================  ==============  ============

  At 1 ns with reltol 1e-4 and trtol 1 the current at the CI corners is
  10.61, 10.45 and 10.34 nA at tt, ss and ff, against 10.04, 10.35 and
  10.32 nA at the benches' own setting, so the CI benches understate the
  reference by 5.6 % at tt.

  The pulse, start-up and channel benches were run at tt_1v80_27C with
  reltol 1e-4 and trtol 1 added (signoff sim signoff/pixel.toml pulse
  startup channel --corner tt_1v80_27C, drawn cells extracted). The table
  below sets them beside the CI run.

  ==========================  ==============  ==============  ======
  Row                         Default         Tight           Unit
  ==========================  ==============  ==============  ======
  gain                        19.97           19.86           mV/ke
  peaking                     58.3            56.1            ns
  return                      1.442           1.348           us
  linearity                   0.72            0.73            %
  feedback_time_constant      134.6 to 161.3  126.1 to 150.2  ns
  startup                     3.24            3.24            us
  reference_startup           3.89            3.76            us
  power                       24.1            24.1            uW
  ==========================  ==============  ==============  ======

  The counts, the idle count and the 36 calibration cycles do not change.
  At ff_1v89_m20C the tight setting gives the reference 3.77 us, but vgf
  still settles 4.22 us and the channel's baseline 5.65 us after the
  ramp (signoff sim benches/crossings.toml startup channel). The pulse
  bench at the low-capacitor crossings with the same options (signoff sim
  signoff/crossings.toml pulse) returns in 1.938, 1.674 and 1.459 us at
  ff_1v89_m20C, ss_1v71_m20C_low and ff_1v71_70C, against 2.02, 1.68 and
  1.51 us at the default setting, with tau_f from 127.0 to 169.1 ns.

  At that crossing the core starts only near 1.2 us, once vbd has come
  down from vdd and turned on the start-up load Sl, and its current then
  takes about 2.5 us to grow. With the tolerance tightened, an injector Si
  of W 1 instead of W 0.42 moved the reference to 3.87 us and vgf to
  4.32 us (from 3.76 and 4.23 us), so the injector does not set the time.

Fix
  None yet in the CI benches. The tight setting makes each transient 1.6
  to 3.2 times slower on the start-up deck (24 s at the default, 38 s with
  trtol 1, 42 s with reltol 1e-4 and 77 s with both at 1 ns), and the
  mismatch and calibration runs carry most of CI's time. The pending list
  holds the item as bench_tolerance.
