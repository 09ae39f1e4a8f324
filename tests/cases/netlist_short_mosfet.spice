* a transistor with three nodes
.subckt inv A Y VDD VSS
M1 Y A VSS nch L=0.15 W=1
.ends
