v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/schematics.tcl. Edit the script, not this file.} -400 -80 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 120 0 0 {name=p3 lab=ID2S}
C {ipin.sym} -400 160 0 0 {name=p4 lab=EN}
C {opin.sym} -400 200 0 0 {name=p5 lab=ENL}
C {opin.sym} -400 240 0 0 {name=p6 lab=DCLK}
C {opin.sym} -400 280 0 0 {name=p7 lab=VBD}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MDIODE W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ID2S}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {tail diode, same size as the tails} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RGATE W=0.35 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=ID2S}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=VBD}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=VSS}
T {gate line, carries no DC current} 460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MCLAMP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l8 lab=VBD}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=ENLB}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=VSS}
T {holds VBD at 0 V when off} 860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MA1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l12 lab=DA}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=TA}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=VSS}
T {input pair, copied by the ring dummies} 1260 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MA2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l16 lab=OA}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=TA}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=VSS}
T {input pair, copied by the ring dummies} 1660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MATAIL W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l20 lab=TA}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=VBD}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=VSS}
T {tail 40 uA, long for output resistance} 2060 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MAD W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l25 lab=DA}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=DA}
C {lab_pin.sym} 20 240 0 1 {name=l27 lab=VDD}
T {mirror diode, short for a fast pole} 60 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MAO W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 380 240 0 0 {name=l29 lab=DA}
C {lab_pin.sym} 420 270 0 1 {name=l30 lab=OA}
C {lab_pin.sym} 420 240 0 1 {name=l31 lab=VDD}
T {mirror output} 460 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=MAOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 780 240 0 0 {name=l33 lab=ENL}
C {lab_pin.sym} 820 270 0 1 {name=l34 lab=DA}
C {lab_pin.sym} 820 240 0 1 {name=l35 lab=VDD}
T {shuts the mirror when off} 860 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MATOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1180 240 0 0 {name=l37 lab=ENL}
C {lab_pin.sym} 1220 270 0 1 {name=l38 lab=TA}
C {lab_pin.sym} 1220 240 0 1 {name=l39 lab=VDD}
T {lifts the tail node when off to cut the pair} 1260 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=MB1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l40 lab=DB}
C {lab_pin.sym} 1580 240 0 0 {name=l41 lab=INN}
C {lab_pin.sym} 1620 270 0 1 {name=l42 lab=TB}
C {lab_pin.sym} 1620 240 0 1 {name=l43 lab=VSS}
T {input pair, copied by the ring dummies} 1660 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 240 0 0 {name=MB2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 210 0 1 {name=l44 lab=OB}
C {lab_pin.sym} 1980 240 0 0 {name=l45 lab=INP}
C {lab_pin.sym} 2020 270 0 1 {name=l46 lab=TB}
C {lab_pin.sym} 2020 240 0 1 {name=l47 lab=VSS}
T {input pair, copied by the ring dummies} 2060 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MBTAIL W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l48 lab=TB}
C {lab_pin.sym} -20 480 0 0 {name=l49 lab=VBD}
C {lab_pin.sym} 20 510 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l51 lab=VSS}
T {tail 40 uA, long for output resistance} 60 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MBD W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 380 480 0 0 {name=l53 lab=DB}
C {lab_pin.sym} 420 510 0 1 {name=l54 lab=DB}
C {lab_pin.sym} 420 480 0 1 {name=l55 lab=VDD}
T {mirror diode, short for a fast pole} 460 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=MBO W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 780 480 0 0 {name=l57 lab=DB}
C {lab_pin.sym} 820 510 0 1 {name=l58 lab=OB}
C {lab_pin.sym} 820 480 0 1 {name=l59 lab=VDD}
T {mirror output} 860 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MBOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1180 480 0 0 {name=l61 lab=ENL}
C {lab_pin.sym} 1220 510 0 1 {name=l62 lab=DB}
C {lab_pin.sym} 1220 480 0 1 {name=l63 lab=VDD}
T {shuts the mirror when off} 1260 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=MBTOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1580 480 0 0 {name=l65 lab=ENL}
C {lab_pin.sym} 1620 510 0 1 {name=l66 lab=TB}
C {lab_pin.sym} 1620 480 0 1 {name=l67 lab=VDD}
T {lifts the tail node when off to cut the pair} 1660 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MNXAB W=0.42 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 450 0 1 {name=l68 lab=OB}
C {lab_pin.sym} 1980 480 0 0 {name=l69 lab=OA}
C {lab_pin.sym} 2020 510 0 1 {name=l70 lab=FOOTB}
C {lab_pin.sym} 2020 480 0 1 {name=l71 lab=VSS}
T {weak, long channel, under half the converter current} 2060 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MPXAB W=1.0 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l73 lab=OA}
C {lab_pin.sym} 20 750 0 1 {name=l74 lab=OB}
C {lab_pin.sym} 20 720 0 1 {name=l75 lab=VDD}
T {weak, long channel, under half the converter current} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=MFOOTB W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l76 lab=FOOTB}
C {lab_pin.sym} 380 720 0 0 {name=l77 lab=ENL}
C {lab_pin.sym} 420 750 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 420 720 0 1 {name=l79 lab=VSS}
T {opens the pair when off} 460 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=MNXBA W=0.42 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 690 0 1 {name=l80 lab=OA}
C {lab_pin.sym} 780 720 0 0 {name=l81 lab=OB}
C {lab_pin.sym} 820 750 0 1 {name=l82 lab=FOOTA}
C {lab_pin.sym} 820 720 0 1 {name=l83 lab=VSS}
T {weak, long channel, under half the converter current} 860 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 720 0 0 {name=MPXBA W=1.0 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1180 720 0 0 {name=l85 lab=OB}
C {lab_pin.sym} 1220 750 0 1 {name=l86 lab=OA}
C {lab_pin.sym} 1220 720 0 1 {name=l87 lab=VDD}
T {weak, long channel, under half the converter current} 1260 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=MFOOTA W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l88 lab=FOOTA}
C {lab_pin.sym} 1580 720 0 0 {name=l89 lab=ENL}
C {lab_pin.sym} 1620 750 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1620 720 0 1 {name=l91 lab=VSS}
T {opens the pair when off} 1660 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 720 0 0 {name=MPG1 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 690 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 1980 720 0 0 {name=l93 lab=ENLB}
C {lab_pin.sym} 2020 750 0 1 {name=l94 lab=GM}
C {lab_pin.sym} 2020 720 0 1 {name=l95 lab=VDD}
T {series pair, width sets the duty cycle} 2060 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPG2 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l96 lab=GM}
C {lab_pin.sym} -20 960 0 0 {name=l97 lab=OA}
C {lab_pin.sym} 20 990 0 1 {name=l98 lab=CKA}
C {lab_pin.sym} 20 960 0 1 {name=l99 lab=VDD}
T {series pair, width sets the duty cycle} 60 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MNG1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l100 lab=CKA}
C {lab_pin.sym} 380 960 0 0 {name=l101 lab=OA}
C {lab_pin.sym} 420 990 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 420 960 0 1 {name=l103 lab=VSS}
T {small, light load on OA} 460 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MNG2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l104 lab=CKA}
C {lab_pin.sym} 780 960 0 0 {name=l105 lab=ENLB}
C {lab_pin.sym} 820 990 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 820 960 0 1 {name=l107 lab=VSS}
T {holds the clock low when off} 860 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l108 lab=CK3}
C {lab_pin.sym} 1180 960 0 0 {name=l109 lab=CKA}
C {lab_pin.sym} 1220 990 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1220 960 0 1 {name=l111 lab=VSS}
T {delay, ENL settles before CKB rises} 1260 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=MP3 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1580 960 0 0 {name=l113 lab=CKA}
C {lab_pin.sym} 1620 990 0 1 {name=l114 lab=CK3}
C {lab_pin.sym} 1620 960 0 1 {name=l115 lab=VDD}
T {delay, ENL settles before CKB rises} 1660 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l116 lab=CK4}
C {lab_pin.sym} 1980 960 0 0 {name=l117 lab=CK3}
C {lab_pin.sym} 2020 990 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 2020 960 0 1 {name=l119 lab=VSS}
T {delay} 2060 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP4 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l121 lab=CK3}
C {lab_pin.sym} 20 1230 0 1 {name=l122 lab=CK4}
C {lab_pin.sym} 20 1200 0 1 {name=l123 lab=VDD}
T {delay} 60 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l124 lab=CK5}
C {lab_pin.sym} 380 1200 0 0 {name=l125 lab=CK4}
C {lab_pin.sym} 420 1230 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l127 lab=VSS}
T {delay} 460 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MP5 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l129 lab=CK4}
C {lab_pin.sym} 820 1230 0 1 {name=l130 lab=CK5}
C {lab_pin.sym} 820 1200 0 1 {name=l131 lab=VDD}
T {delay} 860 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l132 lab=CKB}
C {lab_pin.sym} 1180 1200 0 0 {name=l133 lab=CK5}
C {lab_pin.sym} 1220 1230 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l135 lab=VSS}
T {delayed clock for the gate} 1260 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MP6 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=l137 lab=CK5}
C {lab_pin.sym} 1620 1230 0 1 {name=l138 lab=CKB}
C {lab_pin.sym} 1620 1200 0 1 {name=l139 lab=VDD}
T {delayed clock for the gate} 1660 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MPNOR1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1980 1200 0 0 {name=l141 lab=CKA}
C {lab_pin.sym} 2020 1230 0 1 {name=l142 lab=NORM}
C {lab_pin.sym} 2020 1200 0 1 {name=l143 lab=VDD}
T {series pair, twice width} 2060 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MPNOR2 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l144 lab=NORM}
C {lab_pin.sym} -20 1440 0 0 {name=l145 lab=CKB}
C {lab_pin.sym} 20 1470 0 1 {name=l146 lab=LEN}
C {lab_pin.sym} 20 1440 0 1 {name=l147 lab=VDD}
T {series pair, twice width} 60 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=MNNOR1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1410 0 1 {name=l148 lab=LEN}
C {lab_pin.sym} 380 1440 0 0 {name=l149 lab=CKA}
C {lab_pin.sym} 420 1470 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 420 1440 0 1 {name=l151 lab=VSS}
T {minimum} 460 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1440 0 0 {name=MNNOR2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1410 0 1 {name=l152 lab=LEN}
C {lab_pin.sym} 780 1440 0 0 {name=l153 lab=CKB}
C {lab_pin.sym} 820 1470 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 820 1440 0 1 {name=l155 lab=VSS}
T {minimum} 860 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MNLENB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l156 lab=LENB}
C {lab_pin.sym} 1180 1440 0 0 {name=l157 lab=LEN}
C {lab_pin.sym} 1220 1470 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 1220 1440 0 1 {name=l159 lab=VSS}
T {complement for the gates} 1260 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1440 0 0 {name=MPLENB W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 1580 1440 0 0 {name=l161 lab=LEN}
C {lab_pin.sym} 1620 1470 0 1 {name=l162 lab=LENB}
C {lab_pin.sym} 1620 1440 0 1 {name=l163 lab=VDD}
T {complement for the gates} 1660 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1440 0 0 {name=MNTGIN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1410 0 1 {name=l164 lab=X}
C {lab_pin.sym} 1980 1440 0 0 {name=l165 lab=LEN}
C {lab_pin.sym} 2020 1470 0 1 {name=l166 lab=EN}
C {lab_pin.sym} 2020 1440 0 1 {name=l167 lab=VSS}
T {input gate} 2060 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MPTGIN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l168 lab=EN}
C {lab_pin.sym} -20 1680 0 0 {name=l169 lab=LENB}
C {lab_pin.sym} 20 1710 0 1 {name=l170 lab=X}
C {lab_pin.sym} 20 1680 0 1 {name=l171 lab=VDD}
T {input gate} 60 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1680 0 0 {name=MNX W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1650 0 1 {name=l172 lab=ENLB}
C {lab_pin.sym} 380 1680 0 0 {name=l173 lab=X}
C {lab_pin.sym} 420 1710 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 420 1680 0 1 {name=l175 lab=VSS}
T {latch forward} 460 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1680 0 0 {name=MPX W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1650 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 780 1680 0 0 {name=l177 lab=X}
C {lab_pin.sym} 820 1710 0 1 {name=l178 lab=ENLB}
C {lab_pin.sym} 820 1680 0 1 {name=l179 lab=VDD}
T {latch forward} 860 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1680 0 0 {name=MNFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 1 {name=l180 lab=XF}
C {lab_pin.sym} 1180 1680 0 0 {name=l181 lab=ENLB}
C {lab_pin.sym} 1220 1710 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1220 1680 0 1 {name=l183 lab=VSS}
T {weak feedback} 1260 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1680 0 0 {name=MPFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1650 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 1580 1680 0 0 {name=l185 lab=ENLB}
C {lab_pin.sym} 1620 1710 0 1 {name=l186 lab=XF}
C {lab_pin.sym} 1620 1680 0 1 {name=l187 lab=VDD}
T {weak feedback} 1660 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1680 0 0 {name=MNTGFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1650 0 1 {name=l188 lab=X}
C {lab_pin.sym} 1980 1680 0 0 {name=l189 lab=LENB}
C {lab_pin.sym} 2020 1710 0 1 {name=l190 lab=XF}
C {lab_pin.sym} 2020 1680 0 1 {name=l191 lab=VSS}
T {feedback gate} 2060 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MPTGFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l192 lab=XF}
C {lab_pin.sym} -20 1920 0 0 {name=l193 lab=LEN}
C {lab_pin.sym} 20 1950 0 1 {name=l194 lab=X}
C {lab_pin.sym} 20 1920 0 1 {name=l195 lab=VDD}
T {feedback gate} 60 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=MNENL W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1890 0 1 {name=l196 lab=ENL}
C {lab_pin.sym} 380 1920 0 0 {name=l197 lab=ENLB}
C {lab_pin.sym} 420 1950 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 420 1920 0 1 {name=l199 lab=VSS}
T {drives the mirror and bias power-down} 460 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1920 0 0 {name=MPENL W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1890 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 780 1920 0 0 {name=l201 lab=ENLB}
C {lab_pin.sym} 820 1950 0 1 {name=l202 lab=ENL}
C {lab_pin.sym} 820 1920 0 1 {name=l203 lab=VDD}
T {drives the mirror and bias power-down} 860 1960 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 1200 1920 0 0 {name=XRUN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1110 1900 0 0 {name=l204 lab=CKA}
C {lab_pin.sym} 1110 1920 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1110 1940 0 0 {name=l206 lab=ENL}
C {lab_pin.sym} 1290 1900 0 1 {name=l207 lab=RUN1}
T {kit cell, for its characterized clear and recovery} 1260 1960 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 1600 1920 0 0 {name=XRUN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1510 1900 0 0 {name=l208 lab=CKA}
C {lab_pin.sym} 1510 1920 0 0 {name=l209 lab=RUN1}
C {lab_pin.sym} 1510 1940 0 0 {name=l210 lab=ENL}
C {lab_pin.sym} 1690 1900 0 1 {name=l211 lab=RUN}
T {kit cell, gives the first one a cycle to settle} 1660 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1920 0 0 {name=MNTGRUN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1890 0 1 {name=l212 lab=RUNX}
C {lab_pin.sym} 1980 1920 0 0 {name=l213 lab=LEN}
C {lab_pin.sym} 2020 1950 0 1 {name=l214 lab=RUN}
C {lab_pin.sym} 2020 1920 0 1 {name=l215 lab=VSS}
T {input gate} 2060 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=MPTGRUN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l216 lab=RUN}
C {lab_pin.sym} -20 2160 0 0 {name=l217 lab=LENB}
C {lab_pin.sym} 20 2190 0 1 {name=l218 lab=RUNX}
C {lab_pin.sym} 20 2160 0 1 {name=l219 lab=VDD}
T {input gate} 60 2200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2160 0 0 {name=MNRUNX W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2130 0 1 {name=l220 lab=RUNLB}
C {lab_pin.sym} 380 2160 0 0 {name=l221 lab=RUNX}
C {lab_pin.sym} 420 2190 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 420 2160 0 1 {name=l223 lab=VSS}
T {latch forward} 460 2200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2160 0 0 {name=MPRUNX W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2130 0 1 {name=l224 lab=VDD}
C {lab_pin.sym} 780 2160 0 0 {name=l225 lab=RUNX}
C {lab_pin.sym} 820 2190 0 1 {name=l226 lab=RUNLB}
C {lab_pin.sym} 820 2160 0 1 {name=l227 lab=VDD}
T {latch forward} 860 2200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2160 0 0 {name=MNRUNFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l228 lab=RUNXF}
C {lab_pin.sym} 1180 2160 0 0 {name=l229 lab=RUNLB}
C {lab_pin.sym} 1220 2190 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 1220 2160 0 1 {name=l231 lab=VSS}
T {weak feedback} 1260 2200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2160 0 0 {name=MPRUNFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} 1580 2160 0 0 {name=l233 lab=RUNLB}
C {lab_pin.sym} 1620 2190 0 1 {name=l234 lab=RUNXF}
C {lab_pin.sym} 1620 2160 0 1 {name=l235 lab=VDD}
T {weak feedback} 1660 2200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2160 0 0 {name=MNTGRUNFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2130 0 1 {name=l236 lab=RUNX}
C {lab_pin.sym} 1980 2160 0 0 {name=l237 lab=LENB}
C {lab_pin.sym} 2020 2190 0 1 {name=l238 lab=RUNXF}
C {lab_pin.sym} 2020 2160 0 1 {name=l239 lab=VSS}
T {feedback gate} 2060 2200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPTGRUNFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l240 lab=RUNXF}
C {lab_pin.sym} -20 2400 0 0 {name=l241 lab=LEN}
C {lab_pin.sym} 20 2430 0 1 {name=l242 lab=RUNX}
C {lab_pin.sym} 20 2400 0 1 {name=l243 lab=VDD}
T {feedback gate} 60 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MNRUNL W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l244 lab=RUNL}
C {lab_pin.sym} 380 2400 0 0 {name=l245 lab=RUNLB}
C {lab_pin.sym} 420 2430 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 420 2400 0 1 {name=l247 lab=VSS}
T {drives the clock gate only} 460 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=MPRUNL W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l248 lab=VDD}
C {lab_pin.sym} 780 2400 0 0 {name=l249 lab=RUNLB}
C {lab_pin.sym} 820 2430 0 1 {name=l250 lab=RUNL}
C {lab_pin.sym} 820 2400 0 1 {name=l251 lab=VDD}
T {drives the clock gate only} 860 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MNAND1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l252 lab=DCLKB}
C {lab_pin.sym} 1180 2400 0 0 {name=l253 lab=CKB}
C {lab_pin.sym} 1220 2430 0 1 {name=l254 lab=NANDM}
C {lab_pin.sym} 1220 2400 0 1 {name=l255 lab=VSS}
T {series pair, twice width} 1260 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MNAND2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l256 lab=NANDM}
C {lab_pin.sym} 1580 2400 0 0 {name=l257 lab=RUNL}
C {lab_pin.sym} 1620 2430 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 1620 2400 0 1 {name=l259 lab=VSS}
T {series pair, twice width} 1660 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=MPNAND1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l260 lab=VDD}
C {lab_pin.sym} 1980 2400 0 0 {name=l261 lab=CKB}
C {lab_pin.sym} 2020 2430 0 1 {name=l262 lab=DCLKB}
C {lab_pin.sym} 2020 2400 0 1 {name=l263 lab=VDD}
T {rise and fall matched} 2060 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MPNAND2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l264 lab=VDD}
C {lab_pin.sym} -20 2640 0 0 {name=l265 lab=RUNL}
C {lab_pin.sym} 20 2670 0 1 {name=l266 lab=DCLKB}
C {lab_pin.sym} 20 2640 0 1 {name=l267 lab=VDD}
T {rise and fall matched} 60 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2640 0 0 {name=MNOUT W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2610 0 1 {name=l268 lab=DCLK}
C {lab_pin.sym} 380 2640 0 0 {name=l269 lab=DCLKB}
C {lab_pin.sym} 420 2670 0 1 {name=l270 lab=VSS}
C {lab_pin.sym} 420 2640 0 1 {name=l271 lab=VSS}
T {drives the driver input} 460 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2640 0 0 {name=MPOUT W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2610 0 1 {name=l272 lab=VDD}
C {lab_pin.sym} 780 2640 0 0 {name=l273 lab=DCLKB}
C {lab_pin.sym} 820 2670 0 1 {name=l274 lab=DCLK}
C {lab_pin.sym} 820 2640 0 1 {name=l275 lab=VDD}
T {drives the driver input} 860 2680 0 0 0.15 0.15 {}
