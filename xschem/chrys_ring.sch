v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {chrys_delay.sym} 160 0 0 0 {name=XSTAGE0}
C {lab_pin.sym} 160 80 3 0 {name=lt0 lab=TAIL0}
N 80 20 40 20 {lab=VBN}
C {lab_pin.sym} 40 20 0 0 {name=l1 lab=VBN}
N 80 40 60 40 {lab=VBP}
N 60 40 60 60 {lab=VBP}
C {lab_pin.sym} 60 60 0 0 {name=l2 lab=VBP}
N 240 20 280 20 {lab=VDD}
C {lab_pin.sym} 280 20 0 1 {name=l3 lab=VDD}
N 240 40 260 40 {lab=VSS}
N 260 40 260 60 {lab=VSS}
C {lab_pin.sym} 260 60 0 1 {name=l4 lab=VSS}
N 240 -40 370 -40 {lab=P0}
N 370 -40 500 -40 {lab=P0}
N 240 -20 390 -20 {lab=N0}
N 390 -20 500 -20 {lab=N0}
N 370 -40 370 -80 {lab=P0}
C {lab_pin.sym} 370 -80 0 1 {name=l5 lab=P0}
N 390 -20 390 80 {lab=N0}
C {lab_pin.sym} 390 80 0 1 {name=l6 lab=N0}
C {chrys_delay.sym} 580 0 0 0 {name=XSTAGE1}
C {lab_pin.sym} 580 80 3 0 {name=lt1 lab=TAIL1}
N 500 20 460 20 {lab=VBN}
C {lab_pin.sym} 460 20 0 0 {name=l7 lab=VBN}
N 500 40 480 40 {lab=VBP}
N 480 40 480 60 {lab=VBP}
C {lab_pin.sym} 480 60 0 0 {name=l8 lab=VBP}
N 660 20 700 20 {lab=VDD}
C {lab_pin.sym} 700 20 0 1 {name=l9 lab=VDD}
N 660 40 680 40 {lab=VSS}
N 680 40 680 60 {lab=VSS}
C {lab_pin.sym} 680 60 0 1 {name=l10 lab=VSS}
N 660 -40 790 -40 {lab=P1}
N 790 -40 920 -40 {lab=P1}
N 660 -20 810 -20 {lab=N1}
N 810 -20 920 -20 {lab=N1}
N 790 -40 790 -80 {lab=P1}
C {lab_pin.sym} 790 -80 0 1 {name=l11 lab=P1}
N 810 -20 810 80 {lab=N1}
C {lab_pin.sym} 810 80 0 1 {name=l12 lab=N1}
C {chrys_delay.sym} 1000 0 0 0 {name=XSTAGE2}
C {lab_pin.sym} 1000 80 3 0 {name=lt2 lab=TAIL2}
N 920 20 880 20 {lab=VBN}
C {lab_pin.sym} 880 20 0 0 {name=l13 lab=VBN}
N 920 40 900 40 {lab=VBP}
N 900 40 900 60 {lab=VBP}
C {lab_pin.sym} 900 60 0 0 {name=l14 lab=VBP}
N 1080 20 1120 20 {lab=VDD}
C {lab_pin.sym} 1120 20 0 1 {name=l15 lab=VDD}
N 1080 40 1100 40 {lab=VSS}
N 1100 40 1100 60 {lab=VSS}
C {lab_pin.sym} 1100 60 0 1 {name=l16 lab=VSS}
N 1080 -40 1210 -40 {lab=P2}
N 1210 -40 1340 -40 {lab=P2}
N 1080 -20 1230 -20 {lab=N2}
N 1230 -20 1340 -20 {lab=N2}
N 1210 -40 1210 -80 {lab=P2}
C {lab_pin.sym} 1210 -80 0 1 {name=l17 lab=P2}
N 1230 -20 1230 80 {lab=N2}
C {lab_pin.sym} 1230 80 0 1 {name=l18 lab=N2}
C {chrys_delay.sym} 1420 0 0 0 {name=XSTAGE3}
C {lab_pin.sym} 1420 80 3 0 {name=lt3 lab=TAIL3}
N 1340 20 1300 20 {lab=VBN}
C {lab_pin.sym} 1300 20 0 0 {name=l19 lab=VBN}
N 1340 40 1320 40 {lab=VBP}
N 1320 40 1320 60 {lab=VBP}
C {lab_pin.sym} 1320 60 0 0 {name=l20 lab=VBP}
N 1500 20 1540 20 {lab=VDD}
C {lab_pin.sym} 1540 20 0 1 {name=l21 lab=VDD}
N 1500 40 1520 40 {lab=VSS}
N 1520 40 1520 60 {lab=VSS}
C {lab_pin.sym} 1520 60 0 1 {name=l22 lab=VSS}
N 1500 -40 1560 -40 {lab=P3}
C {lab_pin.sym} 1560 -40 0 1 {name=l23 lab=P3}
N 1500 -20 1560 -20 {lab=N3}
C {lab_pin.sym} 1560 -20 0 1 {name=l24 lab=N3}
N 80 -40 20 -40 {lab=N3}
C {lab_pin.sym} 20 -40 0 0 {name=l25 lab=N3}
N 80 -20 20 -20 {lab=P3}
C {lab_pin.sym} 20 -20 0 0 {name=l26 lab=P3}
T {crossover: N3 drives INP
and P3 drives INN of stage 0} -140 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10 220 0 0 {name=MDA0P W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 110 220 0 1 {name=MDA0N W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 320 0 0 {name=MDA0T W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -10 220 0 0 {name=l27 lab=P0}
C {lab_pin.sym} 130 220 0 1 {name=l28 lab=N0}
N 30 190 30 160 {lab=VDD}
N 90 190 90 160 {lab=VDD}
N 30 160 90 160 {lab=VDD}
C {lab_pin.sym} 30 160 0 0 {name=l29 lab=VDD}
N 30 220 60 220 {lab=VSS}
N 60 220 90 220 {lab=VSS}
C {lab_pin.sym} 60 220 0 1 {name=l30 lab=VSS}
N 30 250 30 270 {lab=TDA0}
N 90 250 90 270 {lab=TDA0}
N 30 270 60 270 {lab=TDA0}
N 60 270 90 270 {lab=TDA0}
N 60 270 60 290 {lab=TDA0}
C {lab_pin.sym} 20 320 0 0 {name=l31 lab=VBD}
N 60 320 80 320 {lab=VSS}
N 80 320 80 370 {lab=VSS}
N 60 350 60 370 {lab=VSS}
N 60 370 80 370 {lab=VSS}
C {lab_pin.sym} 60 370 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 210 220 0 0 {name=MDB0P W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 310 220 0 1 {name=MDB0N W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 320 0 0 {name=MDB0T W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 220 0 0 {name=l33 lab=N0}
C {lab_pin.sym} 330 220 0 1 {name=l34 lab=P0}
N 230 190 230 160 {lab=VDD}
N 290 190 290 160 {lab=VDD}
N 230 160 290 160 {lab=VDD}
C {lab_pin.sym} 230 160 0 0 {name=l35 lab=VDD}
N 230 220 260 220 {lab=VSS}
N 260 220 290 220 {lab=VSS}
C {lab_pin.sym} 260 220 0 1 {name=l36 lab=VSS}
N 230 250 230 270 {lab=TDB0}
N 290 250 290 270 {lab=TDB0}
N 230 270 260 270 {lab=TDB0}
N 260 270 290 270 {lab=TDB0}
N 260 270 260 290 {lab=TDB0}
C {lab_pin.sym} 220 320 0 0 {name=l37 lab=VBD}
N 260 320 280 320 {lab=VSS}
N 280 320 280 370 {lab=VSS}
N 260 350 260 370 {lab=VSS}
N 260 370 280 370 {lab=VSS}
C {lab_pin.sym} 260 370 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 430 220 0 0 {name=MDA1P W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 530 220 0 1 {name=MDA1N W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 320 0 0 {name=MDA1T W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 410 220 0 0 {name=l39 lab=P1}
C {lab_pin.sym} 550 220 0 1 {name=l40 lab=N1}
N 450 190 450 160 {lab=VDD}
N 510 190 510 160 {lab=VDD}
N 450 160 510 160 {lab=VDD}
C {lab_pin.sym} 450 160 0 0 {name=l41 lab=VDD}
N 450 220 480 220 {lab=VSS}
N 480 220 510 220 {lab=VSS}
C {lab_pin.sym} 480 220 0 1 {name=l42 lab=VSS}
N 450 250 450 270 {lab=TDA1}
N 510 250 510 270 {lab=TDA1}
N 450 270 480 270 {lab=TDA1}
N 480 270 510 270 {lab=TDA1}
N 480 270 480 290 {lab=TDA1}
C {lab_pin.sym} 440 320 0 0 {name=l43 lab=VBD}
N 480 320 500 320 {lab=VSS}
N 500 320 500 370 {lab=VSS}
N 480 350 480 370 {lab=VSS}
N 480 370 500 370 {lab=VSS}
C {lab_pin.sym} 480 370 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 630 220 0 0 {name=MDB1P W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 730 220 0 1 {name=MDB1N W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 320 0 0 {name=MDB1T W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 610 220 0 0 {name=l45 lab=N1}
C {lab_pin.sym} 750 220 0 1 {name=l46 lab=P1}
N 650 190 650 160 {lab=VDD}
N 710 190 710 160 {lab=VDD}
N 650 160 710 160 {lab=VDD}
C {lab_pin.sym} 650 160 0 0 {name=l47 lab=VDD}
N 650 220 680 220 {lab=VSS}
N 680 220 710 220 {lab=VSS}
C {lab_pin.sym} 680 220 0 1 {name=l48 lab=VSS}
N 650 250 650 270 {lab=TDB1}
N 710 250 710 270 {lab=TDB1}
N 650 270 680 270 {lab=TDB1}
N 680 270 710 270 {lab=TDB1}
N 680 270 680 290 {lab=TDB1}
C {lab_pin.sym} 640 320 0 0 {name=l49 lab=VBD}
N 680 320 700 320 {lab=VSS}
N 700 320 700 370 {lab=VSS}
N 680 350 680 370 {lab=VSS}
N 680 370 700 370 {lab=VSS}
C {lab_pin.sym} 680 370 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 220 0 0 {name=MDA2P W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 950 220 0 1 {name=MDA2N W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 320 0 0 {name=MDA2T W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 220 0 0 {name=l51 lab=P2}
C {lab_pin.sym} 970 220 0 1 {name=l52 lab=N2}
N 870 190 870 160 {lab=VDD}
N 930 190 930 160 {lab=VDD}
N 870 160 930 160 {lab=VDD}
C {lab_pin.sym} 870 160 0 0 {name=l53 lab=VDD}
N 870 220 900 220 {lab=VSS}
N 900 220 930 220 {lab=VSS}
C {lab_pin.sym} 900 220 0 1 {name=l54 lab=VSS}
N 870 250 870 270 {lab=TDA2}
N 930 250 930 270 {lab=TDA2}
N 870 270 900 270 {lab=TDA2}
N 900 270 930 270 {lab=TDA2}
N 900 270 900 290 {lab=TDA2}
C {lab_pin.sym} 860 320 0 0 {name=l55 lab=VBD}
N 900 320 920 320 {lab=VSS}
N 920 320 920 370 {lab=VSS}
N 900 350 900 370 {lab=VSS}
N 900 370 920 370 {lab=VSS}
C {lab_pin.sym} 900 370 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 220 0 0 {name=MDB2P W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1150 220 0 1 {name=MDB2N W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 320 0 0 {name=MDB2T W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 220 0 0 {name=l57 lab=N2}
C {lab_pin.sym} 1170 220 0 1 {name=l58 lab=P2}
N 1070 190 1070 160 {lab=VDD}
N 1130 190 1130 160 {lab=VDD}
N 1070 160 1130 160 {lab=VDD}
C {lab_pin.sym} 1070 160 0 0 {name=l59 lab=VDD}
N 1070 220 1100 220 {lab=VSS}
N 1100 220 1130 220 {lab=VSS}
C {lab_pin.sym} 1100 220 0 1 {name=l60 lab=VSS}
N 1070 250 1070 270 {lab=TDB2}
N 1130 250 1130 270 {lab=TDB2}
N 1070 270 1100 270 {lab=TDB2}
N 1100 270 1130 270 {lab=TDB2}
N 1100 270 1100 290 {lab=TDB2}
C {lab_pin.sym} 1060 320 0 0 {name=l61 lab=VBD}
N 1100 320 1120 320 {lab=VSS}
N 1120 320 1120 370 {lab=VSS}
N 1100 350 1100 370 {lab=VSS}
N 1100 370 1120 370 {lab=VSS}
C {lab_pin.sym} 1100 370 0 0 {name=l62 lab=VSS}
T {every node carries the load that
P3 and N3 see in chrys_d2s:
two 4/0.15 converter inputs
(converter A with P on the left,
B with N on the left), each pair
on a 0.5/0.5 tail on VBD. The tail
only has to turn the pair on, and
at 9 uA, against 35 uA on 2/0.5,
the ring ran 0.1% faster at
400 MHz and tt} 1270 160 0 0 0.2 0.2 {}
C {opin.sym} 1680 -160 0 0 {name=p1 lab=P0}
C {opin.sym} 1680 -130 0 0 {name=p2 lab=P1}
C {opin.sym} 1680 -100 0 0 {name=p3 lab=P2}
C {opin.sym} 1680 -70 0 0 {name=p4 lab=P3}
C {opin.sym} 1680 -40 0 0 {name=p5 lab=N0}
C {opin.sym} 1680 -10 0 0 {name=p6 lab=N1}
C {opin.sym} 1680 20 0 0 {name=p7 lab=N2}
C {opin.sym} 1680 50 0 0 {name=p8 lab=N3}
C {ipin.sym} -140 20 0 0 {name=p9 lab=VBN}
C {ipin.sym} -140 50 0 0 {name=p10 lab=VBP}
C {ipin.sym} -140 80 0 0 {name=p11 lab=VBD}
C {iopin.sym} -140 -200 0 1 {name=p12 lab=VDD}
C {iopin.sym} -140 680 0 1 {name=p13 lab=VSS}
