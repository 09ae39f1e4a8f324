* low-threshold switches: one closed with its gate at VDD, one open with its drain high, one with its source high
.subckt chrys VDD VSS EN IREF VCTRL CLK
XM1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XM2 CLK VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XM3 VSS VSS EN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
.ends
