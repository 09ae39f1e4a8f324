v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/schematics.tcl. Edit the script, not this file.} -400 -80 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=DCLK}
C {opin.sym} -400 80 0 0 {name=p2 lab=CLK}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=S1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DCLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {first stage, light load on DCLK} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 W=1.34 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=DCLK}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=S1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {first stage, light load on DCLK} 460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=S2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=S1}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {taper about 3.5} 860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP2 W=3.2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=S1}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=S2}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {taper about 3.5} 1260 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN3 W=2.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=S3}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=S2}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {taper about 3.5} 1660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP3 W=8.0 L=0.15 nf=3 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=S2}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=S3}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
T {taper about 3.5} 2060 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN4 W=6.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l25 lab=CLK}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=S3}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=VSS}
T {fan-out about 4 into 100 fF} 60 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MP4 W=19.2 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 380 240 0 0 {name=l30 lab=S3}
C {lab_pin.sym} 420 270 0 1 {name=l31 lab=CLK}
C {lab_pin.sym} 420 240 0 1 {name=l32 lab=VDD}
T {fan-out about 4 into 100 fF} 460 280 0 0 0.15 0.15 {}
