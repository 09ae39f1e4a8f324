* an instance with one node too few
.subckt inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
.subckt top A Y VDD VSS
X1 A Y VDD inv
.ends
