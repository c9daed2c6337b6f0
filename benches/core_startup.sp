* satlo core start-up margin

* supply the core
VSUP vdd 0 {vdd}

* set code 7 and VTUNE 1.5 V
XCORE tankp tankn vtune b0 b1 b2 vtail vgn vbank vbanklo 0 vdd 0 satlo_core
VB0 b0src 0 {vdd}
VB1 b1src 0 {vdd}
VB2 b2src 0 {vdd}
RB0 b0src b0 1k
RB1 b1src b1 1k
RB2 b2src b2 1k
VTUNE vtsrc 0 1.5
RTS vtsrc vtune 1k
RLF vtune lf 10k
CLF lf 0 10p

* load the tank, inductor ends included
CWP tankp 0 30f
CWN tankn 0 30f
CLP tankp 0 120f
CLN tankn 0 120f
CEP tankp 0 40f
CEN tankn 0 40f

* stand in for the bias
IREF vdd vtail 100u
XREF vtail vtail 0 0 sky130_fd_pr__nfet_01v8 w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
VGN vgn 0 1.1
VBANK vbank 0 1.0
VBANKLO vbanklo 0 0.11

* choke in place of the inductor so the core sets its own operating point
LCP tankp center 1u
LCN tankn center 1u

* drive a differential test current
IDP 0 tankp dc 0 ac 0.5
IDN tankn 0 dc 0 ac 0.5

.control
set num_threads=1
save v(xcore.tail) v(tankp) v(tankn)

* set vgn so the tail node sits at 0.25 V
dc vgn 0.8 1.4 0.002
meas dc vgn_set when v(xcore.tail)=0.25
let vgn_value = vgn_set
alter vgn dc = $&vgn_value
echo "startup_vgn = $&vgn_value"

* core admittance against inductor loss near the lowest band
ac lin 41 1.8g 2.8g
let ydiff = 0.5/(v(tankp) - v(tankn))
let gcore = real(ydiff)
let bcore = imag(ydiff)
let omega = 2*pi*real(frequency)
let lind = 2e-9
let gind = 1/(10*omega*lind)
let ctank = bcore/omega
let detune = real(1/(2*pi*sqrt(lind*ctank)) - frequency)
meas ac f_low when detune=0
meas ac g_core find gcore at=f_low
meas ac g_ind find gind at=f_low
let margin = -g_core/g_ind
let g_core_ms = g_core*1e3
let g_ind_ms = g_ind*1e3
let f_low_ghz = f_low/1e9
echo "startup_f_ghz = $&f_low_ghz"
echo "core_g_ms = $&g_core_ms"
echo "inductor_g_ms = $&g_ind_ms"
echo "startup_margin = $&margin"
.endc
.end
