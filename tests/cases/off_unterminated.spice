* a subcircuit that never ends
.subckt chrys VDD VSS EN IREF VCTRL CLK
XM1 EN CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1
