** four-stage symmetric-load ring in xschem's layout, for the netlist reader
**.subckt chrys_ring P0 P1 P2 P3 N0 N1 N2 N3 VBN VBP VBD VDD VSS
*.opin P0
XSTAGE0 N3 P3 P0 N0 VBN VBP VDD VSS chrys_delay
XSTAGE1 P0 N0 P1 N1 VBN VBP VDD VSS chrys_delay
XSTAGE2 P1 N1 P2 N2 VBN VBP VDD VSS chrys_delay
XSTAGE3 P2 N2 P3 N3 VBN VBP VDD VSS chrys_delay
XMDUMMY VDD P0 TD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ mult=1 m=1
**.ends

.subckt chrys_delay INP INN OUTP OUTN VBN VBP VDD VSS
XMINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad='int((nf+1)/2)*W/nf*0.29'
+ as='int((nf+2)/2)*W/nf*0.29' mult=1 m=1
XMINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 mult=1 m=1
XMTAIL TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=2 mult=1 m=1
XMDN OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 m=1
XMLN OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 L = 0.15 W = 3 nf=1 mult=1 m=1
XMDP OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 m=1
XMLP OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 m=1
CWIRE OUTP VSS 5f ; wire estimate
.ends

.subckt chrys_bias VCTRL IOTA EN FILT VBNR VBPR REP REPO VR VRO VDD VSS
R1 VCTRL VBN 100k
R2 VBN VBNR 5meg
R3 VBP VBPR 5meg
.ends

.subckt chrys_seq ICLK ENL EN GATE FILT READY VDD VSS
R1 ICLK FILT 1k
.ends

.subckt chrys_mirror IREF EN IOTA ID2S VDD VSS
R1 IREF VSS 10k
.ends
