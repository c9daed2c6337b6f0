* stress generator case: cells

.subckt satlo VDD VSS IN
xcore a IN VDD VSS satlo_core
xother b VDD VSS other
.ends satlo

.subckt satlo_core P Q VDD VSS
XM1 P Q mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU0 P mid VSS unit
XC1 P Q sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends satlo_core

.subckt unit A B VSS
XSW A B inner VSS sky130_fd_pr__pfet_01v8 w=1 l=0.25 $ switch
.ends unit

.subckt other X VDD VSS
XMO X VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
