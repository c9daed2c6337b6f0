* satlo_core, extracted by Magic
.subckt pair TANKP TANKN VSS
X0 TANKP xu0_left VSS VSS sky130_fd_pr__nfet_01v8 ad=0.75 pd=5.3 as=1.5 ps=10.6 w=5 l=0.15
X1 VSS xu0_left TANKP VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.75 ps=5.3 w=5 l=0.15
X2 TANKP xu0_left VSS VSS sky130_fd_pr__nfet_01v8 ad=0.75 pd=5.3 as=0 ps=0 w=5 l=0.15
X3 TANKN xu0_left VSS VSS sky130_fd_pr__nfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.15
X4 xu0_left net_7 VSS sky130_fd_pr__res_high_po_0p69 l=15
X5 TANKP TANKN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 TANKP xu0_left 1.2e-15
Cw1 tail_node VSS 2.0e-15
.ends pair
