.. ==========================================================================
.. double_count.rst           double counts in seeded amplifier noise
.. ==========================================================================

=========================
Double counts in noise
=========================

1 Method
========

A hit crosses the threshold once on its rising edge, and noise near the
threshold on the falling edge could make hit rise a second time. The
channel's transients are noiseless, so ``make double-count`` runs the
transistor channel (amplifier, discriminator, trim DAC and replica bias,
with the clocked reference) with a seeded noise source and counts the
rising edges of hit after each of 200 hits. It runs outside CI, in about
12 minutes on two cores for both corners.

The bench (benches/double_count.py, a command bench of
benches/double_count.toml) works in three ngspice runs at each corner:

1. A .noise run of the channel copy that the noise bench uses, in which a
   poly resistor stands in for the switched Cref, gives the output noise at
   the discriminator input (csa_out) from 1 kHz to 1 GHz and the gain of a
   1,000-electron pulse in the same deck. The input of that run is a
   voltage source in series with the 100 fF detector, so the same run gives
   the transfer from that source to csa_out.
2. A noiseless transient finds the VTH level, above the global baseline
   reference, at which hit toggles with the trim at code 16 (mean of a
   rising and a falling ramp at 3 mV/us).
3. The counting transient sets VTH 28 mV above that level, as the
   calibration and the threshold step would, and drives the series source
   with a Gaussian value held for 8 ns (ngspice trrandom, seed 7). Its
   sigma is chosen so that the integrated output noise, with the transfer
   of run 1 and the sinc shape of the held samples, equals the .noise
   total of run 1. 200 hits of 2,800 electrons arrive 1.5 us apart as
   10 ns current pulses, with 100 pA of leakage on IN.

The source is white and in series with the detector, so it puts the whole
noise power, flicker and parallel terms included, into the band of the
series noise. That band reaches well past the discriminator's, so the
source is at least as likely to cause a double count as the circuit's own
noise. The spread of the hit heights in the counting run is printed as a
check that the noise arrived.

The fastest discriminator is at ff_1v89_70C, where it recovers from a
far-side step in 250 to 258 ns against 297 ns at tt_1v80_27C (disc bench,
schematic).

2 Results
=========

The table below gives the figures of the run
``make double-count`` (``signoff sim benches/double_count.toml double_count
--corner tt_1v80_27C,ff_1v89_70C -j 2``), schematic, no mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 16 16 16

   * - Corner
     - Noise, .noise run (e rms)
     - Source sigma (mV)
     - Height spread (e rms)
     - Hits with two edges
     - Hits missed
   * - tt_1v80_27C
     - 119.5
     - 0.317
     - 122.8
     - 0 of 200
     - 0
   * - ff_1v89_70C
     - 123.2
     - 0.349
     - 136.9
     - 0 of 200
     - 0

No hit gave a second rising edge at either corner. With none in 200, the
rate is below 1.5 % at 95 % confidence, and the run cannot separate rates
below that. The channel therefore has no falling-edge hysteresis. A rate
near 1 in 10,000 at typical would need a run of about 30,000 hits to show.
