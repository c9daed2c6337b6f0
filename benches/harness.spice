* satlo bench harness
* The deck sets the parameters code (0 to 7), vtune and the PD source.

* supplies
VDDM vddm 0 {vdd}
VDDR vddr 0 {vdd}

* reference current from a kit PMOS mirror
IREF0 nref 0 100u
XMR1 nref nref vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35
XMR2 irefm nref vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35
VIREF irefm iref 0

* band code and tuning through their source impedances
VB0 b0s 0 {vdd*(code-2*floor(code/2))}
VB1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
VB2 b2s 0 {vdd*floor(code/4)}
RB0 b0s b0 1k
RB1 b1s b1 1k
RB2 b2s b2 1k
VVT vts 0 {vtune}
RVT vts vtune 10k
CVT vtune 0 10p
RPD pds pd 1k

* macro and its loads
XDUT vddm 0 iref pd b0 b1 b2 vtune outp outn ready satlo
COUTP outp 0 20f
COUTN outn 0 20f
CREADY ready 0 50f
