* a subcircuit that calls one nobody defined
.subckt chrys VDD VSS EN IREF VCTRL CLK
XMISSING EN CLK VDD VSS missing_cell
.ends
