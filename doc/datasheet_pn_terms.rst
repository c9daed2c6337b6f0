.. Written by doc/datasheet_tables.py from the phase_noise bench's logs in the signoff run of commit 2c7dfca.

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
     - 2.644
     - 2.543
     - 2.746
   * - K_VCO there (MHz/V)
     - -162
     - -173
     - -155
   * - phase noise at 100 kHz
     - -81.9
     - -85.1
     - -80.9
   * - phase noise at 1 MHz
     - -111.9
     - -115.3
     - -110.6
   * - phase noise at 10 MHz
     - -137.0
     - -139.5
     - -136.1
   * - term: tank and every other source at the tank
     - -130.8
     - -132.1
     - -129.5
   * - term: pair channel noise
     - -122.5
     - -124.5
     - -121.7
   * - term: pair flicker
     - -114.4
     - -119.0
     - -112.5
   * - term: tail (VTAIL pin and tail device)
     - -117.4
     - -120.8
     - -117.0
   * - of which VTAIL pin
     - -126.6
     - -130.2
     - -125.9
   * - of which tail device
     - -118.0
     - -121.4
     - -117.6
   * - term: VGN and NMOS gates
     - -131.1
     - -127.7
     - -134.3
   * - term: varactor gates
     - -125.9
     - -126.4
     - -125.8
   * - term: bank unit nodes
     - -138.1
     - -139.2
     - -137.7
   * - figure of merit (dB)
     - 172.3
     - 176.2
     - 170.8
   * - core and bias power (mW)
     - 6.36
     - 5.26
     - 7.15
   * - rms ISF of TANKP
     - 0.483
     - 0.432
     - 0.473
   * - tank noise current (pA/rtHz)
     - 7.55
     - 6.88
     - 7.97
