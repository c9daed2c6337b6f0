.. Written by doc/datasheet_tables.py from the signoff runs of commit 2c7dfca.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Unit
     - tt
     - slow
     - fast
   * - Clock output swing over VDD, typical
     - at least 0.8
     - 
     - 1.089
     - 
     - 
   * - Clock output swing over VDD, every corner
     - at least 0.8
     - 
     - 1.089
     - 1.117
     - 1.072
   * - Lowest frequency of all codes
     - at most 2.38
     - GHz
     - 2.229
     - 2.115
     - 2.334
   * - Highest frequency of all codes
     - at least 2.52
     - GHz
     - 2.665
     - 2.562
     - 2.763
   * - Least overlap of adjacent bands
     - at least 10
     - %
     - 58.16
     - 54.45
     - 60.42
   * - Phase noise at 1 MHz offset (LTV model estimate)
     - at most -108
     - dBc/Hz
     - -111.9
     - -115.3
     - -110.6
   * - Phase noise at 1 MHz offset, typical (LTV model estimate)
     - at most -115, goal
     - dBc/Hz
     - -111.9
     - 
     - 
   * - Awake power
     - at most 11
     - mW
     - 7.614
     - 
     - 
   * - Differential tank swing at 1.62 V
     - at least 0.8
     - Vpp
     - 
     - 1.456
     - 
   * - PD falling to READY high with swing within 10% of settled
     - at most 200
     - ns
     - 63.24 to 65.6
     - 78.42 to 82.52
     - 51.2 to 53.12
   * - Least differential swing whenever READY rises
     - at least 0.6
     - Vpp
     - 2.536 to 2.644
     - 2.184 to 2.305
     - 2.512 to 2.638
   * - Wake-up, stretch goal
     - at most 100, goal
     - ns
     - 63.24 to 65.6
     - 78.42 to 82.52
     - 51.2 to 53.12
   * - Power-down current from VDD and IREF
     - at most 2
     - uA
     - 
     - 
     - 0.8969
   * - Model against extracted core, frequency error at 8 codes and both VTUNE ends
     - at most 2
     - %
     - 0.0969
     - 0.0833
     - 0.1265
   * - Small-signal negative conductance over tank loss, lowest band
     - at least 2
     - 
     - 2.474
     - 2.402
     - 2.441
   * - Phase margin of the self-biased inverter loop
     - at least 45
     - deg
     - 92.44
     - 85.41
     - 95.68
   * - VGN's share of the NMOS gates' frequency-modulation term at 1 MHz, code 0 at VTUNE 0.1 V, 15 dB under the phase-noise limit (LTV model estimate, extracted core)
     - at most -123
     - dBc/Hz
     - -137.7
     - -136.7
     - -139.3
   * - Least differential swing whenever READY rises, with PD pulsed high mid-wake and after READY, on the extracted core
     - at least 0.6
     - Vpp
     - 1.163
     - 1.411
     - 1.523
   * - Least margin of any core device's \|V_GS\|, \|V_GD\| or \|V_DS\| to 1.95 V or the supply, whichever is higher, from sleep through the wake, on the extracted core
     - at least 0
     - mV
     - 136.4 to 141.8
     - 315.5 to 316.7
     - -13.57 to -10.71
   * - PD falling to READY high with swing within 10% of settled, code 7 at VTUNE 1.5 V, on the extracted core
     - at most 200
     - ns
     - 74.44
     - 98.06
     - 56.46
   * - Least differential swing whenever READY rises, code 7 at VTUNE 1.5 V, on the extracted core
     - at least 0.6
     - Vpp
     - 1.828
     - 1.427
     - 1.602
   * - Least core device voltage margin from sleep through the wake, code 7 at VTUNE 1.5 V, on the extracted core
     - at least 0
     - mV
     - 103
     - 242.7
     - -30.71
   * - Least core device voltage margin from sleep through the wake, code 0, VTUNE held at 0 V and at VDD, on the extracted core
     - at least 0
     - mV
     - 
     - 
     - -233.6
   * - Least core device voltage margin from sleep through the wake, code 0, VTUNE held at its absolute maximum of 1.65 V, on the extracted core
     - at least 0
     - mV
     - 55.16
     - 92.6
     - -9.232
   * - Largest \|V_GS\|, \|V_GD\| or \|V_DS\| of a core device, on the extracted core
     - at most 1.95
     - V
     - 
     - 
     - 1.875
   * - Largest error of the delay from an OUTP rise to the next OUTN rise against half a period, over 20 cycles at code 7, VTUNE 1.5 V and code 0, VTUNE 0.1 V, at the 20 fF loads, on the extracted core
     - at most 5
     - %
     - 0.203
     - 0.309
     - 0.133
   * - Largest departure of the OUTP or OUTN duty cycle from 50%, over the same cycles, on the extracted core
     - at most 5
     - points
     - 1.186
     - 2.407
     - 1.21
   * - 0.2 V steps of codes 0 and 7 over which the frequency rises by more than 0.01%, on the extracted core
     - at most 0
     - 
     - 0
     - 0
     - 0
   * - Codes whose band centre, the mean of the frequencies at VTUNE 0.1 and 1.5 V, does not fall below that of the code under it, on the extracted core
     - at most 0
     - 
     - 0
     - 0
     - 0
   * - Time for the frequency to come within 0.1% of its static value after a live band change, code 7 to 0 and 0 to 7, the worse direction, on the extracted core
     - at most 200
     - ns
     - 
     - 33.07
     - 12.91
   * - End of a 1 us supply ramp from 0 V with PD low to READY high with the swing within 10% of that of a wake with the supply up, code 0 at VTUNE 0.1 V, on the extracted core
     - at most 200
     - ns
     - 
     - 138.7
     - 76.23
   * - Least differential swing whenever READY rises during and after a 1 us supply ramp from 0 V with PD low, on the extracted core
     - at least 0.6
     - Vpp
     - 
     - 2.22
     - 2.649
   * - Differential swing at the detector's input when READY first rises, the swing ramped at 0.4 mVpp/ns after BIAS_OK
     - at least 0.6
     - Vpp
     - 0.8924 to 0.9341
     - 0.8673 to 0.91
     - 0.9251 to 0.9692
   * - The same threshold against 90% of 1.375 Vpp, the least settled swing at slow (tank_swing), so that READY rises before the swing is within 10% of settled
     - at most 1.23
     - Vpp
     - 0.8924 to 0.9341
     - 0.8673 to 0.91
     - 0.9251 to 0.9692
   * - Mean less three sigma of the same threshold over the 10 samples, so that mismatch beyond the samples drawn keeps READY above the guard
     - at least 0.6 (3sigma)
     - Vpp
     - 0.8706
     - 0.8464
     - 0.9019

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Unit
     - ss_passives_low
     - ff_passives_high
     - ff_highv_cold
   * - Phase noise at 1 MHz offset at ff, 1.98 V, -40 C with low res and cap (LTV model estimate, extracted core)
     - at most -108
     - dBc/Hz
     - 
     - 
     - -109.1
   * - Mean less three sigma of the READY threshold over 10 mismatch samples at ss, 1.62 V, -40 C with low res and cap
     - at least 0.6 (3sigma)
     - Vpp
     - 0.8711
     - 
     - 
   * - Largest READY threshold of 10 mismatch samples at ff, 1.98 V, 85 C with high res and cap, the ramp starting at 0.75 Vpp, against 90% of 1.375 Vpp, the least settled swing at slow
     - at most 1.23
     - Vpp
     - 
     - 0.8919 to 0.9364
     - 
