v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/schematics.tcl. Edit the script, not this file.} -400 -80 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=INN}
C {opin.sym} -400 120 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 160 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 200 0 0 {name=p5 lab=VBN}
C {ipin.sym} -400 240 0 0 {name=p6 lab=VBP}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MINP W=10 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input pair, wide for a low Vgs at the crossing} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MINN W=10 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {input pair, wide for a low Vgs at the crossing} 460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MTAIL W=96 L=0.5 nf=12 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {Vds,sat under 0.15 V at the fast-end current} 860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MDIODEN W=4 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=OUTN}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=OUTN}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {symmetric load, short LVT for the flattest corner spread} 1260 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MBIASN W=4 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=OUTN}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
T {equal to the diode load} 1660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MDIODEP W=4 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=OUTP}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
T {symmetric load, short LVT for the flattest corner spread} 2060 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=MBIASP W=4 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=VDD}
T {equal to the diode load} 60 280 0 0 0.15 0.15 {}
