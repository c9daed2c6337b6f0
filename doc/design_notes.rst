Design notes
============

These notes keep the headroom measured before any block was refined, each design
failure met on the way with its cause and fix, and the rules that parts not built
yet must follow. The figures in a failure entry come from ``signoff sim`` runs of
the block benches in ``benches/blocks.toml`` or of the whole-macro benches in
``signoff/satlo.toml``, on the schematic, at the corner the entry names, before
and after its fix. The macro's figures as it now stands are those of the run
named in the README.

Headroom
--------

The headroom of the first whole-macro cut was measured before any block was
refined. The runs were ``signoff sim signoff/satlo.toml clock`` and ``startup`` at
each corner on the schematic of commit 0607564, with the clock bench that also
prints the NMOS V_DS at the zero crossing. Each figure is the worse of the clock
bench's two settings (code 7 at VTUNE 1.5 V and code 0 at VTUNE 0.1 V). The start-up
margin is at code 7 and VTUNE 1.5 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - slow, -40 C
     - slow, 85 C
     - fast, 85 C
   * - tail V_DS, mean over 20 cycles (V)
     - 0.315
     - 0.195
     - 0.245
     - 0.401
   * - NMOS V_DS at the zero crossing (V)
     - 0.767
     - 0.498
     - 0.598
     - 0.961
   * - start-up margin
     - 2.37
     - 2.33
     - not run
     - 2.41
   * - differential tank swing (Vpp)
     - 2.45
     - 2.33
     - 2.10
     - 2.46
   * - largest core device voltage (V)
     - 1.90
     - 1.83
     - 1.86
     - 2.01
   * - supply power, reference included (mW)
     - 9.45
     - 8.24
     - 8.21
     - 11.18

The tail keeps less than the planned 0.25 V at slow and cold, but the swing there
is nearly twice the 1.2 Vpp target, because the tank's parallel resistance
(about 265 to 315 Ohm with Q near 9) is above the 230 Ohm of the plan. The largest
device voltage at fast is an on bank switch, whose gate sits at VDD over a source
and drain at VSS, plus the little swing that reaches its channel.

Design failures
---------------

Core and tank
~~~~~~~~~~~~~

Frequency too high in the first cut
   Code 0 ran at 2.98 GHz because the pair, tail and wiring parasitics came in
   well under their 0.60 pF budget. The fixed MIM was enlarged to 1.10 pF
   differential and the bands re-centred on the typical plan.

Varactor span too small
   An 80/0.5 varactor on a 1.47 pF coupling cap gave 58 fF of span. With the well
   on VTUNE and the gate at VSS, a 2 to 2.7 Vpp swing spends part of each cycle in
   accumulation and part in inversion, which flattens the large-signal C-V curve.
   The varactor was enlarged to 160/1 per side on a 4 pF coupling cap.

Gaps between bands at slow
   At 120/1 the slow corner's least overlap was -7%, because the bank step grows
   with the MIM cap corner while the varactor's oxide does not. The 160/1
   varactor brought it back above 20%.

Tank common mode too low at slow
   With a 120 um PMOS pair the tank sat at 0.48 V at ss, -40 C and 1.62 V, which
   left the NMOS pair too little V_DS. The pair was widened to 200 um.

Bias and buffer
~~~~~~~~~~~~~~~

Buffer dead at slow
   A single self-biased inverter idled at 21 uA with a gain of 0.95 at 2.7 GHz,
   because at ss, -40 C and 1.62 V the two thresholds add up to nearly the
   supply. Two gain inverters were added ahead of the output inverter.

Duty cycle 0.25 at slow
   The sleep footer under the biased inverter moved its threshold away from the
   following stages. Every later stage now has an always-on copy of the footer,
   and the duty cycle is 0.43 to 0.53.

Wake branch sensed from the node it drives
   A tenfold copy taken from VTAIL cancels its own extra conductance. The copy
   is sensed from the reference node instead.

Wake branch overshoot
   A small switch in the gate path of the wake diodes made them lag, and VTAIL
   overshot to 0.93 V. The enable switches were moved into the sources.

No mid-rail switch at slow
   A transmission gate passing about 0.84 V is nearly off at ss, 1.62 V, -40 C,
   where the PMOS threshold is about 1.1 V. A plain bypass switch across the
   filter resistor therefore can't work at slow, and the wake branch sits
   directly on VTAIL.

Detector and comparator
~~~~~~~~~~~~~~~~~~~~~~~

Threshold at 1.42 Vpp
   The hold node rises only about 0.16 V per Vpp of differential swing, not the
   0.25 V assumed, because the rectification loss is larger. R_TH was set from a
   stepped-amplitude sweep, from 30 kOhm down to 17 kOhm.

Follower bias below VSS after wake
   The PMOS mirror gate, pulled to VDD in sleep, took about 50 ns to discharge,
   and the falling tank common mode dragged the follower gates to -0.34 V. The
   mirror gate is now clamped to VSS in sleep and its sources are cut from VDD,
   so the mirror starts fully on and REF overshoots upwards, the safe direction.
   The gate-bias current was raised from 10 to 20 uA and the coupling caps cut
   from 206 to 150 fF so that the bias recovers within the wake budget.

Detector sleep current
   The 0.15 um logic and clamp devices leaked 0.19 uA at ff, 85 C. They now use
   L = 0.25 um, and the two blocks leak under 1 nA. The leak is the pfet's: at
   ff and 85 C a 0.15 um pfet_01v8 leaks about 44 nA per um, while the nfet at
   0.15 um and either device at 0.25 um leak only pA per um.

PMOS-input comparator
   An NMOS pair would need its inputs near 0.8 V, which puts the follower gates
   above the 1.62 V supply at slow. The comparator has a PMOS pair in its own
   well tied to the tail, and the hold level sits near 0.2 V.

Whole macro and benches
~~~~~~~~~~~~~~~~~~~~~~~

Time step too small at the PD edge
   The wake bench's seeded noise source steps every 10 ps, and a step that
   landed exactly on the PD corner at 10 ns stalled the transient. The noise
   steps are offset by 5 ps.

Tuning points lost
   A ``shell`` redirection from the deck never reached a file in the run folder.
   The deck now echoes each point to its log, and ``benches/tuning_measure.py``
   reads the log.

Oscillation late at wake
   The first whole-macro wake run started oscillating only about 90 ns after PD
   fell at tt. VTAIL was final at 35 ns, but VGN, fed by 50 uA, had to charge
   the two NMOS gate nodes through about 1 pF each while the tank common mode
   fell from VDD, so the NMOS pair stayed nearly off. The bias now boosts the VGN
   replica fivefold, at the same current density, for about the first 30 ns of
   the wake, and VGN reaches about 1.0 V 20 ns after PD falls. The oscillation
   still appears only about 60 ns after PD falls at tt and 85 ns at slow, and
   the cause of the rest of that delay is not yet known.

Bias faults of the first cut
   Opening the wake branch stepped VTAIL by about +50 mV, the wake branch
   settled 6 to 11 mV off the final level at slow and fast, and the IREF switch
   leaked 0.62 uA into the pin at fast. The whole macro's sleep current at fast
   was 2.085 uA, over the specification's 2 uA. Every PMOS in the bias is now
   0.25 um or longer, the bias leaks 4.8 nA, and the macro 1.18 uA. The step
   came from the floating source node under the wake PMOS switch, and a first
   fix that cut both halves at the rails gave -20 to -60 mV from the skew
   between them. One driver now cuts the diode's source and pulls the PMOS
   mirror gate up on the same edge, and the step is about +5 mV at tt.

Wake level off at slow and fast
   The wake branch settles VTAIL -6 mV off at slow and +9 mV at fast against
   the 2.4 mV (0.3%) that BIAS_OK assumes, so BIAS_OK can rise before the filter
   node is within 0.3%. The rest of the error comes from the different drain
   voltages of the PMOS mirror and its sense device, which at slow needs about
   1.3 V source to gate. This stays open. READY still waits for the detector,
   so the error moves the tail current after READY and not READY itself, and
   the wake rows measure the swing directly.

VGN boost left VGN 200 mV high
   The first boost diode was switched in its drain, and at VGN near 1.2 V the
   switch dropped enough to push the diode into triode. The switch sits in the
   source, and the main replica diode has a switch of the same current density
   in its source, so the two drops cancel.

Boost end kicked the reference node
   Ending the VGN boost moved the reference node by +24 mV, and the wake mirror
   copied that onto VTAIL. The boost now ends at an earlier timer trip, about
   30 ns after PD falls, so the kick has settled before BIAS_OK.

Filter bypass dropped
   No kit switch passes the filter node (about 0.84 V) at ss, 1.62 V, -40 C,
   and a bypass closed at the start of the wake tied the reference node to the
   filter cap and starved the wake mirror. The plan's bypass across the filter
   resistor is therefore not built, and every switch in the bias sits at a
   rail.

Tail current below 3.0 mA
   The reference diode sits at V_GS (about 0.81 V) while the tail drain sits
   at 0.2 to 0.45 V, so the 1:30 mirror gives 2.65 to 2.9 mA. The swing is well
   above its targets, so this is left as it is.

READY after a 1 ns PD pulse
   With READY high, a 1 ns PD pulse at slow lowered READY, but READY rose again
   4 ns after PD fell, at 0.43 Vpp and falling, and stayed high for 22 ns with
   no swing (``signoff sim signoff/satlo.toml wake_pulse --corner slow``). PD
   cleared BIAS_OK and READY_INT only while it was high: 1 ns did not discharge
   the timer ramps, so BIAS_OK came back at once, and the detector's decision
   was stale. The bias now holds an internal reset, PD_INT, from PD until both
   ramps are low; PD_INT clears BIAS_OK, the ramps, the detector and the
   comparator. After the fix the same run gives READY 54 ns after the 1 ns
   pulse at 1.38 Vpp, and ``make block BENCH=bias_wake CORNER=slow`` gives
   PD_INT held 14.5 ns after that pulse and BIAS_OK 52 ns after PD falls,
   against 53 ns from a long sleep.

On bank switch over 1.95 V at fast
   The plan puts an on switch's source and drain at VSS, so its gate sees the
   whole supply, and the project row device_voltage read 1.995 V at fast (the
   6487224 run). The bias now taps VBANK_LO, about VDD/16, from the bottom of
   the VBANK divider, and the bit drivers pull an on switch's source and
   drain to it. ``signoff sim signoff/satlo.toml clock --corner fast`` gives
   1.848 V with the lowest band still at 2.330 GHz. The on switch has about
   0.1 V less overdrive at slow, where its resistance rises by roughly a tenth.

Parts not built yet
-------------------

Phase-noise model
   The model is not built. When it is, it must follow two rules. First, tail
   and bias noise reach the phase through pushing, and with AC-coupled
   varactors the pushing vanishes at the steepest point of the C-V curve and
   peaks away from it. The model must therefore sweep VTUNE for each of its
   codes and corners for the largest \|df/dI_tail\| as well as the largest
   K_V, and report the worse setting. Second, noise behind the bias filter is
   common-mode across the balanced tank, so ``.noise`` at the tank misses it
   and the impulse method can't reach it in the CI time. The model must take
   the tail-current noise density at 1 MHz from ``.noise`` (reference, filter
   and replica included, with 4kTR added for any poly resistor that ``.noise``
   shows silent), multiply it by the simulated df/dI_tail, and add that term to
   the total.
