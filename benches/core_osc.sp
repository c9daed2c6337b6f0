* satlo core oscillation bench

* supply the core
VSUP vdd 0 {vdd}

* place the core on its inductor
* The core sits one level down, as in the whole macro, because signoff renames
* a probe two levels into an extracted cell at the top (xcore.xu0.left becomes
* xcore.xu0_left), which the folded extraction does not hold.
.subckt core_wrap tankp tankn vtune b0 b1 b2 vtail vgn vbank vbanklo settle vdd vss
xcore tankp tankn vtune b0 b1 b2 vtail vgn vbank vbanklo settle vdd vss satlo_core
.ends core_wrap
XWRAP tankp tankn vtune b0 b1 b2 vtail vgn vbank vbanklo 0 vdd 0 core_wrap
XIND tankp tankn 0 satlo_ind

* load with wiring and buffer and detector inputs
CWP tankp 0 30f
CWN tankn 0 30f
CLP tankp 0 120f
CLN tankn 0 120f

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

* drive VTUNE through the loop filter impedance
VTUNE vtsrc 0 0.1
RTS vtsrc vtune 1k
RLF vtune lf 10k
CLF lf 0 10p

* kick one nmos gate to start
.ic v(xwrap.xcore.gaten1)=1.15

.control
set num_threads=1
save v(vdd) v(tankp) v(tankn) v(xwrap.xcore.tail) i(vsup) v(vtune) v(vtail)
save v(xwrap.xcore.gaten1) v(xwrap.xcore.varp) v(xwrap.xcore.xu0.left) v(xwrap.xcore.gate0) v(xwrap.xcore.xu2a.left) v(xwrap.xcore.gate2)

* set vgn so the tail node sits at 0.25 V
dc vgn 0.8 1.4 0.002
meas dc vgn_set when v(xwrap.xcore.tail)=0.25
let vh = v(vdd)[0]
let vgn_value = vgn_set
echo "vgn_v = $&vgn_value"
alter vgn dc = $&vgn_value
set vh_text = "$&vh"

* loop state lives in the const plot because every run is destroyed
setplot const
let vh = $vh_text

* step every code at both tuning ends
compose bit0 values 0 1 0 1 0 1 0 1
compose bit1 values 0 0 1 1 0 0 1 1
compose bit2 values 0 0 0 0 1 1 1 1
compose vtune_ends values 0.1 1.5
let fmin = 100
let fmax = 0
let stress_pmos = 0
let stress_nmos = 0
let stress_varactor = 0
let stress_bank = 0
let stress_tail = 0
let k = 0
while k < 8
  let level0 = bit0[k]*vh
  let level1 = bit1[k]*vh
  let level2 = bit2[k]*vh
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  let j = 0
  while j < 2
    let vt = vtune_ends[j]
    alter vtune dc = $&vt
    tran 2p 40n 0 2p
    let vdiff = v(tankp) - v(tankn)
    meas tran tfirst when vdiff=0 rise=1 td=30n
    meas tran tlast when vdiff=0 rise=21 td=30n
    meas tran swing pp vdiff from=30n to=40n
    meas tran isup avg i(vsup) from=30n to=40n
    meas tran vtail_avg avg v(xwrap.xcore.tail) from=30n to=40n
    meas tran vdrain_zc find v(tankp) at=tfirst
    meas tran vtail_zc find v(xwrap.xcore.tail) at=tfirst
    let freq = 20/(tlast - tfirst)/1e9
    let idd = -isup*1e3
    let vdsn = vdrain_zc - vtail_zc
    let code = k
    let tag = j
    echo "f_v$&tag$&code = $&freq"
    echo "swing_v$&tag$&code = $&swing"
    echo "idd_v$&tag$&code = $&idd"
    echo "vtail_v$&tag$&code = $&vtail_avg"
    echo "vdsn_v$&tag$&code = $&vdsn"

    * largest terminal voltages over the whole run
    let vp = vecmax(abs(v(vdd) - v(tankn)))
    let vp = max(vp, vecmax(abs(v(vdd) - v(tankp))))
    let vp = max(vp, vecmax(abs(v(tankp) - v(tankn))))
    let vn = vecmax(abs(v(xwrap.xcore.gaten1) - v(xwrap.xcore.tail)))
    let vn = max(vn, vecmax(abs(v(xwrap.xcore.gaten1) - v(tankp))))
    let vn = max(vn, vecmax(abs(v(tankp) - v(xwrap.xcore.tail))))
    let vv = vecmax(abs(v(xwrap.xcore.varp) - v(vtune)))
    let vb = vecmax(abs(v(xwrap.xcore.gate0) - v(xwrap.xcore.xu0.left)))
    let vb = max(vb, vecmax(abs(v(xwrap.xcore.gate2) - v(xwrap.xcore.xu2a.left))))
    let vb = max(vb, vecmax(abs(v(xwrap.xcore.xu0.left))))
    let vm = vecmax(abs(v(vtail) - v(xwrap.xcore.tail)))
    let vm = max(vm, vecmax(abs(v(xwrap.xcore.tail))))
    set freq_text = "$&freq"
    set vp_text = "$&vp"
    set vn_text = "$&vn"
    set vv_text = "$&vv"
    set vb_text = "$&vb"
    set vm_text = "$&vm"
    setplot const
    destroy all
    let freq = $freq_text
    let stress_pmos = max(stress_pmos, $vp_text)
    let stress_nmos = max(stress_nmos, $vn_text)
    let stress_varactor = max(stress_varactor, $vv_text)
    let stress_bank = max(stress_bank, $vb_text)
    let stress_tail = max(stress_tail, $vm_text)
    if freq < fmin
      let fmin = freq
    end
    if freq > fmax
      let fmax = freq
    end
    let j = j + 1
  end
  let k = k + 1
end
echo "f_min_ghz = $&fmin"
echo "f_max_ghz = $&fmax"
echo "vmax_pmos = $&stress_pmos"
echo "vmax_nmos = $&stress_nmos"
echo "vmax_varactor = $&stress_varactor"
echo "vmax_bank = $&stress_bank"
echo "vmax_tail = $&stress_tail"
.endc
.end
