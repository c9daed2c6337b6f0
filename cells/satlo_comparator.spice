* satlo ready comparator
.subckt satlo_comparator INP INM IB PD BIAS_OK READY READY_INT VDD VSS

* mirror the tail current
xswitch VDD_MIRROR PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsink_pmos PMOS_GATE IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpmos_diode PMOS_GATE PMOS_GATE VDD_MIRROR VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtail TAIL PMOS_GATE VDD_MIRROR VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* compare the hold nodes
* The pair sits in its own well tied to the tail, because the inputs are near
* 0.3 V and the body effect would take the tail out of saturation at 1.62 V.
xinput_p MIRROR INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   $ 80 um2 for matching
xinput_m OUT INM TAIL TAIL sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   $ 80 um2 for matching

* load the pair
* The loads are degenerated rather than enlarged. Larger loads slow MIRROR
* after a short PD pulse, and OUT then rises before xload_out conducts, which
* raises READY early.
xload_diode MIRROR MIRROR LOAD_DIODE_SOURCE VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_out OUT MIRROR LOAD_OUT_SOURCE VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xres_load_diode LOAD_DIODE_SOURCE VSS VSS sky130_fd_pr__res_high_po w=0.5 l=29   $ about 20 kOhm, near 1/gm of a load
xres_load_out LOAD_OUT_SOURCE VSS VSS sky130_fd_pr__res_high_po w=0.5 l=29   $ about 20 kOhm, near 1/gm of a load

* invert the decision
* Logic and switches use 0.25 um gates, because a 0.15 um pfet leaks about
* 44 nA per um at ff, 85 C in sleep.
xdecision_p DECISION_B OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecision_n DECISION_B OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* invert BIAS_OK
xbias_ok_p BIAS_OK_B BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_ok_n BIAS_OK_B BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate the decision with BIAS_OK and PD
xgate_p1 STACK_A PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_p2 STACK_B BIAS_OK_B STACK_A VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_p3 READY_INT DECISION_B STACK_B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_n1 READY_INT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgate_n2 READY_INT BIAS_OK_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgate_n3 READY_INT DECISION_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* buffer READY onto the pin
xbuffer_p1 READY_B READY_INT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_n1 READY_B READY_INT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_p2 READY READY_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer_n2 READY READY_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp in sleep
xclamp_ib IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_pmos_gate PMOS_GATE PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_mirror MIRROR PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclamp_out OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends satlo_comparator
