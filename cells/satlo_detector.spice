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
xsource_shift SHIFT PMOS_GATE VDD_MIRROR VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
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
xfollower_p VDD GATE_P HOLD VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ short for 2.45 GHz, wide for matching
xfollower_n VDD GATE_N HOLD VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ short for 2.45 GHz, wide for matching
xhold_cap HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbleed HOLD IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* copy the followers without swing
* Two followers share the replica bleed as the main pair shares its own, so
* both hold nodes sit at the same level when there is no swing.
xreplica_a VDD GATE_REPLICA REPLICA_HOLD VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ same as the followers
xreplica_b VDD GATE_REPLICA REPLICA_HOLD VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ same as the followers
xreplica_cap REPLICA_HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xreplica_bleed REPLICA_HOLD IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* raise REF above the replica
* REF taps one eighth of the V_GS of xshift_diode above the replica hold,
* through eight equal poly units. The drop is set by a resistor ratio and a
* V_GS, so it follows neither the poly corner nor the mismatch of the reference
* mirrors. The sink takes back the current of xsource_shift, so the replica
* followers carry the same current as the main pair.
xshift_diode SHIFT SHIFT REPLICA_HOLD VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 16 um2 for matching
xres_upper1 SHIFT UPPER1 VSS sky130_fd_pr__res_high_po w=0.5 l=49.2   $ about 34 kOhm a unit, so the divider takes 2 to 3 of the 5 uA
xres_upper2 UPPER1 UPPER2 VSS sky130_fd_pr__res_high_po w=0.5 l=49.2
xres_upper3 UPPER2 UPPER3 VSS sky130_fd_pr__res_high_po w=0.5 l=49.2
xres_upper4 UPPER3 UPPER4 VSS sky130_fd_pr__res_high_po w=0.5 l=49.2
xres_upper5 UPPER4 UPPER5 VSS sky130_fd_pr__res_high_po w=0.5 l=49.2
xres_upper6 UPPER5 UPPER6 VSS sky130_fd_pr__res_high_po w=0.5 l=49.2
xres_upper7 UPPER6 REF VSS sky130_fd_pr__res_high_po w=0.5 l=49.2
xres_threshold REF REPLICA_HOLD VSS sky130_fd_pr__res_high_po w=0.5 l=49.2
xsink_threshold REPLICA_HOLD IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp and equalise in sleep
xclamp_ib IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_pmos_gate PMOS_GATE PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_bias VBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_hold HOLD PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_replica REPLICA_HOLD PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends satlo_detector
