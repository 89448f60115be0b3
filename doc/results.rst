.. Written by doc/results.py from the values of `signoff run signoff/pixel.toml`
.. (extracted columns) and `signoff sim signoff/pixel.toml pulse noise loop channel startup model --schematic --corner tt_1v80_27C` (schematic column).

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
     - 20.75
     - 19.97
     - 16.46
     - 23.93
     - mV/ke
   * - peaking
     - at most 200
     - 51.5
     - 58.31
     - 51.97
     - 61.98
     - ns
   * - return
     - at most 1.5
     - 1.449
     - 1.442
     - 1.267
     - 1.411
     - us
   * - linearity
     - at most 5
     - 0.1373
     - 0.7196
     - 0.08381
     - 0.3647
     - %
   * - feedback_time_constant
     - 100 to 300
     - 122.6 to 156.5
     - 134.6 to 161.3
     - 127.2 to 150.9
     - 126.5 to 144.4
     - ns
   * - noise
     - at most 200
     - 132
     - 133.3
     - 122.7
     - 142.8
     - e rms
   * - noise_typical
     - at most 130 (stretch)
     - 132
     - 133.3
     - \-
     - \-
     - e rms
   * - stability
     - at least 60
     - 86.02
     - 85.23
     - 86.45
     - 83.27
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
     - 2.182
     - 3.243
     - 2.657
     - 3.298
     - us
   * - reference_startup
     - at most 4
     - 3.835
     - 3.893
     - 3.735
     - 3.192
     - us
   * - power
     - at most 40
     - 24.13
     - 24.11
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
     - -10.63 to 57.28, 10 of 10 met
     - -47.38 to 63.94, 10 of 10 met
     - -12.38 to 42.85, 10 of 10 met
     - e
   * - offset_stretch
     - -40 to 40 (stretch)
     - \-
     - -10.63 to 57.28, 4 of 10 met
     - -47.38 to 63.94, 8 of 10 met
     - -12.38 to 42.85, 9 of 10 met
     - e
   * - offset_untrimmed
     - reported (stretch)
     - \-
     - -309.5 to 356.3
     - -450.1 to 317.4
     - -160.6 to 414.4
     - e
   * - trim_range
     - 1 to 30
     - \-
     - 11 to 21, 10 of 10 met
     - 10 to 20, 10 of 10 met
     - 13 to 22, 10 of 10 met
     - code
   * - first_decision
     - -0.12 to 0.12
     - \-
     - -0.04447 to 0.1141, 10 of 10 met
     - -0.02332 to 0.0527, 10 of 10 met
     - -0.06412 to 0.1036, 10 of 10 met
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
     - 85.15 to 194.4, 36 of 40 met
     - 94.48 to 197.4, 37 of 40 met
     - 67.16 to 178.7, 30 of 40 met
     - ns
   * - return_mismatch
     - at most 1.5
     - \-
     - 0.9739 to 1.762, 7 of 10 met
     - 0.844 to 1.702, 9 of 10 met
     - 1.008 to 1.785, 7 of 10 met
     - us
   * - gain_mismatch
     - 16 to 26
     - \-
     - 17.96 to 19.48, 10 of 10 met
     - 15.55 to 16.3, 3 of 10 met
     - 20.18 to 23.09, 10 of 10 met
     - mV/ke
   * - linearity_mismatch
     - at most 5
     - \-
     - 0.6251 to 4.857, 10 of 10 met
     - 0.1417 to 3.108, 10 of 10 met
     - 0.6145 to 8.693, 5 of 10 met
     - %

5.5 Model and search logic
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
     - 3.147
     - 3.09
     - 4.308
     - 2.869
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
