* an expression that never closes its quote
.subckt inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad='int((nf+1)/2)*W
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
