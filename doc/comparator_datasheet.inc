.. Written by benches/comparator_datasheet.py from the sign-off run of sar_adc whose report was written at 2026-12-25 13:17 UTC; do not edit.

.. list-table:: Comparator figures from the sign-off run of 2026-12-25 13:17 UTC
   :header-rows: 1

   * - Figure
     - Row
     - Unit
     - Limit
     - Netlist
     - tt
     - ss_cold
     - ff_hot
   * - Offset sigma, 30 samples
     - comparator_offset_sigma_corners
     - mV
     - at most 5
     - layout
     - 1.197
     - 1.118
     - 1.619
   * - Offset, mean plus and minus three sigma, 30 samples
     - comparator_offset_bound_corners
     - mV
     - -15 to 15
     - layout
     - -3.385 to 3.796
     - -3.058 to 3.652
     - -4.08 to 5.632
   * - Noise, input-referred (pair and reset kT/C, latch not included)
     - comparator_noise
     - LSB rms
     - at most 0.3
     - layout
     - 0.1036
     - 0.07123
     - 0.1415
   * - Offset difference sigma, 0.31 against 0.45 V of common mode, 30 samples
     - comparator_offset_difference
     - mV
     - at most 0.1
     - layout
     - 0.017
     - 0.01573
     - 0.02413
   * - Tail margin beyond 4 kT/q
     - comparator_margin_tail
     - mV
     - at least 0
     - layout
     - 80.33
     - 11.86
     - 152.8
   * - Pair margin beyond 4 kT/q
     - comparator_margin_pair
     - mV
     - at least 0
     - layout
     - 135.1
     - 142.9
     - 95.47
   * - Decision time, the slower of 0.31 and 0.45 V of common mode
     - comparator_decision_time_031, comparator_decision_time_045
     - ns
     - none
     - layout
     - 1931
     - 3713
     - 1125
   * - Energy per decision, the greater of 0.31 and 0.45 V of common mode
     - comparator_energy_031, comparator_energy_045
     - fJ
     - none
     - layout
     - 609.9
     - 471.8
     - 1353
   * - Bias branch current
     - comparator_bias_current
     - nA
     - none
     - layout
     - 4.775
     - 2.902
     - 8.635
   * - Tail current in reset
     - comparator_tail_current
     - nA
     - none
     - layout
     - 96.12
     - 61.72
     - 131.1

.. list-table:: Comparator layout from the sign-off run of 2026-12-25 13:17 UTC
   :header-rows: 1

   * - Figure
     - Row
     - Unit
     - Limit
     - Netlist
     - Value
   * - Area
     - comparator_area
     - um2
     - none
     - layout
     - 34854
