* top level and a bias stand-in with R_C in two segments and a filter resistor beside it
.subckt chrys VDD VSS EN IREF VCTRL CLK READY
xbias VCTRL EN VR VBN VBNR VDD VSS bias
.ends
.subckt bias VCTRL EN VR VBN VBNR VDD VSS
XRF VBN VBNR VSS sky130_fd_pr__res_high_po_0p35 l=100
XMSW VR EN PX VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XR2 MID VSS VSS sky130_fd_pr__res_high_po w=2 l=40
XR1 VR MID VSS sky130_fd_pr__res_high_po w=2 l=75
.ends
