.. Written by doc/sweep_tables.py from make tuning-sweep on the working tree of commit 4a62240 with the sweep benches.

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
     - 2.6719
     - 2.6455
     - 2.5400
     - -212
     - 0.7 to 1.3
     - 0
   * - 1
     - 2.6142
     - 2.5899
     - 2.4892
     - -204
     - 0.7 to 1.3
     - 0
   * - 2
     - 2.5595
     - 2.5370
     - 2.4408
     - -197
     - 0.7 to 1.3
     - 0
   * - 3
     - 2.5075
     - 2.4868
     - 2.3946
     - -190
     - 0.7 to 1.3
     - 0
   * - 4
     - 2.4582
     - 2.4390
     - 2.3506
     - -184
     - 0.7 to 1.3
     - 0
   * - 5
     - 2.4114
     - 2.3936
     - 2.3087
     - -178
     - 0.7 to 1.3
     - 0
   * - 6
     - 2.3667
     - 2.3501
     - 2.2685
     - -172
     - 0.7 to 1.3
     - 0
   * - 7
     - 2.3240
     - 2.3085
     - 2.2301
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
     - 2.5697
     - 2.5594
     - 2.4369
     - -257
     - 0.8 to 1.3
     - 0
   * - 1
     - 2.5071
     - 2.4983
     - 2.3824
     - -249
     - 0.8 to 1.3
     - 0
   * - 2
     - 2.4483
     - 2.4407
     - 2.3312
     - -240
     - 0.9 to 1.3
     - 0
   * - 3
     - 2.3932
     - 2.3866
     - 2.2830
     - -231
     - 0.9 to 1.3
     - 0
   * - 4
     - 2.3416
     - 2.3359
     - 2.2378
     - -222
     - 0.9 to 1.3
     - 0
   * - 5
     - 2.2933
     - 2.2882
     - 2.1951
     - -214
     - 0.9 to 1.3
     - 0
   * - 6
     - 2.2477
     - 2.2431
     - 2.1547
     - -206
     - 0.9 to 1.3
     - 0
   * - 7
     - 2.2045
     - 2.2005
     - 2.1164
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
     - 2.7673
     - 2.7273
     - 2.6346
     - -198
     - 0.6 to 1.3
     - 0
   * - 1
     - 2.7123
     - 2.6746
     - 2.5859
     - -191
     - 0.6 to 1.3
     - 0
   * - 2
     - 2.6598
     - 2.6243
     - 2.5393
     - -184
     - 0.6 to 1.3
     - 0
   * - 3
     - 2.6098
     - 2.5762
     - 2.4947
     - -177
     - 0.6 to 1.3
     - 0
   * - 4
     - 2.5621
     - 2.5304
     - 2.4521
     - -171
     - 0.6 to 1.3
     - 0
   * - 5
     - 2.5168
     - 2.4869
     - 2.4115
     - -165
     - 0.6 to 1.3
     - 0
   * - 6
     - 2.4734
     - 2.4451
     - 2.3726
     - -160
     - 0.6 to 1.3
     - 0
   * - 7
     - 2.4319
     - 2.4050
     - 2.3353
     - -154
     - 0.6 to 1.3
     - 0
