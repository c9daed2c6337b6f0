satlo datasheet
===============

satlo is a 2.4 GHz LC VCO hard macro on SKY130 for the local oscillator of a
duty-cycled radio. It covers 2.38 to 2.52 GHz at every corner with a 3-bit band
code and a tuning voltage, drives a rail-to-rail differential clock into a
divider, sleeps on under 2 uA, and raises READY once its swing is established,
within 200 ns of waking. A complementary cross-coupled core drives a 2 nH tank
that is tuned by a binary MIM bank and two AC-coupled inversion-mode varactors.
A bias block with a wake branch settles the tail current, self-biased inverters
buffer the tank onto OUTP and OUTN, and a peak detector with a comparator
raises READY.

Every figure in this datasheet names the run that made it. The tables by corner
come from ``.ci/run`` on a clean clone of commit 2c7dfca. Every bench of the
whole macro runs on the C-only extraction of the drawn core, with the bias,
buffers, detector and comparator as schematics and estimated wire loads between
them. Every phase-noise figure is an estimate of the LTV model in ``model/``,
because ngspice has no periodic noise analysis.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply, one substrate net
   * - IREF
     - input
     - 100 uA into the pin
     - reference current, cut in sleep
   * - PD
     - input
     - CMOS
     - high puts the macro to sleep
   * - B0, B1, B2
     - input
     - CMOS
     - band code, B2 the MSB, code 7 the lowest band
   * - VTUNE
     - input
     - 0.1 to 1.5 V
     - fine tuning, the frequency falls as VTUNE rises
   * - OUTP, OUTN
     - output
     - rail to rail
     - differential clock into 20 fF each, low in sleep
   * - READY
     - output
     - CMOS
     - high once the swing is established, low whenever PD is high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Junction temperature
     - -40 to 85 C
   * - Reference current into IREF
     - 100 uA, from a PMOS mirror on VDD
   * - VTUNE
     - 0.1 to 1.5 V
   * - Load on OUTP and OUTN
     - 20 fF each
   * - Load on READY
     - 50 fF
   * - Supply ramp with PD low
     - 0 V to VDD within 1 us

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Reason
   * - VDD
     - 1.98 V
     - the highest supply at which every row was run; the core's devices are
       held to 1.95 V or the supply, whichever is higher
   * - VTUNE
     - 0 to 1.65 V
     - the varactor gates swing about 0.28 V below VSS, so VTUNE at 1.98 V
       puts 2.21 V on a varactor at fast (listed in ``signoff/pending``)
   * - PD, B0, B1, B2
     - VSS to VDD
     - CMOS inputs

Using satlo
-----------

Hold PD high until the supply is up, or tie PD low and ramp the supply from 0 V
within 1 us. In sleep the outputs and READY are low, the tank rests near VDD,
and the macro draws under 2 uA from VDD and IREF together.

When PD falls, the bias opens IREF, a wake branch drives the tail bias
directly, and BIAS_OK rises 42 to 55 ns later (the bias_wake block bench at
the crossings, run before the tail was made 1 um long and not rerun since). READY rises when the swing at the
detector crosses its threshold with BIAS_OK high, and it never rises below
0.6 Vpp. The frequency at READY lies within 0.10% of its settled value at
code 0 and within 0.10% at code 7 with VTUNE 1.5 V (below).

Set the band code before PD falls or while awake. A live band change settles
within 0.1% of the new static frequency in at most 33.1 ns. Choose the
code whose band holds the wanted frequency with VTUNE inside the window where
K_VCO is within 3:1 of its largest (below), and close the loop there. When PD
rises, READY falls at once through its gate, the bias collapses and the outputs
are held low.

Performance by corner
---------------------

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high res and cap)
and fast (ff, 1.98 V, 85 C, low res and cap). Rows that ran mismatch give the
range of their 10 fixed-seed samples, and a three-sigma row the mean less
three sigma. The second table is the READY threshold at the two crossings of
passives against transistors, which ``signoff/satlo_crossing.toml`` judges.

.. include:: datasheet_tables.rst

Tuning
------

The band code sets the coarse frequency and VTUNE the fine. A higher code adds
bank capacitance, so every band lies below the one under it, and the
frequency falls as VTUNE rises. The varactors' gates sit at VSS, so they
invert only once VTUNE passes their threshold with body effect. K_VCO is
therefore small below about 0.5 V and above about 1.4 V, and peaks near 1 V,
more than 500:1 across the range at slow. Close the PLL inside the window
where K_VCO stays within 3:1 of its largest, given for every code below, and
set the loop for the K_VCO there.

The tables and curves come from ``make tuning-sweep`` on the cells and
benches of commit 04e2303. The sweep runs the
extracted macro at every code over VTUNE from 0 to 1.6 V in 0.1 V
steps, with VTUNE stepped at the pin in one transient per code. K_VCO is the
centred difference of neighbouring points, one-sided at the ends, and reads 1
to 3% low because each level is read while the varactor gates still trail
its step by that much of it.

These tables were made before the tail device was made 1 um long. The sweep
at tt on commit 08134b4, which has the longer tail, gives every frequency of
the table 0.00 to 0.15% lower and the largest K_VCO of each code 1.5 to 2.3%
smaller, with the same 3:1 windows. The sweep was not rerun at slow and fast.

.. include:: sweep_tables_tuning.rst

.. image:: tuning_sweep.png

Phase noise
-----------

Phase noise meets -108 dBc/Hz at 1 MHz at every corner in the CI run, with
the worst point at code 0 a little below its steepest VTUNE. It also meets
it at every crossing of tt, ss and ff with 1.62 and 1.98 V and -40 and
85 C (``make pn-crossings`` on commit 08134b4), from -115.3 dBc/Hz at ss,
1.62 V, -40 C to -109.1 dBc/Hz at ff, 1.98 V, -40 C, the worst, which
``signoff/satlo_crossing.toml`` judges in CI. Below 1 MHz the
flicker of the tail device and of the pair, upconverted through the
varactors' amplitude dependence, sets a slope of about 30 dB per decade.
The terms at the worst point, at 1 MHz:

.. include:: datasheet_pn_terms.rst

The figure of merit is -L(f_m) + 20 log(f_0/f_m) - 10 log(P/1 mW), with P the
power of the core in the model's impulse run ("9.3-10.4-GHz-Band Cross-Coupled
Complementary Oscillator With Low Phase-Noise Performance", Section IV).

``make pn-sweep`` runs the same model at every code at VTUNE 0.1, 0.8 and
1.5 V and at each code's steepest VTUNE. The modulation terms run at every
point, and the impulse part once per code at the point whose modulation terms
are worst, where alone the total is given. The tables below come from
``make pn-sweep`` on commit 8fa51d8 (139.9 CPU-minutes of user time, 26.2
minutes on 6 of the machine's 8 cores). Every code meets -108 dBc/Hz at 1 MHz
at every corner. The worst is code 0 at VTUNE 0.8 V at each corner: -110.1
dBc/Hz at tt, -114.1 at slow and -109.0 at fast, and each higher code is
quieter at its worst point, with a lower carrier and, at 0.8 V, a smaller
K_VCO. The sweep was made before the tail device was made 1 um long and
was not rerun after it. At the phase_noise bench's worst points the CI run of
commit 2c7dfca gives 1.6, 0.7 and 1.5 dB less at tt, slow and fast than the CI
run of commit 83acabc, whose worst points lay within 0.6 dB of the sweep's.

.. include:: sweep_tables_pn.rst

.. image:: phase_noise.png

Clock outputs
-------------

OUTP and OUTN swing rail to rail into 20 fF each and are held low in sleep.
The clock bench reads them at their loads over 20 cycles at code 7 with VTUNE
1.5 V and at code 0 with VTUNE 0.1 V. At every corner each output's duty cycle
stays within 2.4 points of 50%, and the delay from an OUTP rise to the next
OUTN rise within 0.31% of half a period, against the 5 points and 5% of the
rows. The buffers are AC-coupled self-biased inverters, so the outputs follow
the tank from the first cycles of the wake, before READY rises, and a divider
should be gated by READY.

Supply pushing
--------------

A step of the supply moves the frequency through the tank's common mode and
the devices' capacitance. The clock bench at tt with VDD at 1.71, 1.8 and
1.89 V (``signoff sim benches/sweeps.toml clock --corner tt --at
vdd=1.71,1.8,1.89`` on commit 08134b4) gives 54.4 MHz/V at code 0 with VTUNE
0.1 V (2.6595 to 2.6693 GHz) and 32.1 MHz/V at code 7 with VTUNE 1.5 V
(2.2254 to 2.2312 GHz), from the two ends. These figures are read over the
20 cycles from 30 to 42 ns into a start from an operating point at which the
wake branch drives VTAIL and the boost holds VGN, so VTAIL and VGN still settle
through their filters while they are read (VGN over about 4 us). They are not
the steady-state pushing. A run with VTAIL and VGN held at the bias's DC
operating point at each supply, made outside the project's benches, gave more
pushing at code 0 and less at code 7. No bench of the project gives the
steady-state figure, so a supply-ripple or supply-rejection budget should not
be taken from these figures.

Power
-----

Awake power by block, at code 0 with VTUNE 0.1 V, over 20 cycles after the
settle time, from ``benches/power_blocks.sp`` (``signoff sim benches/sweeps.toml
power_blocks --corner tt,slow,fast`` on commit 08134b4). The bias's share
counts the 100 uA reference, which it sinks.

.. list-table::
   :header-rows: 1

   * - Block (mW)
     - tt
     - slow
     - fast
   * - core
     - 5.52
     - 4.38
     - 6.44
   * - bias, with the reference
     - 0.75
     - 0.60
     - 0.92
   * - buffers
     - 1.23
     - 0.90
     - 1.96
   * - detector
     - 0.09
     - 0.07
     - 0.10
   * - comparator
     - 0.04
     - 0.02
     - 0.04
   * - total
     - 7.61
     - 5.96
     - 9.47

The total at tt equals the clock bench's awake power at code 0 at 1.8 V in
the pushing run on the same commit (7.614 mW).

In sleep the macro draws 0.897 uA from VDD and IREF together at fast
(1.98 V, 85 C), against 2 uA (CI run).

Wake-up and READY
-----------------

After PD falls, READY rises once the swing is established. The wake rows,
with 10 mismatch samples at each corner, give the time from PD falling to
READY high with the swing within 10% of settled, and the least swing whenever
READY rises:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Samples
   * - PD falling to READY high with the swing within 10% of settled
     - at most 200 ns
     - 51.2 to 82.5 ns
   * - least swing whenever READY rises
     - at least 0.6 Vpp
     - 2.18 to 2.64 Vpp

The READY threshold itself, the swing at which READY first rises on a slow
ramp, lies between 0.867 and 0.969 Vpp over the 10 samples of each corner,
well inside the 0.6 Vpp guard and the 1.23 Vpp that lies 10% under the least
settled swing. The threshold is one
eighth of a diode's V_GS, set by a ratio of matched poly units, so it follows
neither the resistor corner nor the reference current.

The frequency over the 20 cycles after READY lies within 0.10% of that of
the run's last 20 cycles at code 0 over the 30 wake samples (0.027 to
0.094%), and within 0.10% at code 7 with VTUNE 1.5 V (wake_alt 0.001 to
0.057%, wake_pulse 0.010 to 0.099% over tt, slow and fast). An earlier
detector, in the CI run of commit 9fe1701, left it up to 4.8% off at code 7;
the cause of that was not run down (design notes).

.. image:: wake.png

Layout
------

The drawn core (pairs, tail, varactors, fixed and bank MIMs, bit drivers)
measures 115.2 x 213.2 um (24,577 um2), from ``layout/satlo_core.py``. The
2 nH coil, the bias, the buffers, the detector and the comparator are not drawn
yet, so the macro's area is not known. The coil connects to the met5 trunks at
the TANKP and TANKN labels, 107 um up from the bottom of the core.

.. image:: satlo_core_layout.png

Where the figures come from
---------------------------

.. list-table::
   :header-rows: 1

   * - Figures
     - Run
     - Written by
   * - Tables by corner, phase-noise terms, wake and phase-noise curves
     - ``.ci/run`` on a clean clone of commit 2c7dfca
     - ``doc/datasheet_tables.py``, ``doc/plot_curves.py``
   * - Wake table, clock, sleep and frequency-at-READY figures in the text
     - ``.ci/run`` on a clean clone of commit 2c7dfca
     - typed in from the run's table and logs
   * - Frequency and K_VCO of every code, tuning curves
     - ``make tuning-sweep`` on the cells and benches of commit 04e2303, with
       the 0.5 um tail
     - ``doc/sweep_tables.py``, ``doc/plot_curves.py``
   * - Phase noise of every code
     - ``make pn-sweep`` on commit 8fa51d8, with the 0.5 um tail
     - ``doc/sweep_tables.py``
   * - Power by block, supply pushing
     - ``signoff sim benches/sweeps.toml`` of the power_blocks and clock
       benches, on commit 08134b4
     - typed in from the runs' logs
   * - Phase noise at the crossings
     - ``make pn-crossings`` on commit 08134b4
     - typed in from the runs' logs
   * - Drawn core
     - ``make layout``
     - ``doc/plot_layout.py``
