satlo awake power by block
* The top level of cells/satlo.spice again, with each block on its own supply
* source, so that the datasheet can give the awake current of every block.

.subckt satlo_split VDD_CORE VDD_BIAS VDD_BUF VDD_DET VDD_CMP VSS IREF PD B0 B1 B2 VTUNE OUTP OUTN READY
xind COILP COILN VSS satlo_ind
rwcp COILP TANKP 0.25
rwcn COILN TANKN 0.25
xcore TANKP TANKN VTUNE B0 B1 B2 VTAIL VGN VBANK VBANK_LO SETTLE VDD_CORE VSS satlo_core
xbias IREF PD READY_INT VTAIL VGN VBANK VBANK_LO BIAS_OK PD_INT SETTLE IB_DET IB_CMP VDD_BIAS VSS satlo_bias
xbuf TANKP TANKN OUTP OUTN PD VDD_BUF VSS satlo_buffer
xdet TANKP TANKN PD_INT IB_DET HOLD REF VDD_DET VSS satlo_detector
xcmp HOLD REF IB_CMP PD_INT BIAS_OK READY READY_INT VDD_CMP VSS satlo_comparator
cwtp TANKP VSS 10f
cwtn TANKN VSS 10f
cwvt VTAIL VSS 20f
cwvg VGN VSS 10f
cwvb VBANK VSS 10f
cwvl VBANK_LO VSS 10f
cwbo BIAS_OK VSS 5f
cwri READY_INT VSS 5f
cwpi PD_INT VSS 10f
cwst SETTLE VSS 10f
cwid IB_DET VSS 5f
cwic IB_CMP VSS 5f
cwho HOLD VSS 3f
cwre REF VSS 3f
.ends satlo_split

* supplies and reference as in benches/harness.spice
.param code=0 vtune=0.1
VDDM vddm 0 {vdd}
VDDR vddr 0 {vdd}
IREF0 nref 0 100u
XMR1 nref nref vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35
XMR2 irefm nref vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35
VIREF irefm iref 0
VB0 b0 0 {vdd*(code-2*floor(code/2))}
VB1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VB2 b2 0 {vdd*floor(code/4)}
VVT vts 0 {vtune}
RVT vts vtune 10k
CVT vtune 0 10p
VPD pd 0 0
* one supply source per block
VCORE vddm vdd_core 0
VBIAS vddm vdd_bias 0
VBUF vddm vdd_buf 0
VDET vddm vdd_det 0
VCMP vddm vdd_cmp 0
XDUT vdd_core vdd_bias vdd_buf vdd_det vdd_cmp 0 iref pd b0 b1 b2 vtune outp outn ready satlo_split
COUTP outp 0 20f
COUTN outn 0 20f
CREADY ready 0 50f
.ic v(xdut.pd_int)=0 v(xdut.xbias.ramp1)={vdd} v(xdut.xbias.ramp2)={vdd}

* kick the tank off its balance point
IKICK xdut.tankp xdut.tankn pulse(0 200u 0.1n 50p 50p 100p)

.control
set num_threads=1
save xdut.tankp xdut.tankn i(vcore) i(vbias) i(vbuf) i(vdet) i(vcmp) i(viref) vddm
tran 2p 42n 0 5p

* average each block's current over 20 cycles after the settle time
* The reference current is counted with the bias, which sinks it.
let vd = v(xdut.tankp) - v(xdut.tankn)
meas tran ta when vd=0 rise=1 td=30n
meas tran tb when vd=0 rise=21 td=30n
meas tran i_core avg i(vcore) from=ta to=tb
meas tran i_bias avg i(vbias) from=ta to=tb
meas tran i_buf avg i(vbuf) from=ta to=tb
meas tran i_det avg i(vdet) from=ta to=tb
meas tran i_cmp avg i(vcmp) from=ta to=tb
meas tran i_ref avg i(viref) from=ta to=tb
let vddv = v(vddm)[0]
let core_mw = vddv * i_core * 1e3
let bias_mw = vddv * (i_bias + i_ref) * 1e3
let buffer_mw = vddv * i_buf * 1e3
let detector_mw = vddv * i_det * 1e3
let comparator_mw = vddv * i_cmp * 1e3
let total_mw = core_mw + bias_mw + buffer_mw + detector_mw + comparator_mw
echo "core_mw = $&core_mw"
echo "bias_mw = $&bias_mw"
echo "buffer_mw = $&buffer_mw"
echo "detector_mw = $&detector_mw"
echo "comparator_mw = $&comparator_mw"
echo "total_mw = $&total_mw"
.endc
.end
