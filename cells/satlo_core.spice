* satlo core

* switch one bank unit across the tank
.subckt satlo_core_unit TANKP TANKN GATE BIAS VSS
XCP TANKP left sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN TANKN right sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSW left GATE right VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRL left BIAS VSS sky130_fd_pr__res_high_po w=0.69 l=105
XRR right BIAS VSS sky130_fd_pr__res_high_po w=0.69 l=105
.ends satlo_core_unit

* drive one bank bit
.subckt satlo_core_bit B GATE BIAS VBANK VBANK_LO SETTLE VDD VSS

* invert the code bit
* The inverter is sized to hold bn when GATE falls on a PD pulse, because the
* gate pair below couples that edge into bn.
XN1 bn B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 bn B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* raise the switch gates only once settled
* SETTLE is high in sleep as well, so it alone keeps every switch off there.
XP2B gp SETTLE VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XP2C GATE bn gp VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XN2A GATE bn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ hold GATE at VSS while VBANK falls at wake
XN2C GATE SETTLE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* invert the gate for the pass device
XN4 gateb GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP4 gateb GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias an on switch at VBANK_LO
XN3 BIAS GATE VBANK_LO VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ drains 8 unit nodes of bit 2 in about 20 ns

* bias an off switch at VBANK through a transmission gate
* The PMOS sits in its own n-well on VBANK, because with its body on VDD it has
* less than its threshold of gate drive at ss, 1.62 V, -40 C. The NMOS half lifts
* the unit nodes from VBANK_LO after a code change.
XN5 BIAS gateb VBANK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XP3 BIAS GATE VBANK VBANK sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9   $ wider draws enough channel charge at turn-on to pull BIAS below VSS
.ends satlo_core_bit

.subckt satlo_core TANKP TANKN VTUNE B0 B1 B2 VTAIL VGN VBANK VBANK_LO SETTLE VDD VSS

* cross-couple the pmos pair
XMP1 TANKP TANKN VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
XMP2 TANKN TANKP VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* couple the nmos pair through mim, gates biased from VGN
XMN1 TANKP gaten1 tail VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMN2 TANKN gaten2 tail VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XCC1 TANKN gaten1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCC2 TANKP gaten2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRG1 gaten1 VGN VSS sky130_fd_pr__res_high_po w=1 l=30   $ 10 ns with the coupling cap; its thermal noise reaches the gate whole at 1 MHz
XRG2 gaten2 VGN VSS sky130_fd_pr__res_high_po w=1 l=30   $ 10 ns with the coupling cap; its thermal noise reaches the gate whole at 1 MHz

* sink the tail current, 30 mirror units
XMT tail VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=420 l=1 nf=30 ad=60.9 as=64.96 pd=428.7 ps=457.28   $ its flicker reaches the frequency unfiltered; 4.6 dB less at 1 MHz than 0.5 um long at the same current

* couple the varactors in inversion, wells on VDD and channels on VTUNE
* The gates rest on VSS, the quietest and lowest bias there is, because any
* higher bias moves the C-V step further up at slow. The coupling MIM is about
* 0.6 of the inverted varactor, so that a gate swings with under half the tank
* and each varactor stays within its voltage bound up to VTUNE 1.65 V.
XCV1 TANKP varp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCV2 TANKN varn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XMV1 VTUNE varp VTUNE VDD sky130_fd_pr__pfet_01v8 w=220 l=1 nf=44 ad=31.9 as=33.35 pd=232.76 ps=243.34   $ small-signal C-V step near 1.15 V at slow and 1.0 V at fast
XMV2 VTUNE varn VTUNE VDD sky130_fd_pr__pfet_01v8 w=220 l=1 nf=44 ad=31.9 as=33.35 pd=232.76 ps=243.34   $ small-signal C-V step near 1.15 V at slow and 1.0 V at fast
XRV1 varp VSS VSS sky130_fd_pr__res_high_po w=1 l=12   $ gate recovers from the wake step in about 10 ns; the corner lies above 1 MHz, so its thermal noise reaches the gate whole
XRV2 varn VSS VSS sky130_fd_pr__res_high_po w=1 l=12   $ gate recovers from the wake step in about 10 ns; the corner lies above 1 MHz, so its thermal noise reaches the gate whole

* add the fixed tank cap in both plate orientations
XCF1 TANKP TANKN sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8   $ extracted core: f_max 2.57 GHz at slow, f_min 2.34 GHz at fast
XCF2 TANKN TANKP sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8   $ extracted core: f_max 2.57 GHz at slow, f_min 2.34 GHz at fast

* buffer the band code
XBIT0 B0 gate0 bias0 VBANK VBANK_LO SETTLE VDD VSS satlo_core_bit
XBIT1 B1 gate1 bias1 VBANK VBANK_LO SETTLE VDD VSS satlo_core_bit
XBIT2 B2 gate2 bias2 VBANK VBANK_LO SETTLE VDD VSS satlo_core_bit

* build the binary bank from repeated units
XU0 TANKP TANKN gate0 bias0 VSS satlo_core_unit
XU1A TANKP TANKN gate1 bias1 VSS satlo_core_unit
XU1B TANKP TANKN gate1 bias1 VSS satlo_core_unit
XU2A TANKP TANKN gate2 bias2 VSS satlo_core_unit
XU2B TANKP TANKN gate2 bias2 VSS satlo_core_unit
XU2C TANKP TANKN gate2 bias2 VSS satlo_core_unit
XU2D TANKP TANKN gate2 bias2 VSS satlo_core_unit

.ends satlo_core
