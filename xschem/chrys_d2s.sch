v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ID2S}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN}
C {opin.sym} -400 160 0 0 {name=p5 lab=ENL}
C {opin.sym} -400 200 0 0 {name=p6 lab=DCLK}
C {opin.sym} -400 240 0 0 {name=p7 lab=VBD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MDIODE W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VBD}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=ID2S}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {tail diode, same size as the tails} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RGATE W=0.35 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=ID2S}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=VBD}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=VSS}
T {gate line, carries no DC current} 460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MCLAMP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=ENLB}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VBD}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=VSS}
T {holds VBD at 0 V when off} 860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MA1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=INP}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=DA}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=TA}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=VSS}
T {input pair, copied by the ring dummies} 1260 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MA2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=INN}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=OA}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=TA}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=VSS}
T {input pair, copied by the ring dummies} 1660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MATAIL W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=VBD}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=TA}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=VSS}
T {tail 40 uA, long for output resistance} 2060 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MAD W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=DA}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=DA}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=VDD}
T {mirror diode, short for a fast pole} 60 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MAO W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l28 lab=DA}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 420 230 0 1 {name=l30 lab=OA}
C {lab_pin.sym} 420 200 0 1 {name=l31 lab=VDD}
T {mirror output} 460 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MAOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l32 lab=ENL}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 820 230 0 1 {name=l34 lab=DA}
C {lab_pin.sym} 820 200 0 1 {name=l35 lab=VDD}
T {shuts the mirror when off} 860 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MATOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l36 lab=ENL}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1220 230 0 1 {name=l38 lab=TA}
C {lab_pin.sym} 1220 200 0 1 {name=l39 lab=VDD}
T {lifts the tail node when off to cut the pair} 1260 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MB1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l40 lab=INN}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=DB}
C {lab_pin.sym} 1620 230 0 1 {name=l42 lab=TB}
C {lab_pin.sym} 1620 200 0 1 {name=l43 lab=VSS}
T {input pair, copied by the ring dummies} 1660 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MB2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l44 lab=INP}
C {lab_pin.sym} 2020 170 0 1 {name=l45 lab=OB}
C {lab_pin.sym} 2020 230 0 1 {name=l46 lab=TB}
C {lab_pin.sym} 2020 200 0 1 {name=l47 lab=VSS}
T {input pair, copied by the ring dummies} 2060 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MBTAIL W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=VBD}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=TB}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l51 lab=VSS}
T {tail 40 uA, long for output resistance} 60 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MBD W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l52 lab=DB}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 420 430 0 1 {name=l54 lab=DB}
C {lab_pin.sym} 420 400 0 1 {name=l55 lab=VDD}
T {mirror diode, short for a fast pole} 460 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MBO W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l56 lab=DB}
C {lab_pin.sym} 820 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 820 430 0 1 {name=l58 lab=OB}
C {lab_pin.sym} 820 400 0 1 {name=l59 lab=VDD}
T {mirror output} 860 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MBOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l60 lab=ENL}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1220 430 0 1 {name=l62 lab=DB}
C {lab_pin.sym} 1220 400 0 1 {name=l63 lab=VDD}
T {shuts the mirror when off} 1260 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MBTOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l64 lab=ENL}
C {lab_pin.sym} 1620 370 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1620 430 0 1 {name=l66 lab=TB}
C {lab_pin.sym} 1620 400 0 1 {name=l67 lab=VDD}
T {lifts the tail node when off to cut the pair} 1660 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MNXAB W=0.42 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l68 lab=OA}
C {lab_pin.sym} 2020 370 0 1 {name=l69 lab=OB}
C {lab_pin.sym} 2020 430 0 1 {name=l70 lab=FOOTB}
C {lab_pin.sym} 2020 400 0 1 {name=l71 lab=VSS}
T {weak, long channel, under half the converter current} 2060 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPXAB W=1.0 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l72 lab=OA}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l74 lab=OB}
C {lab_pin.sym} 20 600 0 1 {name=l75 lab=VDD}
T {weak, long channel, under half the converter current} 60 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MFOOTB W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l76 lab=ENL}
C {lab_pin.sym} 420 570 0 1 {name=l77 lab=FOOTB}
C {lab_pin.sym} 420 630 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l79 lab=VSS}
T {opens the pair when off} 460 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNXBA W=0.42 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l80 lab=OB}
C {lab_pin.sym} 820 570 0 1 {name=l81 lab=OA}
C {lab_pin.sym} 820 630 0 1 {name=l82 lab=FOOTA}
C {lab_pin.sym} 820 600 0 1 {name=l83 lab=VSS}
T {weak, long channel, under half the converter current} 860 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPXBA W=1.0 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l84 lab=OB}
C {lab_pin.sym} 1220 570 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1220 630 0 1 {name=l86 lab=OA}
C {lab_pin.sym} 1220 600 0 1 {name=l87 lab=VDD}
T {weak, long channel, under half the converter current} 1260 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MFOOTA W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l88 lab=ENL}
C {lab_pin.sym} 1620 570 0 1 {name=l89 lab=FOOTA}
C {lab_pin.sym} 1620 630 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l91 lab=VSS}
T {opens the pair when off} 1660 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPG1 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l92 lab=ENLB}
C {lab_pin.sym} 2020 570 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2020 630 0 1 {name=l94 lab=GM}
C {lab_pin.sym} 2020 600 0 1 {name=l95 lab=VDD}
T {series pair, width sets the duty cycle} 2060 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPG2 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l96 lab=OA}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=GM}
C {lab_pin.sym} 20 830 0 1 {name=l98 lab=CKA}
C {lab_pin.sym} 20 800 0 1 {name=l99 lab=VDD}
T {series pair, width sets the duty cycle} 60 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNG1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l100 lab=OA}
C {lab_pin.sym} 420 770 0 1 {name=l101 lab=CKA}
C {lab_pin.sym} 420 830 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l103 lab=VSS}
T {small, light load on OA} 460 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNG2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l104 lab=ENLB}
C {lab_pin.sym} 820 770 0 1 {name=l105 lab=CKA}
C {lab_pin.sym} 820 830 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l107 lab=VSS}
T {holds the clock low when off} 860 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l108 lab=CKA}
C {lab_pin.sym} 1220 770 0 1 {name=l109 lab=CK3}
C {lab_pin.sym} 1220 830 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l111 lab=VSS}
T {delay, ENL settles before CKB rises} 1260 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MP3 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 800 0 0 {name=l112 lab=CKA}
C {lab_pin.sym} 1620 770 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1620 830 0 1 {name=l114 lab=CK3}
C {lab_pin.sym} 1620 800 0 1 {name=l115 lab=VDD}
T {delay, ENL settles before CKB rises} 1660 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 800 0 0 {name=l116 lab=CK3}
C {lab_pin.sym} 2020 770 0 1 {name=l117 lab=CK4}
C {lab_pin.sym} 2020 830 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 2020 800 0 1 {name=l119 lab=VSS}
T {delay} 2060 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP4 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l120 lab=CK3}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 20 1030 0 1 {name=l122 lab=CK4}
C {lab_pin.sym} 20 1000 0 1 {name=l123 lab=VDD}
T {delay} 60 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l124 lab=CK4}
C {lab_pin.sym} 420 970 0 1 {name=l125 lab=CK5}
C {lab_pin.sym} 420 1030 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l127 lab=VSS}
T {delay} 460 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MP5 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l128 lab=CK4}
C {lab_pin.sym} 820 970 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 820 1030 0 1 {name=l130 lab=CK5}
C {lab_pin.sym} 820 1000 0 1 {name=l131 lab=VDD}
T {delay} 860 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l132 lab=CK5}
C {lab_pin.sym} 1220 970 0 1 {name=l133 lab=CKB}
C {lab_pin.sym} 1220 1030 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l135 lab=VSS}
T {delayed clock for the gate} 1260 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MP6 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 0 {name=l136 lab=CK5}
C {lab_pin.sym} 1620 970 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1620 1030 0 1 {name=l138 lab=CKB}
C {lab_pin.sym} 1620 1000 0 1 {name=l139 lab=VDD}
T {delayed clock for the gate} 1660 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MPNOR1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1000 0 0 {name=l140 lab=CKA}
C {lab_pin.sym} 2020 970 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 2020 1030 0 1 {name=l142 lab=NORM}
C {lab_pin.sym} 2020 1000 0 1 {name=l143 lab=VDD}
T {series pair, twice width} 2060 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPNOR2 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l144 lab=CKB}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=NORM}
C {lab_pin.sym} 20 1230 0 1 {name=l146 lab=LEN}
C {lab_pin.sym} 20 1200 0 1 {name=l147 lab=VDD}
T {series pair, twice width} 60 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNNOR1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l148 lab=CKA}
C {lab_pin.sym} 420 1170 0 1 {name=l149 lab=LEN}
C {lab_pin.sym} 420 1230 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l151 lab=VSS}
T {minimum} 460 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MNNOR2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l152 lab=CKB}
C {lab_pin.sym} 820 1170 0 1 {name=l153 lab=LEN}
C {lab_pin.sym} 820 1230 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l155 lab=VSS}
T {minimum} 860 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNLENB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l156 lab=LEN}
C {lab_pin.sym} 1220 1170 0 1 {name=l157 lab=LENB}
C {lab_pin.sym} 1220 1230 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l159 lab=VSS}
T {complement for the gates} 1260 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MPLENB W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l160 lab=LEN}
C {lab_pin.sym} 1620 1170 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1620 1230 0 1 {name=l162 lab=LENB}
C {lab_pin.sym} 1620 1200 0 1 {name=l163 lab=VDD}
T {complement for the gates} 1660 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MNTGIN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l164 lab=LEN}
C {lab_pin.sym} 2020 1170 0 1 {name=l165 lab=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l166 lab=EN}
C {lab_pin.sym} 2020 1200 0 1 {name=l167 lab=VSS}
T {input gate} 2060 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPTGIN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l168 lab=LENB}
C {lab_pin.sym} 20 1370 0 1 {name=l169 lab=EN}
C {lab_pin.sym} 20 1430 0 1 {name=l170 lab=X}
C {lab_pin.sym} 20 1400 0 1 {name=l171 lab=VDD}
T {input gate} 60 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MNX W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1400 0 0 {name=l172 lab=X}
C {lab_pin.sym} 420 1370 0 1 {name=l173 lab=ENLB}
C {lab_pin.sym} 420 1430 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {name=l175 lab=VSS}
T {latch forward} 460 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MPX W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1400 0 0 {name=l176 lab=X}
C {lab_pin.sym} 820 1370 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 820 1430 0 1 {name=l178 lab=ENLB}
C {lab_pin.sym} 820 1400 0 1 {name=l179 lab=VDD}
T {latch forward} 860 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MNFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1400 0 0 {name=l180 lab=ENLB}
C {lab_pin.sym} 1220 1370 0 1 {name=l181 lab=XF}
C {lab_pin.sym} 1220 1430 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1220 1400 0 1 {name=l183 lab=VSS}
T {weak feedback} 1260 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MPFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1400 0 0 {name=l184 lab=ENLB}
C {lab_pin.sym} 1620 1370 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1620 1430 0 1 {name=l186 lab=XF}
C {lab_pin.sym} 1620 1400 0 1 {name=l187 lab=VDD}
T {weak feedback} 1660 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=MNTGFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1400 0 0 {name=l188 lab=LENB}
C {lab_pin.sym} 2020 1370 0 1 {name=l189 lab=X}
C {lab_pin.sym} 2020 1430 0 1 {name=l190 lab=XF}
C {lab_pin.sym} 2020 1400 0 1 {name=l191 lab=VSS}
T {feedback gate} 2060 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPTGFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l192 lab=LEN}
C {lab_pin.sym} 20 1570 0 1 {name=l193 lab=XF}
C {lab_pin.sym} 20 1630 0 1 {name=l194 lab=X}
C {lab_pin.sym} 20 1600 0 1 {name=l195 lab=VDD}
T {feedback gate} 60 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MNENL W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1600 0 0 {name=l196 lab=ENLB}
C {lab_pin.sym} 420 1570 0 1 {name=l197 lab=ENL}
C {lab_pin.sym} 420 1630 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 420 1600 0 1 {name=l199 lab=VSS}
T {drives the mirror and bias power-down} 460 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MPENL W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1600 0 0 {name=l200 lab=ENLB}
C {lab_pin.sym} 820 1570 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 820 1630 0 1 {name=l202 lab=ENL}
C {lab_pin.sym} 820 1600 0 1 {name=l203 lab=VDD}
T {drives the mirror and bias power-down} 860 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MNAND1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1600 0 0 {name=l204 lab=CKB}
C {lab_pin.sym} 1220 1570 0 1 {name=l205 lab=DCLKB}
C {lab_pin.sym} 1220 1630 0 1 {name=l206 lab=NANDM}
C {lab_pin.sym} 1220 1600 0 1 {name=l207 lab=VSS}
T {series pair, twice width} 1260 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MNAND2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1600 0 0 {name=l208 lab=ENL}
C {lab_pin.sym} 1620 1570 0 1 {name=l209 lab=NANDM}
C {lab_pin.sym} 1620 1630 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1620 1600 0 1 {name=l211 lab=VSS}
T {series pair, twice width} 1660 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MPNAND1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1600 0 0 {name=l212 lab=CKB}
C {lab_pin.sym} 2020 1570 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 2020 1630 0 1 {name=l214 lab=DCLKB}
C {lab_pin.sym} 2020 1600 0 1 {name=l215 lab=VDD}
T {rise and fall matched} 2060 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPNAND2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l216 lab=ENL}
C {lab_pin.sym} 20 1770 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 20 1830 0 1 {name=l218 lab=DCLKB}
C {lab_pin.sym} 20 1800 0 1 {name=l219 lab=VDD}
T {rise and fall matched} 60 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MNOUT W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l220 lab=DCLKB}
C {lab_pin.sym} 420 1770 0 1 {name=l221 lab=DCLK}
C {lab_pin.sym} 420 1830 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 420 1800 0 1 {name=l223 lab=VSS}
T {drives the driver input} 460 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MPOUT W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l224 lab=DCLKB}
C {lab_pin.sym} 820 1770 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 820 1830 0 1 {name=l226 lab=DCLK}
C {lab_pin.sym} 820 1800 0 1 {name=l227 lab=VDD}
T {drives the driver input} 860 1840 0 0 0.15 0.15 {}
