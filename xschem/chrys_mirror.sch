v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-down mirror: IREF diode stays biased with EN low, outputs switched on EN} -320 -320 0 0 0.4 0.4 {}
N -300 -240 700 -240 {lab=VDD}
N -300 260 440 260 {lab=VSS}
N -280 -240 -280 -130 {lab=VDD}
N -280 -70 -280 -30 {lab=ENB}
N -280 30 -280 260 {lab=VSS}
N -120 140 -40 140 {lab=IREF}
N -40 140 20 140 {lab=IREF}
N -40 140 -40 200 {lab=IREF}
N -40 200 -20 200 {lab=IREF}
N 20 140 20 170 {lab=IREF}
N 20 230 20 260 {lab=VSS}
N 220 230 220 260 {lab=VSS}
N 420 230 420 260 {lab=VSS}
N 220 110 220 170 {lab=NOTA}
N 420 110 420 170 {lab=NSINK}
N 220 0 220 50 {lab=IOTA}
N 420 -100 420 50 {lab=PGATE}
N 420 -130 420 -100 {lab=PGATE}
N 380 -160 380 -100 {lab=PGATE}
N 380 -100 420 -100 {lab=PGATE}
N 320 -130 320 -100 {lab=PGATE}
N 320 -100 380 -100 {lab=PGATE}
N 320 -240 320 -190 {lab=VDD}
N 420 -240 420 -190 {lab=VDD}
N 620 -240 620 -190 {lab=VDD}
N 620 -130 620 -70 {lab=NSOURCE}
N 620 -10 620 40 {lab=ID2S}
N 620 40 700 40 {lab=ID2S}
C {ipin.sym} -120 140 0 0 {name=p1 lab=IREF}
C {ipin.sym} -360 -100 0 0 {name=p2 lab=EN}
C {opin.sym} 220 0 3 0 {name=p3 lab=IOTA}
C {opin.sym} 700 40 0 0 {name=p4 lab=ID2S}
C {iopin.sym} 700 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} 440 260 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -100 0 0 {name=l1 lab=EN}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -280 -100 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=VSS}
C {lab_wire.sym} -280 -50 0 1 {name=l5 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MREF W=2 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=VSS}
T {long L for matching; single finger (BSIM4 Dsub check)} -100 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MOTA W=8 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l7 lab=IREF}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=VSS}
T {4 x IREF = 80 uA for the two amplifiers} 140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MSINK W=4 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} 420 200 0 1 {name=l10 lab=VSS}
T {2 x IREF = 40 uA for the converter} 360 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MSWOTA W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 80 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 220 80 0 1 {name=l12 lab=VSS}
C {lab_wire.sym} 220 140 0 1 {name=l13 lab=NOTA}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MSWSINK W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 80 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 420 80 0 1 {name=l15 lab=VSS}
C {lab_wire.sym} 420 140 0 1 {name=l16 lab=NSINK}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=MOFFGATE W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -160 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 320 -160 0 1 {name=l18 lab=VDD}
T {parks PGATE at VDD when off} 180 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MPDIODE W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -160 0 1 {name=l19 lab=VDD}
C {lab_wire.sym} 420 -40 0 1 {name=l20 lab=PGATE}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=MPOUT W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -160 0 0 {name=l21 lab=PGATE}
C {lab_pin.sym} 620 -160 0 1 {name=l22 lab=VDD}
C {lab_wire.sym} 620 -100 0 1 {name=l23 lab=NSOURCE}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=MSWSOURCE W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -40 0 0 {name=l24 lab=ENB}
C {lab_pin.sym} 620 -40 0 1 {name=l25 lab=VDD}
