Design review
=============

The plan was reviewed before design work by passes that had no part in writing it
and worked concrete cases through it by hand. A second set of cases was found
later by reading the plan and the specification. Each finding below names the
run that covers it and what that run gave. Unless a row says otherwise, the
figures come from ``signoff run signoff/satlo.toml`` on the schematic at the commit
named in the README's results table.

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
     - tuning bench at every corner (coverage_low, coverage_high). Lowest frequency 2.330 GHz (fast), highest 2.588 GHz (slow); both met.
   * - 2
     - Band overlap shrinks at slow, where the MIM step grows and gate oxide
       does not.
     - major
     - Varactor span at least 1.45 LSB.
     - band_overlap at every corner. Least overlap 33.9% at slow, 69.5% at fast; met.
   * - 3
     - Headroom of a directly coupled complementary stack at ss, -40 C,
       1.62 V.
     - critical
     - NMOS pair cross-coupled through MIM with gates on VGN from a replica.
     - core_startup and tank_swing at slow at both temperatures, and the
       clock bench's tail and NMOS V_DS. Start-up margin 2.38 to 2.46, least at slow; tank swing 1.39 Vpp at slow at both -40 C and 85 C; tail V_DS 0.29 V and NMOS V_DS at the zero crossing 0.43 V at slow and -40 C.
   * - 4
     - False READY at wake from the tank's common-mode step, and a bias that
       then finishes through its own filter resistor.
     - critical
     - AC-coupled detector with equalised hold caps, READY blanked until
       BIAS_OK, wake branch opened on READY_INT after BIAS_OK.
     - wake bench with 10 mismatch samples at every corner (ready_guard,
       wake_time), and the project row ready_guard_pd_pulse. READY rose at no less than 1.30 Vpp over 30 samples; wake time 52 to 107 ns; met.
   * - 5
     - READY threshold against the poly corner and mismatch.
     - major
     - Threshold 0.85 Vpp, 3-sigma offset at most 15 mV at the detector,
       window 0.66 to 1.04 Vpp.
     - ready_guard samples at every corner. Least swing at a READY rise 1.30 Vpp (slow). On a steady swing the detector bench places the threshold at 0.82 to 0.86 Vpp over the corners, with a 3-sigma spread of about 37 mVpp in 10 samples each (``make block BENCH=detector_ready``, not part of CI).
   * - 6
     - Bias filter against wake time and noise.
     - major
     - Wake branch at ten times IREF, large filter capacitor with a small
       resistor, BIAS_OK at 0.3% of V_GS.
     - wake_time at every corner. The phase-noise term through pushing is
       not run, because the model is not built (pending). Wake time at most 107 ns against 200 ns; the 100 ns stretch row is missed at slow. The wake branch settles VTAIL 6 to 9 mV off its final level at slow and fast, more than the 0.3% that BIAS_OK assumes; this is open and kept in ``doc/design_notes.rst``.
   * - 7
     - CI time of the first budget.
     - major
     - Preset tank and filter node, 300 ns wake runs, short faulted benches.
     - Wall time of every CI run, printed by ``.ci/run``. The spec check of that run took 1441 s of wall time on 8 cores, and the whole of ``.ci/run`` 1453 s.
   * - 8
     - Oxide stress on an off bank switch at ff, 1.98 V.
     - major
     - Off switches sit at VBANK. On switches sit at VBANK_LO, about VDD/16
       from the same divider, because with source and drain at VSS their
       gate saw the full 1.98 V.
     - project row device_voltage on the clock bench at fast. With on
       switches at VSS it gave 1.995 V (commit 6487224); with VBANK_LO,
       ``signoff sim signoff/satlo.toml clock --corner fast`` gives 1.848 V;
       met.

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
       ``cells/satlo.spice`` until the drawn core is extracted with R.
     - Every whole-macro bench runs with the allowance. RC extraction of the
       tank nets waits for the layout and stands in ``signoff/pending``.
       The swing rows above include it.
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
       PD_INT, ``signoff sim signoff/satlo.toml wake_pulse --corner slow``
       gives a least swing at a READY rise of 1.35 Vpp; met. Pulses shorter
       than 1 ns are not run.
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
