* a netlist that pulls in another
.include "netlist_inv_same.spice"
.subckt pair a y vdd vss
x1 a y vdd vss inv
.ends
