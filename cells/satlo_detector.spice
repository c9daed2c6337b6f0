* satlo swing detector
.subckt satlo_detector TANKP TANKN PD IB HOLD REF VDD VSS

* mirror the reference current
* The PMOS mirror gate is pulled to VSS in sleep and its sources are cut from
* VDD instead. At wake the mirror starts fully on, so VBIAS charges at once and
* REF overshoots upwards, which keeps READY low.
xswitch VDD_MIRROR PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsink_pmos PMOS_GATE IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmos_diode PMOS_GATE PMOS_GATE VDD_MIRROR VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsource_threshold REF PMOS_GATE VDD_MIRROR VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsource_bias VBIAS PMOS_GATE VDD_MIRROR VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* bias the follower gates from one node
xbias_diode VBIAS VBIAS VBIAS_SOURCE VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xres_bias_source VBIAS_SOURCE VSS VSS sky130_fd_pr__res_high_po w=0.5 l=14
xres_gate_p VBIAS GATE_P VSS sky130_fd_pr__res_high_po w=0.5 l=29
xres_gate_n VBIAS GATE_N VSS sky130_fd_pr__res_high_po w=0.5 l=29
xres_gate_replica VBIAS GATE_REPLICA VSS sky130_fd_pr__res_high_po w=0.5 l=29

* couple the tank
xcouple_p TANKP GATE_P sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcouple_n TANKN GATE_N sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* hold the peaks of both sides
xfollower_p VDD GATE_P HOLD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfollower_n VDD GATE_N HOLD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xhold_cap HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbleed HOLD IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* copy the followers without swing
* Two followers share the replica bleed as the main pair shares its own, so
* both hold nodes sit at the same level when there is no swing.
xreplica_a VDD GATE_REPLICA REPLICA_HOLD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xreplica_b VDD GATE_REPLICA REPLICA_HOLD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xreplica_cap REPLICA_HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xreplica_bleed REPLICA_HOLD IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* raise REF above the replica
* The extra sink takes back the threshold current, so the replica followers
* carry the same current as the main pair.
xres_threshold REF REPLICA_HOLD VSS sky130_fd_pr__res_high_po w=0.5 l=24.6
xsink_threshold REPLICA_HOLD IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp and equalise in sleep
xclamp_ib IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_pmos_gate PMOS_GATE PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_bias VBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_hold HOLD PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_replica REPLICA_HOLD PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends satlo_detector
