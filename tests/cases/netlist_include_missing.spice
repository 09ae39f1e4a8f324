* includes a file that is not there
.include "netlist_no_such_file.spice"
