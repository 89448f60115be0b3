.. Written by doc/results.py from the values of `signoff run signoff/pixel.toml`
.. (extracted columns) and `signoff sim signoff/pixel.toml pulse noise loop channel startup model --schematic --corner tt_1v80_27C --out build/schematic_tt` (schematic column).

5.1 Amplifier
-------------

The table below gives the amplifier rows, from the pulse, noise and loop benches.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 12 12 10

   * - Row
     - Limit
     - tt schematic
     - tt extracted
     - ss extracted
     - ff extracted
     - Unit
   * - gain
     - 16 to 26
     - 18.95
     - 19.94
     - 16.93
     - 23.43
     - mV/ke
   * - peaking
     - at most 200
     - 41.48
     - 55.21
     - 49.48
     - 77.81
     - ns
   * - return
     - at most 1.5
     - 0.9208
     - 1.116
     - 1.082
     - 1.18
     - us
   * - linearity
     - at most 5
     - 2.632
     - 1.133
     - 1.685
     - 1.683
     - %
   * - feedback_time_constant
     - 100 to 300
     - 159 to 176.6
     - 167.6 to 191.2
     - 177.3 to 200.3
     - 156.9 to 184.9
     - ns
   * - noise
     - at most 200
     - 139.8
     - 138.1
     - 127.7
     - 146.9
     - e rms
   * - noise_typical
     - at most 130 (stretch)
     - 139.8
     - 138.1
     - \-
     - \-
     - e rms
   * - stability
     - at least 60
     - 89.48
     - 86.51
     - 87.84
     - 84.66
     - deg

5.2 Whole channel
-----------------

The table below gives the rows of the whole channel, from the channel and start-up benches.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 12 12 10

   * - Row
     - Limit
     - tt schematic
     - tt extracted
     - ss extracted
     - ff extracted
     - Unit
   * - count_typical
     - exactly 1
     - 1
     - 1
     - \-
     - \-
     - counts
   * - count
     - exactly 1
     - 1
     - 1
     - 1
     - 1
     - counts
   * - idle
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - counts
   * - calibration_time
     - at most 40
     - 36
     - 36
     - 36
     - 36
     - cycles
   * - startup
     - at most 4
     - 2.19
     - 2.752
     - 2.617
     - 5.735
     - us
   * - reference_startup
     - at most 4
     - 3.374
     - 3.502
     - 3.705
     - 2.959
     - us
   * - power
     - at most 40
     - 24.11
     - 24.13
     - \-
     - \-
     - uW

5.3 Calibration over mismatch
-----------------------------

The table below gives the calibration rows, each over the ten fixed-seed mismatch samples of every corner.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 12 12 10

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
     - -39.08 to 46.81, 10 of 10 met
     - -12.77 to 35.93, 10 of 10 met
     - -15.9 to 44.62, 10 of 10 met
     - e
   * - offset_stretch
     - -40 to 40 (stretch)
     - \-
     - -39.08 to 46.81, 9 of 10 met
     - -12.77 to 35.93, 10 of 10 met
     - -15.9 to 44.62, 9 of 10 met
     - e
   * - offset_untrimmed
     - reported (stretch)
     - \-
     - 91.91 to 747.1
     - 84.36 to 852.6
     - 149 to 708.6
     - e
   * - trim_range
     - 1 to 30
     - \-
     - 17 to 27, 10 of 10 met
     - 17 to 27, 10 of 10 met
     - 18 to 27, 10 of 10 met
     - code
   * - first_decision
     - -0.12 to 0.12
     - \-
     - -1.206 to -0.1448, 0 of 10 met
     - -1.145 to -0.1519, 0 of 10 met
     - -0.7789 to -0.04396, 1 of 10 met
     - mV

5.4 Pulse rows over mismatch
----------------------------

The table below gives the pulse rows over the same ten samples, from the pulse_mismatch bench.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 12 12 10

   * - Row
     - Limit
     - tt schematic
     - tt extracted
     - ss extracted
     - ff extracted
     - Unit
   * - feedback_time_constant_mismatch
     - 100 to 300
     - \-
     - 136.4 to 245.5, 40 of 40 met
     - 138.6 to 269.3, 40 of 40 met
     - 132.5 to 228.9, 40 of 40 met
     - ns
   * - return_mismatch
     - at most 1.5
     - \-
     - 0.9071 to 1.443, 10 of 10 met
     - 0.842 to 1.453, 10 of 10 met
     - 0.9974 to 1.457, 10 of 10 met
     - us
   * - gain_mismatch
     - 16 to 26
     - \-
     - 19.61 to 20.31, 10 of 10 met
     - 16.66 to 17.26, 10 of 10 met
     - 22.95 to 23.86, 10 of 10 met
     - mV/ke
   * - linearity_mismatch
     - at most 5
     - \-
     - 0.4798 to 1.764, 10 of 10 met
     - 1.286 to 2.323, 10 of 10 met
     - 1.556 to 2.71, 10 of 10 met
     - %

5.5 Bench accuracy and pulse train
----------------------------------

The table below gives the convergence of the transient setting against a tight reference, and the rows of a 1 Mcps pulse train on one pixel.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 12 12 10

   * - Row
     - Limit
     - tt schematic
     - tt extracted
     - ss extracted
     - ff extracted
     - Unit
   * - convergence
     - -1 to 1
     - \-
     - -0.06101
     - \-
     - \-
     - %
   * - train_count
     - exactly 1
     - \-
     - 1
     - 1
     - 1
     - counts
   * - train_baseline
     - -1 to 1
     - \-
     - -0.07568
     - -0.02918
     - -0.06682
     - mV
   * - train_tau
     - -3 to 3
     - \-
     - 0.7481
     - 0.7353
     - 2.424
     - %

5.6 Model and search logic
--------------------------

The table below gives the model's agreement with the transistors and the rows of the search logic, whose benches run once.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 12 12 10

   * - Row
     - Limit
     - tt schematic
     - tt extracted
     - ss extracted
     - ff extracted
     - Unit
   * - model_gain
     - -5 to 5
     - -0.041
     - 0.963
     - 0.636
     - 1.237
     - %
   * - logic_bench
     - at most 0
     - \-
     - 0
     - \-
     - \-
     - cases
   * - logic_reset
     - at most 0
     - \-
     - 0
     - \-
     - \-
     - outputs
   * - logic_routing
     - at most 0
     - \-
     - 0
     - \-
     - \-
     - violations
   * - logic_setup
     - at least 0
     - \-
     - 29.78
     - \-
     - \-
     - ns
   * - logic_hold
     - at least 0
     - \-
     - 0.2776
     - \-
     - \-
     - ns
