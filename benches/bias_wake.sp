satlo bias wake

.param tpd=1u tpulse=1 wpulse=10n trdy=1.08u tcm=10n

* supplies
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}

* reference current through a pfet mirror
iideal pbias 0 100u
xmrefd pbias pbias vddref vddref sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmrefo irefo pbias vddref vddref sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
viref irefo iref 0

* controls through 1 kOhm
vpd pdin 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.1n} 0 {tpulse} 0 {tpulse+0.1n} {vdd} {tpulse+wpulse} {vdd} {tpulse+wpulse+0.1n} 0)
rpd pdin pd 1k
vrdy rdyin 0 pwl(0 0 {trdy} 0 {trdy+0.1n} {vdd})
rrdy rdyin ready_int 1k

xdut iref pd ready_int vtail vgn vbank vbank_lo bias_ok pd_int settle ib_det ib_cmp vdd 0 satlo_bias

* core tail, drain held at 0.3 V
xmtail tdrain vtail 0 0 sky130_fd_pr__nfet_01v8 w=420 l=1 nf=30 ad=60.9 as=64.96 pd=428.7 ps=457.28
vtd tdrain 0 0.3

* NMOS pair gates on their bias resistors, coupled to a tank common mode that
* falls from VDD to 0.95 V over 30 ns once the core starts
vcm tankcm 0 pwl(0 {vdd} {tpd+tcm} {vdd} {tpd+tcm+30n} 0.95)
rgn1 vgn gn1 9.75k
rgn2 vgn gn2 9.75k
ccc1 gn1 tankcm 1p
ccc2 gn2 tankcm 1p
cgg1 gn1 0 0.1p
cgg2 gn2 0 0.1p

* other loads
cvgn vgn 0 10f
cvbank vbank 0 1p
cvbanklo vbank_lo 0 1p
xmdet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save vdd vtail bias_ok pd pd_int vgn vbank xdut.wake xdut.ramp2 xdut.vgnr i(vdd) i(vtd) i(viref)

* sleep for 1 us, wake, READY_INT 80 ns after PD falls
echo "sleep, then wake"
tran 0.05n 30u 0 5n
let vh = v(vdd)[0]/2
let npts = length(time)
let itail = -i(vtd)
let itail_fin = itail[npts-1]
let vtail_fin = v(vtail)[npts-1]
let vgn_fin = v(vgn)[npts-1]
meas tran isleep avg i(vdd) from=0.5u to=0.95u
meas tran irefsleep avg i(viref) from=0.5u to=0.95u
let i_sleep_ua = (irefsleep - isleep) * 1e6
let i_sleep_ref_ua = irefsleep * 1e6
print i_sleep_ua i_sleep_ref_ua
meas tran t_pd_fall when v(pd)=$&vh fall=1
meas tran t_ok_rise when v(bias_ok)=$&vh rise=1
meas tran t_wake_end when v(xdut.wake)=$&vh fall=1
let late_i = (abs(itail - itail_fin) gt 0.02*itail_fin) * time
let late_v = (abs(v(vtail) - vtail_fin) gt 0.003*vtail_fin) * time
let late_g = (abs(v(vgn) - vgn_fin) gt 0.01*vgn_fin) * time
let i_tail_ma = itail_fin * 1e3
let t_tail_2pct_ns = (vecmax(late_i) - t_pd_fall) * 1e9
let t_node_0p3pct_ns = (vecmax(late_v) - t_pd_fall) * 1e9
let t_vgn_1pct_ns = (vecmax(late_g) - t_pd_fall) * 1e9
let t_bias_ok_ns = (t_ok_rise - t_pd_fall) * 1e9
let t_wake_end_ns = (t_wake_end - t_pd_fall) * 1e9
let ok_margin_ns = t_bias_ok_ns - t_node_0p3pct_ns
print i_tail_ma t_tail_2pct_ns t_node_0p3pct_ns t_vgn_1pct_ns t_wake_end_ns t_bias_ok_ns ok_margin_ns

* wake level just before the branch opens, and the worst excursion after READY_INT
meas tran vtail_wake_v find v(vtail) when v(xdut.wake)=$&vh fall=1
let wake_error_mv = (vtail_wake_v - vtail_fin) * 1e3
let after_ready = time gt 1.08u
let ready_dev_mv = vecmax(abs(v(vtail) - vtail_fin) * after_ready) * 1e3
let vtail_fin_mv = vtail_fin * 1e3
print wake_error_mv ready_dev_mv vtail_fin_mv
meas tran vgn_v avg v(vgn) from=29u to=30u
meas tran vbank_v avg v(vbank) from=29u to=30u
meas tran iawake avg i(vdd) from=29u to=30u
meas tran irefawake avg i(viref) from=29u to=30u
meas tran iwake avg i(vdd) from=1.04u to=1.07u
let i_awake_ua = (irefawake - iawake) * 1e6
let i_wake_ma = (irefawake - iwake) * 1e3
print i_awake_ua i_wake_ma

* VGN against its unfiltered replica once the boost has let go, and at the end
meas tran vgn_handover find v(vgn) at=1.3u
meas tran vgnr_handover find v(xdut.vgnr) at=1.3u
meas tran vgnr_v avg v(xdut.vgnr) from=29u to=30u
let vgn_handover_mv = (vgn_handover - vgnr_handover) * 1e3
let vgn_offset_mv = (vgn_v - vgnr_v) * 1e3
print vgn_handover_mv vgn_offset_mv
set vfin = "$&vtail_fin"

* PD pulsed high for 10 ns mid-wake, READY_INT late
echo "PD pulse mid-wake"
alterparam tpd = 100n
alterparam tpulse = 120n
alterparam trdy = 300n
reset
tran 0.05n 400n 0 1n
let vh = v(vdd)[0]/2
let vtail_fin = $vfin
meas tran t_pd_back when v(pd)=$&vh fall=2
meas tran ok_in_pulse max v(bias_ok) from=121n to=130n
meas tran t_ok_again when v(bias_ok)=$&vh rise=1 td=121n
let late_v2 = (abs(v(vtail) - vtail_fin) gt 0.003*vtail_fin) * time * (time lt 300n)
let t_node_pulse_ns = (vecmax(late_v2) - t_pd_back) * 1e9
let t_bias_ok_pulse_ns = (t_ok_again - t_pd_back) * 1e9
let pulse_margin_ns = t_bias_ok_pulse_ns - t_node_pulse_ns
let ok_in_pulse_frac = ok_in_pulse / v(vdd)[0]
print t_node_pulse_ns t_bias_ok_pulse_ns pulse_margin_ns ok_in_pulse_frac
* PD pulsed high for 1 ns after BIAS_OK: PD_INT must hold until the ramps are
* low, so that BIAS_OK again waits its full time
echo "1 ns PD pulse after BIAS_OK"
alterparam tpd = 100n
alterparam tpulse = 300n
alterparam wpulse = 1n
alterparam trdy = 250n
reset
tran 0.02n 500n 0 0.2n
let vh = v(vdd)[0]/2
meas tran t_ok_first when v(bias_ok)=$&vh rise=1
meas tran t_pd_fall1 when v(pd)=$&vh fall=1
meas tran t_pd_fall2 when v(pd)=$&vh fall=2
meas tran t_pdint_fall when v(pd_int)=$&vh fall=2
meas tran ramp2_release find v(xdut.ramp2) when v(pd_int)=$&vh fall=2
meas tran t_ok_short when v(bias_ok)=$&vh rise=1 td=301n
let t_bias_ok_first_ns = (t_ok_first - t_pd_fall1) * 1e9
let t_pd_int_hold_ns = (t_pdint_fall - t_pd_fall2) * 1e9
let t_bias_ok_short_ns = (t_ok_short - t_pd_fall2) * 1e9
print t_bias_ok_first_ns t_pd_int_hold_ns ramp2_release t_bias_ok_short_ns
.endc
.end
