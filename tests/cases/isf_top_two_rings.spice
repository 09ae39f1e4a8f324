* top level with a second ring, which the extractor must refuse
.subckt chrys VDD VSS EN IREF VCTRL CLK READY
xring P0 P1 P2 P3 N0 N1 N2 N3 VBNR VBPR VBD VDD VSS chrys_ring
xspare Q0 Q1 Q2 Q3 M0 M1 M2 M3 VBNR VBPR VBD VDD VSS chrys_ring
xseq ICLK ENL EN GATE FILT READY VDD VSS chrys_seq
.ends
