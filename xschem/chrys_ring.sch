v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/schematics.tcl. Edit the script, not this file.} -400 -80 0 0 0.3 0.3 {}
C {opin.sym} -400 40 0 0 {name=p1 lab=P0}
C {opin.sym} -400 80 0 0 {name=p2 lab=P1}
C {opin.sym} -400 120 0 0 {name=p3 lab=P2}
C {opin.sym} -400 160 0 0 {name=p4 lab=P3}
C {opin.sym} -400 200 0 0 {name=p5 lab=N0}
C {opin.sym} -400 240 0 0 {name=p6 lab=N1}
C {opin.sym} -400 280 0 0 {name=p7 lab=N2}
C {opin.sym} -400 320 0 0 {name=p8 lab=N3}
C {ipin.sym} -400 360 0 0 {name=p9 lab=VBN}
C {ipin.sym} -400 400 0 0 {name=p10 lab=VBP}
C {ipin.sym} -400 440 0 0 {name=p11 lab=VBD}
C {iopin.sym} -400 480 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 520 0 0 {name=p13 lab=VSS}
C {chrys_delay.sym} 0 0 0 0 {name=XSTAGE0}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=N3}
C {lab_pin.sym} -80 -20 0 0 {name=l2 lab=P3}
C {lab_pin.sym} 80 -40 0 1 {name=l3 lab=P0}
C {lab_pin.sym} 80 -20 0 1 {name=l4 lab=N0}
C {lab_pin.sym} -80 20 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} -80 40 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 80 20 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 80 40 0 1 {name=l8 lab=VSS}
T {crossover on the inputs} 60 40 0 0 0.15 0.15 {}
C {chrys_delay.sym} 400 0 0 0 {name=XSTAGE1}
C {lab_pin.sym} 320 -40 0 0 {name=l9 lab=P0}
C {lab_pin.sym} 320 -20 0 0 {name=l10 lab=N0}
C {lab_pin.sym} 480 -40 0 1 {name=l11 lab=P1}
C {lab_pin.sym} 480 -20 0 1 {name=l12 lab=N1}
C {lab_pin.sym} 320 20 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 320 40 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 480 20 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 480 40 0 1 {name=l16 lab=VSS}
C {chrys_delay.sym} 800 0 0 0 {name=XSTAGE2}
C {lab_pin.sym} 720 -40 0 0 {name=l17 lab=P1}
C {lab_pin.sym} 720 -20 0 0 {name=l18 lab=N1}
C {lab_pin.sym} 880 -40 0 1 {name=l19 lab=P2}
C {lab_pin.sym} 880 -20 0 1 {name=l20 lab=N2}
C {lab_pin.sym} 720 20 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 720 40 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 880 20 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 880 40 0 1 {name=l24 lab=VSS}
C {chrys_delay.sym} 1200 0 0 0 {name=XSTAGE3}
C {lab_pin.sym} 1120 -40 0 0 {name=l25 lab=P2}
C {lab_pin.sym} 1120 -20 0 0 {name=l26 lab=N2}
C {lab_pin.sym} 1280 -40 0 1 {name=l27 lab=P3}
C {lab_pin.sym} 1280 -20 0 1 {name=l28 lab=N3}
C {lab_pin.sym} 1120 20 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 1120 40 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 1280 20 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1280 40 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MDA0P W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=P0}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=TDA0}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=VSS}
T {dummy converter input, as in chrys_d2s} 1660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MDA0N W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l38 lab=N0}
C {lab_pin.sym} 2020 30 0 1 {name=l39 lab=TDA0}
C {lab_pin.sym} 2020 0 0 1 {name=l40 lab=VSS}
T {dummy converter input, as in chrys_d2s} 2060 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MDA0T W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l41 lab=TDA0}
C {lab_pin.sym} -20 240 0 0 {name=l42 lab=VBD}
C {lab_pin.sym} 20 270 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l44 lab=VSS}
T {dummy tail, as in chrys_d2s} 60 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=MDB0P W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 380 240 0 0 {name=l46 lab=N0}
C {lab_pin.sym} 420 270 0 1 {name=l47 lab=TDB0}
C {lab_pin.sym} 420 240 0 1 {name=l48 lab=VSS}
T {dummy converter input, as in chrys_d2s} 460 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=MDB0N W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 780 240 0 0 {name=l50 lab=P0}
C {lab_pin.sym} 820 270 0 1 {name=l51 lab=TDB0}
C {lab_pin.sym} 820 240 0 1 {name=l52 lab=VSS}
T {dummy converter input, as in chrys_d2s} 860 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MDB0T W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l53 lab=TDB0}
C {lab_pin.sym} 1180 240 0 0 {name=l54 lab=VBD}
C {lab_pin.sym} 1220 270 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 240 0 1 {name=l56 lab=VSS}
T {dummy tail, as in chrys_d2s} 1260 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=MDA1P W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1580 240 0 0 {name=l58 lab=P1}
C {lab_pin.sym} 1620 270 0 1 {name=l59 lab=TDA1}
C {lab_pin.sym} 1620 240 0 1 {name=l60 lab=VSS}
T {dummy converter input, as in chrys_d2s} 1660 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 240 0 0 {name=MDA1N W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 210 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1980 240 0 0 {name=l62 lab=N1}
C {lab_pin.sym} 2020 270 0 1 {name=l63 lab=TDA1}
C {lab_pin.sym} 2020 240 0 1 {name=l64 lab=VSS}
T {dummy converter input, as in chrys_d2s} 2060 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MDA1T W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l65 lab=TDA1}
C {lab_pin.sym} -20 480 0 0 {name=l66 lab=VBD}
C {lab_pin.sym} 20 510 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l68 lab=VSS}
T {dummy tail, as in chrys_d2s} 60 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MDB1P W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 380 480 0 0 {name=l70 lab=N1}
C {lab_pin.sym} 420 510 0 1 {name=l71 lab=TDB1}
C {lab_pin.sym} 420 480 0 1 {name=l72 lab=VSS}
T {dummy converter input, as in chrys_d2s} 460 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MDB1N W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 780 480 0 0 {name=l74 lab=P1}
C {lab_pin.sym} 820 510 0 1 {name=l75 lab=TDB1}
C {lab_pin.sym} 820 480 0 1 {name=l76 lab=VSS}
T {dummy converter input, as in chrys_d2s} 860 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MDB1T W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l77 lab=TDB1}
C {lab_pin.sym} 1180 480 0 0 {name=l78 lab=VBD}
C {lab_pin.sym} 1220 510 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 480 0 1 {name=l80 lab=VSS}
T {dummy tail, as in chrys_d2s} 1260 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=MDA2P W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1580 480 0 0 {name=l82 lab=P2}
C {lab_pin.sym} 1620 510 0 1 {name=l83 lab=TDA2}
C {lab_pin.sym} 1620 480 0 1 {name=l84 lab=VSS}
T {dummy converter input, as in chrys_d2s} 1660 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MDA2N W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 450 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1980 480 0 0 {name=l86 lab=N2}
C {lab_pin.sym} 2020 510 0 1 {name=l87 lab=TDA2}
C {lab_pin.sym} 2020 480 0 1 {name=l88 lab=VSS}
T {dummy converter input, as in chrys_d2s} 2060 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MDA2T W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l89 lab=TDA2}
C {lab_pin.sym} -20 720 0 0 {name=l90 lab=VBD}
C {lab_pin.sym} 20 750 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l92 lab=VSS}
T {dummy tail, as in chrys_d2s} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=MDB2P W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 380 720 0 0 {name=l94 lab=N2}
C {lab_pin.sym} 420 750 0 1 {name=l95 lab=TDB2}
C {lab_pin.sym} 420 720 0 1 {name=l96 lab=VSS}
T {dummy converter input, as in chrys_d2s} 460 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=MDB2N W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 690 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 780 720 0 0 {name=l98 lab=P2}
C {lab_pin.sym} 820 750 0 1 {name=l99 lab=TDB2}
C {lab_pin.sym} 820 720 0 1 {name=l100 lab=VSS}
T {dummy converter input, as in chrys_d2s} 860 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MDB2T W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l101 lab=TDB2}
C {lab_pin.sym} 1180 720 0 0 {name=l102 lab=VBD}
C {lab_pin.sym} 1220 750 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1220 720 0 1 {name=l104 lab=VSS}
T {dummy tail, as in chrys_d2s} 1260 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 720 0 0 {name=CLOADP0 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 690 0 1 {name=l105 lab=P0}
C {lab_pin.sym} 1600 750 0 1 {name=l106 lab=VSS}
T {node load, sets 400 MHz near D = 1.0 V} 1660 760 0 0 0.15 0.15 {}
C {capa.sym} 2000 720 0 0 {name=CWIREP0 m=1 value=10f}
C {lab_pin.sym} 2000 690 0 1 {name=l107 lab=P0}
C {lab_pin.sym} 2000 750 0 1 {name=l108 lab=VSS}
T {wire estimate} 2060 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=CLOADN0 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=l109 lab=N0}
C {lab_pin.sym} 0 990 0 1 {name=l110 lab=VSS}
T {node load, sets 400 MHz near D = 1.0 V} 60 1000 0 0 0.15 0.15 {}
C {capa.sym} 400 960 0 0 {name=CWIREN0 m=1 value=10f}
C {lab_pin.sym} 400 930 0 1 {name=l111 lab=N0}
C {lab_pin.sym} 400 990 0 1 {name=l112 lab=VSS}
T {wire estimate} 460 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 960 0 0 {name=CLOADP1 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 930 0 1 {name=l113 lab=P1}
C {lab_pin.sym} 800 990 0 1 {name=l114 lab=VSS}
T {node load, sets 400 MHz near D = 1.0 V} 860 1000 0 0 0.15 0.15 {}
C {capa.sym} 1200 960 0 0 {name=CWIREP1 m=1 value=10f}
C {lab_pin.sym} 1200 930 0 1 {name=l115 lab=P1}
C {lab_pin.sym} 1200 990 0 1 {name=l116 lab=VSS}
T {wire estimate} 1260 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 960 0 0 {name=CLOADN1 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 930 0 1 {name=l117 lab=N1}
C {lab_pin.sym} 1600 990 0 1 {name=l118 lab=VSS}
T {node load, sets 400 MHz near D = 1.0 V} 1660 1000 0 0 0.15 0.15 {}
C {capa.sym} 2000 960 0 0 {name=CWIREN1 m=1 value=10f}
C {lab_pin.sym} 2000 930 0 1 {name=l119 lab=N1}
C {lab_pin.sym} 2000 990 0 1 {name=l120 lab=VSS}
T {wire estimate} 2060 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CLOADP2 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l121 lab=P2}
C {lab_pin.sym} 0 1230 0 1 {name=l122 lab=VSS}
T {node load, sets 400 MHz near D = 1.0 V} 60 1240 0 0 0.15 0.15 {}
C {capa.sym} 400 1200 0 0 {name=CWIREP2 m=1 value=10f}
C {lab_pin.sym} 400 1170 0 1 {name=l123 lab=P2}
C {lab_pin.sym} 400 1230 0 1 {name=l124 lab=VSS}
T {wire estimate} 460 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CLOADN2 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l125 lab=N2}
C {lab_pin.sym} 800 1230 0 1 {name=l126 lab=VSS}
T {node load, sets 400 MHz near D = 1.0 V} 860 1240 0 0 0.15 0.15 {}
C {capa.sym} 1200 1200 0 0 {name=CWIREN2 m=1 value=10f}
C {lab_pin.sym} 1200 1170 0 1 {name=l127 lab=N2}
C {lab_pin.sym} 1200 1230 0 1 {name=l128 lab=VSS}
T {wire estimate} 1260 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CLOADP3 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=l129 lab=P3}
C {lab_pin.sym} 1600 1230 0 1 {name=l130 lab=VSS}
T {node load, sets 400 MHz near D = 1.0 V} 1660 1240 0 0 0.15 0.15 {}
C {capa.sym} 2000 1200 0 0 {name=CWIREP3 m=1 value=10f}
C {lab_pin.sym} 2000 1170 0 1 {name=l131 lab=P3}
C {lab_pin.sym} 2000 1230 0 1 {name=l132 lab=VSS}
T {wire estimate} 2060 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1440 0 0 {name=CLOADN3 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 1 {name=l133 lab=N3}
C {lab_pin.sym} 0 1470 0 1 {name=l134 lab=VSS}
T {node load, sets 400 MHz near D = 1.0 V} 60 1480 0 0 0.15 0.15 {}
C {capa.sym} 400 1440 0 0 {name=CWIREN3 m=1 value=10f}
C {lab_pin.sym} 400 1410 0 1 {name=l135 lab=N3}
C {lab_pin.sym} 400 1470 0 1 {name=l136 lab=VSS}
T {wire estimate} 460 1480 0 0 0.15 0.15 {}
C {capa.sym} 800 1440 0 0 {name=CWIREVBN m=1 value=30f}
C {lab_pin.sym} 800 1410 0 1 {name=l137 lab=VBN}
C {lab_pin.sym} 800 1470 0 1 {name=l138 lab=VSS}
T {wire estimate} 860 1480 0 0 0.15 0.15 {}
C {capa.sym} 1200 1440 0 0 {name=CWIREVBP m=1 value=30f}
C {lab_pin.sym} 1200 1410 0 1 {name=l139 lab=VBP}
C {lab_pin.sym} 1200 1470 0 1 {name=l140 lab=VSS}
T {wire estimate} 1260 1480 0 0 0.15 0.15 {}
