* the inverter again, with a wider pull-down
.subckt inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2
.ends
