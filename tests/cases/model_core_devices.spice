* core devices as the folded extraction names them, for the model's device search
.subckt satlo_core TANKP TANKN VTUNE B0 B1 B2 VTAIL VGN VBANK VBANK_LO SETTLE VDD VSS
XM1 TANKP gaten1 tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.75 as=0.75 pd=5.3 ps=5.3 m=12
XM2 TANKP TANKN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.75 as=0.75 pd=5.3 ps=5.3 m=40
XM5 VSS VTAIL tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.75 as=0.75 pd=5.3 ps=5.3 m=60
XM11 TANKN TANKP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.75 as=0.75 pd=5.3 ps=5.3 m=40
XM35 TANKN gaten2 tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.75 as=0.75 pd=5.3 ps=5.3 m=12
XM47 tail tail tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=17.4 as=17.4 pd=123.2 ps=123.2 m=2
.ends satlo_core
.subckt satlo_bias IREF VTAIL VSS
XM9 VSS VTAIL tail VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends satlo_bias
