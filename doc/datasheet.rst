.. ==========================================================================
.. datasheet.rst              datasheet of the pixel channel
.. ==========================================================================

===================================
kaspar-pixel channel datasheet
===================================

1 Description
=============

kaspar-pixel is one photon-counting channel of a hybrid X-ray detector
pixel for dental and mammography imaging, in SKY130 with 1.8 V core
devices. A charge-sensitive amplifier integrates the sensor charge on a
MIM feedback capacitor and returns to its baseline through a feedback
NMOS, whose gate is set by a replica bias clocked from the system clock.
A continuous-time discriminator compares the amplifier output with the
global threshold VTH, and a 5-bit current DAC moves its trip point. At
power-up a successive-approximation search sets the DAC so that the
discriminator flips at the amplifier baseline. VTH is then stepped 28 mV
up, and a 10 keV photon (2,800 electrons) gives exactly one count.

2 Pins
======

The pins of the channel are listed below in the order of the pixel
subcircuit. The trim search (sar_cal) sits outside this subcircuit and
drives code4 to code0, half, rst and done through kit buffers.

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 50

   * - Pin
     - Direction
     - Level
     - Function
   * - in
     - input
     - analog, charge
     - Sensor node. The detector capacitance and its leakage are tied
       here, and a hit draws charge out of it.
   * - out
     - output
     - analog, baseline 0.64 V at tt
     - Amplifier output (csa_out), which steps up by the hit's charge over
       Cf. It also drives the discriminator input.
   * - vth
     - input
     - analog, baseline + 28 mV
     - Global threshold, from the chip's threshold generator through the
       global line.
   * - ibias
     - input
     - 1 uA
     - Reference current of the replica bias. The pin sinks it from a
       source at vdd.
   * - clk
     - input
     - CMOS, 10 MHz
     - System clock. It switches the replica's MIM reference and must run
       whenever the channel is powered.
   * - code4 to code0
     - input
     - CMOS
     - Trim code of the DAC, code4 the most significant bit.
   * - half
     - input
     - CMOS, high = on
     - Half-LSB unit of the DAC, on during the search.
   * - rst
     - input
     - CMOS, high = reset
     - Amplifier reset across Cf.
   * - done
     - input
     - CMOS, high = held
     - End of the search. While it is low, the feedback transistor's gate
       follows the replica bias; when it rises, the gate is held.
   * - hit
     - output
     - CMOS, high = above VTH
     - Discriminator output. It is high while csa_out is above VTH, and
       feeds the search's comparator input and the counter.
   * - vdd
     - supply
     - 1.71 to 1.89 V
     - Core supply.
   * - vss
     - ground
     - 0 V
     - Ground and substrate.

3 Operating conditions
======================

The channel holds its limits under the conditions below. The clock and
the bias current come from the testbench, and VTH reaches the channel
through 2 kohm and 0.5 pF, which stand for the global line.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Temperature
     - -20
     - 27
     - 70
     - C
   * - Detector capacitance on in
     -
     - 100
     -
     - fF
   * - Sensor leakage out of in
     - 0
     -
     - 100
     - pA
   * - Clock frequency (clk)
     -
     - 10
     -
     - MHz
   * - Bias current into ibias
     -
     - 1
     -
     - uA
   * - VTH above the amplifier baseline, counting
     -
     - 28
     -
     - mV

During the search VTH stands at the global baseline reference, and the
threshold step of 28 mV (1,400 electrons at 20 mV per 1,000 electrons) is
added only after done is asserted.

4 Operation
===========

4.1 Power-up
------------

rst_n is held low while vdd ramps up. The search logic then holds the
amplifier in reset (rst high), sets the trim code to 16 with the half unit
on, and keeps done low. The clock and ibias must run from the start,
because the replica bias needs both to set the feedback transistor's gate.

4.2 Calibration
---------------

The release of rst_n starts the search. The amplifier reset is released
on the first clock edge, and the first decision waits seven and a half
cycles so that csa_out has settled. The search then decides the five trim
bits from the most significant one, each on the fifth clock edge after
the code changed, by sampling hit through a two-flop synchroniser. A
final check repeats the test at the chosen code and steps down one code
if hit now disagrees. The half unit is switched off and done is asserted
with the same edge.

4.3 Feedback gate hold
----------------------

Until done rises, the gate of the feedback transistor Mf (node vgm) is
joined to the replica's vgf by a transmission gate, so it starts from the
settled reference. When done rises, two slow inverters open the gate, and
vgm keeps its charge on Cgf and Cgc. A back-to-back pair of small
p-channel diodes keeps vgm at vgf over milliseconds against the
junction leakage of the switch. During a pulse Cgc lifts vgm by about a
quarter of the output step for the whole return, so Mf's current grows
with the output and a 10,000-electron pulse returns in about six shortest
tau_f rather than ten to thirteen.

4.4 Counting
------------

After done, VTH is stepped 28 mV up. hit then rises once for every pulse
that lifts csa_out above VTH, and the counter counts its rising edges.

The figure below shows the sequence of the channel bench at the typical
corner. In this run rst_n is released at 3.00 us, done rises at 6.55 us
(36 clock cycles later), VTH steps up at 8.01 us, and a 2,800-electron
hit at 10.0 us gives one count.

.. figure:: calibration_sequence.png
   :width: 100%

   Power-up, search, threshold step and one hit (channel bench,
   tt_1v80_27C, amplifier and discriminator extracted).

5 Results
=========

The tables of this section are written by doc/results.py into
doc/results.rst. The extracted columns are the figures of the CI run
``signoff run signoff/pixel.toml`` of this revision, in which the
amplifier and the discriminator are simulated from their extracted
layouts and the replica bias, the trim DAC and the kit cells from their
netlists. The schematic column is the run ``signoff sim signoff/pixel.toml
pulse noise loop channel startup model --schematic --corner tt_1v80_27C``.
A range is the spread over the values of one corner (the four tau_f
figures, or the ten fixed-seed mismatch samples), and a cell marked "-"
has no run behind it. Each limit is the specification's, except those of
first_decision and of the pulse rows over mismatch, which are the
project's own. The noise is an estimate from .noise, integrated from
1 kHz to 1 GHz, because the transient has no device noise. The
transient benches run ngspice at its default tolerance, which
understates the reference current of the switched capacitor by 5.6 % at
tt and so lengthens tau_f and the return by about 7 % there (item
bench_tolerance of section 8).

.. include:: results.rst

5.6 Pulse response
------------------

The response to each charge from 1,000 to 10,000 electrons is shown
below, each trace from the start of its pulse and less the baseline just
before it.

.. figure:: pulse_family.png
   :width: 100%

   Pulse response of csa_out (pulse bench, ``signoff sim
   signoff/pixel.toml pulse channel --corner tt_1v80_27C``, amplifier and
   discriminator extracted).

The peaks lie on a line of 19.40 mV per 1,000 electrons in the same run.
The largest deviation, 0.72 % at 1,000 electrons, is the linearity figure
of the table.

.. figure:: peak_linearity.png
   :width: 100%

   Peak amplitude against charge and its deviation from the least-squares
   line (the same run).

5.7 Drawn cells and operating points
------------------------------------

Each drawn cell has a configuration of its own with one row on a bench of
that cell alone, and the operating points are judged on the schematics.
The table below gives these rows from the CI runs of signoff/csa.toml,
signoff/disc.toml and signoff/operating.toml.

.. list-table::
   :header-rows: 1
   :widths: 22 20 14 11 11 11 11

   * - Configuration
     - Row
     - Limit
     - tt_1v80_27C
     - ss_1v71_m20C
     - ff_1v89_70C
     - Unit
   * - csa (extracted)
     - gain, csa bench alone
     - 16 to 26
     - 18.96
     - 16.80
     - 20.77
     - mV/ke
   * - disc (extracted)
     - recovery to 0.25 LSB
     - at most 350
     - 481
     - 553
     - 384
     - ns
   * - operating (schematic)
     - cascode_margin, M3 and M4 at the peak
     - at least 0.2
     - 0.255
     - 0.277
     - 0.225
     - V
   * - operating (schematic)
     - cascode_bias_margin
     - at least 0.1
     - 0.471
     - 0.345
     - 0.603
     - V
   * - operating (schematic)
     - noise_by_term (reported)
     - \-
     - 131.8
     - 121.9
     - 140.6
     - e rms
   * - operating (schematic)
     - supply_current (reported)
     - \-
     - 13.51
     - 12.55
     - 14.76
     - uA

The recovery row of the drawn discriminator is missed and stands on the
pending list (section 8). The supply current is above the budget of near
11 uA, mostly in the bias, and the power row (at most 40 uW) is met with
24.1 uW.

6 Model
=======

The model (doc/model.rst) takes its parameters from the block
simulations of the bench ``model``, which runs at every corner on the
drawn amplifier and discriminator. The figures and plots of this section
are from the bench ``model`` in the CI run ``signoff run
signoff/pixel.toml``, read by ``model/report.py`` beside the transistor
figures of the same run. ``make model`` runs the same bench at the three
CI corners outside the sign-off.

6.1 Agreement with the transistors
----------------------------------

The table below sets the model beside the transistors wherever both give
the same figure.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt model
     - tt transistors
     - ss model
     - ss transistors
     - ff model
     - ff transistors
   * - gain (mV/ke), model bench
     - 20.59
     - 19.97
     - 17.17
     - 16.46
     - 24.62
     - 23.93
   * - return after 10,000 e (us), model bench
     - 1.393
     - 1.430
     - 1.260
     - 1.275
     - 1.518
     - 1.423
   * - noise (e rms), noise bench
     - 124.3
     - 133.3
     - 115.8
     - 122.7
     - 131.5
     - 142.8
   * - untrimmed offset sigma (e), calibration bench
     - 202
     - 196
     - 240
     - 228
     - 169
     - 169
   * - worst residual offset (e), noiseless, calibration bench
     - 37.6
     - 57.3
     - 40.3
     - 63.9
     - 33.3
     - 42.8
   * - sigma of ln tau_f, pulse_mismatch bench
     - 0.155
     - 0.109
     - 0.182
     - 0.147
     - 0.137
     - 0.097

The gain differs by 3.1, 4.3 and 2.9 % (the row model_gain, met at every
corner). The model's noise is 5 to 8 % below the noise bench's, of which
about 3 % is the model's higher gain. The untrimmed offset agrees within
6 %, which supports the Pelgrom terms of section 2.3 of the model's
description. The transistors' residual offsets lean positive by about
20 e at every corner, which the model does not show, and that lean is not
yet explained. The model's spread of tau_f is 1.3 to 1.4 times that of
the ten samples, whose own sigma has a statistical uncertainty of about
a quarter; among the sources, the input device against the input replica
(0.092 at tt) and Mf against its replicas (0.078) lead.

6.2 Noise against the sensor
----------------------------

The model carries the noise to other detector capacitances and
leakages. The points are the transistors' .noise at the same sensors, in
the model bench's own decks, converted to electrons with the model's gain.

.. figure:: model_noise.png
   :width: 100%

   Noise at csa_out against detector capacitance at 100 pA and against
   leakage at 100 fF (model lines, transistor points).

In the model bench's own decks the model meets the transistor points
within 1.6 % at every corner from 50 to 300 fF and without leakage. At
1 nA it lies 6.0, 3.5 and 9.3 % above them at tt, ss and ff, because Mf
then runs near its saturation current, where the weak-inversion shot
noise of the model is cruder. With 100 pA the noise reaches the limit of
200 e at 228, 265 and 202 fF at tt, ss and ff (model), so the channel
holds its noise row up to about twice its design capacitance. 1 nA of
leakage raises the noise at 100 fF from 124 to 159 e at tt_1v80_27C.

6.3 Threshold dispersion
------------------------

The model draws 1,000 pixels (seed 1) at each corner and runs the search
on each, with one noise sample for each decision.

.. figure:: model_dispersion.png
   :width: 100%

   Threshold offset before and after the trim over 1,000 pixels, with the
   limit of 80 electrons.

The table below gives the array at each corner. The decision noise is
csa_out's noise as the discriminator's first stage passes it, which the
noiseless transient of the calibration bench does not hold.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (model, 1,000 pixels)
     - tt_1v80_27C
     - ss_1v71_m20C
     - ff_1v89_70C
   * - untrimmed offset sigma (e)
     - 202
     - 240
     - 169
   * - decision noise (e rms)
     - 77
     - 70
     - 80
   * - residual rms after the trim (e)
     - 62.5
     - 59.6
     - 62.5
   * - pixels within 80 e (%)
     - 79.6
     - 82.5
     - 81.7
   * - pixels within 40 e (%)
     - 47.3
     - 48.8
     - 48.2
   * - worst residual without noise (e)
     - 37.6
     - 40.3
     - 33.3
   * - trim codes used
     - 6 to 23
     - 4 to 25
     - 6 to 23
   * - tau_f within 100 to 300 ns (%)
     - 99.8
     - 98.4
     - 100.0
   * - return within 1.5 us (%)
     - 65.1
     - 80.3
     - 44.4
   * - double counts per hit
     - 1.5e-11
     - 1.5e-13
     - 4.2e-12

Without noise the trim holds every pixel within 41 e, as the calibration
bench does on its ten samples. With the amplifier's noise at each
decision, one pixel in five ends beyond 80 e, because each of the five
decisions reads comp once. The offset row of the specification is judged
on the noiseless transient and is met there. A search that averages
several reads of comp for its last decisions would bring the noisy array
inside the limit, and is not built. The double-count rate is far below
the 1 in 10,000 of the plan, because the first stage's pole at 1.6 to
2.2 MHz leaves the noise's slope far below that of the falling edge
(0 of 200 hits in the seeded-noise run of doc/double_count.rst).

7 Layout
========

The amplifier and the discriminator are drawn by layout/core.py, the
amplifier on the left of the picture below and the discriminator on the
right. The table below gives their sizes and areas, from the CI runs of
signoff/csa.toml and signoff/disc.toml.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - Size
     - Area
   * - csa
     - 30.62 x 22.73 um
     - 695.8 um2
   * - disc
     - 82.88 x 21.28 um
     - 1763.6 um2

.. image:: layout.png
   :width: 100%

8 Pending
=========

The items below are not met, and stand on the list signoff/pending that
every sign-off run prints. The channel is not signed off while the list
holds anything.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Figure and reason
   * - disc:spec:recovery
     - The extracted discriminator recovers to 0.25 LSB in 481, 553 and
       384 ns at tt, ss and ff, against the 350 ns that the search allows.
       Its first stage sets the time, and three attempts are recorded
       (design failure notes 24 and 26).
   * - pixel:spec:feedback_time_constant_mismatch
     - tau_f leaves 100 to 300 ns in 4, 3 and 10 of 40 values at tt, ss
       and ff over the mismatch samples, shortest 85.2, 94.5 and 67.2 ns.
       Eight attempts are recorded (notes 13 to 17 and 27 to 29).
   * - pixel:spec:return_mismatch
     - The return exceeds 1.5 us in 3, 1 and 3 of 10 samples, longest
       1.76, 1.70 and 1.78 us. It follows tau_f.
   * - pixel:spec:gain_mismatch
     - The gain falls below 16 mV/ke in 7 of 10 samples at ss, lowest
       15.55 mV/ke. It moves with tau_f through Mf's loss during the rise.
   * - pixel:spec:linearity_mismatch
     - The linearity exceeds 5 % in 5 of 10 samples at ff, worst 8.69 %.
       The fastest pixels lose most of the 1,000-electron pulse.
   * - bench_tolerance
     - The transient benches run ngspice at its default tolerance with a
       2 ns largest step, which understates the switched-capacitor
       reference current by 5.6 % at tt, 1.0 % at ss and 0.2 % at ff.
       With the tolerance tightened the return at tt is 1.348 us against
       1.442 us, and tau_f 126.1 to 150.2 ns against 134.6 to 161.3 ns.
       The tighter setting makes each transient 1.6 to 3.2 times slower
       (note 34).
   * - crossing_runs
     - At ff 1.89 V -20 C the channel baseline settles 5.65 us and vgf
       4.22 us after the supply ramp, against 4 us, with the tolerance
       tightened. The replica reference's 6.94 us at the default tolerance
       is numerical and falls to 3.77 us (note 34). At ss 1.71 V 70 C the
       bias lines settle in 4.06 us. The calibration bench over mismatch
       has not been run at the crossings.
   * - crossing_margins
     - M3 keeps 0.048 V of saturation margin at the 10,000-electron peak at
       ff 1.71 V 70 C, against 0.2 V (note 22). Three generators of vcasp
       set from vss were tried and not taken (note 32): the best met every
       crossing on the nominal schematic, fell to 0.180 V over ten
       mismatch samples, and took the reference start-up at tt to 3.94 us
       against 4 us.
   * - crossings:spec:return_low_cap
     - With low capacitors the return is 2.02, 1.68 and 1.51 us at the
       crossings ff 1.89 V -20 C, ss 1.71 V -20 C and ff 1.71 V 70 C
       (notes 14, 27, 28 and 31), and 1.94, 1.67 and 1.46 us with the
       tolerance tightened (note 34).

Two stretch rows are missed and gate nothing: noise_typical (133.3 e rms
against 130) and offset_stretch (63.9 e against 40).
