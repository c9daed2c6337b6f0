Design review
=============

The plan was reviewed before design work by passes that had no part in writing it
and worked concrete cases through it by hand. A second set of cases was found
later by reading the plan and the specification. Each finding below names the
run that covers it and what that run gave. Unless a row says otherwise, the
figures come from ``signoff run signoff/satlo.toml`` at the commit named in the
README's results table, with every whole-macro bench on the extracted core.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it, and what it gave
   * - 1
     - Coverage against the cap corner. The MIM moves +13.8/-12.8%, so the
       first frequency plan missed 2.38 GHz at fast and 2.52 GHz at slow.
     - critical
     - Typical union widened to 2.24 to 2.66 GHz, bank step 85 fF, varactor
       span at least 125 fF.
     - tuning bench at every corner (coverage_low, coverage_high). Lowest
       frequency 2.336 GHz (fast), highest 2.568 GHz (slow); both met on the
       extracted core, after the fixed MIM was cut for the extraction's
       wiring (design notes, "Band edges moved out on the extracted core").
   * - 2
     - Band overlap shrinks at slow, where the MIM step grows and gate oxide
       does not.
     - major
     - Varactor span at least 1.45 LSB.
     - band_overlap at every corner. Least overlap 55.6% at slow, 60.8% at
       fast; met.
   * - 3
     - Headroom of a directly coupled complementary stack at ss, -40 C,
       1.62 V.
     - critical
     - NMOS pair cross-coupled through MIM with gates on VGN from a replica.
     - core_startup and tank_swing at slow at both temperatures, and the
       clock bench's tail and NMOS V_DS. Start-up margin 2.34 to 2.44, least
       at slow; tank swing 1.384 Vpp at slow and -40 C and 1.426 Vpp at 85 C;
       tail V_DS 0.29 V and NMOS V_DS at the zero crossing 0.42 V at slow and
       -40 C.
   * - 4
     - False READY at wake from the tank's common-mode step, and a bias that
       then finishes through its own filter resistor.
     - critical
     - AC-coupled detector with equalised hold caps, READY blanked until
       BIAS_OK, wake branch opened on READY_INT after BIAS_OK.
     - wake bench with 10 mismatch samples at every corner (ready_guard,
       wake_time), and the project row ready_guard_pd_pulse. READY rose at
       no less than 2.15 Vpp over 30 samples, and 1.29 Vpp with PD pulsed;
       wake time 42.8 to 72.0 ns; met.
   * - 5
     - READY threshold against the poly corner and mismatch.
     - major
     - Threshold 0.85 Vpp, 3-sigma offset at most 15 mV at the detector,
       window 0.66 to 1.04 Vpp.
     - ready_threshold with 10 samples at every corner (finding 12 below):
       the threshold lies at 0.730 to 0.981 Vpp, inside the 0.66 to
       1.04 Vpp window, with a spread of about 30 mVpp (sigma) in each
       corner's samples, larger than the plan's 20 mVpp.
   * - 6
     - Bias filter against wake time and noise.
     - major
     - Wake branch at ten times IREF, large filter capacitor with a small
       resistor, BIAS_OK at 0.3% of V_GS.
     - wake_time at every corner. The phase-noise term through pushing is
       not run, because the model is not built (pending). Wake time at most
       72.0 ns against 200 ns, and the 100 ns stretch row is met. The wake
       branch settles VTAIL 6 to 9 mV off its final level at slow and fast,
       more than the 0.3% that BIAS_OK assumes; this is open and kept in
       ``doc/design_notes.rst``.
   * - 7
     - CI time of the first budget.
     - major
     - Preset tank and filter node, 300 ns wake runs, short faulted benches.
     - Wall time of every CI run, printed by ``.ci/run``. The spec check of
       that run took 808 s of wall time on 8 cores, and the whole of
       ``.ci/run`` 858 s and 88.8 CPU-minutes.
   * - 8
     - Oxide stress on an off bank switch at ff, 1.98 V.
     - major
     - Off switches sit at VBANK. On switches sit at VBANK_LO, about VDD/16
       from the same divider, because with source and drain at VSS their
       gate saw the full 1.98 V.
     - project row device_voltage on the clock bench at fast. With on
       switches at VSS it gave 1.995 V (commit 6487224); with VBANK_LO it
       gives 1.876 V; met.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it, and what it gave
   * - 1
     - Pushing through the AC-coupled varactor vanishes at the steepest
       VTUNE and peaks near 0.7 of the amplitude away from it, so phase
       noise judged at the steepest point can read 7 dB low.
     - major
     - The phase-noise model must sweep VTUNE for each code and corner for
       the largest \|df/dI_tail\| as well as the largest K_V, and report the
       worse of the two settings.
     - Not built yet. The rule is in the model's description in
       ``doc/design_notes.rst``, and the case stands in ``signoff/pending``.
   * - 2
     - C-only extraction leaves out the tank wiring resistance, which can
       cut the swing by 19% and keep READY low at slow.
     - major
     - A series allowance of 0.25 Ohm per side between coil and core in
       ``cells/satlo.spice``, held at or above the wiring resistance that the
       layout script prints for each drawn tank path.
     - Every whole-macro bench runs with the allowance, and
       ``tests/test_tank_allowance.py`` draws the core and holds the allowance
       to the largest printed path, 0.222 Ohm (NMOS pair). Once, outside CI,
       Magic's RC extraction of the core without the allowance gave 9 to 11%
       less swing than the C-only extraction with it (core bench, code 0 at
       VTUNE 0.1 V: 2.025 against 2.263 Vpp at slow) and 0.7% less frequency.
       The rest of the loss lies in the devices' contacts and poly. At that
       ratio the least swing of the rows would still be about 1.24 Vpp. The
       code 7 runs did not finish within 30 minutes. The design notes
       (Tank wiring) give the table.
   * - 3
     - A short PD pulse can leave READY_INT and BIAS_OK high with no
       oscillation.
     - major
     - PD sets an internal reset, PD_INT, that holds until the BIAS_OK timer
       ramps are low. PD_INT clears BIAS_OK and READY_INT directly and resets
       the detector's hold caps, so BIAS_OK waits its full time after every
       PD fall, however short the pulse.
     - wake_pulse bench at every corner, project row ready_guard_pd_pulse:
       PD high for 20 ns at 60 ns (mid-wake), and after READY for 1 ns, 3 ns
       and 50 ns. The first cut, which cleared the two flags only while PD
       was high, raised READY at 0.43 Vpp after the 1 ns pulse at slow. With
       PD_INT the least swing at a READY rise is 1.29 Vpp (slow); met.
       Pulses shorter than 1 ns are not run.
   * - 4
     - The model has no path for noise behind the bias filter, and that noise
       is common-mode across the balanced tank in ``.noise``.
     - major
     - The model must take the tail-current noise density at 1 MHz from
       ``.noise`` (reference and filter included, with 4kTR added for any poly
       resistor that ``.noise`` shows silent) and multiply it by the
       simulated df/dI_tail.
     - Not built yet. The rule is in the model's description in
       ``doc/design_notes.rst``, and the case stands in ``signoff/pending``.

Review of the first circuit
---------------------------

The first whole circuit was reviewed by reading its netlists, benches and notes,
with short runs of mode changes and bad inputs at one corner each. Unless a row
says otherwise, its figures come from the clean-clone CI run of commit c036d6f
(``signoff run signoff/satlo.toml``, on the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it, and what it gave
   * - 9
     - Tuning not monotonic. With the varactor wells on VTUNE the gate entered
       accumulation at low VTUNE, and code 0 at slow rose from 2.586 GHz at
       0.1 V to 2.662 GHz at 0.7 V before it fell.
     - critical
     - Inversion-mode pfet_01v8 varactors (well on VDD, channel on VTUNE, gate
       AC-coupled through a 1 pF MIM and biased at VSS), fixed MIM re-centred.
     - tuning bench at every corner, codes 0 and 7 in 0.2 V steps and every
       code at both ends; project row tuning_monotonic gives no rising step
       above 0.01% at any corner. Coverage from the swept extremes 2.336 GHz
       (fast) and 2.568 GHz (slow), least overlap 55.6% (slow). K_VCO of the
       swept codes runs from -252 to -0.2 MHz/V.
   * - 10
     - The wake row was read before the swing settled. Off bank units were
       kicked to -0.72 V at wake and their PMOS bias left them near -0.4 V at
       300 ns, so the swing still grew and the bench printed 100.5 ns.
     - critical
     - VBANK rests at VDD in sleep and precharges the units, the off bias is a
       transmission gate whose PMOS sits in a well on VBANK, and VBANK carries
       a 10 pF reservoir. The wake measurement fits the swing over its
       settling window and refuses a run that moves more than 1% per 100 ns.
     - wake (code 0, VTUNE 0.1 V, the worse setting at slow) with 10 samples
       at every corner: wake time 42.8 to 72.0 ns, least swing at READY
       2.15 Vpp; wake_alt (code 7, VTUNE 1.5 V) without samples: 53.8 to
       83.9 ns, least swing at READY 1.29 Vpp. The test
       test_still_rising_swing_fails refuses a swing that still grows. On the
       old bank bias the same measurement refused the slow code 0 run at
       +4.27% per 100 ns.
   * - 11
     - Device voltage judged only awake. At wake at fast a varactor saw
       2.14 V and an on bank switch 2.24 V, and in sleep an on switch's gate
       sat at VDD over a channel at 0 V.
     - major
     - VGN parked near VDD in sleep, the bank precharge above, the varactor
       gate swing divided by its smaller coupling MIM, and every bank switch
       held off by SETTLE from sleep until BIAS_OK.
     - Project rows wake_device_voltage (wake, 10 samples at every corner)
       and wake_device_voltage_lowest_band (wake_alt), which cover every MOS
       of the core over sleep, the wake and awake. Met at tt and slow (least
       margin 137 mV at tt). At fast they miss by 13.5 and 31.0 mV, because
       the bit drivers' logic overshoots the 1.98 V supply on its own edges;
       pending after three attempts. The pairs, varactors and bank switches
       stay within 1.98 V at fast (varactor 1.78 V, NMOS pair 1.67 V in the
       CI run of 07ceb26).
   * - 12
     - The READY guard can't fail for a wrong threshold, because the swing
       crosses the window in 3.3 ns.
     - major
     - None to the circuit. The threshold must be shown on a slow ramp.
     - ready_threshold bench: the real bias, detector and comparator, each
       tank side driven through 115 Ohm at 2.45 GHz on a falling common mode,
       the swing ramped at 0.4 mVpp/ns after BIAS_OK, 10 samples at every
       corner. Project rows ready_threshold_min (at least 0.6 Vpp) and
       ready_threshold_max (at most 1.23 Vpp, 90% of 1.375 Vpp, the least
       settled swing at slow): 0.730 Vpp (slow) to 0.981 Vpp (fast); met.
       Halving the slope once at tt moved the figure 0.48%. At the crossings
       (``make crossings``) the least is 0.626 Vpp over 10 samples at ss with
       low res and cap.
   * - 13
     - A live band change to a lower code left the newly off units unbiased,
       and 150 ns after a change from 7 to 0 at slow the frequency was 1.3% low.
     - major
     - The off-unit bias of finding 10, with an NMOS pass that moves the
       charge of a code change, and the faster varactor gate bias.
     - band_change bench, project row band_settle at slow and fast: 62.8 ns
       from 7 to 0 and 30.8 ns from 0 to 7 at slow, 12.6 ns at fast; met.
   * - 14
     - After a supply ramp with PD low, READY stays high on a half-biased
       oscillator.
     - major
     - The bias holds PD_INT while the supply rises steeply: a 1 pF MIM from
       VDD into a diode, mirrored four times against one eighth of IB_DET. A
       power-up with PD low then runs the normal wake after the ramp, on a
       reference that has stopped moving, and the detector carries no current
       with VDD steady.
     - supply_ramp bench (both supplies from 0 V in 1 us, PD low, code 0 at
       VTUNE 0.1 V, settled swing from a wake in the same bench): project row
       power_up_time 130.4 ns after the ramp at slow and 68.2 ns at fast, and
       ready_guard_power_up 2.15 Vpp at the one READY rise; met. Sleep current
       0.897 uA at fast. The bias_ramp block bench holds PD_INT to
       the end of a 1 us ramp at every corner and crossing, and while IREF is
       absent; a 2 us ramp at fast is let go at 1.33 V, and no row judges it.
   * - 15
     - VTUNE at the rail over-stresses the varactors (2.46 V during the wake
       at tt with VTUNE at 1.8 V).
     - major
     - The divided gate swing keeps the varactors within bound up to VTUNE
       1.65 V, which the README states as VTUNE's absolute maximum.
     - wake_rails bench (code 0). At VTUNE 1.65 V the varactor reaches
       1.851 V at slow, 1.899 V at tt and 1.935 V at fast, and the row
       wake_device_voltage_vtune_max is met at tt and slow (fast misses by
       8.6 mV through the bit-driver overshoot). At fast with VTUNE at 0 V
       the margin is -12.0 mV (bit drivers), and at 1.98 V a varactor sees
       2.262 V; both are listed in ``signoff/pending``.

Review of the drawn core
------------------------

The drawn core and its benches were reviewed by reading the netlists, benches
and measurement scripts, with short runs of the whole macro on the folded
C-only extraction: static steps of the bias nodes, ``.noise`` of the awake
macro at the bias nodes, the READY threshold at a crossing, and two miswired
macros.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it, and what it gave
   * - 16
     - Noise on the slow bias nodes reaches the phase as frequency
       modulation, which the planned model could not see. VGN alone gave
       -102.8 dBc/Hz at slow, and VTAIL -111.6 dBc/Hz at fast.
     - critical
     - VGN filtered at about 40 kHz (340 kOhm into 10 pF) behind a replica
       diode of 61 times the gate area, with the boost on the filtered pin
       through the wake. The tail filter is 370 kOhm into 40 pF. The model
       sums every slow node at which the core senses its bias.
     - phase_noise at every corner, printing each term (CI run of commit 9fe1701):
       -110.3 dBc/Hz at tt, -114.6 at slow and -109.2 at fast at 1 MHz, met.
       At the worst point the VGN and NMOS gate term is -129.0, -126.5 and
       -131.4 dBc/Hz and the VTAIL pin's -124.5, -129.6 and -123.3 dBc/Hz,
       each at least 15 dB under the limit. A scratch ``.noise`` run of the
       awake macro gives VGN 4.0 to 5.9 nV/rtHz at 1 MHz (103.5 to 126.3
       before) and VTAIL 0.84 to 1.18 (3.5 to 4.8 before). The project row
       pn_vgn_term (VGN's share of the gate term at code 0 and VTUNE 0.1 V,
       at most -123 dBc/Hz) gives -134.1 to -135.2 dBc/Hz, and the planted
       fault vgn_filter_cap_left_out, which leaves the filter cap out, fails
       it (caught in the same run; -123.4 at slow and -121.1 dBc/Hz at fast in
       a scratch run of the patched copy). The wake rows stay met (wake_time
       at most 72.2 ns, ready_guard at least 2.11 Vpp), and
       ready_guard_pd_pulse falls to 0.632 Vpp at slow (design notes, "READY
       after a PD pulse close to its guard").
   * - 17
     - The READY threshold has too little margin under mismatch at the
       crossing of slow devices with low passives.
     - major
     - The threshold drop is one eighth of a diode's V_GS, set by eight equal
       poly units, so it follows neither the poly corner nor the reference
       mirrors. The followers have twice their gate area, the comparator pair
       four times, and the comparator loads carry source resistors.
     - Project row ready_threshold_3sigma at tt, slow and fast, and
       ready_threshold_3sigma_low at ss_passives_low in
       ``signoff/satlo_crossing.toml`` (CI run of commit 96e1451 for the three corners): mean less
       three sigma 0.847 Vpp at slow, the least of the three corners, against 0.6, with the samples at 0.867 to 0.972 Vpp. At ss_passives_low, project row ready_threshold_3sigma_low in ``signoff/satlo_crossing.toml`` gives mean less three sigma 0.871 Vpp in the same CI run. A scratch run of 30 samples at ss_passives_low gives a
       sigma of 16.4 mVpp, against 33.4 before (design notes, "Threshold under
       its guard at a crossing").
   * - 18
     - Rows pass a miswired macro (outputs in phase, band bits swapped).
     - major
     - None to the circuit.
     - Project rows out_delay, out_duty and band_order (CI run of commit
       96e1451): the delay error at most 0.33% of half a period against 5%, the duty cycle within 2.29 points of 50% against 5, and no band-order fault, at every corner. A copy of the macro with both buffer inputs on TANKP
       gives a delay error of 100.03% at tt, and the tt tuning log with B0 and
       B2 swapped gives 3 band-order faults. ``tests/test_clock_measure.py``
       and ``tests/test_tuning_measure.py`` fail outputs in phase, a swapped
       edge, a 25% duty cycle and exchanged codes.
   * - 19
     - K_VCO varies more than 500:1 across the tuning range.
     - minor
     - None under the specification's varactor.
     - ``make tuning-sweep`` (every code, VTUNE 0 to 1.6 V in 0.1 V steps,
       every corner) and the datasheet's K_VCO curves and 3:1 windows
       (``doc/datasheet.rst``, "Tuning"), on the cells and benches of commit 04e2303: the largest K_VCO is -211 MHz/V (code 0) at tt, -257 at slow and -198 at fast, and K_VCO stays within 3:1 of it from 0.7 to 1.3 V at tt, from 0.8 or 0.9 to 1.3 V at slow and from 0.6 to 1.3 V at fast, in every code. The phase_noise bench runs
       each code at its steepest VTUNE and 0.2 V either side.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it, and what it gave
   * - 20
     - A sum over VGN and both NMOS gates counts VGN twice, and VBANK and
       VBANK_LO repeat the error through the unit nodes.
     - major
     - The sum runs only over the nodes at which the core senses its bias
       (both NMOS gates, the core's VTAIL pin, both varactor gates, the bank
       unit nodes) and the tail current, each slope a partial derivative from
       a source in series with that pin or a current into that node, and
       one ``.noise`` run forms the sum so that shared sources add as
       voltages.
     - ``tests/test_model_fm.py``: two nodes joined by a resistor give the
       downstream node's density exactly, and a sum with the upstream node's
       total slope gives 6.0 dB more. phase_noise prints each group's term alone and the total
       with shared sources added as voltages, and its per-source lists show
       the bias devices in the gate and VTAIL terms.
   * - 21
     - The planned VTUNE points miss the tail current's largest pushing.
     - major
     - Each code runs at VTUNE 0.1 V, its steepest VTUNE and 0.2 V either
       side.
     - phase_noise at every corner over those points (CI run of commit
       9fe1701): the worst point is code 0 at 0.2 V below its steepest VTUNE
       at every corner (0.88, 0.96 and 0.80 V at tt, slow and fast), where the
       tail current moves the frequency by 18 to 31 MHz/mA, against 6 to
       26 MHz/mA at the steepest VTUNE.
   * - 22
     - The model as written does not fit its CPU budget.
     - major
     - Symmetric nodes stepped together in one staircase run per code and
       round, core and bias without the output stages in the oscillating
       runs, the impulse part once per corner at the worst point.
     - The CPU table in the design notes (CI run of commit 83acabc):
       the model's benches and the fault's rerun take 53.3 CPU-minutes over
       the three corners against 70, and the whole of CI 165.0 CPU-minutes of
       user time against 180. The longest ngspice run of the model is 114 s.
       The CI run of commit 9fe1701 gave 57.6, 170.8 and 125 s.
   * - 23
     - A 12% higher READY threshold breaks the 1.23 Vpp row at the crossing
       of fast devices with high passives.
     - major
     - The drop follows the resistor corner no more, as for finding 17, so no
       raise of the threshold was needed at either crossing.
     - Project row ready_threshold_max_high at ff_passives_high in
       ``signoff/satlo_crossing.toml``: the CI run of commit 96e1451 gives
       0.894 to 0.939 Vpp over 10 samples at ff_passives_high, against 1.23
       (1.057 to 1.122 before), with SIGNOFF PASS for that configuration.
   * - 24
     - A VGN filter cap the size of the tail's can't reach its awake level at
       fast within the wake.
     - minor
     - The boost drives the filtered VGN pin directly until about 45 ns after
       READY_INT and BIAS_OK, and hands over within -7 to +9 mV of the
       replica (bias_wake block bench).
     - The wake benches print freq_err_ready_pct (CI run of commit
       9fe1701): 0.04 to 0.19% at code 0 over the 30 wake samples, so VGN and
       VTAIL are near their awake levels at READY. At code 7 and VTUNE 1.5 V,
       wake_alt gave 4.82% at fast and wake_pulse 4.17% and 2.76% at tt and
       fast in that run. In the CI run of commit 96e1451, after the READY
       threshold of findings 17 and 23, the same benches give 0.006 to
       0.061% (wake_alt) and 0.014 to 0.118% (wake_pulse) over tt, slow and
       fast, and the wake bench 0.020 to 0.127% at code 0.
   * - 25
     - Phase noise at ff, 1.98 V, -40 C reached -107.4 dBc/Hz, a crossing no run covered.
     - major
     - Tail and every g0 mirror 1 um long.
     - Row phase_noise_highv_cold: -109.1 dBc/Hz (CI run of 2c7dfca). ``make pn-crossings``: every crossing meets -108.
   * - 26
     - The datasheet gave supply pushing read 30 to 42 ns into a start as if settled.
     - minor
     - The datasheet says when it is read.
     - Clock bench at 1.71 to 1.89 V, commit 08134b4: 54.4 and 32.1 MHz/V.
