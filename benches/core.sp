* satlo core swing bench

* supply the core
VSUP vdd 0 {vdd}

* place the core on its inductor through the wiring allowance
XCORE tankp tankn vtune b0 b1 b2 vtail vgn vbank vbanklo 0 vdd 0 satlo_core
XIND coilp coiln 0 satlo_ind
RWP coilp tankp 0.25
RWN coiln tankn 0.25

* load with the clock buffer and the swing detector
XBUF tankp tankn outp outn 0 vdd 0 satlo_buffer
COUTP outp 0 20f
COUTN outn 0 20f
IDET vdd ibdet 20u
XDET tankp tankn 0 ibdet hold ref vdd 0 satlo_detector

* mirror the tail from one reference unit
IREF vdd vtail 100u
XREF vtail vtail 0 0 sky130_fd_pr__nfet_01v8 w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* stand in for VGN and VBANK
VGN vgn 0 1.1
VBANK vbank 0 1.0
VBANKLO vbanklo 0 0.11

* drive the band code through 1 kOhm
VB0 b0src 0 0
VB1 b1src 0 0
VB2 b2src 0 0
RB0 b0src b0 1k
RB1 b1src b1 1k
RB2 b2src b2 1k

* hold VTUNE low through the loop filter impedance
VTUNE vtsrc 0 0.1
RTS vtsrc vtune 1k
RLF vtune lf 10k
CLF lf 0 10p

* preset the tank apart
.ic v(tankp)=0.9 v(tankn)=0.5

.control
set num_threads=1
save v(tankp) v(tankn) v(vdd) i(vsup)

* set VGN so that the tail node sits at 0.25 V
save v(xcore.tail)
dc vgn 0.8 1.4 0.002
meas dc vgn_set when v(xcore.tail)=0.25
let vh = v(vdd)[0]
let vgn_value = vgn_set
echo "vgn_v = $&vgn_value"
alter vgn dc = $&vgn_value
set vh_text = "$&vh"

* run the highest band, then the lowest
tran 5p 60n 0 5p
let vdiff = v(tankp) - v(tankn)
meas tran swing_high pp vdiff from=50n to=60n
meas tran t1 when vdiff=0 rise=1 td=50n
meas tran t2 when vdiff=0 rise=11 td=50n
let f_high = 10/(t2 - t1)/1e9
echo "swing_high_vpp = $&swing_high"
echo "f_high_ghz = $&f_high"
set swing_high_text = "$&swing_high"
let level = $vh_text
alter vb0 dc = $&level
alter vb1 dc = $&level
alter vb2 dc = $&level
tran 5p 60n 0 5p
let vdiff = v(tankp) - v(tankn)
meas tran swing_low pp vdiff from=50n to=60n
meas tran t1 when vdiff=0 rise=1 td=50n
meas tran t2 when vdiff=0 rise=11 td=50n
let f_low = 10/(t2 - t1)/1e9
echo "swing_low_vpp = $&swing_low"
echo "f_low_ghz = $&f_low"
let swing = min(swing_low, $swing_high_text)
echo "swing_vpp = $&swing"
.endc
.end
