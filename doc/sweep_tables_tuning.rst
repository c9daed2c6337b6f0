.. Written by doc/sweep_tables.py from make tuning-sweep on the cells and benches of commit 04e2303.

Frequency and K_VCO at tt:

.. list-table::
   :header-rows: 1

   * - Code
     - f at 0 V (GHz)
     - f at 0.8 V (GHz)
     - f at 1.6 V (GHz)
     - largest K_VCO (MHz/V)
     - 3:1 window (V)
     - failed points
   * - 0
     - 2.6685
     - 2.6422
     - 2.5370
     - -211
     - 0.7 to 1.3
     - 0
   * - 1
     - 2.6110
     - 2.5868
     - 2.4864
     - -204
     - 0.7 to 1.3
     - 0
   * - 2
     - 2.5564
     - 2.5341
     - 2.4381
     - -196
     - 0.7 to 1.3
     - 0
   * - 3
     - 2.5046
     - 2.4839
     - 2.3920
     - -190
     - 0.7 to 1.3
     - 0
   * - 4
     - 2.4554
     - 2.4363
     - 2.3481
     - -184
     - 0.7 to 1.3
     - 0
   * - 5
     - 2.4087
     - 2.3910
     - 2.3063
     - -178
     - 0.7 to 1.3
     - 0
   * - 6
     - 2.3641
     - 2.3476
     - 2.2662
     - -172
     - 0.7 to 1.3
     - 0
   * - 7
     - 2.3215
     - 2.3061
     - 2.2278
     - -167
     - 0.7 to 1.3
     - 0

Frequency and K_VCO at slow:

.. list-table::
   :header-rows: 1

   * - Code
     - f at 0 V (GHz)
     - f at 0.8 V (GHz)
     - f at 1.6 V (GHz)
     - largest K_VCO (MHz/V)
     - 3:1 window (V)
     - failed points
   * - 0
     - 2.5665
     - 2.5562
     - 2.4340
     - -257
     - 0.8 to 1.3
     - 0
   * - 1
     - 2.5040
     - 2.4953
     - 2.3797
     - -248
     - 0.8 to 1.3
     - 0
   * - 2
     - 2.4454
     - 2.4379
     - 2.3286
     - -239
     - 0.9 to 1.3
     - 0
   * - 3
     - 2.3904
     - 2.3839
     - 2.2806
     - -230
     - 0.9 to 1.3
     - 0
   * - 4
     - 2.3390
     - 2.3333
     - 2.2354
     - -222
     - 0.9 to 1.3
     - 0
   * - 5
     - 2.2907
     - 2.2857
     - 2.1929
     - -214
     - 0.9 to 1.3
     - 0
   * - 6
     - 2.2452
     - 2.2407
     - 2.1526
     - -206
     - 0.9 to 1.3
     - 0
   * - 7
     - 2.2022
     - 2.1982
     - 2.1143
     - -198
     - 0.9 to 1.3
     - 0

Frequency and K_VCO at fast:

.. list-table::
   :header-rows: 1

   * - Code
     - f at 0 V (GHz)
     - f at 0.8 V (GHz)
     - f at 1.6 V (GHz)
     - largest K_VCO (MHz/V)
     - 3:1 window (V)
     - failed points
   * - 0
     - 2.7637
     - 2.7238
     - 2.6314
     - -198
     - 0.6 to 1.3
     - 0
   * - 1
     - 2.7088
     - 2.6712
     - 2.5828
     - -190
     - 0.6 to 1.3
     - 0
   * - 2
     - 2.6564
     - 2.6210
     - 2.5363
     - -183
     - 0.6 to 1.3
     - 0
   * - 3
     - 2.6066
     - 2.5731
     - 2.4918
     - -177
     - 0.6 to 1.3
     - 0
   * - 4
     - 2.5590
     - 2.5274
     - 2.4493
     - -171
     - 0.6 to 1.3
     - 0
   * - 5
     - 2.5138
     - 2.4840
     - 2.4089
     - -164
     - 0.6 to 1.3
     - 0
   * - 6
     - 2.4705
     - 2.4422
     - 2.3700
     - -159
     - 0.6 to 1.3
     - 0
   * - 7
     - 2.4291
     - 2.4024
     - 2.3328
     - -154
     - 0.6 to 1.3
     - 0
