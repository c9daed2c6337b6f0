satlo READY threshold bench
.include $ROOT/cells/satlo_core.spice

* swing ramp and run length
* The swing holds at 0.3 Vpp through the wake, climbs to 0.55 Vpp by ramp_start
* and then rises by slope Vpp per second. A threshold under 0.55 Vpp still
* reads under the 0.6 Vpp guard, as READY then rises on the climb. READY lags
* the swing through the detector and comparator, so the ramp reads the
* threshold a little high, and the post step prints the comparator's own delay.
.param ramp_start=100n slope=4e5 swing_idle=0.3 swing_low=0.55 swing_high=1.4
.param thr_step=40p thr_stop={ramp_start + (swing_high - swing_low)/slope}
.csparam thr_step={thr_step}
.csparam thr_stop={thr_stop}
.csparam ready_stop={0.9*vdd}

* supplies
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* reference current from a kit PMOS mirror
iref0 nref 0 100u
xmr1 nref nref vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35
xmr2 irefm nref vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35
viref irefm iref 0

* PD falls at 10 ns through the pin's source impedance
vpd pds 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpd pds pd 1k

* tank common mode and differential swing
* The common mode rests just under VDD in sleep and falls 0.6 V over 30 ns
* once the tail current builds, as the tank's does.
vcm cm 0 pwl(0 {vdd-0.05} 15n {vdd-0.05} 45n {vdd-0.65})
vswing swing 0 pwl(0 0 10n 0 30n {swing_idle} {ramp_start-20n} {swing_idle} {ramp_start} {swing_low}
+ {ramp_start + (swing_high - swing_low)/slope} {swing_high})

* drive each tank side through half the tank's parallel resistance
* 115 Ohm is half of the 230 Ohm differential Rp that sets the core's swing, the
* resistive part that each tank node shows the detector at resonance.
btp tps 0 v = v(cm) + v(swing)/4*sin(2*pi*2.45e9*time)
btn tns 0 v = v(cm) - v(swing)/4*sin(2*pi*2.45e9*time)
rtp tps tankp 115
rtn tns tankn 115

* place the blocks as the top level does
xbias iref pd ready_int vtail vgn vbank vbank_lo bias_ok pd_int settle ib_det ib_cmp vdd 0 satlo_bias
xdet tankp tankn pd_int ib_det hold ref vdd 0 satlo_detector
xcmp hold ref ib_cmp pd_int bias_ok ready ready_int vdd 0 satlo_comparator

* load VTAIL with the core's tail device
* Its drain is held at the 0.3 V that the pair leaves the tail.
xmtail taild vtail 0 0 sky130_fd_pr__nfet_01v8 w=420 l=1 nf=30 ad=60.9 as=64.96 pd=428.7 ps=457.28
vtaild taild 0 0.3

* load VGN with the NMOS gate network
* The coupling caps return to the common mode alone, so that they take the
* tank's wake step without loading the differential drive.
xrg1 gaten1 vgn 0 sky130_fd_pr__res_high_po w=1 l=30
xrg2 gaten2 vgn 0 sky130_fd_pr__res_high_po w=1 l=30
xcc1 cm gaten1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc2 cm gaten2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmg1 0 gaten1 0 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06   $ gate area of one NMOS of the pair
xmg2 0 gaten2 0 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06   $ gate area of one NMOS of the pair

* load VBANK, VBANK_LO and SETTLE with the bank's bit drivers at code 0
xbit0 0 gate0 bias0 vbank vbank_lo settle vdd 0 satlo_core_bit
xbit1 0 gate1 bias1 vbank vbank_lo settle vdd 0 satlo_core_bit
xbit2 0 gate2 bias2 vbank vbank_lo settle vdd 0 satlo_core_bit

* load the READY pin
cready ready 0 50f

* estimated wire loads of the top level
cwtp tankp 0 30f
cwtn tankn 0 30f
cwvt vtail 0 20f
cwvg vgn 0 10f
cwvb vbank 0 10f
cwvl vbank_lo 0 10f
cwbo bias_ok 0 5f
cwri ready_int 0 5f
cwpi pd_int 0 10f
cwst settle 0 10f
cwid ib_det 0 5f
cwic ib_cmp 0 5f
cwho hold 0 3f
cwre ref 0 3f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* run until READY is high
* The stop ends the transient on the first step past 0.9 VDD, and ngspice then
* reports too many iterations without convergence. The waveform up to that step
* is the same as that of a run to the end.
echo "ready_threshold: transient to $&thr_stop s or until READY is high"
save tankp tankn ready vdd pd bias_ok hold ref
stop when v(ready) > $&ready_stop
tran $&thr_step $&thr_stop 0 $&thr_step
let t_end = time[length(time)-1]
echo "ready_threshold: transient ends at $&t_end s"

* write the waveforms for the measurement
let vd = v(tankp) - v(tankn)
let vc = v(hold) - v(ref)
wrdata ready_threshold.dat vd vc v(ready) v(vdd) v(pd) v(bias_ok)
.endc
.end
