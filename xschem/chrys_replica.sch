v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 -260 620 -260 {lab=VDD}
N 100 -260 100 -230 {lab=VDD}
N 100 -230 100 -200 {lab=VDD}
N 260 -260 260 -230 {lab=VDD}
N 260 -230 260 -200 {lab=VDD}
N 420 -260 420 -230 {lab=VDD}
N 420 -230 420 -200 {lab=VDD}
N 580 -260 580 -230 {lab=VDD}
N 580 -230 580 -200 {lab=VDD}
N 100 -170 100 -130 {lab=OUTN}
N 260 -170 260 -130 {lab=OUTN}
N 60 -200 60 -130 {lab=OUTN}
N 60 -130 260 -130 {lab=OUTN}
N 180 -130 180 -30 {lab=OUTN}
N 420 -170 420 -130 {lab=OUTP}
N 580 -170 580 -130 {lab=OUTP}
N 620 -200 620 -130 {lab=OUTP}
N 420 -130 620 -130 {lab=OUTP}
N 500 -130 500 -30 {lab=OUTP}
N 620 -130 700 -130 {lab=OUTP}
N 40 0 140 0 {lab=INP}
N 540 0 580 0 {lab=INN}
N 180 30 180 60 {lab=TAIL}
N 500 30 500 60 {lab=TAIL}
N 180 60 500 60 {lab=TAIL}
N 340 60 340 110 {lab=TAIL}
N 500 60 560 60 {lab=TAIL}
N 40 140 300 140 {lab=VBN}
N 340 140 340 170 {lab=VSS}
N 340 170 340 220 {lab=VSS}
N 40 220 620 220 {lab=VSS}
C {iopin.sym} 40 -260 0 1 {name=p7 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -200 0 0 {name=MDIODEN W=20 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -200 0 0 {name=MBIASN W=20 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -200 0 0 {name=l1 lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -200 0 1 {name=MBIASP W=20 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -200 0 1 {name=l2 lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 1 {name=MDIODEP W=20 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half a ring stage (chrys_delay), device for device:
loads 20/0.5, pair 18/0.5, tail 48/0.5. The loads
and the tail keep the ring's current density, so
the replica sits at the ring's levels on half its
current} 640 -330 0 0 0.2 0.2 {}
C {opin.sym} 700 -130 0 0 {name=p3 lab=OUTP}
C {opin.sym} 700 -90 0 0 {name=p4 lab=OUTN}
C {lab_pin.sym} 60 -130 0 0 {name=l6 lab=OUTN}
C {ipin.sym} 40 0 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 40 0 0 {name=p2 lab=INN}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MINP W=18 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 1 {name=MINN W=18 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l5 lab=INN}
C {lab_pin.sym} 500 60 0 1 {name=l7 lab=TAIL}
C {opin.sym} 560 60 0 0 {name=p9 lab=TAIL}
T {pair 18/0.5 in 4.5 um fingers: one side
is on with its gate at VDD and only sets the
tail's Vds, as the ring's pair does} 640 -30 0 0 0.2 0.2 {}
C {ipin.sym} 40 140 0 0 {name=p5 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 320 140 0 0 {name=MTAIL W=48 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail 48/0.5, half the ring's tail on VBN} 440 170 0 0 0.2 0.2 {}
C {ipin.sym} 40 180 0 0 {name=p6 lab=VBP}
C {iopin.sym} 40 220 0 1 {name=p8 lab=VSS}
