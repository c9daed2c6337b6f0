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

RESULTS_TABLE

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
wake_pulse, sleep, startup, buffer_loop). CI runs `.ci/run`, which installs what it
needs, checks the tools, compares the locked files and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `satlo.spice` with the estimated wire loads |
| `benches/` | plain ngspice decks, the shared harness, and the measurement scripts that the decks' post steps call |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts, their cases, and the planted faults |
| `doc/` | the design review table and the design notes |
