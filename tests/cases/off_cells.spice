* two leaf cells, each with one low-threshold device across the supply when off
.subckt leaf A B VDD VSS
XM1 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XM2 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM3 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15
+ W=1 nf=1
.ends

.subckt chrys VDD VSS EN IREF VCTRL CLK
XL1 EN MID VDD VSS leaf
XL2 CLK MID VDD VSS leaf
C1 MID VSS 1f
.ends
