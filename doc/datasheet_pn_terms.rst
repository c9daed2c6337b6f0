.. Written by doc/datasheet_tables.py from the phase_noise bench's logs in the signoff run of commit 83acabc.

.. list-table::
   :header-rows: 1

   * - Figure (dBc/Hz unless named)
     - tt
     - slow
     - fast
   * - worst point, code and VTUNE (V)
     - 0 at 0.88
     - 0 at 0.96
     - 0 at 0.80
   * - carrier (GHz)
     - 2.647
     - 2.546
     - 2.748
   * - K_VCO there (MHz/V)
     - -164
     - -176
     - -156
   * - phase noise at 100 kHz
     - -79.5
     - -83.0
     - -78.6
   * - phase noise at 1 MHz
     - -110.3
     - -114.6
     - -109.1
   * - phase noise at 10 MHz
     - -136.1
     - -139.4
     - -135.1
   * - term: tank and every other source at the tank
     - -130.4
     - -132.1
     - -129.3
   * - term: pair channel noise
     - -122.3
     - -124.9
     - -121.5
   * - term: pair flicker
     - -114.5
     - -120.4
     - -112.4
   * - term: tail (VTAIL pin and tail device)
     - -113.2
     - -117.7
     - -112.8
   * - of which VTAIL pin
     - -124.5
     - -129.6
     - -123.3
   * - of which tail device
     - -113.5
     - -118.0
     - -113.2
   * - term: VGN and NMOS gates
     - -129.0
     - -126.5
     - -131.4
   * - term: varactor gates
     - -125.7
     - -126.3
     - -125.7
   * - term: bank unit nodes
     - -138.7
     - -137.6
     - -137.3
   * - figure of merit (dB)
     - 170.8
     - 175.6
     - 169.4
   * - core and bias power (mW)
     - 6.24
     - 5.12
     - 7.13
   * - rms ISF of TANKP
     - 0.488
     - 0.407
     - 0.476
   * - tank noise current (pA/rtHz)
     - 7.54
     - 6.87
     - 7.96
