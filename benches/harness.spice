* satlo bench harness
* The deck sets the parameters code (0 to 7), vtune and the PD source, and may
* set code_next and t_code for a live band change, or vdd_from and t_ramp for a
* supply ramp.

* supplies
* Both rise from vdd_from times the corner's supply to the full supply at
* t_ramp. A deck that sets neither keeps the supply up from the start;
* ramp_stop > 0 adds the power-up run of benches/wake_run.spice.
.param vdd_from=1 t_ramp=1n ramp_stop=0
VDDM vddm 0 pwl(0 {vdd*vdd_from} {t_ramp} {vdd})
VDDR vddr 0 pwl(0 {vdd*vdd_from} {t_ramp} {vdd})

* reference current from a kit PMOS mirror
IREF0 nref 0 100u
XMR1 nref nref vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35
XMR2 irefm nref vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35
VIREF irefm iref 0

* band code and tuning through their source impedances
* The code moves to code_next at t_code with 100 ps edges. A deck that sets
* neither parameter keeps its code, because the default step lies past every run.
.param code_next=0 t_code=1
VB0 b0s 0 pwl(0 {vdd*(code-2*floor(code/2))} {t_code} {vdd*(code-2*floor(code/2))}
+ {t_code+100p} {vdd*(code_next-2*floor(code_next/2))})
VB1 b1s 0 pwl(0 {vdd*(floor(code/2)-2*floor(code/4))} {t_code} {vdd*(floor(code/2)-2*floor(code/4))}
+ {t_code+100p} {vdd*(floor(code_next/2)-2*floor(code_next/4))})
VB2 b2s 0 pwl(0 {vdd*floor(code/4)} {t_code} {vdd*floor(code/4)}
+ {t_code+100p} {vdd*floor(code_next/4)})
RB0 b0s b0 1k
RB1 b1s b1 1k
RB2 b2s b2 1k
VVT vts 0 {vtune}
RVT vts vtune 10k
CVT vtune 0 10p
RPD pds pd 1k

* steer the operating point to the released reset
* PD_INT and its timer ramps also balance at a mid-rail DC point, which the
* operating point found in the clock bench at ss, 1.62 V, 85 C and in the
* startup bench at slow. From there the bias restarts its wake and holds the
* band switches off for about 50 ns. With PD high the guess is overridden.
* Benches that start awake also include benches/awake.spice, which holds it.
.nodeset v(xdut.pd_int)=0

* macro and its loads
XDUT vddm 0 iref pd b0 b1 b2 vtune outp outn ready satlo
COUTP outp 0 20f
COUTN outn 0 20f
CREADY ready 0 50f
