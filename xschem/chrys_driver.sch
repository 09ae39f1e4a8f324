v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLK driver: four inverters tapered by about 3.5} -60 -240 0 0 0.4 0.4 {}
N -60 -150 780 -150 {lab=VDD}
N -60 150 780 150 {lab=VSS}
N -120 0 -40 0 {lab=DCLK}
N -40 -60 -40 0 {lab=DCLK}
N -40 0 -40 60 {lab=DCLK}
N -40 -60 -20 -60 {lab=DCLK}
N -40 60 -20 60 {lab=DCLK}
N 20 -150 20 -90 {lab=VDD}
N 20 -30 20 0 {lab=S1}
N 20 0 20 30 {lab=S1}
N 20 90 20 150 {lab=VSS}
N 20 0 160 0 {lab=S1}
N 160 -60 160 0 {lab=S1}
N 160 0 160 60 {lab=S1}
N 160 -60 180 -60 {lab=S1}
N 160 60 180 60 {lab=S1}
N 220 -150 220 -90 {lab=VDD}
N 220 -30 220 0 {lab=S2}
N 220 0 220 30 {lab=S2}
N 220 90 220 150 {lab=VSS}
N 220 0 360 0 {lab=S2}
N 360 -60 360 0 {lab=S2}
N 360 0 360 60 {lab=S2}
N 360 -60 380 -60 {lab=S2}
N 360 60 380 60 {lab=S2}
N 420 -150 420 -90 {lab=VDD}
N 420 -30 420 0 {lab=S3}
N 420 0 420 30 {lab=S3}
N 420 90 420 150 {lab=VSS}
N 420 0 560 0 {lab=S3}
N 560 -60 560 0 {lab=S3}
N 560 0 560 60 {lab=S3}
N 560 -60 580 -60 {lab=S3}
N 560 60 580 60 {lab=S3}
N 620 -150 620 -90 {lab=VDD}
N 620 -30 620 0 {lab=CLK}
N 620 0 620 30 {lab=CLK}
N 620 90 620 150 {lab=VSS}
N 620 0 760 0 {lab=CLK}
C {ipin.sym} -120 0 0 0 {name=p1 lab=DCLK}
C {opin.sym} 760 0 0 0 {name=p2 lab=CLK}
C {iopin.sym} 780 -150 0 0 {name=p3 lab=VDD}
C {iopin.sym} 780 150 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=1.34 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=VSS}
T {small, to keep DCLK light} -20 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP2 W=3.2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -60 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 60 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP3 W=8.0 L=0.15 nf=3 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN3 W=2.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -60 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 420 60 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP4 W=19.2 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN4 W=6.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -60 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 620 60 0 1 {name=l8 lab=VSS}
T {P/N 3.2 for equal edges, duty} 560 180 0 0 0.2 0.2 {}
T {fan-out about 4 into 100 fF} 560 210 0 0 0.2 0.2 {}
C {lab_wire.sym} 90 0 0 0 {name=l9 lab=S1}
C {lab_wire.sym} 290 0 0 0 {name=l10 lab=S2}
C {lab_wire.sym} 490 0 0 0 {name=l11 lab=S3}
