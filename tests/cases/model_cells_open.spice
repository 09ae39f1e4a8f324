* R_C with its lower segment missing, so the chain from VR never reaches VSS
.subckt chrys VDD VSS EN IREF VCTRL CLK READY
xbias VCTRL EN VR VDD VSS bias
.ends
.subckt bias VCTRL EN VR VDD VSS
XR1 VR MID VSS sky130_fd_pr__res_high_po w=2 l=75
.ends
