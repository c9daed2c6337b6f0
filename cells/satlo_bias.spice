* satlo bias and wake control

.subckt satlo_bias IREF PD READY_INT VTAIL VGN VBANK BIAS_OK IB_DET IB_CMP VDD VSS
* power-down inverter
xmpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference path, opened by PD
xmrefn IREF pdb g0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmrefp IREF PD g0 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmref g0 g0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmg0off g0 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* noise filter
xrfilt g0 VTAIL VSS sky130_fd_pr__res_high_po w=0.35 l=200
xmcfilt VSS VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=4 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
xmtailoff VTAIL PD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias mirror
xmsense pg g0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp0 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmp0off pg pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidet IB_DET pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmicmp IB_CMP pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS pair replica
* The follower drops one V_GS at about 1/80 of the tail density below VTAIL, so the replica
* source sits at the tail overdrive plus a few kT/q and VGN follows what the tail needs.
xmvgnp VGN pg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmpair VGN VGN srep VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfollow VDD VTAIL srep VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xmsink srep g0 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xmvgnoff VGN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrepoff srep PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bank bias divider
xmbankon vtop PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbank1 vtop VBANK VSS sky130_fd_pr__res_high_po w=0.35 l=44
xrbank2 VBANK VSS VSS sky130_fd_pr__res_high_po w=0.35 l=55

* wake control
xmnand1 nrb READY_INT nand_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnand2 nand_m BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnand3 nrb READY_INT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnand4 nrb BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmandp rb nrb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmandn rb nrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnor1 nor_m PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnor2 wake rb nor_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnor3 wake PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnor4 wake rb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwkbp wakeb wake VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwkbn wakeb wake VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wake branch, ten times IREF
* The copy is sensed at g0 and never at VTAIL, because a copy taken from the node it drives would
* cancel the extra conductance. Every enable switch sits in a source at the current density of its
* partner, so the drops cancel. No switch can pass a mid-rail node at ss, 1.62 V and -40 C, so the
* branch stays on VTAIL and both halves are cut at the rails on the same edge.
xmwsense pwg g0 pw_s VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmwen pw_s wake VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpw0on pw0_s wakeb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpw0 pwg pwg pw0_s VDD sky130_fd_pr__pfet_01v8 w=38.4 l=0.5 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
xmpw0off pwg wake VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpwon pw_src wakeb VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmpw VTAIL pwg pw_src VDD sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78
xmwdiode VTAIL VTAIL wd_s VSS sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
xmwdon wd_s wake VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* settle timer, tracking the filter ramp
xmramp ramp pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcramp VSS ramp VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmrampoff ramp PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtrip late ramp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtripld late pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlateon late pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuf1p late_b late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbuf1n late_b late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbuf2p late_s late_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbuf2n late_s late_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS_OK, cleared by PD at once
xmok1 ok_m PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmok2 BIAS_OK late_s ok_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmok3 BIAS_OK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmok4 BIAS_OK late_s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends satlo_bias
