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

Varactor gate bias
------------------

The varactor gates are biased at VSS through 12 squares of res_high_po. VSS is
the quietest node in the macro and the lowest bias there is, and any higher bias
(VBANK_LO, for example) would move the C-V step further up at slow and would put
that node's noise on both varactors in common mode. With the gate at VSS the
small-signal step of pfet_01v8 lies at about 1.15 V at slow and 1.0 V at fast, so
the curve is nearly flat below about 0.6 V at slow, where K_VCO falls to a few
MHz/V. The gate swings up to about 0.28 V below VSS at fast, which sets VTUNE's
absolute maximum at 1.65 V: the ``wake_rails`` bench at VTUNE 1.65 V in the CI
run of commit 07ceb26 gives a largest varactor voltage of 1.851 V at
slow, 1.902 V at tt and 1.929 V at fast, and at VTUNE 1.98 V it gives 2.256 V at
fast.

The gate-to-well voltage of a varactor reaches 2.2 to 2.5 V at fast in scratch
wake runs on commit 4d1b870. The device-voltage rows do not judge it, because
they take the three pairs \|V_GS\|, \|V_GD\| and \|V_DS\|.

Time steps
----------

Each long transient was run once at its step and once at half that step. The
wake decks and the tuning sweep run at the largest step that moves no printed
figure by more than 1%. The band change runs at 5 ps, where its frequencies
move 0.04%, but its settling time does not converge at any affordable step.

.. list-table::
   :header-rows: 1

   * - Bench, corner, commit
     - Step and half step
     - Largest change
   * - wake_alt, slow, 7d6b46f
     - 20 ps with 100 ps noise steps, against 10 ps with 50 ps noise steps
     - t_wake_ns 0.13%, swing_at_ready_vpp 0.19%, settled_swing_vpp 0.21%,
       vdev_margin_mv 1.4% of the margin (2.4 mV on 2.13 V), of which the
       solver step alone gives 0.4%; a 40 ps step moved the margin 1.5%
   * - tuning, slow, 4d1b870 (low-threshold cut)
     - 5 ps against 2.5 ps
     - frequencies 0.04%, K_VCO 0.6% except the smallest figure, which is near
       zero and moved 0.1 MHz/V; at 10 ps the frequencies moved 0.17%
   * - band_change, fast, earlier bank variant
     - 5 ps against 2.5 ps
     - static frequencies 0.04%; the settling time is read where a slow tail of
       about 0.1% crosses the band, and it moved from 25.2 to 18.6 ns, so it does
       not converge at any affordable step

The wake noise source steps every 100 ps and is scaled up by the sinc of its
step at 2.45 GHz, so that its one-sided density across the tank band stays that
of the ``.noise`` run. A 10 or 20 ps noise step forced about four solver steps
for each noise step (55,000 points over 250 ns), against about 20,000 now.

Crossings
---------

``make crossings`` runs each block's shortest bench, the bias supply-ramp hold,
the READY threshold deck and the whole-macro clock bench once at seven
crossings of the specification's ranges, from ``benches/crossings.toml``, which
stays outside ``signoff/``. The crossings are ss at 1.62 V and 85 C with high
res and cap (ss_lowv_hot), ff at 1.62 V and 85 C with low res and cap
(ff_lowv_hot), ff at 1.98 V and -40 C (ff_highv_cold), tt at 1.62 V (tt_lowv)
and 1.98 V (tt_highv), and the passives against the transistors: ss at 1.62 V
and -40 C with low res and cap (ss_passives_low), ff at 1.98 V and 85 C with
high res and cap (ff_passives_high). Every run below is on the folded C-only
extraction of the drawn core. The clock, core_osc, core_startup, bias_ramp,
bias_wake and buffer_drive figures come from ``make crossings`` on commit
057d06e, and the ready_threshold and detector_ready figures from the same
target on commit 72a5fd8, whose other cells are those of 057d06e. The
10-sample READY threshold at the two passive crossings is a row of
``signoff/satlo_crossing.toml``, which CI runs (see the README).

.. list-table::
   :header-rows: 1

   * - Figure (bound)
     - ss_lowv_hot
     - ff_lowv_hot
     - ff_highv_cold
     - tt_lowv
     - tt_highv
     - ss_passives_low
     - ff_passives_high
   * - clock, least tank swing, Vpp (0.8)
     - 1.408
     - 1.756
     - 2.175
     - 1.623
     - 1.922
     - 1.687
     - 1.618
   * - clock, output swing over VDD (0.8)
     - 1.093
     - 1.085
     - 1.079
     - 1.100
     - 1.081
     - 1.115
     - 1.071
   * - clock, OUTP-to-OUTN delay error, % of half a period (5)
     - 0.27
     - 0.16
     - 0.17
     - 0.23
     - 0.19
     - 0.28
     - 0.15
   * - clock, duty-cycle error, points (5)
     - 0.87
     - 0.63
     - 1.54
     - 0.95
     - 1.38
     - 2.10
     - 1.04
   * - clock, largest core device voltage, V (1.95 or VDD)
     - 1.641
     - 1.655
     - 1.875
     - 1.652
     - 1.869
     - 1.645
     - 1.870
   * - clock, awake power, mW (11, at tt)
     - 6.22
     - 6.61
     - 8.77
     - 6.17
     - 8.80
     - 5.83
     - 9.39
   * - core_osc, lowest frequency, GHz (2.38)
     - 2.102
     - 2.308
     - 2.330
     - 2.204
     - 2.215
     - 2.309
     - 2.105
   * - core_osc, highest frequency, GHz (2.52)
     - 2.522
     - 2.712
     - 2.749
     - 2.619
     - 2.641
     - 2.718
     - 2.541
   * - core_osc, least band overlap, % (10)
     - 55.8
     - 60.2
     - 59.9
     - 57.7
     - 58.3
     - 59.4
     - 56.1
   * - core_startup, start-up margin (2)
     - 2.64
     - 2.55
     - 3.75
     - 3.00
     - 3.10
     - 3.58
     - 2.52
   * - bias_ramp, PD_INT release after a 1 us ramp, ns (held to the end)
     - 79
     - 29
     - 37
     - 54
     - 58
     - 66
     - 54
   * - bias_wake, BIAS_OK after PD falls, ns (60)
     - 52.8
     - 47.5
     - 43.3
     - 51.4
     - 45.3
     - 54.9
     - 42.1
   * - buffer_drive, least output swing over VDD (0.9)
     - 1.092
     - 1.084
     - 1.079
     - 1.099
     - 1.080
     - 1.080
     - 1.069
   * - buffer_drive, sleep current, uA (plan 0.3)
     - 0.008
     - 0.430
     - 0.001
     - 0.002
     - 0.006
     - 0.000
     - 0.886
   * - detector_ready, swing at READY on an 18 mVpp/ns ramp, Vpp
     - 1.393
     - 1.334
     - 1.300
     - 1.333
     - 1.350
     - 1.330
     - 1.377
   * - detector_ready, crossing to READY, ns (20)
     - 16.9
     - 16.5
     - 15.0
     - 15.8
     - 16.8
     - 16.3
     - 17.1
   * - ready_threshold, READY threshold, Vpp (0.6 to 1.23)
     - 0.909
     - 0.922
     - 0.925
     - 0.900
     - 0.925
     - 0.916
     - 0.914

Every row of the specification that these benches measure holds at every
crossing on the extracted core, and no block needed mending there. The only
bench that stopped was core_osc, whose probes of the bank unit nodes did not
reach the extraction (design failures, "Probes lost in the core oscillation
bench"). The highest band edge at ss_lowv_hot, 2.522 GHz in core_osc, sits
0.1% above 2.52 GHz, less than at the CI corners. The READY threshold lies
between 0.900 and 0.925 Vpp at every crossing, against 0.671 to 1.100 Vpp
with the first cut's I_TH x R_TH. The tuning bench was not run at the
crossings. These block and clock runs were made before the tail device and
its mirrors were made 1 um long and were not rerun after it, so the table
is that of the 0.5 um tail.

These block budgets of the plan are missed, at the crossings as at the CI
corners, and no row judges them:

- bias_wake's tail current within 2% in 60 ns: 82 ns at ss_lowv_hot and
  tt_lowv, and up to 15 us at ff_passives_high. The wake branch leaves VTAIL a
  few mV off, and the filter takes that back over microseconds after
  READY_INT. BIAS_OK itself comes 42 to 55 ns after PD falls.
- bias awake current: 370 to 464 uA against 0.3 mA, with the 100 uA reference
  and the detector and comparator currents counted in it. The whole macro stays
  under 9.4 mW at every crossing.
- buffer sleep current: 0.886 uA at ff_passives_high and 0.430 uA at
  ff_lowv_hot against 0.3 uA. The 2 uA sleep row is set at fast (0.897 uA in
  all), and no crossing is hotter or at a higher supply.

Phase noise at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make pn-crossings`` runs the phase_noise bench once at every crossing of
tt, ss and ff with 1.62 and 1.98 V and -40 and 85 C, ss with high res and cap
and ff with low, from ``benches/crossings.toml``. The run on commit 08134b4
took 235.7 CPU-minutes of ngspice time over 300 runs in 62 minutes on the
machine's 8 cores, which the tuning and phase-noise sweeps shared for the
first 48 minutes. That is 19.6 CPU-minutes a crossing, against 11.9 a corner
in the CI run of commit 83acabc, where fewer runs shared the machine.
Every crossing meets -108 dBc/Hz at 1 MHz, and the worst point is code 0
a little below its steepest VTUNE at each. ss_lowv_cold is the slow corner
and ff_highv_hot the fast one. ff_highv_cold is also a row of
``signoff/satlo_crossing.toml``, which CI runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase noise at 1 MHz (dBc/Hz)
     - Worst point, code 0 at VTUNE (V)
     - Tail device term
     - Pair flicker term
   * - tt_lowv_cold
     - -112.74
     - 0.95
     - -118.1
     - -116.0
   * - tt_lowv_hot
     - -112.62
     - 0.76
     - -119.0
     - -115.6
   * - tt_highv_cold
     - -111.23
     - 1.00
     - -117.3
     - -113.4
   * - tt_highv_hot
     - -111.73
     - 0.82
     - -119.1
     - -113.6
   * - ss_lowv_cold
     - -115.32
     - 0.96
     - -121.4
     - -119.0
   * - ss_lowv_hot
     - -114.17
     - 0.78
     - -120.8
     - -117.5
   * - ss_highv_cold
     - -113.68
     - 1.02
     - -119.7
     - -116.1
   * - ss_highv_hot
     - -113.42
     - 0.84
     - -120.8
     - -115.6
   * - ff_lowv_cold
     - -110.62
     - 0.93
     - -115.7
     - -113.6
   * - ff_lowv_hot
     - -111.55
     - 0.74
     - -117.4
     - -114.5
   * - ff_highv_cold
     - -109.12
     - 0.99
     - -115.3
     - -111.0
   * - ff_highv_hot
     - -110.61
     - 0.80
     - -117.6
     - -112.5

The pair's flicker now leads at every crossing, 2.1 to 5.5 dB above the
tail device's own term.

Sweeps
------

``make tuning-sweep`` and ``make pn-sweep`` run outside CI from
``benches/sweeps.toml`` and feed the datasheet. The tuning sweep ran the
extracted macro at every code over VTUNE from 0 to 1.6 V in 0.1 V steps at
tt, slow and fast on the cells and benches of commit 04e2303, one corner at a
time. It took 30.4, 29.7 and 31.7 CPU-minutes of user time (12.1, 11.2 and
11.9 minutes of wall time, beside the phase-noise sweep) and gave 136 points
a corner with no failed point, each point's two windows agreeing within the
sweep's 0.1% drift limit. Its tables are ``doc/sweep_tables_tuning.rst``. The
largest K_VCO is -211 MHz/V at tt, -257 at slow and -198 at fast, all at code
0, and K_VCO stays within 3:1 of each code's largest from 0.7 to 1.3 V at tt,
from 0.8 or 0.9 to 1.3 V at slow and from 0.6 to 1.3 V at fast. An earlier
run on the working tree of commit 4a62240, before the detector's followers
were doubled, gave frequencies about 0.1% higher and the same windows.

The phase-noise sweep's first run, on commit bf57a28, ran past signoff's
default 30 minutes for a command bench, and the bench now has 90 minutes. The
first whole run, on commit 04e2303, found the impulses of one point bunched at
one phase (design failures, "Impulses bunched at one phase of the cycle").
``make pn-sweep`` on commit 8fa51d8 took 139.9 CPU-minutes of user time and
1.7 of system time in 26.2 minutes on 6 of the machine's 8 cores, with no
failed code. Its worst point at every corner is code 0 at VTUNE 0.8 V:
-110.1 dBc/Hz at 1 MHz at tt, -114.1 at slow and -109.0 at fast, within 0.6 dB
of the phase_noise bench's worst points in the CI run of commit 83acabc
(-110.3, -114.6 and -109.1). Its tables are ``doc/sweep_tables_pn.rst``.

Both sweeps above ran on the 0.5 um tail. After the tail and its mirrors
were made 1 um long, the tuning sweep ran again at tt on commit 08134b4,
beside ``make pn-crossings`` and a phase-noise sweep that was stopped
unfinished to free the machine for CI, so neither sweep has run whole on the
present cells. At tt every frequency of the table is 0.00 to 0.15% lower and
the largest K_VCO of each code 1.5 to 2.3% smaller, with the same 3:1
windows. The slow and fast corners of the tuning sweep and the whole
phase-noise sweep were not rerun, and the datasheet says so beside their
tables.

Drawn core
----------

``layout/satlo_core.py`` draws the core as plain layer boxes with klayout.db and
writes ``build/layout/satlo_core.gds``, 115.2 x 213.2 um (24,577 um2). The centre
column holds, from the bottom, the tail, the NMOS and PMOS pairs, the varactors,
the fixed MIMs, the three bit drivers and the seven bank rows. Each tank node
has a column of the MIMs whose top plate it is (the NMOS coupling cap, the
varactor coupling cap and the seven bank units) under a met5 trunk 29.4 um wide,
TANKP on the left and TANKN on the right, and the bottom plates reach towards
the axis. The VSS (met1) and VDD (met2) rails run in the gap between the
columns and the centre, and a ptap ring on VSS surrounds the core.

The NMOS pair is one row ABBA ABBA ABBA and the PMOS pair two rows, ABBA over
BAAB, each with dummies at the row ends. The tail lies on the axis under the
pairs, one row of 15 two-finger units with fingers 14 um wide and 1 um long,
between dummies and with a ptap strip at each end, because its top corners
lie 15 um from the tap below it (Magic's LU.2). The varactors, the coupling caps, the bank units and the unit resistors
mirror about the axis. The two fixed MIMs stand side by side, each plate
tab crossing the axis to the other trunk, so the pair is symmetric by a half
turn. The bank rows run XU2A, XU1A, XU2B, XU0, XU2C, XU1B, XU2D from the bottom,
so every bit's centroid lies on the middle row. Each unit resistor (0.69 x
105 um) is seven straight 15 um segments joined by met1, which LVS merges back.

Tank wiring
~~~~~~~~~~~

The script prints the resistance of each tank path of one side from its own
widths, lengths and cut counts, with the kit's sheet and cut resistances from
Magic's technology file (met1 and met2 0.125, met3 and met4 0.047, met5
0.029 Ohm per square; via1 4.5, via2 and via3 3.41, via4 0.38 and the MIM
contact 4.5 Ohm per cut). A path runs from the coil pin on the trunk, 107 um up,
to the tank-side terminal of its device. The figures below are those that
``make layout`` printed in the CI run named in the README.

.. list-table::
   :header-rows: 1

   * - Path, TANKP side
     - Ohm
   * - PMOS pair drains
     - 0.130
   * - NMOS pair drains
     - 0.222
   * - NMOS coupling cap, top plate
     - 0.093
   * - varactor coupling cap, top plate
     - 0.056
   * - bank units 0 to 6, top plates
     - 0.062 to 0.135
   * - fixed caps, top plate
     - 0.065
   * - fixed caps, crossed bottom plate
     - 0.141

The largest, 0.222 Ohm, stays below the 0.25 Ohm series allowance between coil
and core in ``cells/satlo.spice``, and ``tests/test_tank_allowance.py`` draws
the core and holds the allowance to the printed figure. Behind each bank MIM the
met2 bus from its plate to its switch adds 1.30 Ohm in series with the switch,
which no path above counts.

The C-only extraction with the allowance was set against Magic's RC extraction
once, outside CI, with ``parasitics = "rc"`` and the allowance taken out
(``signoff sim`` of a scratch copy of ``signoff/satlo_core.toml`` and
``benches/core.sp`` on the drawing of commit ed8cf77). The RC netlist has
10,413 resistors and 391 MOS fingers. Its runs for code 0 at VTUNE 0.1 V
finished, and those for code 7 had not finished when signoff's 30-minute limit
ended them, so only code 0 is compared.

.. list-table::
   :header-rows: 1

   * - Code 0, VTUNE 0.1 V
     - tt
     - slow
     - fast
   * - swing, C-only with 0.25 Ohm (Vpp)
     - 2.469
     - 2.263
     - 2.479
   * - swing, RC without the allowance (Vpp)
     - 2.254
     - 2.025
     - 2.204
   * - frequency, C-only with 0.25 Ohm (GHz)
     - 2.681
     - 2.570
     - 2.783
   * - frequency, RC without the allowance (GHz)
     - 2.666
     - 2.553
     - 2.764

The RC extraction gives 9 to 11% less swing and 0.6 to 0.7% less frequency.
The allowance stands for the tank wiring, and the rest of the loss lies inside
the devices, where the RC extraction adds contact, local-interconnect and poly
resistance (the varactor gates, the pair gates and the switch nodes). At the
same ratio the least swing of the rows, 1.38 Vpp (tank_swing at slow), would
be about 1.24 Vpp, above the 0.8 Vpp limit and above the 1.11 Vpp that READY
needs (90% of 1.23 Vpp), and the highest band at slow would be about
2.55 GHz against 2.52 GHz. No row judges the RC figures.

Extraction in the transistor runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make extract`` runs ``signoff extract layout/extract.toml``, which checks LVS
and writes Magic's C-only netlist, and then ``layout/merge_fingers.py``, which
folds the 391 MOS fingers into 50 instances with m, keeps every resistor, MIM
and wiring capacitor, and gives the nets of subcircuit instances their
schematic names (xu0.left for xu0_left). Both configurations name that file
as the core's ``extracted`` netlist, and signoff checks that it matches the
schematic and carries Magic's capacitance. On it the clock bench at tt runs in
27 s for its three runs.

Phase-noise and frequency model
-------------------------------

The model in ``model/`` runs as three command benches of
``signoff/satlo.toml``. Its decks wire the extracted core, the bias and the
tank's loads themselves (``model/circuit.py``), so that a DC source can sit in
series with one core pin and a drive source can take the coil's place. Every
deck runs on one ngspice thread in its own folder below the bench's run
folder, and keeps its CPU time in a ``.cpu`` file. READY_INT is held high
through 1 kOhm, as the comparator holds it once awake, and VTUNE comes through
a noiseless 1 kOhm with 1 pF, because the loop filter's noise belongs to the
PLL. An oscillating run starts as a wake ends: the reset is released and
ramp1 is still low, so the VGN boost holds VGN while the growing swing moves
the tank's common mode, and ends about 45 ns later. Without that start the
gate caps pushed the common-mode step into the VGN filter, and the frequency
still crept by 0.02% per ns 50 ns into the run.

The frequency-modulation part runs at codes 0, 4 and 7. A first run per code
reads the slopes at VTUNE 0.1 V and then ramps VTUNE to 1.5 V over 140 ns, and
the cycle-by-cycle frequency against VTUNE gives K_VCO and the steepest VTUNE.
A second run reads the slopes at the steepest VTUNE and 0.2 V either side. At
each VTUNE the run holds a base state and then steps each group up and down
in turn, 6 ns to settle and 4 ns to read, and the slope of a group is the
change of frequency over the change of its nodes' mean in the same cycles.
The groups are the core's VTAIL pin (a 5 mV source in series), both varactor
gates (5 uA into each), the bank unit nodes that are on and those that are
off (0.4 uA into each), the tail node (30 uA, read as the pair current's
change) and both NMOS gates (20 mV in series with the core's VGN pin, stepped
last because the gates follow their pin through about 10 ns of RC). One
``.noise`` run per point, with the macro awake, forms the sum of (df/dV_i) v_i
over the nodes with controlled sources, so that noise from a shared source
adds as voltages, and then each group's sum alone for the printed terms. A
copy of the tail device at the operating point of the core's own gives the
density of its channel current, which no node carries and which adds as a
power.

The impulse part runs once, at the point whose modulation terms are worst. It
puts 32 charge impulses of 50 fC (raised cosines 20 ps wide) into TANKP across
one cycle, eight in each of four runs 8.13 ns apart after a 30 ns settle, and
reads each phase step from a least-squares fit of the zero crossings 2 ns
before the impulse and 4 to 6 ns after it, by which time the amplitude has
recovered. A fifth run without impulses, fitted over the same windows, gives
the drift that is taken off. The steps give the sensitivity as phase per
coulomb, Gamma/q_max, which is all that equations (9) and (10) need.
Each pair device's drain current density over the cycle comes from ``.noise``
of a copy of the device with every terminal on a source at its voltage at
that phase, which gives the noise modulation function and, at the zero
crossing, the density. Every other source at the tank (the coil's loss, the
switches, the varactors, the gate resistors at RF, the buffer and detector
inputs) comes from one ``.noise`` run at the differential zero crossing,
referred to a current across the tank, less the four pair devices, and is
weighted by the differential sensitivity, whose mean is zero by symmetry.

The frequency part (``model/frequency.py``) drives the tank ports with a
sinusoid of the settled swing in place of the coil, takes the large-signal
capacitance from the quadrature fundamental of the drive current, adds the
coil's 20 fF of end capacitance, and solves the series R-L coil's resonance
against it. The swing comes from the settled transient of the same point,
and no transient's frequency feeds the model.

The impulse count was doubled once at slow, code 0, VTUNE 1.156 V, on the
scratch runs of the model while it was built (bias of commit 7d8a2c9):

.. list-table::
   :header-rows: 1

   * - Impulses
     - 8
     - 16
     - 32
     - 64
   * - rms phase step (mrad per fC)
     - 0.1351
     - 0.1489
     - 0.1633
     - 0.1647
   * - change against half the count
     -
     - +10.2%
     - +9.7%
     - +0.9%

The rms moves by less than 2% from 32 to 64 impulses, and the bench uses 32.
Sixteen impulses of 100 fC gave an rms 0.3% from that of 50 fC.

The staircase windows were cut from 6 ns to settle and 4 ns to read to 5 and
3 ns, and the VTUNE ramp from 140 to 100 ns, to fit the CPU budget. At slow
the total at 1 MHz moved from -114.44 to -114.59 dBc/Hz and no term by more
than 0.4 dB (the phase_noise bench in the CI run of commit 1747aab against a
scratch ``signoff sim`` on the model of commit 9fe1701).

The table below is the phase_noise bench in the CI run of commit 9fe1701. The
worst point is code 0 at 0.2 V below its steepest VTUNE at every corner,
where the tail current's pushing through the varactors peaks. The printed
terms are each group alone, and the total adds the groups that share a
source as voltages, so the terms do not add up to the total exactly.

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
     - -78.7
   * - phase noise at 1 MHz
     - -110.3
     - -114.6
     - -109.2
   * - phase noise at 10 MHz
     - -136.1
     - -139.4
     - -135.3
   * - term: tank and every other source at the tank
     - -130.7
     - -132.1
     - -129.7
   * - term: pair channel noise
     - -122.4
     - -124.9
     - -121.8
   * - term: pair flicker
     - -114.6
     - -120.3
     - -112.6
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
     - 169.5
   * - core and bias power (mW)
     - 6.23
     - 5.12
     - 7.11
   * - rms ISF of TANKP
     - 0.479
     - 0.408
     - 0.458
   * - tank noise current (pA/rtHz)
     - 7.54
     - 6.87
     - 7.97

Every bias term (VGN and the NMOS gates, the VTAIL pin, the bank nodes) lies
at least 15 dB under the -108 dBc/Hz limit at every corner. The two terms
that hold the total back are core terms: the tail device's own flicker, which
reaches the frequency through pushing at 18 to 31 MHz/mA there, and the pair's
flicker, upconverted through the mean of the effective ISF. Together they
put the -115 dBc/Hz stretch at tt out of reach. The tail device has since
been made 1 um long (design failures, "Phase noise over the limit at the
cold end of the fast devices"), which takes its term down by about 4.7 dB,
and the pair's flicker now leads at every corner. A smaller mean effective
ISF (a more symmetric waveform) is the way to lower it, and it changes the
drawn core.

The frequency model agrees with the oscillating macro within 0.090% at tt,
0.079% at slow and 0.129% at fast over the 16 points (model_freq, same run),
the model always high by 0.05 to 0.13%.

CI time
-------

The table below comes from the clean-clone ``.ci/run`` of commit e8caae7 on an
8-core machine with an empty HOME, written by ``python3 doc/cpu_table.py`` from
that run's ``build/signoff/satlo`` folder. For a deck bench the table gives
each single-threaded ngspice run's time from its deck being written to its
log's last write, which is its CPU time only while no more runs than cores
share the machine. For the model's benches, marked (model), it adds up the CPU
time that the model kept for each of its ngspice runs. The shell's own count
for the whole run was 255.7 CPU-minutes of user time and 2.7 of system time in
2549 s (exit status 0), against the 180 CPU-minute budget, so the budget is
missed, and the longest single ngspice run was a band_change corner at 757 s,
against the 15-minute limit. The budget row stands in ``signoff/pending``. The
same run's ``signoff/satlo_crossing.toml`` took 33.7 minutes over its 20 READY
threshold runs and its phase-noise bench at ff_highv_cold (18.3 of them,
longest ngspice run 161 s), and ``signoff/satlo_core.toml`` 1.5 minutes over
its 3 core runs, by the same script on their folders.

The figures vary from run to run on this machine far more than the circuit
explains. The clean-clone runs of commits 88b05b3 and 2c7dfca, with the same
configurations, took 290.0 CPU-minutes in 2730 s with band_change at 671 s and
294.5 CPU-minutes in 2854 s with band_change at 890 s, and that of commit
08134b4, whose ``signoff/satlo.toml`` is the same, took 185.3 CPU-minutes of
user time in 1644 s for that configuration and its faults, and stopped
there. The clock bench at tt run alone, one run at a time, gave 39 s on the
cells of commit 249a487 and 104 s on those of 08134b4 for its first run, and
80 s against 56 s for its second, while the same two decks run side by side
outside signoff took 42 and 50 s over the same 8424 time points and nearly
the same iterations. The CI run of commit 83acabc took 165.0 CPU-minutes in
all. Which part of the rise the 1 um tail causes was not run down.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run (s)
     - All runs (min)
   * - faults/nmos_coupling_same_side/run/spec/startup
     - 3
     - 2
     - 0.1
   * - faults/tail_reference_three_units/run/spec/startup
     - 3
     - 2
     - 0.1
   * - faults/vgn_filter_cap_left_out/run/spec/phase_noise_gates (model)
     - 6
     - 41
     - 2.1
   * - spec/band_change
     - 2
     - 757
     - 24.5
   * - spec/buffer_loop
     - 3
     - 1
     - 0.0
   * - spec/clock
     - 5
     - 55
     - 3.9
   * - spec/model_freq (model)
     - 144
     - 19
     - 21.5
   * - spec/phase_noise (model)
     - 75
     - 178
     - 49.2
   * - spec/phase_noise_gates (model)
     - 6
     - 41
     - 1.9
   * - spec/ready_threshold
     - 30
     - 61
     - 25.2
   * - spec/sleep
     - 1
     - 1
     - 0.0
   * - spec/startup
     - 3
     - 1
     - 0.1
   * - spec/supply_ramp
     - 2
     - 423
     - 12.8
   * - spec/tuning
     - 3
     - 561
     - 27.5
   * - spec/wake
     - 30
     - 86
     - 32.9
   * - spec/wake_alt
     - 3
     - 77
     - 3.4
   * - spec/wake_pulse
     - 3
     - 239
     - 11.3
   * - spec/wake_rails
     - 5
     - 83
     - 6.2
   * - model benches
     - 231
     -
     - 74.6
   * - total
     - 327
     -
     - 222.6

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

Tuning not monotonic
   With the varactor n-wells on VTUNE beside source and drain, the gate swung
   into accumulation at low VTUNE, and code 0 at slow rose from 2.586 GHz at
   0.1 V to 2.662 GHz at 0.7 V before it fell to 2.486 GHz at 1.5 V. The
   varactors are now in inversion, with the n-well on VDD, source and drain on
   VTUNE and the gate AC-coupled from the tank and biased at VSS. The gate can
   no longer rise to the well, so the C-V curve has one slope.

Inversion-mode span too large
   The figures of this and the next two entries come from the tuning bench and
   scratch wake runs made while commit 4d1b870 was designed. At the old size
   (160/1 on a 4 pF coupling MIM) the inversion device gave about 320 fF of
   differential span, 2.5 times the plan, with K_VCO to match.
   The coupling MIM was cut to 22.4 um square (about 1 pF, some 0.6 of the
   inverted varactor), the varactor set at 220/1 and the fixed MIM grown from
   16.4 to 17.6 um square to re-centre the bands.

Varactor over 1.95 V at VTUNE 1.5 V
   With the 4 pF coupling MIM the gate carried about 77% of the 2.7 Vpp swing
   at fast, so a varactor saw more than 2 V from gate to channel. The smaller
   coupling MIM divides the gate swing against the inverted varactor, which
   is largest exactly where VTUNE is high, and the varactor now reaches
   1.78 V at VTUNE 1.5 V at fast (``wake_alt`` in the CI run of 07ceb26).

Hold switch on the varactor gates
   An NMOS on SETTLE that held each varactor gate at VSS through the wake saw
   2.09 V at fast, because the gate dips below VSS while the switch's own gate
   is at VDD, and awake its drain junction conducted on the negative peaks. It
   was dropped. The gate-bias resistor was cut from 61 to 12 squares instead,
   which brings the gate back from the wake step in about 10 ns and, with the
   smaller coupling MIM, puts the resistor's RC corner above 1 MHz.

Low-threshold varactor tried
   With the well on VDD the small-signal C-V step of a 10/1 pfet_01v8 with its
   gate at VSS sits at about 1.15 V at slow, 1.05 V at tt and 1.0 V at fast, and
   a first cut moved to pfet_01v8_lvt to centre it. The plan's device is
   pfet_01v8, and it gives the same coverage, because the gate's own swing
   spreads the large-signal step over about 0.6 to 1.5 V. ``signoff sim
   signoff/satlo.toml tuning`` on commit b9778fd gives 2.580 GHz highest at slow,
   2.336 GHz lowest at fast and at least 53.8% overlap, with no rising step.

Phase noise over the limit at the cold end of the fast devices
   No configuration ran the model at ff, 1.98 V, -40 C, where the phase_noise
   bench on the extracted core of commit 249a487 gives -107.4 dBc/Hz at
   1 MHz, code 0 at VTUNE 0.99 V, with the tail device's own term at
   -110.6 dBc/Hz against -113.2 at fast (scratch ``signoff sim`` with that
   crossing as a corner). A rerun of it on a loaded machine reproduced the
   worst point and its modulation terms (-110.0 dBc/Hz) and then ran past
   signoff's 30 minutes in its impulse part. At -40 C the tail carries its
   3 mA with more transconductance, so its flicker current rises, and the
   frequency's sensitivity to the tail (VTAIL slope -1223 MHz/V against -819
   at fast) rises with it. A scratch ``.noise`` run of one nfet_01v8 at
   3 mA, ff and -40 C gives 124 pA/rtHz at 1 MHz at 300/0.5 um, 73 pA/rtHz at
   420/1 and 400/1 um and 55 pA/rtHz at 630/1.5 um, so the length sets the
   flicker and the width hardly does. The tail is now 420/1 um, 30 units of
   14 um, and every mirror on g0 is 1 um long at its old current density
   (the reference, the wake branch's copy and diode, the copies for the
   detector and comparator, the replica's sink, the boost's sense and sink),
   so that each keeps its ratio to the reference over the corners. The
   followers keep 0.5 um. The reference V_GS, and with it VTAIL, rises by
   -0.2 to 10.5 mV over the corners (scratch ``.op`` of the two diodes at
   100 uA). The first attempt
   met the limit: -109.1 dBc/Hz at ff, 1.98 V, -40 C with the tail device's
   term at -115.3, and every crossing meets it ("Phase noise at the
   crossings" above). The device-voltage margins at fast move by less than a
   tenth of each listed figure (scratch ``signoff sim`` of the wake benches at
   fast on commit 08134b4): -12.4 to -13.6 mV (wake), -29.3 to -30.7 mV
   (wake_alt), -234.6 to -233.6 mV and -9.6 to -9.2 mV (wake_rails at VTUNE
   1.98 and 1.65 V). The 14 um fingers raise the core by 9 um.

Bank
~~~~

The first four entries below come from scratch whole-macro runs made while the
bank of commit edffe7d was designed, at the corner each names.

Off bank units below VSS after the wake
   In sleep the VBANK divider was off and every unit node sat at 0 V. At wake
   the tank's common-mode fall kicked the off units to -0.72 V at slow, and
   their PMOS bias device, with its body on VDD, passed only about 0.03 uA/um
   near VBANK at ss, -40 C, so the nodes were still near -0.4 V 300 ns later
   and the swing crept. The divider is now cut above VBANK_LO in sleep, so
   VBANK rests at VDD and precharges every unit there, and the common-mode
   fall carries the units down towards VBANK instead of below VSS. The off
   bias is a transmission gate, an NMOS pass beside a PMOS whose n-well sits
   on VBANK. At slow, code 0, VTUNE 0.1 V the unit nodes now stay above 0.47 V
   and reach VBANK within 20 mV about 110 ns after PD falls.

Divider cut lifted VBANK_LO
   With the sleep cut at the bottom of the divider, its gate kick lifted
   VBANK_LO to 2.06 V at fast at wake. The cut now sits between VBANK and
   VBANK_LO, with a MIM on the cut node to take up the kick.

VBANK collapsed on a live band change
   A change from code 7 to 0 draws about 3 pC from VBANK, and at fast VBANK fell
   to -0.1 V, which put 2.0 V on the NMOS pass. VBANK now carries a 10 pF MOS
   capacitor, the divider runs at about 150 uA (2.7 kOhm at VBANK), and the
   PMOS pass stays at 40 um, because at 120 um its channel charge at turn-on
   pulled BIAS below VSS.

Band change slow at slow
   Without the NMOS pass a change from 7 to 0 took about 90 ns at slow to bias
   the newly off units, and with it about 33 ns. The rest of the first
   figure (244 ns from 0 to 7 at slow) came from the old varactor gate bias
   (about 20 kOhm on 4 pF); on the varactor network above, ``signoff sim
   signoff/satlo.toml band_change --corner slow,fast`` on commit 92ea28a gives
   55.5 ns at slow and 10.4 ns at fast.

Bit drivers over the supply at fast
   The device-voltage margin over the whole wake counts every MOS in the core,
   and at fast, where the bound is the 1.98 V supply, the static CMOS of the
   bit drivers overshoots the supply on its own edges. Three attempts were
   made, each run as ``signoff sim signoff/satlo.toml wake wake_alt wake_pulse
   --corner fast --samples 0``. First, a three-input NOR on bn, PD_INT and
   SETTLE gave -38 mV, because the PD_INT pull-up stack charged a node left
   floating in sleep and lifted PD_INT to 2.018 V. Second, the NOR was cut to
   bn and SETTLE (SETTLE is high in sleep too, so PD_INT is not needed) and
   SETTLE was driven by three stiff stages, which gave -82 mV from the last
   stage's own input edge (SETTLE at 2.055 V). Third, SETTLE went back to one
   weak inverter with a 170 fF MOS cap, and the code inverter was widened to
   hold bn, which gives -11.3 mV (wake), -26.3 mV (wake_alt) and -28.5 mV
   (wake_pulse) at commit 92ea28a, each at a gate-inverter or stack node of the
   bit drivers. Any CMOS node that rests at the supply overshoots it by a
   little on the edges of its input, so the rows stay listed at fast. At tt
   and slow the bound is 1.95 V, and in the CI run of 07ceb26 the wake benches
   keep at least 95 mV of margin at tt and 259 mV at slow.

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

NMOS pair over 1.95 V at wake
   Found and fixed in wake runs at fast on commit 7d6b46f. VGN was pulled to VSS in sleep. At wake the NMOS gates rose from VSS and
   coupled about 0.2 V through their 1 pF MIMs onto a tank still at VDD, so the
   tank reached 2.17 V and the pair saw 2.08 V from drain to source at fast. A
   small NMOS from VDD now parks VGN about one threshold below VDD in sleep
   (1.447 V at fast, 1.081 V at slow), so at wake the NMOS gates only fall. The
   pair peaks at 1.67 V at fast over the wake samples of the CI run of 07ceb26, and the lowest-band wake at slow came from
   104.4 to 81.7 ns (``wake_alt``, commit 7d6b46f).

Half-biased oscillator after a power-up with PD low
   With both supplies ramped from 0 V to 1.62 V in 1 us and PD held low
   (``supply_ramp`` deck at slow on commit efeee67, before the fix), PD_INT let
   go near 0.9 V, READY rose near 1.33 V and turned the wake branch off while
   VTAIL sat 40 mV under the reference node, because the reference current from
   the kit PMOS mirror still rose with the supply. VTAIL then crept back through
   the filter, and 300 ns after the ramp the swing was 1.41 Vpp against 2.12 Vpp
   from a wake with the supply up. A supply-good level would have to trip above
   the supply at which the reference stops moving and below 1.62 V at every
   corner, which no threshold-based detector can do. The bias instead holds
   PD_INT while the supply rises steeply: a 1 pF MIM from VDD feeds a diode
   whose current, mirrored four times, is compared with one eighth of IB_DET.
   The comparison also holds PD_INT while IREF is absent, and with VDD steady
   the detector carries no current. ``make block BENCH=bias_ramp`` gives PD_INT
   released 91 ns (slow), 56 ns (tt) and 35 ns (fast) after the end of a 1 us
   ramp. A ramp that takes up to 3 us at slow, 2 us at tt or 1 us at fast is
   held to its end, and a 2 us ramp at fast is let go at 1.33 V. A slower ramp finishes the
   wake while the supply still rises, and its swing reaches the settled value
   only through the filter, over microseconds; no row judges that case.

VGN noise over the phase-noise limit
   The first model runs on the bias of commit 7d8a2c9 (scratch ``signoff sim``
   of the phase_noise bench at slow) gave -102.7 dBc/Hz at 1 MHz from the slow
   nodes alone at code 0 and VTUNE 0.1 V, and -98.8 dBc/Hz at the steepest
   VTUNE, where the NMOS gates move the frequency by about 2.5 times as much
   through the varactors. VGN carried 103.5 nV/rtHz at 1 MHz at slow (114.6 at
   tt, 126.3 at fast), mostly the flicker of the replica diode (w 2, l 0.15),
   the sense device xmsense and the sink xmsink, and the gate-bias resistors
   passed it whole to both gates. The replica now drives an internal node,
   vgnr, which feeds the VGN pin through xrvgnf (about 340 kOhm) onto xmcvgnf
   (about 10 pF), a corner near 40 kHz. The replica diode is seven w 17.5,
   l 0.15 devices in series, 61 times the old gate area at the pair's
   current density, because a single long device tracks the 0.15 um pair
   about 3.5 times worse over the corners (58 against 16 mV). A scratch
   ``.noise`` run of the awake macro with READY_INT held high gives VGN
   4.0, 4.8 and 5.9 nV/rtHz at slow, tt and fast, about equal parts the
   filter resistor's own noise and the flicker of xmsense and xmsink. Seven
   series devices for xmsense and xmsink as well were tried and dropped: they
   put about 2.7 pF on g0, which only IREF charges, and BIAS_OK came 10 to
   14 ns later, for 0.2 to 0.7 nV less.

VGN filter fault no longer caught
   In the CI run of commit 08134b4 the planted fault vgn_filter_cap_left_out,
   which leaves the VGN filter cap out, moved pn_vgn_term from -136.7 to
   -139.3 dBc/Hz to -125.4 to -126.1 dBc/Hz over tt, slow and fast, short of
   the row's -123 limit, where the 0.5 um mirrors had reached -121.1 at fast.
   The replica's sense and sink devices are 1 um long since the tail mirror
   was lengthened, and with the filter out VGN carries less of their flicker.
   The design is not made noisier to catch it, so the fault stays in and is
   listed in ``signoff/pending`` as a miss.

VGN filter against the wake
   At fast VGN is parked about 0.45 V above its awake level, and a 10 pF
   filter can't move that through its resistor within the wake. The boost
   replica now sits on the VGN pin itself and holds it from the fall of PD
   until ramp1, which starts once READY_INT and BIAS_OK are both high, trips
   about 45 ns later. Ending the boost at the first timer trip, as before,
   left VGN 27 mV low at fast. Cutting the boost's sink before its source let
   the source's 250 uA lift VGN by 23 mV, so the sink half now follows two
   gate delays later. The boost hands over within -7 to +9 mV of vgnr over the
   corners (bias_wake block bench, new figure vgn_handover_mv).

VTAIL noise through the tail
   The tail filter's resistor gave VTAIL 3.5 to 4.8 nV/rtHz at 1 MHz. It is now
   about 370 kOhm into 40 pF (xrfilt l 400, xmcfilt w 1200), a corner near
   11 kHz, and VTAIL carries 0.84, 1.00 and 1.18 nV/rtHz at slow, tt and fast,
   12.2 to 12.5 dB less. The wake branch drives VTAIL directly, so the wake
   rows hardly move, but the wake level's error of -5 mV at slow and +8 mV at
   fast now returns through a 15 us time constant rather than 2.4 us.

VGN is no longer stiff while awake
   The NMOS gates return charge to VGN when the swing changes, because their
   caps are nonlinear, and the filter cap now takes it up. A band change at
   slow moves VGN by about 18 mV, which returns over about 4 us, a frequency
   creep of about 0.07% that the 0.1% band_settle row does not see. An
   oscillating run that starts from the awake operating point without the
   boost sees VGN rise 45 mV at slow as the swing grows, so the model's runs
   start with the boost on.

READY after a PD pulse close to its guard
   With the filters in place, wake_pulse at slow gives 0.632 Vpp at the READY
   rise after the 50 ns PD pulse (1.29 Vpp before). BIAS_OK opens READY's gate
   and, through SETTLE, switches the bank in on the same edge, and switching in
   code 7 collapses the swing from 2.15 to 0.70 Vpp for a few ns. The slower
   VTAIL and VGN after the pulse start the oscillation about 10 ns later, so
   the detector's decision now falls on that edge. The row
   ready_guard_pd_pulse is met with 32 mV to spare. Releasing SETTLE before
   READY's gate opens would remove the race; a 20 times wake branch reached
   only 0.71 Vpp and was not kept.

Frequency far from settled when READY rises at code 7
   The wake benches now print the frequency over the 20 cycles after READY's
   last rise against that of the last 20 cycles of the run
   (freq_err_ready_pct). In the CI run of commit 9fe1701 it is 0.15 to 0.19%
   at tt, 0.06 to 0.11% at slow and 0.04 to 0.08% at fast over the wake
   bench's 30 samples (code 0), but 4.82% for wake_alt at fast and 4.17% and
   2.76% for wake_pulse at tt and fast (code 7, VTUNE 1.5 V). The figures at
   code 7 were the same before the bias filters changed. At code 7 the
   frequency is still moving when READY rises, so a PLL or a band search that
   trusts READY there sees a frequency several percent off for a while. The
   cause was not run down; the race of BIAS_OK and SETTLE in the entry above,
   which switches the bank in on the edge that opens READY's gate, is the
   likely one. No row judges the frequency at READY. In the CI run of commit
   96e1451, after the threshold of V_GS/8, the doubled followers and the
   degenerated comparator loads, the figures at code 7 are 0.006 to 0.061%
   (wake_alt) and 0.014 to 0.118% (wake_pulse) over the three corners, within
   the 0.020 to 0.127% of code 0, so the case left ``signoff/pending``. Which
   of those changes removed it was not run down.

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

Threshold spread wider than planned
   The ready_threshold bench (CI run of commit d67e20c) gives a mean of
   0.870 Vpp at tt, 0.761 Vpp at slow and 0.940 Vpp at fast, with a sigma of
   about 30 mVpp in each corner's 10 samples, against the 20 mVpp (60 mVpp at
   3 sigma) of the plan. The 30 samples still lie inside the 0.66 to 1.04 Vpp
   window, and 10 samples at the ss_passives_low crossing reach 0.626 Vpp.
   Ten samples give only a rough sigma, and the spread is left as it is.

Threshold under its guard at a crossing
   With the drop I_TH x R_TH from the reference, 30 fixed-seed samples at the
   ss_passives_low crossing gave 0.553 to 0.728 Vpp, a mean of 0.667 and a
   sigma of 33.4 mVpp, so mean less three sigma was 0.567 Vpp, under the
   0.6 Vpp guard, while ff_passives_high reached 1.122 Vpp against 1.23. The
   drop followed the poly corner by about 24%, and a per-device sensitivity
   run put 21 of the 33 mVpp in the reference mirrors of the bias and the
   detector. Raising the drop by 5% with larger devices left only 0.08 Vpp
   above the guard at the low crossing and 0.04 Vpp under the bound at the high
   one. REF now taps one eighth of a diode's V_GS above the replica hold
   through eight equal poly units, so the drop follows neither the poly corner
   nor the mirrors. The followers and replicas have twice their gate area and
   the comparator pair four times, and the comparator's loads carry source
   resistors of about 20 kOhm. Loads of four times the area slowed the mirror
   after a short PD pulse, so that READY rose early at 0.21 to 0.43 Vpp in the
   detector_ready bench. The same 30 samples now give 0.881 to 0.947 Vpp and a
   sigma of 16.4 mVpp (scratch ``signoff sim`` runs on the cells of commit
   72a5fd8). The wake is about 10 ns later at slow, and the detector's input
   capacitance grew from 19.4 to 32.0 fF a side.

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

Noise source stalled the wake at 100 ps steps
   With 100 ps noise steps delayed by exactly half a step, ngspice stalled on
   the PD corner at 10 ns at every corner (a time step of 2.5e-23 s). The noise
   steps now start 0.37 of a step late, and delays of 5 to 80 ps all ran.

Noise run with nothing to save
   The stress include's ``.save`` lines left the ``.noise`` run of the wake
   decks with nothing to keep, and it aborted. The deck saves all before it.

Wake read before the swing settled
   At slow, code 0, VTUNE 0.1 V, the old measurement printed 100.5 ns while the
   swing still grew 0.016 Vpp per 25 ns and came within 10% of settled only near
   370 ns. ``benches/wake_measure.py`` now fits a line over the whole settling
   window (from 140 ns after the last PD fall to the end of the run) and refuses
   a run whose swing moves more than 1% per 100 ns there. On the old bank bias it
   refused that run with +4.27% per 100 ns.

Settling artefacts in the tuning sweep
   On the low-threshold cut the sweep at slow showed two rising steps (0.074%
   and 0.023%) in the flat stretches, because the amplitude was still settling
   between 30 and 46 ns and the frequency followed it. In 150 ns runs the same
   points fall as they should. The sweep reads 20 cycles after 30 ns with a
   drift check of 0.1% between two windows, ten times the 0.01% that counts as
   a rising step, so a slow settling tail can still show as a rise. On the
   present circuit no corner shows one.

Clock bench at a crossing came up with the bank held off
   At ss_lowv_hot on commit efeee67 the clock bench gave 2.426 GHz and
   2.006 Vpp for code 7 at VTUNE 1.5 V, where core_osc gives 2.086 GHz. Its
   operating point had put PD_INT at 0.74 V, a mid-rail DC solution of the loop
   through the timer ramps, and from there BIAS_OK fell and SETTLE held every
   band switch off through the 42 ns run. A real start comes from sleep or a
   supply ramp and can't reach that point, but every bench that starts from the
   awake operating point can. The harness now gives the operating point the
   guess PD_INT = 0 (``.nodeset``), and the same run then gives 2.094 GHz.
   The bias with its supply-ramp hold found the released point in the clock
   bench at every CI corner and at three crossings without the guess, but in
   the CI run of commit dbb2a37 the startup bench at slow came up in the same
   wrong state: 2.416 GHz and a start-up margin of 3.23 for the lowest band.
   With the guess (commit d67e20c) it gives 2.079 GHz and 2.35.

READY threshold bench stopped at READY
   The threshold deck ends its transient with ``stop when`` once READY passes
   0.9 VDD, which halves the run, and ngspice then prints "doAnalyses: Too many
   iterations without convergence". A run to the end gave the same waveform up
   to that point (largest difference 0.0), so the line is not a failure. The
   deck's comment says so.

Sweep parameter not seen inside an expression
   ``signoff sim --at slope=...`` refused the threshold deck because the deck
   used ``slope`` only inside another ``.param`` expression. The ramp's
   expression now sits on the swing source's own line, where the parameter is
   seen.

Threshold deck needed the bit-driver subcircuit
   The threshold deck loads VBANK, VBANK_LO and SETTLE with three real bit
   drivers. signoff supplies only the blocks that a deck instantiates, so the
   deck includes ``cells/satlo_core.spice`` for ``satlo_core_bit``.

Impulse runs stalled
   A run of 32 impulses at slow stopped with "Timestep too small" (a step of
   6.25e-24 s) at the first corner of an impulse, on a node in the bias. The
   impulses are now raised cosines, which have no sharp corner, and a model
   run that stalls is run again with its source corners moved by 1.3 ps, then
   2.9 ps. The impulse and staircase measurements read the times that the run
   that finished used.

Noise runs off the awake point at ff, 1.62 V, -40 C
   The model's ``.noise`` runs solved their operating point from a
   ``.nodeset`` guess alone, and at ff, 1.62 V, -40 C ngspice settled on the
   mid-rail DC point of PD_INT and its timer ramps (PD_INT at 0.770 V,
   SETTLE at VDD), so the bench stopped and that crossing had no figure. The
   noise decks now hold PD_INT at VSS and both ramps at VDD with DC sources,
   as ``benches/awake.spice`` holds them through a transient's operating
   point, and the bench accepts the point only where each of those sources
   carries under 1 uA. There they carry 1.6 pA, and the bench gives
   -109.0 dBc/Hz on the cells of commit 249a487 (scratch ``signoff sim``).
   The tank deck, which had no awake check, has the same hold and check.

Frequency drift check of model_freq tripped
   With the VGN filter in place and the model's runs starting with the boost
   on, the oscillating run at slow, code 0, VTUNE 0.1 V moved by +0.102%
   between its two read windows after an 8 ns settle, against the 0.1% that
   the check allows. The settle is now 12 ns, and the same run gives an error
   of 0.079% against the model (scratch ``signoff sim`` of model_freq at
   slow on the cells and model of commit 1747aab).

Rows passed a miswired macro
   The clock rows measured each output's swing alone, so a copy of the macro
   with both buffer inputs on TANKP still gave an output swing of 1.089 of VDD
   at tt. The clock bench now writes both outputs and ``benches/clock_measure.py``
   prints the worst error of the OUTP-to-OUTN delay against half a period and
   the worst duty-cycle departure from 50%, over 20 cycles at both settings.
   The miswired copy gives a delay error of 100.03% against the 5% of the new
   row out_delay (scratch ``signoff sim`` at tt on commit 4a62240 with a
   copy of ``cells/satlo.spice``), and the tests in
   ``tests/test_clock_measure.py`` fail outputs in phase, an OUTN that leads,
   and a 25% duty cycle. Likewise the tuning rows sorted the bands by centre
   before coverage and overlap, so B0 and B2 swapped at the core passed. The
   tuning bench now prints the number of codes whose band centre does not fall
   as the code rises, and the tt log of commit 4a62240 with those bits swapped
   gives 3 against the 0 of the row band_order.

Probes lost in the core oscillation bench
   On the extracted core, ``make crossings`` stopped at core_osc, because
   signoff renames a probe two levels into an extracted cell placed at the top
   (``xcore.xu0.left`` became ``xcore.xu0_left``), a net that the folded
   extraction names ``xu0.left``. The bench now places the core one level down,
   as the whole macro does, where the probes reach it.

Tuning bench too slow for the CI budget
   The tuning bench started each of its 28 points from an operating point and
   read it 30 to 46 ns later, 561 CPU-seconds at tt. Codes 0 and 7 now run as
   one staircase each, with VTUNE driven at the pin in 0.2 V steps held 24 ns,
   each read 12 ns after its step once the varactor gates have followed it,
   and every level is read over two windows of 10 cycles. The bench took
   344 CPU-seconds at tt (scratch ``signoff sim`` on the working tree of commit
   4a62240 with this change and the detector's wider followers). Its figures moved by at most 0.13% in frequency, most of it from the
   detector's wider followers in the same tree, and the steepest K_VCO of code 0
   read 1% lower, because the second window still trails each step by 1 to 3%
   of it. The clean-clone CI run of commit 907719e then found 2 rising steps at
   slow, where the frequency still rose by about 40 ppm per ns at 35 ns while
   the bias settled, so code 0 read 2.56556 GHz at 0.1 V and 2.56632 GHz at
   0.3 V. A staircase now holds its first level 100 ns and reads it from 88 ns,
   and the slow run reads 2.56653, 2.56647 and 2.56608 GHz at 0.1, 0.3 and 0.5 V
   with no rising step (scratch ``signoff sim`` on commit 96e1451's tree).
   The same CI run stopped the clock bench's post step at slow, where OUTN's
   edge lay at the window's start and only 19 of its rises fell inside 20 tank
   cycles. Each output's rises are now counted from the window's start.

Impulses bunched at one phase of the cycle
   The first whole ``make pn-sweep`` (commit 04e2303) gave -110.8 dBc/Hz at
   1 MHz at slow for code 0 at VTUNE 0.8 V, against -115.5 for code 1 at the
   same VTUNE, and an rms phase step of 0.248 mrad per fC against 0.142. The
   impulse plan placed the slots of a run 8.13 ns apart, which is no whole
   number of cycles: at 2.569 GHz it is 20.887 cycles, so each slot fell
   0.012 of a cycle after the one before instead of 1/8, and all 32 impulses
   of that point landed within 0.2 of a cycle, near the sensitivity's peak.
   The unit test had checked each impulse's offset within its slot, not its
   phase in the cycle, so it passed. The slots now lie a whole number of
   cycles apart (``model/ltv.py``), and the test checks the phase in the cycle
   at three carriers, one of them 2.569 GHz; it fails on the old plan. The
   phase_noise bench's own points were spread with gaps of up to 1.4 rad in the
   CI run of commit 96e1451; at slow the fixed plan spreads the 32 impulses
   evenly and gives -114.60 dBc/Hz at 1 MHz and an rms ISF of 0.407, against
   -114.60 and 0.408 before (scratch ``signoff sim`` of phase_noise at slow
   on the model of commit 8fa51d8). The impulse-count table above was made with the old
   plan.

Layout
~~~~~~

Band edges moved out on the extracted core
   The first extraction of the drawing, with 17.6 um fixed MIMs and not
   committed, put 432 fF of wiring on TANKP: 93 fF to TANKN, 72 fF to VSS,
   68 fF to VDD, 50 fF to varp, 48 fF to gaten2, 13 fF to the tail and about 12 fF to the node
   under each bank unit. A 10 x 10 um MIM drawn alone extracts with 9.4 fF
   between its plates besides the device itself, so every MIM grows by about
   0.09 fF/um2, and the pairs' drain straps add the rest. On a two-point copy
   of ``benches/core.sp`` (code 0 at VTUNE 0.1 V, code 7 at VTUNE 1.5 V) the
   highest frequency at slow fell from 2.584 GHz on the schematic to
   2.398 GHz, and the lowest at fast from 2.346 to 2.232 GHz. The fixed MIMs
   were cut to 15.8 um, which gives 2.569 and 2.341 GHz extracted, about the
   schematic's margins at both ends. Narrowing the trunks over the empty part
   of the columns took only 14 fF off TANKP to VSS and was not kept.

Operating point lost on the extracted core
   The clock bench at tt and -40 C found no operating point on the extracted
   core: gmin and source stepping failed and ngspice fell back to its
   transient operating point, which had not finished after 14 minutes. On the
   schematic the same deck converged, but to the mid-rail DC point of PD_INT
   and its timer ramps (PD_INT 0.79 V, SETTLE at VDD, every band switch off)
   despite the ``.nodeset`` guess. Benches that start awake (clock, tuning,
   band_change, startup) now include ``benches/awake.spice``, whose ``.ic``
   holds PD_INT low and the ramps at VDD through the operating point, and the
   same bench then converges at once on both netlists with SETTLE low.

One device per finger slowed the runs
   Magic extracts every finger as its own device, 391 MOS in all, against
   about 60 in the schematic. ``layout/merge_fingers.py`` folds the fingers
   that share model, size and nets into one instance with m, 50 instances,
   and keeps every resistor, MIM and capacitor of the extraction, and both
   configurations sign off on that file through the core's ``extracted`` key.
   The clock bench at tt then takes 27 s of wall time for its three runs
   (76 s of CPU time).

Bank nets without names
   The units of one bit are alike, so the extraction kept the schematic's
   names only for the unit nodes of bit 0 and every probe of xu1a, xu2a and the
   others failed. The script labels each unit's nodes in the top cell
   (xu2a_left and so on), and ``merge_fingers.py`` turns each INSTANCE_NET name
   of a schematic instance into INSTANCE.NET, so that the benches' probes such as
   ``v(xdut.xcore.xu0.left)`` reach the extracted nets.

MIM contact under via4
   Magic flagged via3.1 + 2 * via3.4 (MIM contact width below 0.32 um) on every
   10 x 10 um MIM with via4 over its top plate, because its MIM contact and via4
   share met4 and may not overlap once grown by their enclosures. Via4 stands in
   rows 3.2 um apart on each top plate and the via3 cuts keep 0.4 um clear of
   them.

Fixed-cap plate too near the other MIM
   Magic wants 1.34 um between a MIM and unrelated met3 (capm.11), where the
   KLayout deck wants 0.5 um, so each fixed cap's plate tab ends 1.4 um short
   of the other MIM.

Cut arrays off the grid
   The first ``cuts()`` rounded every cut to the 5 nm grid on its own, so an
   array that started half a step off the grid alternated 0.395 and 0.405 um
   pitches (via2.2, via3.2) or put contacts 0.165 um apart (licon.2, mcon.2).
   It now places the array on whole grid steps from one rounded origin.

Wide straps need wider spaces
   Drain straps and bank buses over 3 um tall count as wide metal, which needs
   0.28 um (met2) to 0.4 um (met3, met4) of space. They are drawn 2.9 um tall.

Narrow strips and gate pads
   A via1 needs 0.055 um of side enclosure, which the 0.23 um strip met1 can't
   give, so strips that take a via1 are drawn 0.26 um wide. The 0.4 um gate
   pad left too little space to the source strips at l = 0.15 um, so the pairs
   use a 0.26 um pad under one npc strip along the bar.

Latch-up distance in the varactor well
   Magic's LU.3 flagged the varactor rows more than 15 um from an ntap when the
   well had one tap row at its top. It has a second row at its bottom.

Tank paths over the allowance
   The first drawing printed 0.327 Ohm from the coil pin to the NMOS pair
   (a 2.25 um strap on met3 and met4, 21.5 um long) and 0.270 Ohm to the fixed
   caps' crossed plates (four via4 on a 1.5 um island), against the 0.25 Ohm
   allowance. The trunk now runs on over every drain strap with a row of via4,
   and the met5 gap steps across the axis at the fixed caps so that each
   crossed plate lands on a 5.2 um island with three via4 columns. The largest
   path is now 0.222 Ohm.

Tail too far from its substrate tap
   The first drawing of the 1 um tail, one row of 14 um fingers over the tap
   below it, failed Magic's LU.2 twice, at the row's top corners
   (x = +-20.865 um), about 15 um from that tap. A ptap strip now stands at
   each end of the row, joined to the VSS bus below, and
   ``signoff run signoff/satlo_core.toml`` gives zero DRC errors.

Start-up fault no longer reached the benches
   The planted fault nmos_coupling_same_side changes ``cells/satlo_core.spice``.
   With every row on the extracted core, the CI run of commit 2443190 found the
   folded extraction of the unchanged layout no longer matching the patched
   schematic, and the start-up runs ended in an error, which is no catch. The
   patch now draws the same slip in ``layout/satlo_core.py`` as well, with each
   NMOS gate route run to the wrong side edge, where the coupling MIM under the
   trunk of its own drain picks it up, and the fault's entry rebuilds the
   extraction (``build = "make extract"``). On a patched copy of the working
   tree of commit 4a62240, LVS of the patched layout against the patched
   schematic matched and the startup bench gave a start-up margin of -0.53 at
   tt, -0.32 at slow and -0.80 at fast against 2 (2.44 unpatched at tt), so
   core_startup catches it. A second start-up
   fault, tail_reference_three_units, draws the bias's reference diode as
   three of the tail's units, in the schematic of the bias, which the benches
   still simulate. It gives a start-up margin of 1.16 to 1.22 against 2
   (scratch ``signoff sim`` of the startup bench on a patched copy of commit
   2443190).
