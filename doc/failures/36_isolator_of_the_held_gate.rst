Isolator of the held gate
=========================

Failure
  The first isolator of vgm was a pair of back-to-back diode-connected
  pfet_01v8 devices of W 0.42, L 1 in a well at vgf. After the opening its
  conductance was 3.5e-14 S at tt, 3.6e-12 S at ff and below 1e-16 S at
  ss, while the drains of the transmission gate on vgm leak 8.8e-17,
  5.1e-15 and 8.7e-19 A into it (DC runs of the devices alone with gmin
  lowered to 1e-18, so that ngspice's junction conductance does not hide
  them). A held vgm would then settle 2.5 mV below vgf at tt, 1.4 mV at
  ff, and at ss it is not held at all. In the operating point of the AC
  and noise decks, where only gmin sets vgm, it sat 0.1 to 0.2 V below
  vgf.

Attempts
  The conductance of the pair at zero bias, and the offset that the
  leakage leaves across it, for four lengths at W 0.42.

  ======  ===========  ===========  ===========  ==============================
  L (um)  tt (S)       ss (S)       ff (S)       offset tt / ss / ff
  ======  ===========  ===========  ===========  ==============================
  1       3.5e-14      below 1e-16  3.6e-12      2.5 mV / lost / 1.4 mV
  0.35    1.6e-13      1.7e-16      1.7e-11      0.5 mV / 5 mV / 0.3 mV
  0.25    3.1e-12      2.6e-15      3.8e-10      0.03 mV / 0.3 mV / 0.01 mV
  0.15    1.3e-10      8.7e-14      1.4e-08      0.7 uV / 10 uV / 0.4 uV
  ======  ===========  ===========  ===========  ==============================

  With the 40 fF of vgm, L 0.15 lets the coupling go within 3 us at ff,
  inside the return of a large pulse and far inside a pulse train.

Cause
  A subthreshold isolator spans five decades between the cold slow and
  the hot fast corner, and the leakage it must carry spans nearly four.
  The long device was too weak at every corner.

Fix
  L 0.25. The hold lasts 13 ms at tt, 15 s at ss and 0.1 ms at ff, and
  the leakage offset stays under 0.3 mV. The AC, loop and noise decks pin
  vgm to vgf with an inductor that is a short at DC and open in band,
  because the operating point cannot see a hold that lasts milliseconds.
