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
drives code4 to code0, half and rst through kit buffers.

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

4.3 Counting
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

Every measured figure in this section is from the run ``signoff sim
signoff/pixel.toml pulse channel --corner tt_1v80_27C -j 2``, with the
amplifier and the discriminator simulated from their extracted layouts
and the replica bias, the trim DAC and the kit buffers from their
netlists, and no mismatch sample. A cell marked "-" has no run behind it
in this revision of the datasheet. Each limit is the specification's.

5.1 Amplifier
-------------

The table below gives the amplifier rows. The pulse rows come from 10 ns
charge pulses through a 50 ohm source and 10 fF into in, with 100 fF and
100 pA on in. The noise is an estimate from .noise, integrated from 1 kHz
to 1 GHz, because the transient has no device noise.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 12 12 14

   * - Row
     - Limit
     - tt schematic
     - tt extracted
     - ss extracted
     - ff extracted
     - Unit
   * - gain
     - 16 to 26
     - \-
     - 19.97
     - \-
     - \-
     - mV/ke
   * - peaking
     - at most 200
     - \-
     - 58.3
     - \-
     - \-
     - ns
   * - return
     - at most 1.5
     - \-
     - 1.442
     - \-
     - \-
     - us
   * - linearity
     - at most 5
     - \-
     - 0.72
     - \-
     - \-
     - %
   * - feedback_time_constant
     - 100 to 300
     - \-
     - 134.6 to 161.3
     - \-
     - \-
     - ns
   * - noise
     - at most 200
     - \-
     - \-
     - \-
     - \-
     - e rms
   * - noise_typical (stretch)
     - at most 130
     - \-
     - \-
     - \-
     - \-
     - e rms
   * - stability
     - at least 60
     - \-
     - \-
     - \-
     - \-
     - deg

The response to each charge from 1,000 to 10,000 electrons is shown
below, each trace from the start of its pulse and less the baseline just
before it.

.. figure:: pulse_family.png
   :width: 100%

   Pulse response of csa_out (pulse bench, tt_1v80_27C, amplifier and
   discriminator extracted).

The peaks lie on a line of 19.40 mV per 1,000 electrons. The largest
deviation, 0.72 % at 1,000 electrons, is the linearity figure of the
table.

.. figure:: peak_linearity.png
   :width: 100%

   Peak amplitude against charge and its deviation from the least-squares
   line (pulse bench, tt_1v80_27C, amplifier and discriminator extracted).

5.2 Whole channel
-----------------

The table below gives the rows of the whole channel, with the search
logic running in the simulation through d_cosim.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 12 12 14

   * - Row
     - Limit
     - tt schematic
     - tt extracted
     - ss extracted
     - ff extracted
     - Unit
   * - count_typical
     - exactly 1
     - \-
     - 1
     - \-
     - \-
     - counts
   * - count
     - exactly 1
     - \-
     - 1
     - \-
     - \-
     - counts
   * - idle
     - 0
     - \-
     - 0
     - \-
     - \-
     - counts
   * - calibration_time
     - at most 40
     - \-
     - 36
     - \-
     - \-
     - cycles
   * - startup
     - at most 4
     - \-
     - 3.24
     - \-
     - \-
     - us
   * - reference_startup
     - at most 4
     - \-
     - \-
     - \-
     - \-
     - us
   * - power
     - at most 40
     - \-
     - 24.1
     - \-
     - \-
     - uW

5.3 Calibration over mismatch
-----------------------------

The table below gives the calibration rows, each over ten fixed-seed
mismatch samples at every corner.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 12 12 14

   * - Row
     - Limit
     - tt schematic
     - tt extracted
     - ss extracted
     - ff extracted
     - Unit
   * - offset
     - -80 to 80
     - \-
     - \-
     - \-
     - \-
     - e
   * - offset_stretch (stretch)
     - -40 to 40
     - \-
     - \-
     - \-
     - \-
     - e
   * - offset_untrimmed
     - reported
     - \-
     - \-
     - \-
     - \-
     - e
   * - trim_range
     - 1 to 30
     - \-
     - \-
     - \-
     - \-
     - code

5.4 Model and logic
-------------------

The table below gives the rows of the model and of the search logic.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 12 12 14

   * - Row
     - Limit
     - tt schematic
     - tt extracted
     - ss extracted
     - ff extracted
     - Unit
   * - model_gain
     - -5 to 5
     - \-
     - \-
     - \-
     - \-
     - %
   * - logic_bench
     - 0
     - \-
     - \-
     - \-
     - \-
     - cases
   * - logic_reset
     - 0
     - \-
     - \-
     - \-
     - \-
     - outputs
   * - logic_routing
     - 0
     - \-
     - \-
     - \-
     - \-
     - violations
   * - logic_setup
     - at least 0
     - \-
     - \-
     - \-
     - \-
     - ns
   * - logic_hold
     - at least 0
     - \-
     - \-
     - \-
     - \-
     - ns

6 Model
=======

The Python model of noise and threshold dispersion is described here once
it is built.

7 Layout
========

The amplifier and the discriminator are drawn on the kit's layers, the
amplifier on the left of the picture below and the discriminator on the
right. Their sizes and areas are given in the table below, from section 6
(Layout) of the project's README.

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

The rows that are missed and the parts that are not built yet are listed
in signoff/pending, which every sign-off run prints.
