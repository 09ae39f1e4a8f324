* three levels with continuations, comments, expressions and a control block
.subckt inv A Y VDD VSS params: wp=2
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad='int((nf+1)/2) * W/nf*0.29'
+ as = 0.58 nf=1 ; the pull-up
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 $ the pull-down
+ nf=1
.ends

.subckt pair IN OUT VDD VSS
X1 IN MID VDD VSS inv wp=3
X2 MID OUT VDD GND inv
C1 MID VSS 2f
.ends

.subckt top VDD VSS IN OUT
XPAIR IN OUT VDD VSS pair
R1 OUT 0 10k
.ends

.control
tran 1n 10n
.endc
