satlo bias supply-ramp hold

* one bias per case, each on its own supply ramped from 0 V with PD low
* The reference is the harness's kit PMOS mirror on the same supply. The last
* case has no reference current.
.subckt ramp_case PD_INT params: ramp=1u iref=100u
vsup sup 0 pwl(0 0 {ramp} {vdd})
iideal nref 0 {iref}
xmr1 nref nref sup sup sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35
xmr2 iref nref sup sup sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35
xbias iref 0 0 vtail vgn vbank vbank_lo bias_ok PD_INT settle ib_det ib_cmp sup 0 satlo_bias

* core tail gate and the current sinks of detector and comparator
xmtail 0 vtail 0 0 sky130_fd_pr__nfet_01v8 w=420 l=1 nf=30 ad=60.9 as=64.96 pd=428.7 ps=457.28
xmdet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cvgn vgn 0 10f
cvbank vbank 0 1p
cvbanklo vbank_lo 0 1p
csettle settle 0 0.1p
.ends

xr1 pd_1us ramp_case ramp=1u
xr2 pd_2us ramp_case ramp=2u
xr3 pd_3us ramp_case ramp=3u
xr5 pd_5us ramp_case ramp=5u
xr0 pd_noref ramp_case ramp=1u iref=0
.csparam supply={vdd}

.control
set num_threads=1
save v(pd_1us) v(pd_2us) v(pd_3us) v(pd_5us) v(pd_noref)
echo "bias_ramp: transient to 7 us"
tran 1n 7u 0 1n

* time of the last fall of PD_INT after the end of each ramp
* A negative figure means that PD_INT let go while the supply was still rising.
echo "bias_ramp: PD_INT release after each ramp"
let half = 0.5
meas tran t_1us when v(pd_1us)=half fall=last
meas tran t_2us when v(pd_2us)=half fall=last
meas tran t_3us when v(pd_3us)=half fall=last
meas tran t_5us when v(pd_5us)=half fall=last
let release_1us_ns = (t_1us - 1u) * 1e9
let release_2us_ns = (t_2us - 2u) * 1e9
let release_3us_ns = (t_3us - 3u) * 1e9
let release_5us_ns = (t_5us - 5u) * 1e9
echo "release_1us_ns = $&release_1us_ns"
echo "release_2us_ns = $&release_2us_ns"
echo "release_3us_ns = $&release_3us_ns"
echo "release_5us_ns = $&release_5us_ns"

echo "bias_ramp: PD_INT without a reference"
meas tran pd_noref_end find v(pd_noref) at=6.9u
let noref_held = pd_noref_end gt 0.5 * supply
echo "noref_held = $&noref_held"
.endc
.end
