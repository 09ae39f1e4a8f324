* top level for the netlist reader
.subckt chrys VDD VSS EN IREF VCTRL CLK
xmirror IREF EN IOTA ID2S VDD VSS chrys_mirror
xbias VCTRL IOTA EN VBN VBP VDD VSS chrys_bias
xring P0 P1 P2 P3 N0 N1 N2 N3 VBN VBP VBD VDD VSS chrys_ring
.ends
