* satlo detector and comparator, READY on a ramped swing

* feed each case from its own supply
vsup vdd 0 {vdd}
vdd1 vdd vdd1 0
vdd2 vdd vdd2 0
vdd3 vdd vdd3 0

* wake on a ramped swing
* PD falls at 10 ns, BIAS_OK rises at 70 ns, and the swing ramps from 0 to
* 1.8 Vpp between 40 and 140 ns.
vpd1 pds1 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpd1 pds1 pd1 1k
vbo1 bos1 0 pwl(0 0 70n 0 70.1n {vdd})
rbo1 bos1 bok1 1k
vcm1 cm1 0 pwl(0 {vdd-0.1} 10n {vdd-0.1} 60n {vdd-0.6})
vamp1 amp1 0 pwl(0 0 40n 0 140n 1.8)
ibd1 vdd1 ibd1 pwl(0 0 10n 0 12n 20u)
ibc1 vdd1 ibc1 pwl(0 0 10n 0 12n 10u)

* pulse PD after READY
* PD is high from 170 to 180 ns and the swing collapses within 3 ns. BIAS_OK
* stays high through the pulse to show that the blocks alone keep READY low.
vpd2 pds2 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0)
rpd2 pds2 pd2 1k
vbo2 bos2 0 pwl(0 0 70n 0 70.1n {vdd})
rbo2 bos2 bok2 1k
vcm2 cm2 0 pwl(0 {vdd-0.1} 10n {vdd-0.1} 60n {vdd-0.6} 170n {vdd-0.6} 175n {vdd-0.1} 180n {vdd-0.1} 230n {vdd-0.6})
vamp2 amp2 0 pwl(0 0 40n 0 140n 1.8 170n 1.8 173n 0 180n 0 280n 1.8)
ibd2 vdd2 ibd2 pwl(0 0 10n 0 12n 20u 170n 20u 171n 0 180n 0 182n 20u)
ibc2 vdd2 ibc2 pwl(0 0 10n 0 12n 10u 170n 10u 171n 0 180n 0 182n 10u)

* hold a third copy asleep
vpd3 pds3 0 {vdd}
rpd3 pds3 pd3 1k
vbo3 bok3 0 0
vcm3 cm3 0 {vdd-0.1}
ibd3 vdd3 ibd3 0
ibc3 vdd3 ibc3 0

* drive the tank sides from 115 Ohm at 2.45 GHz
btp1 tps1 0 v = v(cm1) + v(amp1)/4*sin(2*pi*2.45e9*time)
btn1 tns1 0 v = v(cm1) - v(amp1)/4*sin(2*pi*2.45e9*time)
rtp1 tps1 tp1 115
rtn1 tns1 tn1 115
btp2 tps2 0 v = v(cm2) + v(amp2)/4*sin(2*pi*2.45e9*time)
btn2 tns2 0 v = v(cm2) - v(amp2)/4*sin(2*pi*2.45e9*time)
rtp2 tps2 tp2 115
rtn2 tns2 tn2 115
rtp3 cm3 tp3 115
rtn3 cm3 tn3 115

* place the blocks
xdet1 tp1 tn1 pd1 ibd1 hold1 ref1 vdd1 0 satlo_detector
xcmp1 hold1 ref1 ibc1 pd1 bok1 ready1 rint1 vdd1 0 satlo_comparator
xdet2 tp2 tn2 pd2 ibd2 hold2 ref2 vdd2 0 satlo_detector
xcmp2 hold2 ref2 ibc2 pd2 bok2 ready2 rint2 vdd2 0 satlo_comparator
xdet3 tp3 tn3 pd3 ibd3 hold3 ref3 vdd3 0 satlo_detector
xcmp3 hold3 ref3 ibc3 pd3 bok3 ready3 rint3 vdd3 0 satlo_comparator

* load the READY pin, the bias input on READY_INT and the wiring
cr1 ready1 0 50f
cr2 ready2 0 50f
cr3 ready3 0 50f
cri1 rint1 0 10f
cri2 rint2 0 10f
cri3 rint3 0 10f
ch1 hold1 0 3f
cf1 ref1 0 3f
ch2 hold2 0 3f
cf2 ref2 0 3f
cid1 ibd1 0 5f
cic1 ibc1 0 5f
cid2 ibd2 0 5f
cic2 ibc2 0 5f

.control
set num_threads=1
save v(vdd) v(amp1) v(amp2) v(hold1) v(ref1) v(hold2) v(ref2) v(ready1) v(ready2) v(pd2) i(vdd1) i(vdd3)
echo "detector_ready: transient to 300 ns"
tran 10p 300n 0 10p
let vh = v(vdd)[0]/2

echo "detector_ready: ramp case"
meas tran t_ready when v(ready1)=$&vh rise=1
meas tran swing_at_ready_vpp find v(amp1) at=t_ready
meas tran t_cross when v(hold1)=v(ref1) rise=1 td=30n
meas tran swing_at_cross_vpp find v(amp1) at=t_cross
let ready_delay_ns = (t_ready - t_cross)*1e9
print ready_delay_ns
meas tran ready_early_max_v max v(ready1) from=0 to=73.3n
let ready_early = ready_early_max_v gt vh
print ready_early
meas tran ready_min_after_v min v(ready1) from=150n to=300n

echo "detector_ready: pulse case"
meas tran t_pulse_fall trig v(pd2) val=$&vh rise=1 targ v(ready2) val=$&vh fall=1
let pulse_fall_ns = t_pulse_fall*1e9
print pulse_fall_ns
meas tran pulse_early_max_v max v(ready2) from=181n to=213.3n
let pulse_early = pulse_early_max_v gt vh
print pulse_early
meas tran t_ready_pulse when v(ready2)=$&vh rise=2
meas tran swing_at_ready_pulse_vpp find v(amp2) at=t_ready_pulse
meas tran t_cross_pulse when v(hold2)=v(ref2) rise=1 td=181n
meas tran swing_at_cross_pulse_vpp find v(amp2) at=t_cross_pulse

echo "detector_ready: supply currents"
meas tran i_awake avg i(vdd1) from=150n to=165n
meas tran i_sleep avg i(vdd3) from=100n to=300n
let i_awake_ua = i_awake*1e6
let i_sleep_ua = i_sleep*1e6
print i_awake_ua i_sleep_ua
.endc
.end
