# satlo

satlo is a 2.4 GHz LC VCO hard macro on SKY130 for the local oscillator of a
duty-cycled radio. A complementary cross-coupled core (a PMOS pair and an NMOS
pair that share one tail current, for twice the negative conductance per ampere
and a symmetric waveform) drives a 2 nH tank that is tuned by a 3-bit MIM bank and
two AC-coupled inversion-mode varactors. The NMOS pair is cross-coupled through
MIM capacitors with its gates biased from a replica, so the stack fits at 1.62 V
and -40 C. Between packets the macro sleeps on a few microamperes, and after PD
falls a wake branch settles the tail bias and a swing detector raises READY once
the oscillation is established.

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
| VTUNE | input | 0.1 to 1.5 V | fine tuning, frequency falls as VTUNE rises |
| OUTP, OUTN | output | rail to rail | differential clock into 20 fF each, low in sleep |
| READY | output | CMOS | high once the swing is established, low whenever PD is high |

## Results

Every figure below comes from `signoff run signoff/satlo.toml`, run by `.ci/run` on
a clean clone of commit e2e7751, on the schematic with the estimated wire loads, at
the corners tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high res and cap) and fast
(ff, 1.98 V, 85 C, low res and cap). The wake rows ran 10 mismatch samples at each
corner. The last line of that run was `SIGNOFF OPEN`: every row that fails is in
`signoff/pending`. The phase-noise figures (LTV model estimate) and the model
agreement are not measured yet, and the wake-up stretch goal of 100 ns is missed
at slow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clock output swing over VDD, typical | at least 0.8 | 1.089 |  | tt | 1.089 | 1.089 | met on the schematic |
| Clock output swing over VDD, every corner | at least 0.8 | 1.0714 |  | fast | 1.0714 | 1.1171 | met on the schematic |
| Lowest frequency of all codes | at most 2.38 | 2.3302 | GHz | fast | 2.1181 | 2.3302 | met on the schematic |
| Highest frequency of all codes | at least 2.52 | 2.5881 | GHz | slow | 2.5881 | 2.8613 | met on the schematic |
| Least overlap of adjacent bands | at least 10 | 33.87 | % | slow | 33.87 | 69.46 | met on the schematic |
| Phase noise at 1 MHz offset (LTV model estimate) | at most -108 |  | dBc/Hz |  |  |  | not measured |
| Phase noise at 1 MHz offset, typical (LTV model estimate) | at most -115 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Awake power | at most 11 | 7.4119 | mW | tt | 7.1941 | 7.4119 | met on the schematic |
| Differential tank swing at 1.62 V | at least 0.8 | 1.3896 | Vpp | slow temp=-40 | 1.3896 | 1.9784 | met on the schematic |
| PD falling to READY high with swing within 10% of settled | at most 200 | 107.03 | ns | slow sample 9 | 51.91 | 107.03 | met on the schematic |
| Least differential swing whenever READY rises | at least 0.6 | 1.2959 | Vpp | slow sample 1 | 1.2959 | 1.9154 | met on the schematic |
| Wake-up, stretch goal | at most 100 | 107.03 | ns | slow sample 9 | 51.91 | 107.03 | missed on the schematic (stretch) |
| Power-down current from VDD and IREF | at most 2 | 1.1782 | uA | fast | 1.1782 | 1.1782 | met on the schematic |
| Model against extracted core, frequency error at 8 codes and both VTUNE ends | at most 2 |  | % |  |  |  | not measured |
| Small-signal negative conductance over tank loss, lowest band | at least 2 | 2.3757 |  | slow | 2.3757 | 2.4585 | met on the schematic |
| Phase margin of the self-biased inverter loop | at least 45 | 85.407 | deg | slow | 85.407 | 95.683 | met on the schematic |
| Least differential swing whenever READY rises, with PD pulsed high mid-wake and after READY | at least 0.6 | 1.3469 | Vpp | slow | 1.3469 | 1.9221 | met on the schematic |
| Largest \|V_GS\|, \|V_GD\| or \|V_DS\| of a core device | at most 1.95 | 1.8476 | V | fast | 1.8476 | 1.8476 | met on the schematic |

The curves below come from the same run. The bars span each band from VTUNE 1.5 V
to 0.1 V, and the dashed lines are the specification's 2.38 and 2.52 GHz. The wake
plot shows the first mismatch sample at each corner.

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

`make sim BENCH=NAME CORNER=tt|slow|fast` runs any one bench (clock, tuning, wake,
wake_pulse, sleep, startup, buffer_loop). `make block BENCH=NAME CORNER=tt` runs a
block bench with stand-ins for its neighbours (core_osc, core_startup, bias_wake,
buffer_drive, detector_ready), from `benches/blocks.toml`. CI runs `.ci/run`, which installs what it
needs, checks the tools, compares the locked files and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `satlo.spice` with the estimated wire loads |
| `benches/` | plain ngspice decks, the shared harness, and the measurement scripts that the decks' post steps call |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts, their cases, and the planted faults |
| `doc/` | the design review table, the design notes and the datasheet curves with their generator |
