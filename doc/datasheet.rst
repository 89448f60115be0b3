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
   * - rst_n low after vdd reaches its level
     - 2
     -
     -
     - us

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

rst_n must stay low for at least 2 us after vdd has reached its level,
while the bias lines settle. A search released at the end of the supply
ramp ends on a wrong trim code. The channel bench releases rst_n 2 us
after the ramp, and the calibration bench, on which the offset row is
judged, 13.5 us after it.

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

The trim holds near the temperature and sensor leakage at which the
search ran. A move to either end of the temperature range, or of the
leakage between 100 pA and none, takes the threshold offset beyond 80
electrons. The search must then be run again at the operating temperature
and leakage, by taking rst_n low and releasing it with VTH back at the
global baseline reference. The logic testbench covers a reset in the
middle of a search, but no transistor bench runs a second search on a
powered channel.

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
corner. In this run vdd reaches its level at 1.00 us, rst_n is released at
3.00 us, done rises at 6.55 us (36 clock cycles later), VTH steps up at
8.01 us, and a 2,800-electron hit at 10.0 us gives one count.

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
pulse noise loop channel startup model --schematic --corner tt_1v80_27C
--out build/schematic_tt``.
A range is the spread over the values of one corner (the four tau_f
figures, or the ten fixed-seed mismatch samples), and a cell marked "-"
has no run behind it. Each limit is the specification's, except those of
first_decision, the pulse rows over mismatch, the convergence row and the
pulse-train rows, which are the project's own. The noise is an estimate from .noise, integrated from
1 kHz to 1 GHz, because the transient has no device noise. Every
transient runs at gear with reltol 1e-4, because the switched reference
capacitor moves less charge a cycle than ngspice's default tolerance
resolves. The convergence row holds the return and tau_f of a short
pulse deck at that setting within 1 % of a run at reltol 1e-5 with a
0.5 ns step.

.. include:: results.rst

5.7 Pulse response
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

5.8 Drawn cells and operating points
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
     - 19.31
     - 17.08
     - 21.19
     - mV/ke
   * - disc (extracted)
     - recovery to 0.25 LSB
     - at most 350
     - 467
     - 540
     - 370
     - ns
   * - operating (schematic)
     - cascode_margin, M3 and M4 at the peak
     - at least 0.2
     - 0.277
     - 0.278
     - 0.253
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
     - 139.6
     - 129.6
     - 147.5
     - e rms
   * - operating (schematic)
     - supply_current (reported)
     - \-
     - 13.51
     - 12.55
     - 14.74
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
     - 20.13
     - 19.94
     - 17.04
     - 16.93
     - 23.72
     - 23.43
   * - return after 10,000 e (us), model bench
     - 0.975
     - 1.113
     - 0.891
     - 1.076
     - 1.062
     - 1.172
   * - noise (e rms), noise bench
     - 138.9
     - 138.1
     - 128.8
     - 127.7
     - 148.1
     - 146.9
   * - untrimmed offset sigma (e), calibration bench
     - 206
     - 243
     - 242
     - 283
     - 175
     - 208
   * - worst residual offset (e), noiseless, calibration bench
     - 38.4
     - 46.8
     - 40.6
     - 35.9
     - 34.4
     - 44.6
   * - sigma of ln tau_f, pulse_mismatch bench
     - 0.155
     - 0.160
     - 0.183
     - 0.189
     - 0.137
     - 0.137

The gain differs by 0.96, 0.64 and 1.24 % (the row model_gain, met at
every corner), and the noise by under 1 %. The model holds Mf's gate on
its measured held curve through the whole return and comes out 9 to
17 % short of the transistors' return. The untrimmed offset of the
transistors is 15 to 19 % wider than the model's and leans positive in
every sample (section 2 of the README), which the model does not show
and which is not yet explained. The model's spread of tau_f agrees with
the ten samples within 0.006.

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
within 1.1 % at every corner from 50 to 300 fF and from 0 to 1 nA. With
100 pA the noise reaches the limit of 200 e at 196, 229 and 172 fF at
tt, ss and ff (model). 1 nA of leakage raises the noise at 100 fF to
186 e at tt_1v80_27C.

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
     - 206
     - 242
     - 175
   * - decision noise (e rms)
     - 88
     - 80
     - 92
   * - residual rms after the trim (e)
     - 70.1
     - 65.3
     - 69.8
   * - pixels within 80 e (%)
     - 75.5
     - 78.7
     - 76.6
   * - pixels within 40 e (%)
     - 42.6
     - 46.2
     - 44.3
   * - worst residual without noise (e)
     - 38.4
     - 40.6
     - 34.4
   * - trim codes used
     - 6 to 23
     - 5 to 25
     - 6 to 23
   * - tau_f within 100 to 300 ns (%)
     - 99.9
     - 99.6
     - 100.0
   * - return within 1.5 us (%)
     - 99.8
     - 99.8
     - 99.3
   * - double counts per hit
     - 1.0e-8
     - 6.8e-10
     - 6.5e-9

Without noise the trim holds every pixel within 41 e. With the
amplifier's noise at each decision, about one pixel in four ends beyond
80 e, because each of the five decisions reads comp once. The offset row
of the specification is judged on the noiseless transient and is met
there. With the held gate nearly every pixel of the array meets tau_f
and the return. The figures of this section are from the model run of
the CI run ``signoff run signoff/pixel.toml``, read with ``python3
model/report.py <run>/spec/model --pixel-values <run>/spec/values.csv
--plots doc``.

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
     - 50.41 x 19.73 um
     - 994.4 um2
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
   * - pixel:spec:startup
     - On the drawn amplifier the baseline settles 5.73 us after the
       supply ramp at ff (2.75 and 2.62 us at tt and ss), against 4 us,
       because csa_out dips by about 1 mV for about 0.2 us when done opens
       the feedback gate hold. The schematic settles in 2.19 us. The drawn wiring
       couples done_n and done_d to vgf and vgm (design failure note on
       the opening transient of the drawn gate).
   * - disc:spec:recovery
     - The extracted discriminator recovers to 0.25 LSB in 467, 540 and
       370 ns at tt, ss and ff, against the 350 ns that the search allows.
       The slow fall of comp from the high clamp sets the time.
   * - pixel:spec:first_decision
     - csa_out stands 0.04 to 1.21 mV below its settled baseline at the
       first decision, against 0.12 mV, in 29 of 30 samples, because the redrawn amplifier's
       reset release steps csa_out about 19 mV down and tau_f is now
       about 25 % longer (design failure note on the release step of the
       redrawn amplifier).
   * - crossing_runs
     - At ss 1.71 V 70 C the bias lines settle 4.06 us after the supply
       ramp, set by vcasp. At ff 1.89 V -20 C two of ten samples end on the
       top trim code, 31, because the untrimmed offset leans positive
       (doc/crossings.rst).
   * - crossing_margins
     - The PMOS cascode keeps 0.048 V of saturation margin at the
       10,000-electron peak at ff 1.71 V 70 C, against 0.2 V.
