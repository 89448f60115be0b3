Slow start of the feedback reference
====================================

Failure
  With the smaller reference capacitor, the baseline at ff_1v89_70C was
  still 0.65 mV from its final level 4 us into the run, close to the
  start-up limit, and the first pulse of the pulse bench saw a drifting
  baseline.

Cause
  The PTAT core ran at about 25 nA and its diode drove the gates of nine
  W 4 L 2 devices and the W 8 L 2 start-up sense device on ng. That pole
  near 1.3 us set the settling of sc, and so of vgf and the baseline.

Fix
  The core devices are W 2 L 1 and the sense device W 4 L 1, at the same
  width-to-length ratios. sc now settles within 3 us of the ramp at the
  three CI corners.
