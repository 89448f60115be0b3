.. ==========================================================================
.. design_review.rst          findings against the plan and their coverage
.. ==========================================================================

=============================
Pixel channel design review
=============================

1 Findings against the plan
===========================

The plan was reviewed against the specification before any circuit was
drawn, by working concrete cases through it at the worst corner. Each fault
below came with a failing case, and the plan was changed to remove it. The
last column names the bench or test that now shows the fault is gone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At power-up about 1.3 V stands across Cf, and Mf alone needs 7 us to
       drain it, so the search runs on a railed output and ends at code 31.
     - serious
     - A reset NMOS with a half-size dummy across Cf, held on by sar_cal
       while rst_n is low and released on the first edge of the search.
     - channel bench (startup, calibration_time, count) and calibration
       bench (trim_range) at every corner
   * - R2
     - The MIM edge term moves a 7 fF plate by +23/-20 %, so the gain at ss
       with high capacitors falls to the 16 mV/ke limit.
     - serious
     - Cf_eff centred near 7 fF, built from wide plates in series, and the
       kit's own spread used in the budgets.
     - pulse bench, gain row at ss_1v71_m20C
   * - R3
     - A fixed copy of the bench current spans tau_f over 2:1, so no single
       I_s holds both the 100 ns floor and the 1.5 us return.
     - serious
     - The replica sets I_s from a MIM capacitor switched at the bench
       clock and a PTAT voltage, so tau_f follows a capacitor ratio and the
       clock period.
     - pulse bench, feedback_time_constant and return rows at every corner
   * - R4
     - A permanent half-LSB current only shifts the code grid, leaving a
       residual of up to 1 LSB.
     - serious
     - The half-LSB unit is on during the search and off at done, and it
       opposes increasing code, so the final code rounds.
     - calibration bench, offset row over 10 seeds at every corner; the
       search testbench checks the rounding
   * - R5
     - An extra 50 fF on csa_out slows the rise to 17 ns, so Mf eats more of
       small pulses and breaks linearity at 1,000 electrons.
     - serious
     - No added load on csa_out, under 40 fF in all.
     - pulse bench, linearity and gain rows at ss_1v71_m20C and ff_1v89_70C
   * - R6
     - The regular pfet pair at ss and -20 C leaves no headroom for its tail
       source at 1.71 V.
     - serious
     - pfet_01v8_lvt input pair of at least 20 um2 per device.
     - channel and calibration benches at ss_1v71_m20C (count, offset)
   * - R7
     - The residual budget omitted the LSB spread, hysteresis and DNL, and
       reached 102 electrons.
     - serious
     - 1.3 mV LSB, DNL of 0.15 LSB, hysteresis under 0.1 LSB, a large global
       threshold reference outside the channel, M1 of at least 6 um2.
     - calibration bench, offset and trim_range rows
   * - R8
     - A mirror-loaded first stage saturated by the MSB step recovers in
       2.5 us, so later decisions come late.
     - moderate
     - Low-gain clamped first stage that settles to 0.25 LSB within
       4 cycles.
     - disc bench (recovery_ns); calibration bench offset row
   * - R9
     - An unfiltered vbp mirror adds about 70 electrons of noise.
     - moderate
     - Filtered bias lines, budgeted at 20 electrons.
     - noise bench at every corner

2 Cases from the second review
==============================

A second reading of the plan raised six more cases. The table below keeps
those that held, with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - Case
     - Failing case
     - Action
   * - 1
     - Noise on the falling edge of a hit can cross the threshold twice,
       and the noiseless channel transient never shows it.
     - Shown by a run. ``make double-count`` drives 200 hits through the
       transistor channel with seeded noise sized from the channel's own
       .noise run, and no hit gave a second rising edge at tt_1v80_27C or
       ff_1v89_70C (Double counts in noise, section 2). No falling-edge
       hysteresis is added.
   * - 2
     - With a static clock the switched Cref carries no current, so .noise
       and the loop probe linearise a collapsed amplifier.
     - Fixed. The noise and loop benches replace only the switched Cref by
       a kit poly resistor of 1/(f Cref), and fail unless vgf is within
       10 mV and the baseline within 5 mV of a clocked copy in the same
       run.
   * - 3
     - Cold with low capacitors, I_s follows Cref down while the return
       still needs more current, so tau_f and return cannot both hold.
     - Still open (F2 in section 4). The configuration crossings holds the
       pulse rows at ff, 1.89 V, -20 C, at ss, 1.71 V, -20 C with low
       capacitors and at ff, 1.71 V, 70 C, where the return is 2.02, 1.68
       and 1.51 us on the drawn cells while tau_f stays above 100 ns.
       With the held gate of G2 (section 5) the return there is 1.37,
       1.25 and 1.19 us, and the row is met.
   * - 4
     - tau_f measured only at 100 pA and with a 300-electron pulse reads
       high, hiding a time constant below 100 ns without leakage.
     - Fixed. The pulse bench measures the decay after 30 and 300
       electrons at 0 and at 100 pA, and all four figures are held to the
       limits.
   * - 5
     - No limits file holds the extracted layout to gain, pulse and noise.
     - Fixed. The amplifier and discriminator are drawn, and the pixel
       configuration simulates their extracted netlists in every bench, so
       gain, peaking, return, linearity, noise and the mismatch rows are
       judged extracted. Each drawn cell also has a configuration of kind
       analog with a row on a bench of its own.
   * - 6
     - If the half-LSB unit adds to the code, the residual lies between 0.5
       and 1.5 LSB.
     - Fixed. The half unit shifts the trip by LSB/2 against increasing
       code, in the DAC and in the search logic alike. The discriminator
       bench gives a half step of -0.60 to -0.75 mV against an LSB of 1.22
       to 1.50 mV, and the search testbench checks the rounding.

3 Runs that cover the serious findings
======================================

The figures below are from the CI run ``signoff run signoff/pixel.toml``
of this revision, with the amplifier and discriminator extracted from
their layouts, at the corners named. Ranges over mismatch are over the
ten fixed-seed samples of each corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 64

   * - Id
     - Bench and rows
     - Figures
   * - R1
     - channel: startup, calibration_time, count
     - start-up 2.75, 2.62 and 5.73 us (the last missed and pending, see
       G2), 36 cycles and exactly one count at tt_1v80_27C, ss_1v71_m20C
       and ff_1v89_70C
   * - R2
     - pulse: gain at ss_1v71_m20C and ff_1v89_70C
     - 16.93 and 23.43 mV/ke against 16 to 26
   * - R3
     - pulse: feedback_time_constant and return at every corner
     - tau_f 168 to 191, 177 to 200 and 157 to 185 ns; return 1.12, 1.08
       and 1.18 us at tt, ss and ff
   * - R4
     - calibration: offset over the seeds at every corner
     - -39.1 to 46.8, -12.8 to 35.9 and -15.9 to 44.6 e at tt, ss and ff
   * - R5
     - pulse: gain and linearity at ss_1v71_m20C and ff_1v89_70C
     - linearity 1.69 and 1.68 % against 5 %
   * - R6
     - channel and calibration at ss_1v71_m20C: count and offset
     - one count; offset -12.8 to 35.9 e
   * - R7
     - calibration: offset and trim_range over the seeds
     - final codes 17 to 27, 17 to 27 and 18 to 27 at tt, ss and ff, off
       both rails

4 Findings on the first cut
===========================

The first channel that met its rows on the nominal pixel was reviewed by
running its benches beyond CI: the pulse bench over mismatch samples, the
channel bench at the crossings, the operating points and the noise terms.
The table below keeps each finding, what was done about it, and the row or
run that covers it now. The figures are in the README's results and in
the pending list, from the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Mf's threshold mismatch moves tau_f exponentially, and over 20
       samples only 4 to 7 pixels per corner met every pulse row.
     - serious
     - Mf and its replicas at W 3.36, and a plate that couples part of
       the output step onto Mf's gate. Closed by G2 (section 5): the gate
       is held after the search, the return is about six shortest tau_f,
       and the spread of ln tau_f (0.14 to 0.19 over the ten samples)
       fits the window.
     - rows feedback_time_constant_mismatch, return_mismatch,
       gain_mismatch and linearity_mismatch of the pulse_mismatch bench,
       10 samples at each CI corner, every sample met
   * - F2
     - The replicas work at 0.4 to 0.6 V against Mf's few millivolts, so
       tau_f is longer cold than hot and the cold low-capacitor return
       misses.
     - serious
     - Not closed. Replicas held at a small drain voltage by stacked
       devices either settled too slowly or overturned the ratio.
     - pulse bench at three crossings (configuration crossings); with the
       held gate of G2 the cold low-capacitor return is 1.37 us and the
       row is met
   * - F3
     - The load bias line gave 69 of the 138 e at typical.
     - serious
     - Partly. The load stack runs at twice the current with half the
       mirror ratio, which halves the reference noise at M4. A hold of the
       M4 gates that was shorted during the reset put the corner below
       40 kHz, but its release moved the baseline for microseconds and
       broke the offset row, so it was taken out again.
     - noise_terms bench of the operating configuration (schematic);
       noise and noise_typical rows
   * - F4
     - vcasp sat near vss, its generator in triode.
     - moderate
     - M3 as an lvt device and vcasp from one long PMOS diode.
     - margins bench, rows cascode_margin and cascode_bias_margin of the
       operating configuration; two crossings still miss (pending as
       crossing_margins)
   * - F5
     - The discriminator bench ran its pair at 0.45 V, where the low
       clamp carried 10 nA at the trip.
     - moderate
     - The disc bench drives both inputs from the global baseline
       reference and biases from the replica bias; the low clamp is gated
       from diodes that copy the trip level.
     - disc bench at the CI corners and crossings; the recovery row of
       the drawn discriminator
   * - F6
     - The untrimmed offset was taken with the amplifier in reset.
     - moderate
     - The calibration bench takes the untrimmed ramps before the search,
       with the amplifier released, the leakage on, code 16 and half off,
       through kit multiplexers on the bench side.
     - calibration bench, offset_untrimmed row
   * - F7
     - The search took exactly the 40 cycles allowed.
     - moderate
     - 36 cycles: comp is sampled on the falling edge, each decision takes
       five edges, the finish cycle is merged into the check.
     - channel bench, calibration_time row; the search testbench (36
       cycles planned); the offset row over mismatch
   * - F8
     - The linearity took its charges from the integral of the source
       current.
     - moderate
     - The charges are the source's known steps, with a test on a record
       whose current reads 1.5 % high.
     - pulse bench, linearity row; tests/test_measure.py
   * - F9
     - The bias side drew 6.6 uA against the 2 uA of the budget.
     - moderate
     - Not closed. The power bench gives the split by branch; attempts at
       smaller vcasn and DAC branches moved the calibration and were
       reverted.
     - power bench of the operating configuration; power row
   * - F10
     - A slow pixel's baseline is still settling when the first decision
       samples comp.
     - serious
     - The first decision waits seven and a half cycles after the release.
       Its figure is held to 0.1 LSB over the samples.
     - calibration bench, row first_decision over 10 samples at each CI
       corner


5 Findings on the drawn core
============================

The channel with its amplifier and discriminator drawn was reviewed by
re-running its CI, by reading the netlists and the layout script, and by
runs beyond CI at a converged transient setting. The table below keeps
each finding, what was done about it, and the row or run that covers it.
The figures are from the run ``signoff run signoff/pixel.toml`` of this
revision (amplifier and discriminator extracted) unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The transient figures came from ngspice at its default charge
       tolerance, which the switched Cref (about 1.5 fC a cycle) does not
       meet, so tau_f and the return were overstated by up to 7.8 %.
     - serious
     - Every configuration sets gear with reltol 1e-4 for all its
       simulations in its [spice] table, and the decks that run outside
       the sign-off (the model's, the double-count run) carry the same
       option. On the held-gate channel the old setting of the pulse
       decks (gear, reltol 1e-3) deviates by 6.9 % on tau_f and trap at
       reltol 1e-3 by 1.0 %.
     - convergence row at tt_1v80_27C: 0.04 % on return and tau_f
       against gear with reltol 1e-5 and a 0.5 ns step
   * - G2
     - The coupling of csa_out onto Mf's gate decayed through the
       replicas' diodes within about 1.7 tau_f, so the return was 10 to
       13 shortest tau_f and tau_f missed its window over mismatch.
     - serious
     - Mf's gate is a local node vgm, joined to vgf by a transmission gate
       until done and then held by Cgf and Cgc, with an isolator of two
       W 0.42, L 0.25 p-channel diodes (design failure notes on the
       isolator and on the opening step). Ten Mf replicas instead of
       eight centre tau_f (note on the density ratio of six). The pulse
       benches start their charges 0.85 us after done.
     - pulse_mismatch rows, 10 of 10 samples at every CI corner; pulse
       train rows; the planted fault gate_left_closed on the return row.
       The drawn gate's opening dips csa_out by about 1 mV, which takes
       the startup row to 5.73 us at ff_1v89_70C (pending)
   * - G3
     - Mf against its replicas was said to spread ln I by 0.08; the review
       measured 0.15.
     - serious
     - Mf stays W 3.36, L 0.5. The feedback_match bench (Mf against the
       mean of its ten replicas, 10 mV across Mf) gives a sigma of ln I of
       0.091 over 120 samples at tt, and the comments give that figure.
       The review's 0.15 was not reproduced by this bench. The other two
       terms (IN against the input replica, the reference mirror) were
       not cut, because the spread of tau_f over ten samples now sits
       inside its window.
     - feedback_match row (at most 0.15); pulse_mismatch rows
   * - G4
     - The discriminator's recovery is set by its high clamp, not its
       first stage.
     - serious
     - Open, carried by the discriminator and calibration work.
     - disc.toml recovery row (pending)
   * - G5
     - The discriminator's output stage draws current at idle.
     - moderate
     - Open, carried by the discriminator and calibration work.
     - power bench of the operating configuration
   * - G6
     - The discriminator's loads are not common-centroid and trim_p and
       trim_n see unequal couplings.
     - moderate
     - Open, carried by the discriminator and calibration work.
     - disc.toml; offset rows over mismatch
   * - G7
     - The drawn amplifier shunted mid to the reset lines and coupled in to
       out, about 8 % of the gain; Cf and Cref were not built from one
       MIM unit.
     - moderate
     - mid and vgm run between vss tracks: mid to rst and rst_n is 0.28 fF
       each (1.2 and 1.4 fF before), in and drain to out 0.31 fF (0.58 fF
       before). Cref is two and Csh eight units of the 2.75 um plate of
       Cf.
     - csa.toml gain row; gain_mismatch at ss_1v71_m20C (16.66 mV/ke
       at least). The redrawn cell's reset release steps csa_out about
       19 mV down, and first_decision is missed (pending)
   * - G8
     - The calibration is judged without noise.
     - serious
     - Open, carried by the discriminator and calibration work.
     - none yet
   * - G9
     - The pulse benches divided by a charge that the injection capacitor
       had not fully delivered, and the model fitted Cf and Mf loosely.
     - moderate
     - The pulse benches draw their charges out of IN as 10 ns current
       pulses, as a sensor does, so the charge that divides each peak is
       the charge delivered; the model lost its injection capacitor with
       them. The model's remaining items (Mf's saturation current from
       g_f, the noise equations) are open, carried by the calibration
       work.
     - model_gain row; the pulse tests of tests/test_measure.py
   * - G10
     - A search released as the supply ramp ends, or a trim held while
       temperature or leakage moves, misses the offset row.
     - moderate
     - The datasheet asks for a 2 us wait and a repeated search.
     - channel bench, 2 us wait
