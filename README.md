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
VSS, so VTUNE at the 1.98 V supply puts 2.26 V on a varactor at
fast, against the 1.98 V that the device may see there. That case stays listed in
`signoff/pending`.

With PD tied low, the supply should rise from 0 V within 1 us. Such a ramp holds
the bias in reset to its end at every corner, and READY follows within 200 ns.
A slower ramp can release the reset early (a 2 us ramp at fast is let go at
1.33 V), and the swing then reaches its settled value only through the bias
filter, over microseconds. Hold PD high until the supply is up if it rises more
slowly.

## Results

Every figure below comes from `signoff run signoff/satlo.toml`, run by `.ci/run` on
a clean clone of commit d67e20c, on the schematic with the estimated wire loads, at
the corners tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high res and cap) and fast
(ff, 1.98 V, 85 C, low res and cap). The wake and READY threshold rows ran 10
mismatch samples at each corner. The table is that run's `spec/table.md`. The last
line of the run was `SIGNOFF OPEN`, and every row that fails is in
`signoff/pending`. The phase-noise figures (LTV model estimate) and the model
agreement are not measured yet. The device-voltage margins over the wake miss at
fast by 8 to 25 mV, where the bit drivers' logic overshoots the 1.98 V supply on
its own edges, and by 276 mV with VTUNE above its absolute maximum. They are met
at tt and slow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clock output swing over VDD, typical | at least 0.8 | 1.089 |  | tt | 1.089 | 1.089 | met on the schematic |
| Clock output swing over VDD, every corner | at least 0.8 | 1.0715 |  | fast | 1.0715 | 1.1171 | met on the schematic |
| Lowest frequency of all codes | at most 2.38 | 2.336 | GHz | fast | 2.0972 | 2.336 | met on the schematic |
| Highest frequency of all codes | at least 2.52 | 2.576 | GHz | slow | 2.576 | 2.8172 | met on the schematic |
| Least overlap of adjacent bands | at least 10 | 54.7 | % | slow | 54.7 | 59.28 | met on the schematic |
| Phase noise at 1 MHz offset (LTV model estimate) | at most -108 |  | dBc/Hz |  |  |  | not measured |
| Phase noise at 1 MHz offset, typical (LTV model estimate) | at most -115 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Awake power | at most 11 | 7.5918 | mW | tt | 7.4165 | 7.5918 | met on the schematic |
| Differential tank swing at 1.62 V | at least 0.8 | 1.3749 | Vpp | slow temp=-40 | 1.3749 | 2.1363 | met on the schematic |
| PD falling to READY high with swing within 10% of settled | at most 200 | 72.21 | ns | slow sample 7 | 42.03 | 72.21 | met on the schematic |
| Least differential swing whenever READY rises | at least 0.6 | 1.9999 | Vpp | slow sample 7 | 1.9999 | 2.7389 | met on the schematic |
| Wake-up, stretch goal | at most 100 | 72.21 | ns | slow sample 7 | 42.03 | 72.21 | met on the schematic (stretch) |
| Power-down current from VDD and IREF | at most 2 | 0.89559 | uA | fast | 0.89559 | 0.89559 | met on the schematic |
| Model against extracted core, frequency error at 8 codes and both VTUNE ends | at most 2 |  | % |  |  |  | not measured |
| Small-signal negative conductance over tank loss, lowest band | at least 2 | 2.3461 |  | slow | 2.3461 | 2.467 | met on the schematic |
| Phase margin of the self-biased inverter loop | at least 45 | 85.407 | deg | slow | 85.407 | 95.683 | met on the schematic |
| Least differential swing whenever READY rises, with PD pulsed high mid-wake and after READY | at least 0.6 | 1.2938 | Vpp | slow | 1.2938 | 2.5287 | met on the schematic |
| Least margin of any core device's \|V_GS\|, \|V_GD\| or \|V_DS\| to 1.95 V or the supply, whichever is higher, from sleep through the wake | at least 0 | -14.962 | mV | fast sample 4 | -14.962 | 316.86 | missed on the schematic |
| PD falling to READY high with swing within 10% of settled, code 7 at VTUNE 1.5 V | at most 200 | 83.82 | ns | slow | 52.1 | 83.82 | met on the schematic |
| Least differential swing whenever READY rises, code 7 at VTUNE 1.5 V | at least 0.6 | 1.3037 | Vpp | slow | 1.3037 | 2.5481 | met on the schematic |
| Least core device voltage margin from sleep through the wake, code 7 at VTUNE 1.5 V | at least 0 | -24.94 | mV | fast | -24.94 | 258.88 | missed on the schematic |
| Least core device voltage margin from sleep through the wake, code 0, VTUNE held at 0 V and at VDD | at least 0 | -275.99 | mV | fast vtune=1.98 | -275.99 | -11.417 | missed on the schematic |
| Least core device voltage margin from sleep through the wake, code 0, VTUNE held at its absolute maximum of 1.65 V | at least 0 | -8.2507 | mV | fast vtune=1.65 | -8.2507 | 99.027 | missed on the schematic |
| Largest \|V_GS\|, \|V_GD\| or \|V_DS\| of a core device | at most 1.95 | 1.8794 | V | fast | 1.8794 | 1.8794 | met on the schematic |
| 0.2 V steps of codes 0 and 7 over which the frequency rises by more than 0.01% | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Time for the frequency to come within 0.1% of its static value after a live band change, code 7 to 0 and 0 to 7, the worse direction | at most 200 | 55.48 | ns | slow | 10.4 | 55.48 | met on the schematic |
| End of a 1 us supply ramp from 0 V with PD low to READY high with the swing within 10% of that of a wake with the supply up, code 0 at VTUNE 0.1 V | at most 200 | 130.38 | ns | slow | 68.24 | 130.38 | met on the schematic |
| Least differential swing whenever READY rises during and after a 1 us supply ramp from 0 V with PD low | at least 0.6 | 2.0805 | Vpp | slow | 2.0805 | 2.6316 | met on the schematic |
| Differential swing at the detector's input when READY first rises, the swing ramped at 0.4 mVpp/ns after BIAS_OK | at least 0.6 | 0.7296 | Vpp | slow sample 7 | 0.7296 | 0.9812 | met on the schematic |
| The same threshold against 90% of 1.375 Vpp, the least settled swing at slow (tank_swing), so that READY rises before the swing is within 10% of settled | at most 1.23 | 0.9812 | Vpp | fast sample 9 | 0.7296 | 0.9812 | met on the schematic |

The tuning bench also prints the least and largest K_VCO of the two swept codes,
from adjacent points 0.2 V apart.

| K_VCO (MHz/V) | tt | slow | fast |
|---|---|---|---|
| code 0, steepest | -228.9 | -256.8 | -218.3 |
| code 0, flattest | -3.4 | -0.5 | -12.1 |
| code 7, steepest | -172.8 | -176.8 | -161.3 |
| code 7, flattest | -1.4 | -0.2 | -5.2 |

The curves below come from the same run. The tuning plot shows codes 0 and 7 over
VTUNE, and the dotted lines are the specification's 2.38 and 2.52 GHz. The wake
plot shows the first mismatch sample at each corner, at code 0 and VTUNE 0.1 V.

![Band coverage](doc/tuning.png)

![Wake-up](doc/wake.png)

`doc/plot_curves.py` draws both from the run folder (`python3 doc/plot_curves.py`
after a signoff run; it needs matplotlib).

## Tools

You need these on the PATH:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs the benches at every corner and judges each row of the specification |
| ngspice 45 | every simulation, with the SKY130 kit under `$PDK_ROOT` |
| Python 3 with pytest | the bench measurements and their tests |
| Python 3 with the `klayout` module | the core's layout script and its picture |
| Magic and netgen | DRC, LVS and extraction, run by `signoff` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

## Running

Set up and run the main job, the clock bench of the whole macro at the typical
corner:

    python3 -m pip install pytest
    make sim BENCH=clock CORNER=tt

Run the tests, which are the measurement tests followed by `signoff run` on every
configuration in `signoff/`:

    make test

`make layout` draws the core into `build/layout/satlo_core.gds` and prints the
resistance of its tank paths. `make extract` then extracts it with Magic and
folds its fingers into `build/extracted/satlo_core.merged.spice`, the netlist
that every whole-macro bench and `signoff/satlo_core.toml` simulate; `make sim`
and `make signoff` run both steps first.

`make sim BENCH=NAME CORNER=tt|slow|fast` runs any one bench (clock, tuning, wake,
wake_alt, wake_rails, wake_pulse, band_change, supply_ramp, ready_threshold,
sleep, startup, buffer_loop). `make block BENCH=NAME CORNER=tt` runs a block
bench with stand-ins for its neighbours (core_osc, core_startup, bias_wake,
bias_ramp, buffer_drive, detector_ready), from `benches/blocks.toml`.
`make crossings` runs each block's shortest bench, bias_ramp, ready_threshold
and the clock bench once at the crossings of the supply and temperature ranges
(`benches/crossings.toml`, outside CI, about 20 CPU-minutes); the design notes
record the results. CI runs `.ci/run`, which installs what it needs, checks the
tools, compares the locked files and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `satlo.spice` with the estimated wire loads between blocks |
| `layout/` | the core's klayout.db script, the finger-folding step for its extraction and the extraction configuration |
| `benches/` | plain ngspice decks, the shared harness, and the measurement scripts that the decks' post steps call |
| `signoff/` | the configurations of the macro and of the drawn core, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts, their cases, and the planted faults |
| `doc/` | the design review table, the design notes, and the datasheet curves and the CI time table with their generators |
