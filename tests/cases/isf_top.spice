* top level for the netlist reader
.subckt chrys VDD VSS EN IREF VCTRL CLK READY
xmirror IREF ENL IOTA ID2S VDD VSS chrys_mirror
xbias VCTRL IOTA ENL FILT VBNR VBPR REP REP VR VR VDD VSS chrys_bias
xring P0 P1 P2 P3 N0 N1 N2 N3 VBNR VBPR VBD VDD VSS chrys_ring
xseq ICLK ENL EN GATE FILT READY VDD VSS chrys_seq
.ends
