.. ==========================================================================
.. model.rst                  the Python model of the pixel channel
.. ==========================================================================

=======================
Model of the channel
=======================

The model predicts what the transistor benches cannot reach in CI: noise
against detector capacitance and leakage, the threshold dispersion of a
1,000-pixel array before and after the trim, the spread of the feedback
time constant, and the double-count rate of a hit's falling edge. It is
written in Python (numpy and scipy) in model/pixel_model.py. Its
parameters come from block simulations at the same corner, which the
command bench ``model`` of signoff/pixel.toml runs on the drawn amplifier
and discriminator (model/bench.py with the decks in model/decks). No
parameter is typed in from an earlier run. The results are in section 6
of the datasheet.

1 Block simulations
===================

The bench runs four decks through the corner's header and the cells that
signoff hands it. The clocked reference of the replica bias is replaced by
its poly resistor (benches/resistor_copy.spice), as in the noise bench,
except in the transistor gain deck.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Deck
     - What it gives the model
   * - small_signal.sp
     - Operating point with gm and Id of M1, Mf, the load and the replica
       bias mirrors, with done high and Mf's gate held at vgf, and VTH the
       pulse benches' step above the global reference. An AC current into
       IN gives v(in), csa_out and Mf's gate.
       .noise at csa_out gives each device's integrated noise, five more
       runs at 50, 200 and 300 fF and at 0 and 1 nA give the transistor
       points, and .noise at vbp gives the spectrum of the load bias line.
   * - feedback.sp
     - Mf's current against the output step with the input held at its
       baseline and its gate at vgf (DC). Then done rises and the output
       ramps up and down in 100 ns each way, which gives the held gate, Mf's
       current with that gate, and the feedback capacitance from the
       difference of the two ramps' currents.
   * - discriminator.sp
     - The trip of VTH against csa_out at every code and at the middle
       code with the half unit on, found by bisection on operating points,
       the first stage's AC response at the trip, and gm and Id of the
       input pair, its loads and a DAC unit.
   * - gain.sp
     - The transistor figures to compare with: 1,000 and 10,000 electrons
       into the whole pixel with the clocked reference, as in the pulse
       bench.

From the AC run, the node equation at IN,
1 = s Ct v(in) + (g_f + s C_f)(v(in) - v(out)), is linear in Ct, g_f and
C_f and is solved by least squares up to 100 MHz. The open loop is
A(s) = A0 / (1 + s A0 / 2 pi GBW), with A0 from the lowest frequency and
GBW from the magnitude of A times f over 1 to 20 MHz. Mf's held gate
follows csa_out by a ratio k, taken over the same band. The bench stops if
that ratio falls below k/sqrt(2) anywhere in the run, or if the held gate
of feedback.sp rises over its first 10 mV by a ratio more than 15 % away
from k. The mismatch
slopes are read from the kit's global model file that the header
includes, and every sigma is slope / sqrt(W L) for the device sizes found
in the netlist. The kit's size factors on the threshold of nfet_01v8
(up to about 1.2 for short narrow devices) are left out.

2 Equations
===========

2.1 Pulse response
------------------

Two states, the input v_i and the output v_o, follow a 10 ns charge Q:

- (Ct + C_f(v_o - v_i)) dv_i/dt = -Q/10 ns + I_f - I_L + C_f(v_o - v_i) dv_o/dt
- tau_A dv_o/dt = -A0 v_i - v_o, with tau_A = A0 / (2 pi GBW)

I_f is Mf's measured current at the step v_o - v_i, times
exp(g(v_o) / n UT) for its gate and exp(-v_i / UT) for its source, as in
weak inversion. n UT is Id/gm of Mf at its operating point. After the
search Mf's gate is held, so its shift g above vgf is the held curve of
feedback.sp for the whole return, and at the baseline it is the step that
the gate's opening leaves (gate_opening_mv). C_f follows the held curve of
feedback.sp as well, because Mf's charge takes from Cf near the baseline
and adds to it at larger steps. The gain is the peak for 1,000 electrons,
the return the time until csa_out stays within 5 mV after 10,000
electrons, and tau_f the 1/e decay after 300 electrons. The held sweep's
current checks the gate law at a 0.2 V step, and the bench prints the
difference as gate_law_error_pct.

2.2 Noise
---------

With Y_f = g_f + s C_f and Y_in = s (Ct + C_det) + Y_f, the transimpedance
is Z = -1 / (Y_f + Y_in / A) and a source in series with M1's gate reaches
the output through Z Y_in. Each device's integrated output noise at
100 fF and 100 pA fixes the density of its term:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Term
     - Devices
     - Source and transfer
   * - input
     - M1
     - series, white and 1/f
   * - load
     - M4 units
     - series, white and 1/f
   * - bias
     - the replica bias
     - series, with the spectrum of vbp from its own .noise run
   * - feedback
     - Mf
     - parallel, 2 q (2 I_sat - I_L) as in weak inversion
   * - leakage
     - the sensor
     - parallel, 2 q I_L
   * - reset
     - reset switches
     - parallel, white
   * - cascode
     - M2, M3 and other amplifier devices
     - at the output, fixed
   * - discriminator
     - the discriminator, DAC and buffer
     - at the output, fixed

At another leakage, Mf's conductance is the slope of its curve with the
gate at vgf where its current equals the leakage, plus k I_L / n UT from
the held gate. The noise in electrons is the integrated
output noise from 1 kHz to 1 GHz over the model's own gain at that
detector capacitance.

2.3 Offset and trim
-------------------

The untrimmed offset at the discriminator input is Gaussian, with the sum
of these sigmas: M1's threshold, the bench's global reference (sixteen
copies of M1), the load current through M1's gm/Id, the input pair, and
the first-stage loads through the ratio of their gm/Id to the pair's.
Each pixel takes the simulated trips of every code, plus its own DAC unit
errors (the unit's threshold sigma of a W 0.5 L 38 device times its gm/Id,
summed over the units that each bit moves). The search runs as sar_cal
does: five decisions with the half unit on, the check at the final code,
then the half unit off. comp is read once at each decision with a noise
sample whose sigma is csa_out's noise band-limited by the first stage's
pole. The residual is the trip at the final code with the half unit off.

2.4 Feedback time constant
--------------------------

Mf's current follows its threshold against the mean of its eight
replicas (over n UT), IN against the input replica's inr (over UT), the
load current of M1 against that of the input replica, and the reference
current that the replicas carry. That current is the PTAT core's
UT ln 8 f Cref, copied by two PMOS mirrors, so the core's array against
its diode and the mirrors add their own terms. Each pixel scales Mf's
current curve by exp(delta), delta Gaussian with the root sum of these
sigmas, and tau_f and the return are recomputed on a grid of delta.

2.5 Double counts
-----------------

While a 2,800-electron pulse falls through VTH (28 mV above the baseline)
with slope s, the mean number of extra rising crossings of Gaussian noise
of derivative sigma s' is, after Rice,
(s' phi(s/s') - s Q(s/s')) / s. The noise is csa_out's, band-limited by the
discriminator's first-stage pole.

3 Use
=====

``make model`` runs the bench at the three CI corners into build/model
and writes the predictions to build/model/predictions.txt and the plots
doc/model_noise.png and doc/model_dispersion.png. The comparison with the
transistors reads the figures of a whole pixel run,
build/signoff/pixel/spec/values.csv by default, and says so when there is
none. tests/test_model.py holds the known answers of the equations and the
readers.
