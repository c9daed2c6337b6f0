# satlo

satlo is a 2.4 GHz LC VCO hard macro on SKY130 for the local oscillator of a
duty-cycled radio. A complementary cross-coupled core (a PMOS pair and an NMOS
pair that share one tail current, for twice the negative conductance per ampere
and a symmetric waveform) drives a 2 nH tank that is tuned by a 3-bit MIM bank and
two AC-coupled inversion-mode varactors (n-well on VDD, channel on VTUNE, gate on
VSS through a poly resistor). The NMOS pair is cross-coupled through
MIM capacitors with its gates biased from a replica, so the stack fits at 1.62 V
and -40 C. Between packets the macro sleeps on a few microamperes, and after PD
falls a wake branch settles the tail bias and a swing detector raises READY once
the oscillation is established. A power-up with PD low behaves like a wake: the
bias holds its internal reset while the supply rises steeply, and runs the wake
once the ramp ends.

```
IREF, PD ──► satlo_bias ──VTAIL, VGN, VBANK──► satlo_core ◄──TANKP/TANKN──► satlo_ind (2 nH, Q 10)
              ▲  │ BIAS_OK                      ▲      │
    READY_INT ┘  └──IB──┐          B[2:0], VTUNE┘      ├──► satlo_buffer ──► OUTP, OUTN (20 fF each)
                        ▼                              └──► satlo_detector ──► satlo_comparator ──► READY
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply, one substrate net |
| IREF | input | 100 uA into the pin | reference current; PD opens its path |
| PD | input | CMOS | high puts the macro to sleep |
| B0, B1, B2 | input | CMOS | band code, B2 is the MSB, code 7 is the lowest band |
| VTUNE | input | 0.1 to 1.5 V, absolute maximum 1.65 V | fine tuning, frequency falls as VTUNE rises |
| OUTP, OUTN | output | rail to rail | differential clock into 20 fF each, low in sleep |
| READY | output | CMOS | high once the swing is established, low whenever PD is high |

VTUNE must stay at or below 1.65 V. The varactor gates swing up to about 0.28 V below
VSS, so VTUNE at the 1.98 V supply puts 2.21 V on a varactor at
fast, against the 1.98 V that the device may see there. That case stays listed in
`signoff/pending`.

With PD tied low, the supply should rise from 0 V within 1 us. Such a ramp holds
the bias in reset to its end at every corner, and READY follows within 200 ns.
A slower ramp can release the reset early (a 2 us ramp at fast is let go at
1.33 V), and the swing then reaches its settled value only through the bias
filter, over microseconds. Hold PD high until the supply is up if it rises more
slowly.

## Results

The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), is the user guide: pins,
operating conditions, tuning and K_VCO of every band, phase noise, power by
block and the wake, by corner.

Every figure below comes from `signoff run signoff/satlo.toml`, run by `.ci/run` on
a clean clone of commit 2c7dfca, at the corners tt (1.8 V, 27 C), slow (ss,
1.62 V, -40 C, high res and cap) and fast (ff, 1.98 V, 85 C, low res and cap).
Every bench of the whole macro runs on the C-only extraction of the drawn core,
with the bias, buffer, detector and comparator as schematics with the estimated
wire loads between blocks, and the Core column says so for each row. The
Status column's "on the schematic" is signoff's word for those other blocks.
The phase-noise, model-agreement and VGN rows come from the model in `model/`,
which simulates the same extracted core and schematics in its own decks. Every
phase-noise figure is an LTV model estimate, because ngspice has no periodic
noise analysis. The wake and READY threshold rows ran 10 mismatch samples at
each corner. The table is that run's `spec/table.md` with the Core column
added. The last line of the run was `SIGNOFF OPEN`, and every row that fails is
in `signoff/pending`. The drawn core's own configuration (`signoff/satlo_core.toml`) gave `SIGNOFF PASS` in the same run. `signoff/satlo_crossing.toml` judges the READY threshold at the two passive crossings and phase noise at ff, 1.98 V, -40 C, and gave `SIGNOFF PASS` in the same run: mean less three sigma 0.871 Vpp at ss_passives_low, at most 0.936 Vpp at ff_passives_high, and -109.1 dBc/Hz at 1 MHz at ff, 1.98 V, -40 C. Phase noise at 1 MHz meets -108 dBc/Hz at every
corner, with 2.6 dB to spare at fast, where the pair's flicker (-112.6 dBc/Hz)
leads and the tail device's own flicker (-117.6 dBc/Hz) follows. It also
meets it at every crossing of tt, ss and ff with 1.62 and 1.98 V and -40 and
85 C (`make pn-crossings`, design notes), the worst being ff, 1.98 V, -40 C.
The -115 dBc/Hz stretch at tt is missed at -111.9 dBc/Hz. The READY threshold
lies between 0.867 and 0.969 Vpp over every sample, with mean less three sigma
at least 0.846 Vpp. The device-voltage margins over the wake miss at fast by 9
to 31 mV, where the bit drivers' logic overshoots the 1.98 V supply on its own
edges, and by 234 mV with VTUNE above its absolute maximum. They are met at tt
and slow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Core |
|---|---|---|---|---|---|---|---|---|
| Clock output swing over VDD, typical | at least 0.8 | 1.0891 |  | tt | 1.0891 | 1.0891 | met on the schematic | extracted |
| Clock output swing over VDD, every corner | at least 0.8 | 1.0715 |  | fast | 1.0715 | 1.1172 | met on the schematic | extracted |
| Lowest frequency of all codes | at most 2.38 | 2.3341 | GHz | fast | 2.1152 | 2.3341 | met on the schematic | extracted |
| Highest frequency of all codes | at least 2.52 | 2.5621 | GHz | slow | 2.5621 | 2.7626 | met on the schematic | extracted |
| Least overlap of adjacent bands | at least 10 | 54.45 | % | slow | 54.45 | 60.42 | met on the schematic | extracted |
| Phase noise at 1 MHz offset (LTV model estimate) | at most -108 | -110.61 | dBc/Hz | fast | -115.32 | -110.61 | met on the schematic | extracted (model) |
| Phase noise at 1 MHz offset, typical (LTV model estimate) | at most -115 | -111.9 | dBc/Hz | tt | -111.9 | -111.9 | missed on the schematic (stretch) | extracted (model) |
| Awake power | at most 11 | 7.6139 | mW | tt | 7.4625 | 7.6139 | met on the schematic | extracted |
| Differential tank swing at 1.62 V | at least 0.8 | 1.4556 | Vpp | slow temp=-40 | 1.4556 | 2.2269 | met on the schematic | extracted |
| PD falling to READY high with swing within 10% of settled | at most 200 | 82.52 | ns | slow sample 5 | 51.2 | 82.52 | met on the schematic | extracted |
| Least differential swing whenever READY rises | at least 0.6 | 2.1836 | Vpp | slow sample 5 | 2.1836 | 2.6439 | met on the schematic | extracted |
| Wake-up, stretch goal | at most 100 | 82.52 | ns | slow sample 5 | 51.2 | 82.52 | met on the schematic (stretch) | extracted |
| Power-down current from VDD and IREF | at most 2 | 0.89689 | uA | fast | 0.89689 | 0.89689 | met on the schematic | extracted |
| Model against extracted core, frequency error at 8 codes and both VTUNE ends | at most 2 | 0.1265 | % | fast | 0.0833 | 0.1265 | met on the schematic | extracted (model) |
| Small-signal negative conductance over tank loss, lowest band | at least 2 | 2.4022 |  | slow | 2.4022 | 2.4745 | met on the schematic | extracted |
| Phase margin of the self-biased inverter loop | at least 45 | 85.407 | deg | slow | 85.407 | 95.683 | met on the schematic | none (buffer input alone) |
| VGN's share of the NMOS gates' frequency-modulation term at 1 MHz, code 0 at VTUNE 0.1 V, 15 dB under the phase-noise limit (LTV model estimate, extracted core) | at most -123 | -136.75 | dBc/Hz | slow | -139.3 | -136.75 | met on the schematic | extracted (model) |
| Least differential swing whenever READY rises, with PD pulsed high mid-wake and after READY, on the extracted core | at least 0.6 | 1.1632 | Vpp | tt | 1.1632 | 1.5227 | met on the schematic | extracted |
| Least margin of any core device's \|V_GS\|, \|V_GD\| or \|V_DS\| to 1.95 V or the supply, whichever is higher, from sleep through the wake, on the extracted core | at least 0 | -13.569 | mV | fast sample 8 | -13.569 | 316.69 | missed on the schematic | extracted |
| PD falling to READY high with swing within 10% of settled, code 7 at VTUNE 1.5 V, on the extracted core | at most 200 | 98.06 | ns | slow | 56.46 | 98.06 | met on the schematic | extracted |
| Least differential swing whenever READY rises, code 7 at VTUNE 1.5 V, on the extracted core | at least 0.6 | 1.4267 | Vpp | slow | 1.4267 | 1.828 | met on the schematic | extracted |
| Least core device voltage margin from sleep through the wake, code 7 at VTUNE 1.5 V, on the extracted core | at least 0 | -30.712 | mV | fast | -30.712 | 242.74 | missed on the schematic | extracted |
| Least core device voltage margin from sleep through the wake, code 0, VTUNE held at 0 V and at VDD, on the extracted core | at least 0 | -233.64 | mV | fast vtune=1.98 | -233.64 | -10.828 | missed on the schematic | extracted |
| Least core device voltage margin from sleep through the wake, code 0, VTUNE held at its absolute maximum of 1.65 V, on the extracted core | at least 0 | -9.2317 | mV | fast vtune=1.65 | -9.2317 | 92.602 | missed on the schematic | extracted |
| Largest \|V_GS\|, \|V_GD\| or \|V_DS\| of a core device, on the extracted core | at most 1.95 | 1.875 | V | fast | 1.875 | 1.875 | met on the schematic | extracted |
| Largest error of the delay from an OUTP rise to the next OUTN rise against half a period, over 20 cycles at code 7, VTUNE 1.5 V and code 0, VTUNE 0.1 V, at the 20 fF loads, on the extracted core | at most 5 | 0.309 | % | slow | 0.133 | 0.309 | met on the schematic | extracted |
| Largest departure of the OUTP or OUTN duty cycle from 50%, over the same cycles, on the extracted core | at most 5 | 2.407 | points | slow | 1.186 | 2.407 | met on the schematic | extracted |
| 0.2 V steps of codes 0 and 7 over which the frequency rises by more than 0.01%, on the extracted core | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted |
| Codes whose band centre, the mean of the frequencies at VTUNE 0.1 and 1.5 V, does not fall below that of the code under it, on the extracted core | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted |
| Time for the frequency to come within 0.1% of its static value after a live band change, code 7 to 0 and 0 to 7, the worse direction, on the extracted core | at most 200 | 33.07 | ns | slow | 12.91 | 33.07 | met on the schematic | extracted |
| End of a 1 us supply ramp from 0 V with PD low to READY high with the swing within 10% of that of a wake with the supply up, code 0 at VTUNE 0.1 V, on the extracted core | at most 200 | 138.74 | ns | slow | 76.23 | 138.74 | met on the schematic | extracted |
| Least differential swing whenever READY rises during and after a 1 us supply ramp from 0 V with PD low, on the extracted core | at least 0.6 | 2.2196 | Vpp | slow | 2.2196 | 2.6493 | met on the schematic | extracted |
| Differential swing at the detector's input when READY first rises, the swing ramped at 0.4 mVpp/ns after BIAS_OK | at least 0.6 | 0.8673 | Vpp | slow sample 2 | 0.8673 | 0.9692 | met on the schematic | none (schematic bit drivers as loads) |
| The same threshold against 90% of 1.375 Vpp, the least settled swing at slow (tank_swing), so that READY rises before the swing is within 10% of settled | at most 1.23 | 0.9692 | Vpp | fast sample 7 | 0.8673 | 0.9692 | met on the schematic | none (schematic bit drivers as loads) |
| Mean less three sigma of the same threshold over the 10 samples, so that mismatch beyond the samples drawn keeps READY above the guard | at least 0.6 | 0.84642 | Vpp | slow, 3sigma of 10 samples | 0.84642 | 0.98922 | met on the schematic | none (schematic bit drivers as loads) |

The tuning bench also prints the least and largest K_VCO of the two swept codes,
from adjacent points 0.2 V apart.

| K_VCO (MHz/V) | tt | slow | fast |
|---|---|---|---|
| code 0, steepest | -205.1 | -232.9 | -195.8 |
| code 0, flattest | -2.3 | -0.6 | -8.3 |
| code 7, steepest | -161.7 | -169.8 | -151.8 |
| code 7, flattest | -1.1 | -0.4 | -3.9 |

The phase_noise bench prints its worst point and every term there, at 1 MHz
and in dBc/Hz (LTV model estimate, same run). The bench runs codes 0, 4 and 7
at VTUNE 0.1 V, at the steepest VTUNE and 0.2 V either side, and the worst
point at every corner is code 0 at 0.2 V below its steepest VTUNE.

| Term | tt | slow | fast |
|---|---|---|---|
| worst point, VTUNE (V) | 0.88 | 0.96 | 0.80 |
| total at 1 MHz | -111.9 | -115.3 | -110.6 |
| tank and every other source at the tank | -130.8 | -132.1 | -129.5 |
| pair channel noise | -122.5 | -124.5 | -121.7 |
| pair flicker | -114.4 | -119.0 | -112.6 |
| tail, VTAIL pin | -126.6 | -130.2 | -125.9 |
| tail, the tail device's own noise | -118.0 | -121.4 | -117.6 |
| VGN and NMOS gates | -131.1 | -127.7 | -134.3 |
| varactor gates | -125.9 | -126.4 | -125.8 |
| bank unit nodes | -138.1 | -139.2 | -137.7 |
| figure of merit (dB) | 172.3 | 176.2 | 170.8 |

The curves below come from the same run. The tuning plot shows codes 0 and 7 over
VTUNE, and the dotted lines are the specification's 2.38 and 2.52 GHz. The wake
plot shows the first mismatch sample at each corner, at code 0 and VTUNE 0.1 V.

![Band coverage](doc/tuning.png)

![Wake-up](doc/wake.png)

`doc/plot_curves.py` draws both from the run folder, with the datasheet's
phase-noise and tuning-sweep curves (`python3 doc/plot_curves.py` after a
signoff run and `make tuning-sweep`; it needs matplotlib).

## Layout

The core is drawn by `layout/satlo_core.py` as plain layer boxes with
klayout.db, and measures 115.2 x 213.2 um (24,577 um2). The tail and the two
pairs sit at the bottom of the centre column on the tank axis, with the
varactors, the fixed MIMs, the bit drivers and the seven bank rows above them.
The MIMs whose top plate is on the tank stand in a column on each side under
the met5 trunk of TANKP (left) or TANKN (right), and a ptap ring on VSS
surrounds the core. The coil connects to the trunks at the TANKP and TANKN
labels, 107 um up from the bottom of the core.

![Drawn core](doc/satlo_core_layout.png)

`signoff run signoff/satlo_core.toml` gives zero DRC errors in KLayout's deck
and in Magic's full rules, an LVS match, and the row core_swing on the extracted
core at every corner. Its C-only extraction replaces the schematic in every
whole-macro bench. The script also prints the wiring resistance of each tank
path from the coil pin to its device. The largest, 0.222 Ohm to the NMOS pair,
lies below the 0.25 Ohm per side that `cells/satlo.spice` places between coil
and core, and a test holds the two together. `doc/plot_layout.py` draws the
picture from the GDS.

## Tools

You need these on the PATH:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs the benches at every corner and judges each row of the specification |
| ngspice 45 | every simulation, with the SKY130 kit under `$PDK_ROOT` |
| Python 3 with its `venv` module | the bench measurements, the phase-noise and frequency model, the layout script and the tests, in an environment that make sets up |
| Magic and netgen | DRC, LVS and extraction, run by `signoff` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

## Running

Run the main job, the clock bench of the whole macro at the typical corner, and
then the tests, which are the measurement tests followed by `signoff run` on
every configuration in `signoff/`:

    make sim BENCH=clock CORNER=tt
    make test

Both make their own Python environment in `build/venv` first (pytest, numpy
and scipy, and klayout where the system has none), and run every step with it
first on the PATH.

`make layout` draws the core into `build/layout/satlo_core.gds` and prints the
resistance of its tank paths. `make extract` then extracts it with Magic and
folds its fingers into `build/extracted/satlo_core.merged.spice`, the netlist
that every whole-macro bench and `signoff/satlo_core.toml` simulate; `make sim`
and `make signoff` run both steps first.

`make sim BENCH=NAME CORNER=tt|slow|fast` runs any one bench (clock, tuning, wake,
wake_alt, wake_rails, wake_pulse, band_change, supply_ramp, ready_threshold,
sleep, startup, buffer_loop, and the model's phase_noise, phase_noise_gates and
model_freq). `make block BENCH=NAME CORNER=tt` runs a block
bench with stand-ins for its neighbours (core_osc, core_startup, bias_wake,
bias_ramp, buffer_drive, detector_ready), from `benches/blocks.toml`.
`make crossings` runs each block's shortest bench, bias_ramp, ready_threshold
and the clock bench once at the crossings of the supply and temperature ranges
(`benches/crossings.toml`, outside CI), on the extracted
core; the design notes record the results. `make pn-crossings` runs the
phase-noise model once at every crossing of tt, ss and ff with 1.62 and
1.98 V and -40 and 85 C, from the same file. `make tuning-sweep` runs the
extracted macro at every code over VTUNE from 0 to 1.6 V in 0.1 V steps at
every corner, and `make pn-sweep` runs the phase-noise model at every code at
VTUNE 0.1, 0.8 and 1.5 V and at the steepest VTUNE (`benches/sweeps.toml`,
outside CI). Both leave their tables in
`build/sweeps`, and the datasheet's are written from them by
`doc/sweep_tables.py`. CI runs `.ci/run`, which installs what it needs, checks the
tools, compares the locked files and calls `make test`.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `satlo.spice` with the estimated wire loads between blocks |
| `layout/` | the core's klayout.db script, the finger-folding step for its extraction and the extraction configuration |
| `benches/` | plain ngspice decks, the shared harness, and the measurement scripts that the decks' post steps call |
| `model/` | the phase-noise and frequency model (Python with numpy and scipy), which writes and runs its own ngspice decks through signoff's command benches |
| `signoff/` | the configurations of the macro and of the drawn core, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts, their cases, and the planted faults |
| `doc/` | the datasheet, the design review table, the design notes, and the datasheet's curves and tables and the CI time table with their generators |
