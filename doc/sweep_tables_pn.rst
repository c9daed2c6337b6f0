.. Written by doc/sweep_tables.py from make pn-sweep on commit 8fa51d8.

Phase noise at tt (dBc/Hz, LTV model estimate):

.. list-table::
   :header-rows: 1

   * - Code
     - worst VTUNE (V)
     - carrier (GHz)
     - K_VCO (MHz/V)
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - modulation terms at 1 MHz (dBc/Hz at VTUNE, V)
   * - 0
     - 0.800
     - 2.6595
     - -127.67
     - -79.35
     - -110.10
     - -136.05
     - -114.04 at 0.100, -112.68 at 0.800, -114.74 at 1.080, -116.00 at 1.500
   * - 1
     - 0.800
     - 2.6034
     - -120.55
     - -80.14
     - -110.75
     - -136.59
     - -115.07 at 0.100, -113.37 at 0.800, -115.12 at 1.080, -117.23 at 1.500
   * - 2
     - 0.800
     - 2.5499
     - -113.52
     - -81.08
     - -111.69
     - -137.49
     - -116.18 at 0.100, -114.52 at 0.800, -116.45 at 1.071, -118.64 at 1.500
   * - 3
     - 0.800
     - 2.4991
     - -107.83
     - -82.10
     - -112.66
     - -138.39
     - -117.47 at 0.100, -115.76 at 0.800, -118.01 at 1.071, -120.32 at 1.500
   * - 4
     - 0.800
     - 2.4508
     - -102.35
     - -83.43
     - -113.99
     - -139.43
     - -118.97 at 0.100, -117.18 at 0.800, -119.74 at 1.071, -122.38 at 1.500
   * - 5
     - 0.800
     - 2.4049
     - -98.34
     - -84.97
     - -115.48
     - -140.45
     - -120.75 at 0.100, -118.82 at 0.800, -121.71 at 1.071, -124.98 at 1.500
   * - 6
     - 0.800
     - 2.3609
     - -92.42
     - -86.81
     - -117.21
     - -141.43
     - -122.94 at 0.100, -120.74 at 0.800, -123.64 at 1.071, -128.33 at 1.500
   * - 7
     - 0.800
     - 2.3189
     - -87.76
     - -89.00
     - -119.25
     - -142.58
     - -125.68 at 0.100, -123.25 at 0.800, -125.48 at 1.060, -132.68 at 1.500

Phase noise at slow (dBc/Hz, LTV model estimate):

.. list-table::
   :header-rows: 1

   * - Code
     - worst VTUNE (V)
     - carrier (GHz)
     - K_VCO (MHz/V)
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - modulation terms at 1 MHz (dBc/Hz at VTUNE, V)
   * - 0
     - 0.800
     - 2.5692
     - -84.06
     - -82.68
     - -114.09
     - -139.45
     - -117.32 at 0.100, -116.11 at 0.800, -121.00 at 1.161, -120.69 at 1.500
   * - 1
     - 0.800
     - 2.5083
     - -76.19
     - -83.91
     - -115.59
     - -140.48
     - -119.09 at 0.100, -117.72 at 0.800, -120.53 at 1.161, -122.19 at 1.500
   * - 2
     - 0.800
     - 2.4505
     - -67.64
     - -85.03
     - -117.13
     - -141.44
     - -120.72 at 0.100, -119.50 at 0.800, -121.58 at 1.151, -123.35 at 1.500
   * - 3
     - 0.800
     - 2.3961
     - -61.76
     - -85.86
     - -118.25
     - -142.03
     - -122.05 at 0.100, -120.89 at 0.800, -122.23 at 1.150, -124.29 at 1.500
   * - 4
     - 0.800
     - 2.3449
     - -55.89
     - -86.64
     - -119.30
     - -142.52
     - -123.16 at 0.100, -122.08 at 0.800, -122.78 at 1.152, -125.18 at 1.500
   * - 5
     - 1.150
     - 2.2468
     - -207.41
     - -88.53
     - -120.94
     - -142.32
     - -124.13 at 0.100, -123.11 at 0.800, -123.07 at 1.150, -125.95 at 1.500
   * - 6
     - 1.142
     - 2.2051
     - -199.96
     - -88.80
     - -120.65
     - -142.06
     - -125.02 at 0.100, -124.07 at 0.800, -123.27 at 1.142, -126.73 at 1.500
   * - 7
     - 1.141
     - 2.1644
     - -192.75
     - -88.96
     - -120.65
     - -142.04
     - -125.88 at 0.100, -125.11 at 0.800, -123.56 at 1.141, -127.47 at 1.500

Phase noise at fast (dBc/Hz, LTV model estimate):

.. list-table::
   :header-rows: 1

   * - Code
     - worst VTUNE (V)
     - carrier (GHz)
     - K_VCO (MHz/V)
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - modulation terms at 1 MHz (dBc/Hz at VTUNE, V)
   * - 0
     - 0.800
     - 2.7478
     - -155.61
     - -78.56
     - -109.03
     - -135.09
     - -113.56 at 0.100, -112.50 at 0.800, -113.89 at 1.001, -115.79 at 1.500
   * - 1
     - 0.800
     - 2.6940
     - -148.83
     - -79.48
     - -109.72
     - -135.54
     - -114.67 at 0.100, -113.13 at 0.800, -114.31 at 1.001, -117.09 at 1.500
   * - 2
     - 0.800
     - 2.6425
     - -143.43
     - -80.48
     - -110.61
     - -136.42
     - -115.88 at 0.100, -114.30 at 0.800, -115.69 at 1.001, -118.51 at 1.500
   * - 3
     - 0.800
     - 2.5934
     - -137.29
     - -81.62
     - -111.62
     - -137.26
     - -117.26 at 0.100, -115.47 at 0.800, -117.00 at 1.000, -120.02 at 1.500
   * - 4
     - 0.800
     - 2.5466
     - -132.30
     - -82.80
     - -112.63
     - -138.00
     - -118.70 at 0.100, -116.65 at 0.800, -118.29 at 1.001, -121.50 at 1.500
   * - 5
     - 0.800
     - 2.5021
     - -126.52
     - -83.99
     - -113.65
     - -138.74
     - -120.20 at 0.100, -117.82 at 0.800, -119.52 at 1.000, -122.96 at 1.500
   * - 6
     - 0.800
     - 2.4594
     - -121.09
     - -85.24
     - -114.72
     - -139.35
     - -121.68 at 0.100, -118.96 at 0.800, -120.56 at 0.991, -124.44 at 1.500
   * - 7
     - 0.800
     - 2.4186
     - -117.28
     - -86.50
     - -115.82
     - -140.08
     - -123.14 at 0.100, -120.29 at 0.800, -122.09 at 0.990, -126.01 at 1.500
