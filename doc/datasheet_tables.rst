.. Written by doc/datasheet_tables.py from the signoff runs of commit 83acabc.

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
     - 1.071
   * - Lowest frequency of all codes
     - at most 2.38
     - GHz
     - 2.229
     - 2.116
     - 2.334
   * - Highest frequency of all codes
     - at least 2.52
     - GHz
     - 2.668
     - 2.567
     - 2.763
   * - Least overlap of adjacent bands
     - at least 10
     - %
     - 58.2
     - 54.62
     - 60.55
   * - Phase noise at 1 MHz offset (LTV model estimate)
     - at most -108
     - dBc/Hz
     - -110.3
     - -114.6
     - -109.1
   * - Phase noise at 1 MHz offset, typical (LTV model estimate)
     - at most -115, goal
     - dBc/Hz
     - -110.3
     - 
     - 
   * - Awake power
     - at most 11
     - mW
     - 7.492
     - 
     - 
   * - Differential tank swing at 1.62 V
     - at least 0.8
     - Vpp
     - 
     - 1.359
     - 
   * - PD falling to READY high with swing within 10% of settled
     - at most 200
     - ns
     - 60.4 to 63.46
     - 75.73 to 82.23
     - 47.66 to 49.21
   * - Least differential swing whenever READY rises
     - at least 0.6
     - Vpp
     - 2.497 to 2.682
     - 2.084 to 2.344
     - 2.542 to 2.71
   * - Wake-up, stretch goal
     - at most 100, goal
     - ns
     - 60.4 to 63.46
     - 75.73 to 82.23
     - 47.66 to 49.21
   * - Power-down current from VDD and IREF
     - at most 2
     - uA
     - 
     - 
     - 0.8967
   * - Model against extracted core, frequency error at 8 codes and both VTUNE ends
     - at most 2
     - %
     - 0.0835
     - 0.0818
     - 0.1276
   * - Small-signal negative conductance over tank loss, lowest band
     - at least 2
     - 
     - 2.439
     - 2.338
     - 2.432
   * - Phase margin of the self-biased inverter loop
     - at least 45
     - deg
     - 92.44
     - 85.41
     - 95.68
   * - VGN's share of the NMOS gates' frequency-modulation term at 1 MHz, code 0 at VTUNE 0.1 V, 15 dB under the phase-noise limit (LTV model estimate, extracted core)
     - at most -123
     - dBc/Hz
     - -134.7
     - -134.1
     - -135.2
   * - Least differential swing whenever READY rises, with PD pulsed high mid-wake and after READY, on the extracted core
     - at least 0.6
     - Vpp
     - 1.17
     - 0.9478
     - 1.365
   * - Least margin of any core device's \|V_GS\|, \|V_GD\| or \|V_DS\| to 1.95 V or the supply, whichever is higher, from sleep through the wake, on the extracted core
     - at least 0
     - mV
     - 137.3 to 140.6
     - 314.9 to 317.4
     - -12.36 to -9.5
   * - PD falling to READY high with swing within 10% of settled, code 7 at VTUNE 1.5 V, on the extracted core
     - at most 200
     - ns
     - 73.02
     - 99.44
     - 53.5
   * - Least differential swing whenever READY rises, code 7 at VTUNE 1.5 V, on the extracted core
     - at least 0.6
     - Vpp
     - 1.756
     - 1.331
     - 1.568
   * - Least core device voltage margin from sleep through the wake, code 7 at VTUNE 1.5 V, on the extracted core
     - at least 0
     - mV
     - 100.7
     - 242.6
     - -29.27
   * - Least core device voltage margin from sleep through the wake, code 0, VTUNE held at 0 V and at VDD, on the extracted core
     - at least 0
     - mV
     - 
     - 
     - -234.6
   * - Least core device voltage margin from sleep through the wake, code 0, VTUNE held at its absolute maximum of 1.65 V, on the extracted core
     - at least 0
     - mV
     - 60.9
     - 103.6
     - -9.563
   * - Largest \|V_GS\|, \|V_GD\| or \|V_DS\| of a core device, on the extracted core
     - at most 1.95
     - V
     - 
     - 
     - 1.877
   * - Largest error of the delay from an OUTP rise to the next OUTN rise against half a period, over 20 cycles at code 7, VTUNE 1.5 V and code 0, VTUNE 0.1 V, at the 20 fF loads, on the extracted core
     - at most 5
     - %
     - 0.206
     - 0.328
     - 0.141
   * - Largest departure of the OUTP or OUTN duty cycle from 50%, over the same cycles, on the extracted core
     - at most 5
     - points
     - 1.126
     - 2.294
     - 1.121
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
     - 35.57
     - 12.81
   * - End of a 1 us supply ramp from 0 V with PD low to READY high with the swing within 10% of that of a wake with the supply up, code 0 at VTUNE 0.1 V, on the extracted core
     - at most 200
     - ns
     - 
     - 140.1
     - 74.73
   * - Least differential swing whenever READY rises during and after a 1 us supply ramp from 0 V with PD low, on the extracted core
     - at least 0.6
     - Vpp
     - 
     - 2.115
     - 2.626
   * - Differential swing at the detector's input when READY first rises, the swing ramped at 0.4 mVpp/ns after BIAS_OK
     - at least 0.6
     - Vpp
     - 0.8927 to 0.9369
     - 0.8671 to 0.9094
     - 0.9274 to 0.9716
   * - The same threshold against 90% of 1.375 Vpp, the least settled swing at slow (tank_swing), so that READY rises before the swing is within 10% of settled
     - at most 1.23
     - Vpp
     - 0.8927 to 0.9369
     - 0.8671 to 0.9094
     - 0.9274 to 0.9716
   * - Mean less three sigma of the same threshold over the 10 samples, so that mismatch beyond the samples drawn keeps READY above the guard
     - at least 0.6 (3sigma)
     - Vpp
     - 0.8722
     - 0.8472
     - 0.9042

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Unit
     - ss_passives_low
     - ff_passives_high
   * - Mean less three sigma of the READY threshold over 10 mismatch samples at ss, 1.62 V, -40 C with low res and cap
     - at least 0.6 (3sigma)
     - Vpp
     - 0.8706
     - 
   * - Largest READY threshold of 10 mismatch samples at ff, 1.98 V, 85 C with high res and cap, the ramp starting at 0.75 Vpp, against 90% of 1.375 Vpp, the least settled swing at slow
     - at most 1.23
     - Vpp
     - 
     - 0.8936 to 0.9389
