* the inverter of netlist_inv_other.spice, written with other spacing
.subckt INV A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L = 0.15 W = 2
.ends
