v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/schematics.tcl. Edit the script, not this file.} -400 -80 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 80 0 0 {name=p2 lab=EN}
C {opin.sym} -400 120 0 0 {name=p3 lab=IOTA}
C {opin.sym} -400 160 0 0 {name=p4 lab=ID2S}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {reference diode, biased while off} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MOTA W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=NOTA}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {four times the diode, 80 uA} 460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSWOTA W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=IOTA}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=NOTA}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {series switch} 860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSINK W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=NSINK}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {twice the diode, 40 uA} 1260 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MSWSINK W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=PGATE}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=NSINK}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {series switch} 1660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPDIODE W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=PGATE}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=PGATE}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
T {turns the sink into a source} 2060 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MPOUT W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=PGATE}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=NSOURCE}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=VDD}
T {equal to the diode} 60 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MSWSOURCE W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l29 lab=NSOURCE}
C {lab_pin.sym} 380 240 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 420 270 0 1 {name=l31 lab=ID2S}
C {lab_pin.sym} 420 240 0 1 {name=l32 lab=VDD}
T {series switch} 460 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=MOFFGATE W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 240 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 820 270 0 1 {name=l35 lab=PGATE}
C {lab_pin.sym} 820 240 0 1 {name=l36 lab=VDD}
T {parks the PMOS gate at VDD when off} 860 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1180 240 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 1220 270 0 1 {name=l39 lab=ENB}
C {lab_pin.sym} 1220 240 0 1 {name=l40 lab=VDD}
T {enable inverter, small load} 1260 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l41 lab=ENB}
C {lab_pin.sym} 1580 240 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 1620 270 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 240 0 1 {name=l44 lab=VSS}
T {enable inverter, small load} 1660 280 0 0 0.15 0.15 {}
