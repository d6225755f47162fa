.. Written by benches/primitives_datasheet.py from the last signoff run of the primitives; do not edit.

.. list-table:: Rows of the primitives
   :header-rows: 1

   * - Row
     - Measures
     - Limit
     - Statistic
     - tt
     - ss_cold
     - ff_hot
   * - offset_pair_id_pmos_lv
     - input-referred offset of the interdigitated lv PMOS pair, 50 nA per unit
     - at most 2.6 mV
     - sigma of 30 samples
     - 1.445
     - 1.446
     - 1.44
   * - offset_pair_id_nmos_lv
     - input-referred offset of the interdigitated lv NMOS pair, 100 nA per unit
     - at most 7.2 mV
     - sigma of 30 samples
     - 3.211
     - 3.256
     - 3.116
   * - offset_pair_cc_nmos_lv
     - input-referred offset of the common-centroid lv NMOS pair, 50 nA per unit
     - at most 5.1 mV
     - sigma of 30 samples
     - 3.515
     - 3.593
     - 3.281
   * - offset_pair_cc_pmos_lv
     - input-referred offset of the common-centroid lv PMOS pair, 50 nA per unit
     - at most 2.6 mV
     - sigma of 30 samples
     - 1.936
     - 1.926
     - 1.937
   * - offset_pair_id_nmos_hv
     - input-referred offset of the interdigitated hv NMOS pair, 100 nA per unit
     - at most 12.9 mV
     - sigma of 30 samples
     - 10.61
     - 10.72
     - 10.56
   * - offset_pair_cc_pmos_hv
     - input-referred offset of the common-centroid hv PMOS pair, 100 nA per unit
     - at most 8.4 mV
     - sigma of 30 samples
     - 5.517
     - 5.458
     - 5.581
   * - ratio_cap_array_small
     - ratio error of the 8-unit group against the sum of the others (8 units), after extraction
     - at most 0.325 %
     - sigma of 30 samples
     - 0.267
     - 0.2685
     - 0.2652
   * - ratio_cap_array_7bit
     - ratio error of the 64-unit group against the sum of the others (64 units), after extraction
     - at most 0.115 %
     - sigma of 30 samples
     - 0.07679
     - 0.07726
     - 0.07629
   * - systematic_cap_array_small
     - largest departure of a group from its unit count, in units of the array's mean unit, from the extracted wiring
     - at most 0.05 unit
     - nominal
     - 0.002561
     - 0.002352
     - 0.00281
   * - systematic_cap_array_7bit
     - largest departure of a group from its unit count, in units of the array's mean unit, from the extracted wiring
     - at most 0.05 unit
     - nominal
     - 0.01968
     - 0.01812
     - 0.02164
   * - ratio_mirror_nmos_lv_out1
     - current-ratio error of the lv NMOS mirror's 1:1 output, 2 x 2 um units at 100 nA each
     - at most 9.336 %
     - sigma of 30 samples
     - 5.153
     - 6.617
     - 4.266
   * - ratio_mirror_nmos_lv_out2
     - current-ratio error of the lv NMOS mirror's 1:2 output, 2 x 2 um units at 100 nA each
     - at most 8.085 %
     - sigma of 30 samples
     - 5.112
     - 6.533
     - 4.243
   * - ratio_mirror_pmos_hv_out1
     - current-ratio error of the hv PMOS mirror's 1:4 output, 2 x 1 um units at 50 nA each
     - at most 8.7 %
     - sigma of 30 samples
     - 4.992
     - 6.173
     - 4.248
   * - ratio_mirror_pmos_lv_long_out1
     - current-ratio error of the 2 x 10 um lv PMOS mirror at 2 nA, the comparator tail bias branch
     - at most 2.604 %
     - sigma of 30 samples
     - 1.415
     - 1.823
     - 1.174

.. list-table:: Test cells after extraction
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
   * - cap_array_7bit
     - 3452
     - 797.9
   * - cap_array_small
     - 1015
     - 115.5
   * - guard_ring_substrate
     - 14.28
     - 2.073
   * - guard_ring_well
     - 19.86
     - 2.584
   * - mirror_nmos_lv
     - 229.8
     - 30.25
   * - mirror_pmos_hv
     - 416.3
     - 30.83
   * - mirror_pmos_lv_long
     - 700.4
     - 45.68
   * - pair_cc_nmos_lv
     - 232.6
     - 31.52
   * - pair_cc_pmos_hv
     - 395
     - 27.46
   * - pair_cc_pmos_lv
     - 399.1
     - 37.31
   * - pair_id_nmos_hv
     - 129.6
     - 12.05
   * - pair_id_nmos_lv
     - 77.11
     - 11.59
   * - pair_id_pmos_lv
     - 230.1
     - 28.42
