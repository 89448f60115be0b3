.. ==========================================================================
.. bias_and_discriminator.rst   bias lines, margins and discriminator
.. ==========================================================================

=====================================
Bias lines, margins and discriminator
=====================================

All figures below are from the schematic with no mismatch samples. Each
table names the command that made it. The noise terms of section 1 are
from this revision, which holds Mf's gate after the search and runs
every transient at gear with reltol 1e-4. Sections 2 to 4 come from
earlier revisions at ngspice's default tolerance, some with the load
bias hold of section 1 in place, and have not been run again, except
where a table says so.

1 Load bias and noise
=====================

The load bias vbp comes from a stack of ten M4 units fed with about
90 nA from vbl, which sets 6 uA in M1, through an L 8 transmission gate
onto 100 fF. A hold of the M4 gates inside the amplifier, joined to vbp
by a switch during the reset and by a chain of long lvt devices after it,
put the filter's corner below 40 kHz and took the vbp line to 13 e, but
its release moved the baseline for microseconds and broke the offset row
(design failure note on the load bias hold), so it was taken out again.

The noise bench prints the integrated noise at the discriminator input by
term when it runs on the schematics (signoff/operating.toml), because the
terms are found by the schematic's device names. Each term is the root
sum of squares of the devices in it, in electrons rms, and the terms add
in quadrature to the total. The table below is from the noise_terms
bench of the CI run ``signoff run signoff/operating.toml``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Term (e rms)
     - tt_1v80_27C
     - ss_1v71_m20C
     - ff_1v89_70C
   * - M1, channel (white)
     - 90.2
     - 86.9
     - 90.6
   * - M1, flicker
     - 39.4
     - 39.5
     - 39.4
   * - M2
     - 7.8
     - 8.3
     - 7.0
   * - M3 and M4
     - 42.6
     - 41.2
     - 43.1
   * - Mf
     - 37.3
     - 36.2
     - 37.7
   * - Leakage, 100 pA
     - 9.1
     - 8.7
     - 9.4
   * - vbp line (stack, sink, filter)
     - 78.2
     - 65.6
     - 90.3
   * - vbl line
     - 12.7
     - 11.0
     - 14.4
   * - vcasn line
     - 9.1
     - 6.1
     - 11.6
   * - vcasp line
     - 1.0
     - 1.0
     - 1.0
   * - vgf line (reference, replicas)
     - 1.6
     - 1.1
     - 2.1
   * - Discriminator and trim DAC
     - 8.1
     - 8.1
     - 8.1
   * - Total
     - 139.6
     - 129.6
     - 147.5

The vbp line is still the largest term after M1's channel noise. With
Mf's gate held after the search, the vgf line reaches csa_out only
through the isolator and falls from about 3.5 e to 1 to 2 e, while the
larger Cf (two 2.75 um plates) raises every term in electrons by a few
percent. The noise row (at most 200 e) is met, the stretch row at
typical (at most 130 e) is missed by 10 e on the schematic and 8 e on
the drawn cells.

2 PMOS cascode bias
===================

M3 is a pfet_01v8_lvt (W 8, L 0.5), and vcasp is one long PMOS diode
(two W 0.5 L 20 in series) below vdd, fed with about 35 nA from vbl. The
regular PMOS threshold of the diode, less the lvt threshold of M3 with its
body effect, leaves M4 0.47 to 0.69 V of drain-source voltage at the CI
corners, and the sink of the generator sits at 0.47 to 0.74 V, well in
saturation.

The margins bench prints the saturation margin, the magnitude of the
drain-source voltage less that of the saturation voltage, of M1 to M4 just
before a 10,000-electron pulse and at its peak, and the worst margin of the
generator's sink. Rows of the project hold M3 and M4 to at least 0.2 V at
the peak and the sink to at least 0.1 V at the CI corners. The table below
is from ``signoff sim benches/crossings_operating.toml margins --corner <three CI
corners and five crossings> -j 2 --schematic``; margins are in volts.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 9 9

   * - Corner
     - M1 base
     - M1 peak
     - M2 base
     - M2 peak
     - M3 base
     - M3 peak
     - M4 base
     - M4 peak
     - Sink
   * - tt_1v80_27C
     - 0.256
     - 0.259
     - 0.212
     - 0.424
     - 0.458
     - 0.245
     - 0.367
     - 0.358
     - 0.474
   * - ss_1v71_m20C
     - 0.248
     - 0.250
     - 0.288
     - 0.465
     - 0.457
     - 0.280
     - 0.269
     - 0.262
     - 0.350
   * - ff_1v89_70C
     - 0.260
     - 0.264
     - 0.146
     - 0.401
     - 0.469
     - 0.214
     - 0.455
     - 0.443
     - 0.605
   * - ss_1v71_70C
     - 0.299
     - 0.302
     - 0.136
     - 0.310
     - 0.431
     - 0.257
     - 0.286
     - 0.279
     - 0.427
   * - ff_1v71_70C
     - 0.258
     - 0.263
     - 0.148
     - 0.403
     - 0.292
     - **0.039**
     - 0.446
     - 0.429
     - 0.426
   * - ff_1v89_m20C
     - 0.212
     - 0.215
     - 0.294
     - 0.556
     - 0.482
     - 0.220
     - 0.449
     - 0.437
     - 0.515
   * - ss_1v71_m20C_low
     - 0.247
     - 0.251
     - 0.288
     - 0.551
     - 0.457
     - **0.195**
     - 0.268
     - 0.257
     - 0.350
   * - ff_1v89_70C_high
     - 0.260
     - 0.263
     - 0.146
     - 0.319
     - 0.469
     - 0.296
     - 0.455
     - 0.447
     - 0.605

Two crossings miss the 0.2 V margin of M3 at the peak. vcasp follows vdd,
so at 1.71 V with fast transistors M3 loses the 0.18 V of supply, while M4
keeps 0.43 V. At ss and -20 C with low capacitors the higher gain lifts the
peak. Both stay listed as pending.

3 Supply current
================

The power bench prints the mean supply current at the operating point, by
branch from the devices' own currents, and what is left over as the
switching of the clock phases and logic. The bench reference current is
drawn from VDD and counts. The table below is from ``signoff sim
signoff/operating.toml power --corner tt_1v80_27C,ss_1v71_m20C,ff_1v89_70C -j 2
--schematic``, in microamperes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Branch
     - tt_1v80_27C
     - ss_1v71_m20C
     - ff_1v89_70C
   * - Amplifier input branch (M4)
     - 5.90
     - 5.94
     - 5.86
   * - Discriminator, first stage
     - 1.29
     - 1.28
     - 1.30
   * - Discriminator, second stage and inverter
     - 1.05
     - 0.43
     - 1.75
   * - Reference current (IBIAS stack)
     - 1.00
     - 1.00
     - 1.00
   * - Input replica
     - 1.95
     - 1.97
     - 1.95
   * - DAC bias
     - 0.87
     - 0.87
     - 0.87
   * - vcasn branch
     - 0.43
     - 0.43
     - 0.43
   * - vbd diode
     - 0.22
     - 0.22
     - 0.22
   * - vbp stack
     - 0.18
     - 0.18
     - 0.18
   * - PTAT reference and vgf feed
     - 0.06
     - 0.06
     - 0.06
   * - vcasp branch
     - 0.04
     - 0.03
     - 0.04
   * - Start-up
     - 0.02
     - 0.02
     - 0.02
   * - Switching and leakage (rest)
     - 0.63
     - 0.54
     - 0.83
   * - Total
     - 13.62
     - 12.98
     - 14.50

The bias side (reference, replicas, bias branches, DAC bias and switching)
takes 5.4 uA at typical against the 2 uA of the budget. The input replica
and the DAC bias are the largest parts of it.

4 Discriminator at the amplifier's baseline
===========================================

The discriminator bench drives both inputs from the global baseline
reference, a replica of M1 at its current density, so the pair, its tail
and the clamps work at the level of csa_out (0.60 to 0.68 V). vbd and vbt
come from the replica bias itself, with the noise bench's poly resistor in
place of the clocked Cref. The low clamp takes its gate from two small
diodes that copy the trip level of the output inverter, so it stays off at
the trip and the first-stage gain across the trip is 5.0 to 5.4 at every
corner. The high clamp is an lvt diode, which brings comp back within
400 ns at ss and 70 C.

The table below is from ``signoff sim benches/crossings.toml disc --corner
<corner> -j 2``. The LSB is the trip shift from code 16 to 15, the range
the shift to codes 0 and 31, the hysteresis that at code 16 between a
rising and a falling ramp of 0.1 mV/us, and the recovery the time to toggle
at 0.25 LSB past the trip after 20 mV on the far side (the slower of both
directions). The ss CI corner and the cold crossing with low capacitors
give the same figures, as do the ff CI corner and the hot crossing with
high capacitors, because the discriminator holds no passive device.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 17 12 10 12 9

   * - Corner
     - Baseline (V)
     - LSB (mV)
     - Range (mV)
     - Hysteresis (LSB)
     - Gain across trip
     - Recovery (ns)
     - Idle (uA)
   * - tt_1v80_27C
     - 0.637
     - 1.347
     - -21.7 to +20.4
     - 0.062
     - 5.16
     - 297
     - 2.22
   * - ss_1v71_m20C
     - 0.680
     - 1.222
     - -19.8 to +18.6
     - 0.064
     - 5.26
     - 334
     - 2.09
   * - ff_1v89_70C
     - 0.598
     - 1.489
     - -23.9 to +22.4
     - 0.058
     - 5.09
     - 258
     - 2.62
   * - ss_1v71_70C
     - 0.630
     - 1.281
     - -20.6 to +19.4
     - 0.073
     - 5.35
     - 334
     - 2.05
   * - ff_1v71_70C
     - 0.598
     - 1.486
     - -23.9 to +22.4
     - 0.057
     - 5.05
     - 261
     - 2.37
   * - ff_1v89_m20C
     - 0.648
     - 1.351
     - -21.8 to +20.4
     - 0.054
     - 5.08
     - 267
     - 2.47

The LSB stays within 1.105 to 1.495 mV (1.3 mV +/-15 %) and the range
covers +/-17.5 mV at every corner. The idle current includes the trim DAC,
whose units draw from the first stage.
