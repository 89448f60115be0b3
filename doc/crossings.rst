.. ==========================================================================
.. crossings.rst              benches at the crossing corners
.. ==========================================================================

===================
Crossing corners
===================

The crossing corners pair the ends of the supply and temperature ranges
with the other transistor corner, and the passives against the
transistors. They run outside CI with ``make crossings``, except the pulse
rows at the three low-capacitor crossings, which signoff/crossings.toml
holds in CI.

1 Runs of the held-gate channel
===============================

Every transient of this revision runs at gear with reltol 1e-4. The
runs below were made on this revision, with the amplifier and the
discriminator from their extracted layouts and no mismatch samples.

The table below gives the pulse rows at the low-capacitor crossings, from
the CI run ``signoff run signoff/crossings.toml``. Every row is met, the
return included, which missed at 1.51 to 2.02 us before the feedback gate
was held.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 30

   * - Corner
     - Gain (mV/ke)
     - Return (us)
     - Linearity (%)
     - tau_f (ns), four pulses
   * - ss, 1.71 V, -20 C, low R and C
     - 24.31
     - 1.247
     - 2.66
     - 161.6 to 197.8
   * - ff, 1.71 V, 70 C, low R and C
     - 23.36
     - 1.190
     - 1.66
     - 160.3 to 187.5
   * - ff, 1.89 V, -20 C, low R and C
     - 23.91
     - 1.374
     - 3.89
     - 178.4 to 218.3

The start-up bench (``signoff sim benches/crossings.toml startup --corner
ff_1v89_m20C,ss_1v71_70C``) settles in 3.82 us at ff 1.89 V -20 C, set by
vgf, and in 4.06 us at ss 1.71 V 70 C, set by vcasp, against 4 us. The
second figure stands on the pending list.

The table below gives the calibration bench over ten fixed-seed samples
at the two cold crossings, which had never been run (``signoff sim
benches/crossings.toml calibration --corner ff_1v89_m20C,ss_1v71_m20C_low
--samples 10``).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Offset (e)
     - Untrimmed (e)
     - Final code
     - First decision (mV)
   * - ff, 1.89 V, -20 C, low R and C
     - -26.6 to 70.8
     - 401 to 946
     - **23 to 31**
     - **-1.69 to -0.24**
   * - ss, 1.71 V, -20 C, low R and C
     - -6.0 to 47.2
     - 95 to 639
     - 17 to 28
     - **-1.25 to -0.07**

The offset row holds in every sample, but at ff 1.89 V -20 C two samples
end on the DAC's top code (31), so trim_range misses there. Their
untrimmed offsets (941 and 946 e) lean the same way as at the CI corners,
where every sample is positive; that lean has not been traced.

The sections after it keep the runs of the previous revision, before the
feedback gate was held, at ngspice's default tolerance. They were not
repeated on this revision.

2 Pulse bench, previous revision
================================

The table below gives the pulse rows. The rows that once missed at a
crossing are held there by signoff/crossings.toml, which CI runs.

.. list-table::
   :header-rows: 1
   :widths: 24 13 12 12 13 26

   * - Corner
     - Gain (mV/ke)
     - Peaking (ns)
     - Return (us)
     - Linearity (%)
     - tau_f (ns), four pulses
   * - ss, 1.71 V, 70 C, high R and C
     - 16.55
     - 56.6
     - 1.00
     - 0.35
     - 119.9 to 137.9
   * - ff, 1.71 V, 70 C, low R and C
     - 23.89
     - 62.7
     - **1.51**
     - 0.64
     - 138.1 to 155.0
   * - ff, 1.89 V, -20 C, low R and C
     - 23.73
     - 69.6
     - **2.02**
     - 2.02
     - 155.6 to 176.2
   * - ss, 1.71 V, -20 C, low R and C
     - 23.24
     - 66.8
     - **1.68**
     - 0.23
     - 129.6 to 149.9
   * - ff, 1.89 V, 70 C, high R and C
     - 17.03
     - 50.0
     - 1.09
     - 0.56
     - 123.9 to 155.6

The linearity miss of the first cut at ss, 1.71 V, -20 C with low
capacitors (5.89 %) is mended by the coupling of the output onto Mf's
gate. The return still misses with low capacitors when cold, and now
also at ff, 1.71 V, 70 C. There the feedback current follows the low
Cref, and tau_f is longer cold than hot because the replicas work far
above Mf's drain-source voltage (design review, finding F2).

3 Discriminator, channel and start-up, previous revision
=========================================================

The table below gives the discriminator bench (driven at the amplifier's
baseline), the channel bench and the start-up bench.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 11 11 8 10 8 8

   * - Corner
     - LSB (mV)
     - Range (mV)
     - Hysteresis (mV)
     - Recovery (ns)
     - Counts, idle
     - Calibration (cycles)
     - Channel start-up (us)
     - Bias start-up (us)
   * - ss, 1.71 V, 70 C
     - 1.264
     - -20.6, 19.4
     - 0.10
     - 537
     - 1, 0
     - 36
     - 2.50
     - **4.06**
   * - ff, 1.71 V, 70 C
     - 1.477
     - -23.9, 22.4
     - 0.09
     - 407
     - 1, 0
     - 36
     - 3.30
     - 3.80
   * - ff, 1.89 V, -20 C
     - 1.336
     - -21.8, 20.4
     - 0.07
     - 428
     - 1, 0
     - 36
     - **5.65**
     - **6.94**
   * - ss, 1.71 V, -20 C, low
     - 1.197
     - -19.8, 18.6
     - 0.08
     - 549
     - 1, 0
     - 36
     - 2.81
     - 3.91
   * - ff, 1.89 V, 70 C, high
     - 1.482
     - -23.9, 22.4
     - 0.09
     - 382
     - 1, 0
     - 36
     - 3.27
     - 2.98

The channel counts exactly one hit with no idle count and calibrates in
36 cycles at every crossing. The discriminator's recovery misses the
350 ns that the search allows at every crossing, as at the CI corners.
At ff, 1.89 V, -20 C the replica reference starts slowly (6.94 us to
settle within 2 % after the 10 ns supply ramp), and the channel's
baseline settles only 5.65 us after the supply. At ss, 1.71 V, 70 C the
PMOS cascode bias settles in 4.06 us. The reference's slow start at
ff, 1.89 V, -20 C is numerical. With ngspice's tolerance tightened
(reltol 1e-4, trtol 1) it settles in 3.77 us, while vgf takes 4.22 us and
the baseline still 5.65 us, and the low-capacitor returns come to 1.94,
1.67 and 1.46 us. The design failure note on the transient tolerance of
the clocked reference gives these runs.

4 Saturation margins, previous revision
======================================

The margins bench (schematic, from ``signoff sim
benches/crossings_operating.toml margins``) gives M3 at least 0.21 V at
the 10,000-electron peak at every crossing except ff, 1.71 V, 70 C, where
it keeps 0.048 V. vcasp follows vdd while the peak is set from vss, so
the low supply with the fast PMOS leaves M3 little room.

5 Misses, previous revision
===========================

The list below gives what still misses at the crossings. Each item is on
the pending list.

- Return after 10,000 electrons with low capacitors: 2.02, 1.68 and
  1.51 us (signoff/crossings.toml, row return_low_cap).
- Discriminator recovery, 382 to 549 ns against 350 ns.
- Start-up at ff, 1.89 V, -20 C (channel 5.65 us, vgf 4.22 us with the
  tolerance tightened) and of the bias lines at ss, 1.71 V, 70 C
  (4.06 us).
- M3's margin at ff, 1.71 V, 70 C (0.048 V against 0.2 V).
