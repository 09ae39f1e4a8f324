v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bias, V-to-I converter and gear-shift filter} 0 -760 0 0 0.5 0.5 {}
T {enable and bypass drive} 0 -640 0 0 0.3 0.3 {}
T {bias currents from IOTA} 760 -640 0 0 0.3 0.3 {}
T {A2 and the V-to-I loop} 2060 -640 0 0 0.3 0.3 {}
T {pass device and R_C} 3440 -640 0 0 0.3 0.3 {}
T {OTA} -140 860 0 0 0.3 0.3 {}
T {replicas} 1560 860 0 0 0.3 0.3 {}
T {gear-shift filter} 2140 860 0 0 0.3 0.3 {}
N 0 -400 3760 -400 {lab=VDD}
N 0 400 3760 400 {lab=VSS}
N -120 1100 1400 1100 {lab=VDD}
N -120 1900 1400 1900 {lab=VSS}
C {lab_pin.sym} 1400 1100 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 1400 1900 0 1 {name=l135 lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} 760 -240 0 1 {name=p2 lab=IOTA}
C {ipin.sym} -120 0 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=FILT}
C {opin.sym} 4140 1300 0 0 {name=p5 lab=VBNR}
C {opin.sym} 4140 1700 0 0 {name=p6 lab=VBPR}
C {opin.sym} 1800 1320 0 0 {name=p7 lab=REP}
C {ipin.sym} -200 -120 0 0 {name=p8 lab=SENSE}
C {opin.sym} 3660 100 0 0 {name=p9 lab=VR}
C {ipin.sym} -200 -60 0 0 {name=p10 lab=VRS}
C {iopin.sym} 3760 -400 0 0 {name=p11 lab=VDD}
C {iopin.sym} 3760 400 0 0 {name=p12 lab=VSS}

N -120 0 -60 0 {lab=EN}
N -60 -320 -60 0 {lab=EN}
N -60 0 -60 320 {lab=EN}
N -60 -320 -20 -320 {lab=EN}
N -60 320 -20 320 {lab=EN}
N 20 -400 20 -350 {lab=VDD}
N 20 -350 20 -320 {lab=VDD}
N 20 -290 20 0 {lab=ENB}
N 20 0 20 290 {lab=ENB}
N 20 0 80 0 {lab=ENB}
N 20 320 20 350 {lab=VSS}
N 20 350 20 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 1 {name=l1 lab=ENB}

N 220 -400 220 -350 {lab=VDD}
N 220 -350 220 -320 {lab=VDD}
N 420 -400 420 -350 {lab=VDD}
N 420 -350 420 -320 {lab=VDD}
N 220 -290 220 -240 {lab=BYP}
N 420 -290 420 -240 {lab=BYP}
N 220 -240 420 -240 {lab=BYP}
N 420 -240 420 0 {lab=BYP}
N 420 0 420 130 {lab=BYP}
N 420 190 420 290 {lab=NANDX}
N 420 320 420 350 {lab=VSS}
N 420 350 420 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=MNANDP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 0 {name=MNANDP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 160 0 0 {name=MNANDN1 W=0.42 L=8 nf=1 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MNANDN2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -320 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 380 -320 0 0 {name=l3 lab=FILT}
C {lab_pin.sym} 380 160 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 380 320 0 0 {name=l5 lab=FILT}
C {lab_wire.sym} 420 240 0 0 {name=l6 lab=NANDX}

N 420 0 560 0 {lab=BYP}
N 560 -320 560 0 {lab=BYP}
N 560 0 560 320 {lab=BYP}
N 560 -320 580 -320 {lab=BYP}
N 560 320 580 320 {lab=BYP}
N 620 -400 620 -350 {lab=VDD}
N 620 -350 620 -320 {lab=VDD}
N 620 -290 620 0 {lab=BYPB}
N 620 0 620 290 {lab=BYPB}
N 620 0 680 0 {lab=BYPB}
N 620 320 620 350 {lab=VSS}
N 620 350 620 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -320 0 0 {name=MBYPBP W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MBYPBN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 500 0 0 0 {name=l7 lab=BYP}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=BYPB}
T {BYP (EN nand FILT) is high while bypassed} 180 -560 0 0 0.2 0.2 {}
T {MNANDN1, MNANDN2 and MBYPBP (0.42/8) with CBYP and CBYPB (0.2 pF)
give the bypass gates edges of about 30 ns,
so the channel charge leaves through the driven side} 180 440 0 0 0.2 0.2 {}

N 760 -240 860 -240 {lab=IOTA}
N 860 -400 860 -350 {lab=VDD}
N 860 -350 860 -320 {lab=VDD}
N 860 -290 860 -240 {lab=IOTA}
N 860 -240 960 -240 {lab=IOTA}
N 960 -240 1020 -240 {lab=IOTA}
N 960 -320 980 -320 {lab=IOTA}
N 960 -320 960 -240 {lab=IOTA}
N 1020 -400 1020 -350 {lab=VDD}
N 1020 -350 1020 -320 {lab=VDD}
N 1020 -290 1020 -240 {lab=IOTA}
C {sky130_fd_pr/pfet_01v8.sym} 840 -320 0 0 {name=MOFFIOTA W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -320 0 0 {name=MDIODE W=32 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -320 0 0 {name=l9 lab=EN}

N 1220 -400 1220 -350 {lab=VDD}
N 1220 -350 1220 -320 {lab=VDD}
N 1220 -290 1220 -240 {lab=CSA}
N 1420 -400 1420 -350 {lab=VDD}
N 1420 -350 1420 -320 {lab=VDD}
N 1420 -290 1420 -240 {lab=CSB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -320 0 0 {name=MTAILA W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -320 0 0 {name=MTAILB W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -320 0 0 {name=l10 lab=IOTA}
C {lab_pin.sym} 1380 -320 0 0 {name=l11 lab=IOTA}
C {lab_pin.sym} 1220 -240 0 1 {name=l12 lab=CSA}
C {lab_pin.sym} 1420 -240 0 1 {name=l13 lab=CSB}

N 1620 -400 1620 -350 {lab=VDD}
N 1620 -350 1620 -320 {lab=VDD}
N 1620 -290 1620 0 {lab=NB}
N 1620 0 1620 240 {lab=NB}
N 1620 240 1620 290 {lab=NB}
N 1620 0 1680 0 {lab=NB}
N 1560 320 1580 320 {lab=NB}
N 1560 240 1560 320 {lab=NB}
N 1560 240 1620 240 {lab=NB}
N 1620 320 1620 350 {lab=VSS}
N 1620 350 1620 400 {lab=VSS}
N 1620 240 1820 240 {lab=NB}
N 1820 240 1820 290 {lab=NB}
N 1820 320 1820 350 {lab=VSS}
N 1820 350 1820 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -320 0 0 {name=MFEED W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MNDIODE W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MOFFNB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -320 0 0 {name=l14 lab=IOTA}
C {lab_pin.sym} 1680 0 0 1 {name=l15 lab=NB}
C {lab_pin.sym} 1780 320 0 0 {name=l16 lab=ENB}
T {MDIODE (32/0.5) is wide, so IOTA sits about 1.1 V below VDD at 80 uA
and the sink keeps its headroom at 1.62 V. MTAILA and MTAILB (8/0.5)
give A2 20 uA a side} 760 -560 0 0 0.2 0.2 {}
T {MFEED (16/0.5) feeds 40 uA
into the OTA tail diode MNDIODE (8/0.5)} 1460 440 0 0 0.2 0.2 {}

N 2080 -400 2080 -350 {lab=VDD}
N 2080 -350 2080 -320 {lab=VDD}
N 2120 -320 2140 -320 {lab=PD}
N 2140 -320 2140 -260 {lab=PD}
N 2080 -260 2140 -260 {lab=PD}
N 2080 -290 2080 -260 {lab=PD}
N 2080 -260 2080 90 {lab=PD}
N 2080 150 2080 290 {lab=XA}
N 2080 320 2080 350 {lab=VSS}
N 2080 350 2080 400 {lab=VSS}
N 2120 320 2240 320 {lab=DA}
N 2240 320 2280 320 {lab=DA}
N 2240 260 2240 320 {lab=DA}
N 2240 260 2320 260 {lab=DA}
N 2320 320 2320 350 {lab=VSS}
N 2320 350 2320 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -320 0 1 {name=MPD W=48 L=1 nf=8 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 120 0 1 {name=MSWA W=1 L=0.15 nf=1 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 320 0 1 {name=MNMA W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 320 0 0 {name=MNDA W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 2080 -100 0 0 {name=l17 lab=PD}
C {lab_pin.sym} 2120 120 0 1 {name=l18 lab=EN}
C {lab_wire.sym} 2080 220 0 0 {name=l19 lab=XA}

N 2180 -310 2180 -250 {lab=CSA}
N 2180 -310 2320 -310 {lab=CSA}
N 2320 -310 2440 -310 {lab=CSA}
N 2320 -310 2320 -150 {lab=CSA}
N 2320 -150 2320 -120 {lab=CSA}
N 2180 -220 2180 -190 {lab=VSS}
N 2180 -190 2180 -160 {lab=VSS}
N 2320 -90 2320 260 {lab=DA}
N 2320 260 2320 290 {lab=DA}
N 2440 -250 2580 -250 {lab=CSB}
N 2580 -250 2720 -250 {lab=CSB}
N 2580 -250 2580 -150 {lab=CSB}
N 2580 -150 2580 -120 {lab=CSB}
N 2720 -220 2720 -190 {lab=VSS}
N 2720 -190 2720 -160 {lab=VSS}
N 2580 -90 2580 260 {lab=DB}
N 2580 260 2580 290 {lab=DB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -120 0 0 {name=MA2A W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -120 0 1 {name=MA2B W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2440 -280 2 1 {name=RDA W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -220 0 0 {name=MOFFCSA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2740 -220 0 1 {name=MOFFCSB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -120 0 0 {name=l20 lab=VCTRL}
C {lab_pin.sym} 2620 -120 0 1 {name=l21 lab=VRS}
C {lab_pin.sym} 2420 -280 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2140 -220 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 2180 -160 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 2760 -220 0 1 {name=l25 lab=ENB}
C {lab_pin.sym} 2720 -160 0 1 {name=l26 lab=VSS}
C {lab_wire.sym} 2320 100 0 0 {name=l27 lab=DA}
C {lab_wire.sym} 2580 100 0 0 {name=l28 lab=DB}
C {lab_wire.sym} 2300 -310 0 0 {name=l132 lab=CSA}
C {lab_wire.sym} 2680 -250 0 0 {name=l133 lab=CSB}
T {The LVT PMOS pair (8/0.5)
lets VCTRL sit as low as 0.10 V.
RDA (30 um, about 10 kOhm)
degenerates it for 50 deg
at the fast end} 2340 -60 0 0 0.2 0.2 {}

N 2580 320 2580 350 {lab=VSS}
N 2580 350 2580 400 {lab=VSS}
N 2620 320 2660 320 {lab=DB}
N 2660 320 2780 320 {lab=DB}
N 2660 260 2660 320 {lab=DB}
N 2580 260 2660 260 {lab=DB}
N 2820 320 2820 350 {lab=VSS}
N 2820 350 2820 400 {lab=VSS}
N 3020 320 3020 350 {lab=VSS}
N 3020 350 3020 400 {lab=VSS}
N 2820 150 2820 220 {lab=XB}
N 2820 220 2820 290 {lab=XB}
N 2820 220 3020 220 {lab=XB}
N 3020 220 3020 290 {lab=XB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 320 0 1 {name=MNDB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 320 0 0 {name=MNMB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 320 0 0 {name=MNMC W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 120 0 0 {name=MSWB W=2 L=0.15 nf=1 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 320 0 0 {name=l29 lab=DB}
C {lab_pin.sym} 2780 120 0 0 {name=l30 lab=EN}
C {lab_wire.sym} 2940 220 0 0 {name=l31 lab=XB}
T {MNDA to MNMC are LVT 4/1 diode loads and mirrors, so the pair's drains can sit low.
MNMB and MNMC give the output twice the side current for slew.
MSWA and MSWB are standard-threshold devices, so the LVT mirrors
hold off no voltage with EN low} 2060 440 0 0 0.2 0.2 {}

N 2820 -400 2820 -350 {lab=VDD}
N 2820 -350 2820 -320 {lab=VDD}
N 2820 -290 2820 -40 {lab=VCI}
N 2820 -40 2820 90 {lab=VCI}
N 3020 -400 3020 -350 {lab=VDD}
N 3020 -350 3020 -320 {lab=VDD}
N 3020 -290 3020 -40 {lab=VCI}
N 2820 -40 3020 -40 {lab=VCI}
N 3020 -40 3160 -40 {lab=VCI}
N 3160 -400 3160 -230 {lab=VDD}
N 3160 -170 3160 -140 {lab=VCIZ}
N 3160 -80 3160 -40 {lab=VCI}
N 3160 -40 3220 -40 {lab=VCI}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -320 0 0 {name=MPO W=96 L=1 nf=16 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -320 0 0 {name=MOFFVCI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 -200 2 0 {name=CC model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3160 -110 0 0 {name=RZ W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3140 -110 0 0 {name=lrz lab=VSS}
C {lab_pin.sym} 3160 -155 0 1 {name=lrz2 lab=VCIZ}
C {lab_pin.sym} 2780 -320 0 0 {name=l32 lab=PD}
C {lab_pin.sym} 2980 -320 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 3220 -40 0 1 {name=l34 lab=VCI}
T {MPD (48/1) and MPO (96/1) run at low overdrive, so VCI can rise to about
0.3 V under VDD at the slow end (ff, 85 C). The long L helps matching.
CC (24 x 24 MIM, about 1.2 pF to VDD) sets the dominant pole of the loop.
RZ (1 x 3 um, about 1 kOhm) adds a zero near 130 MHz, for 50 deg at sf, fs
and ss_cold once the layout's wiring is on VCI} 2060 -560 0 0 0.2 0.2 {}

N 3520 -400 3520 -350 {lab=VDD}
N 3520 -350 3520 -320 {lab=VDD}
N 3720 -400 3720 -350 {lab=VDD}
N 3720 -350 3720 -320 {lab=VDD}
N 3520 -290 3520 -200 {lab=PX}
N 3720 -290 3720 -200 {lab=PX}
N 3520 -200 3720 -200 {lab=PX}
N 3520 -200 3520 -110 {lab=PX}
N 3520 -50 3520 100 {lab=VR}
N 3520 100 3520 170 {lab=VR}
N 3520 100 3660 100 {lab=VR}
N 3520 230 3520 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -320 0 0 {name=MPASS W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -320 0 0 {name=MPULL W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3500 -80 0 0 {name=MSW W=4 L=0.15 nf=1 body=VDD mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3520 200 2 1 {name=RC W=2 L=115 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3480 -320 0 0 {name=l35 lab=VCI}
C {lab_pin.sym} 3680 -320 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 3480 -80 0 0 {name=l37 lab=ENB}
C {lab_pin.sym} 3500 200 0 0 {name=l38 lab=VSS}
C {lab_wire.sym} 3640 -200 0 0 {name=l39 lab=PX}
T {MPASS (LVT 4/0.5) is one finger of the ring's
40/0.5 loads, so each ring load carries 10 x I_C
and each of XREP's 20/0.5 loads 5 x I_C.
MPULL (0.42/0.5) leaves the pass device with
nothing across it when off} 3440 -560 0 0 0.2 0.2 {}
T {RC (2 x 115 um, about 18.5 kOhm) sets
I_C = V(VCTRL) / R_C, 54 uA/V.
MSW (4/0.15) holds off the supply with
EN low and sits inside A2's loop} 3440 440 0 0 0.2 0.2 {}

N 80 1100 80 1150 {lab=VDD}
N 80 1150 80 1180 {lab=VDD}
N 80 1210 80 1280 {lab=OTAH}
N 80 1280 80 1350 {lab=OTAH}
N -120 1280 -120 1350 {lab=OTAH}
N -120 1280 80 1280 {lab=OTAH}
N -120 1380 -120 1410 {lab=VSS}
N -120 1410 -120 1440 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1180 0 1 {name=MHEAD W=48 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -140 1380 0 0 {name=MOFFOTAH W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1180 0 1 {name=l40 lab=ENB}
C {lab_pin.sym} -160 1380 0 0 {name=l41 lab=ENB}
C {lab_pin.sym} -120 1440 0 0 {name=l42 lab=VSS}
C {lab_wire.sym} 80 1320 0 0 {name=l43 lab=OTAH}

N 80 1410 80 1560 {lab=OM}
N 80 1560 80 1760 {lab=OM}
N 80 1760 80 1790 {lab=OM}
N -80 1560 -80 1590 {lab=OM}
N -80 1560 80 1560 {lab=OM}
N -80 1620 -80 1650 {lab=VSS}
N -80 1650 -80 1900 {lab=VSS}
N 80 1820 80 1850 {lab=VSS}
N 80 1850 80 1900 {lab=VSS}
N 120 1820 160 1820 {lab=OM}
N 160 1760 160 1820 {lab=OM}
N 80 1760 160 1760 {lab=OM}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 100 1380 0 1 {name=MOMA W=32 L=0.5 nf=8 body=VDD mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 1620 0 0 {name=MOFFOM W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1820 0 1 {name=MONA W=32 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 1620 0 0 {name=l44 lab=ENB}
C {lab_wire.sym} 80 1680 0 0 {name=l45 lab=OM}

N 320 1100 320 1150 {lab=VDD}
N 320 1150 320 1180 {lab=VDD}
N 240 1180 280 1180 {lab=OA}
N 240 1180 240 1260 {lab=OA}
N 240 1260 320 1260 {lab=OA}
N 240 1260 240 1380 {lab=OA}
N 120 1380 240 1380 {lab=OA}
N 320 1210 320 1260 {lab=OA}
N 320 1260 320 1590 {lab=OA}
N 320 1650 320 1690 {lab=CSO}
N 320 1690 320 1790 {lab=CSO}
N 320 1690 550 1690 {lab=CSO}
N 320 1820 320 1850 {lab=VSS}
N 320 1850 320 1900 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1180 0 0 {name=MOPA W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 1620 0 0 {name=MOTAA W=32 L=0.5 nf=4 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1820 0 0 {name=MOTAT W=16 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1620 0 0 {name=l46 lab=VCI}
C {lab_pin.sym} 280 1820 0 0 {name=l47 lab=NB}
C {lab_wire.sym} 320 1540 0 0 {name=l48 lab=OA}
C {lab_wire.sym} 320 1740 0 0 {name=l49 lab=CSO}

N 420 1350 420 1380 {lab=VDD}
N 420 1320 420 1350 {lab=VDD}
N 420 1410 420 1440 {lab=CSO}
N 680 1350 680 1380 {lab=VDD}
N 680 1320 680 1350 {lab=VDD}
N 680 1410 680 1440 {lab=CSP}
C {sky130_fd_pr/pfet_01v8.sym} 400 1380 0 0 {name=MOFFCSO W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 1380 0 1 {name=MOFFCSP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1380 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 420 1320 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 420 1440 0 1 {name=l52 lab=CSO}
C {lab_pin.sym} 720 1380 0 1 {name=l53 lab=EN}
C {lab_pin.sym} 680 1320 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 680 1440 0 0 {name=l55 lab=CSP}

N 780 1100 780 1150 {lab=VDD}
N 780 1150 780 1180 {lab=VDD}
N 820 1180 860 1180 {lab=OB}
N 860 1180 860 1260 {lab=OB}
N 780 1260 860 1260 {lab=OB}
N 860 1260 860 1380 {lab=OB}
N 860 1380 980 1380 {lab=OB}
N 780 1210 780 1260 {lab=OB}
N 780 1260 780 1590 {lab=OB}
N 780 1650 780 1750 {lab=CSP}
N 780 1750 780 1790 {lab=CSP}
N 550 1750 780 1750 {lab=CSP}
N 780 1820 780 1850 {lab=VSS}
N 780 1850 780 1900 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1180 0 1 {name=MOPB W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 1620 0 1 {name=MOTAB W=32 L=0.5 nf=4 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1820 0 1 {name=MOTAU W=16 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 550 1720 2 1 {name=RDEG W=1 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 1620 0 1 {name=l56 lab=SENSE}
C {lab_pin.sym} 820 1820 0 1 {name=l57 lab=NB}
C {lab_pin.sym} 530 1720 0 0 {name=l58 lab=VSS}
C {lab_wire.sym} 780 1540 0 0 {name=l59 lab=OB}
C {lab_wire.sym} 780 1700 0 0 {name=l60 lab=CSP}

N 1020 1280 1020 1350 {lab=OTAH}
N 1020 1410 1020 1600 {lab=VBN}
N 1020 1600 1020 1790 {lab=VBN}
N 1020 1600 1160 1600 {lab=VBN}
N 1160 1600 1160 1670 {lab=VBN}
N 1160 1600 1320 1600 {lab=VBN}
N 1320 1600 1320 1790 {lab=VBN}
N 1160 1730 1160 1900 {lab=VSS}
N 1020 1820 1020 1850 {lab=VSS}
N 1020 1850 1020 1900 {lab=VSS}
N 1320 1820 1320 1850 {lab=VSS}
N 1320 1850 1320 1900 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 1380 0 0 {name=MOMB W=32 L=0.5 nf=8 body=VDD mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1820 0 0 {name=MONB W=32 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1700 0 0 {name=CVBN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1820 0 0 {name=MOFFVBN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1280 0 1 {name=l61 lab=OTAH}
C {lab_pin.sym} 980 1820 0 0 {name=l62 lab=OM}
C {lab_pin.sym} 1280 1820 0 0 {name=l63 lab=ENB}
C {lab_wire.sym} 1260 1600 0 0 {name=l64 lab=VBN}
T {Current-mirror OTA. MOPA and MOPB (LVT 16/0.5), MOMA and MOMB (LVT 32/0.5)
and MONA and MONB (32/0.5) give the output twice the side current, so VBN slews
at 320 uA and swings down to about 0.2 V. MHEAD (48/0.5, long for low leakage) cuts the output mirrors
off the supply with EN low, and MOFFOTAH then grounds OTAH so the LVT devices
hold off no voltage} -140 940 0 0 0.2 0.2 {}
T {MOTAA and MOTAB (LVT 32/0.5) keep Vgs plus the tail's Vds,sat under VCI
(0.65 V at ss, -40 C, fast end). MOTAT and MOTAU (16/0.5) carry 80 uA a side
with Vds,sat under the common source at ss, -40 C. RDEG (8 um, about 2.6 kOhm)
and CVBN (22 x 22 MIM, about 1 pF) put the replica loop's crossover near
100 MHz with 70 deg or more} -140 1940 0 0 0.2 0.2 {}

C {chrys_replica.sym} 1660 1340 0 0 {name=XREP}
C {lab_pin.sym} 1660 1420 3 0 {name=lt1 lab=REPTAIL}
C {lab_pin.sym} 1580 1300 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1580 1320 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1580 1360 0 0 {name=l67 lab=VBN}
C {lab_pin.sym} 1580 1380 0 0 {name=l68 lab=VBP}
C {lab_pin.sym} 1740 1300 0 1 {name=l69 lab=REPX}
C {lab_pin.sym} 1740 1360 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1740 1380 0 1 {name=l71 lab=VSS}
N 1740 1320 1800 1320 {lab=REP}
C {chrys_delay.sym} 1660 1660 0 0 {name=XVBP}
C {lab_pin.sym} 1660 1740 3 0 {name=lt2 lab=VBPTAIL}
C {lab_pin.sym} 1580 1620 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1580 1640 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1580 1680 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 1580 1700 0 0 {name=l75 lab=VBP}
C {lab_pin.sym} 1740 1620 0 1 {name=l76 lab=VBPX}
C {lab_pin.sym} 1740 1640 0 1 {name=l77 lab=VBP}
C {lab_pin.sym} 1740 1680 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1740 1700 0 1 {name=l79 lab=VSS}
N 1860 1760 1860 1790 {lab=VDD}
N 1860 1790 1860 1820 {lab=VDD}
N 1860 1850 1860 1880 {lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1820 0 0 {name=MOFFVBP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1820 0 0 {name=l80 lab=EN}
C {lab_pin.sym} 1860 1760 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1860 1880 0 1 {name=l82 lab=VBP}
T {XREP gives REP for the OTA. It is half a
ring stage (chrys_replica), which saves
0.34 mW at 400 MHz and tt.
XVBP drives its own load gates and so makes
VBP. It stays a full stage (chrys_delay),
because at half size VBP fell from VDD too
slowly after EN and the top bench's settling
at tt went from 38.0 to 51.0 ns} 1560 940 0 0 0.2 0.2 {}

C {lab_pin.sym} 2140 1300 0 0 {name=l83 lab=VBN}
N 2140 1300 2200 1300 {lab=VBN}
N 2200 1180 2200 1300 {lab=VBN}
N 2200 1300 2200 1420 {lab=VBN}
N 2200 1180 3880 1180 {lab=VBN}
N 2200 1420 3880 1420 {lab=VBN}
N 2200 1300 2310 1300 {lab=VBN}
N 2370 1300 2480 1300 {lab=FN1}
N 2480 1300 2590 1300 {lab=FN1}
N 2650 1300 2760 1300 {lab=FN2}
N 2760 1300 2870 1300 {lab=FN2}
N 2930 1300 3040 1300 {lab=FN3}
N 3040 1300 3150 1300 {lab=FN3}
N 3210 1300 3320 1300 {lab=FN4}
N 3320 1300 3430 1300 {lab=FN4}
N 3490 1300 3600 1300 {lab=FN5}
N 3600 1300 3710 1300 {lab=FN5}
N 3770 1300 3880 1300 {lab=VBNR}
N 3880 1300 4140 1300 {lab=VBNR}
C {sky130_fd_pr/res_high_po.sym} 2340 1300 1 1 {name=RFN0 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2620 1300 1 1 {name=RFN1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2900 1300 1 1 {name=RFN2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3180 1300 1 1 {name=RFN3 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3460 1300 1 1 {name=RFN4 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3740 1300 1 1 {name=RFN5 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
N 2340 1320 2340 1350 {lab=VSS}
N 2620 1320 2620 1350 {lab=VSS}
N 2900 1320 2900 1350 {lab=VSS}
N 3180 1320 3180 1350 {lab=VSS}
N 3460 1320 3460 1350 {lab=VSS}
N 3740 1320 3740 1350 {lab=VSS}
C {lab_pin.sym} 2340 1350 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2620 1350 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2900 1350 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 3180 1350 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 3460 1350 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 3740 1350 0 1 {name=l89 lab=VSS}
N 2480 1180 2480 1210 {lab=VBN}
N 2480 1270 2480 1300 {lab=FN1}
N 2480 1300 2480 1330 {lab=FN1}
N 2480 1390 2480 1420 {lab=VBN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2460 1240 0 0 {name=MTAPM1 W=0.84 L=0.35 nf=1 body=VDD mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2460 1360 0 0 {name=MTAPN1 W=0.42 L=0.15 nf=1 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2440 1240 0 0 {name=l90 lab=BYPB}
C {lab_pin.sym} 2440 1360 0 0 {name=l91 lab=BYP}
N 2760 1180 2760 1210 {lab=VBN}
N 2760 1270 2760 1300 {lab=FN2}
N 2760 1300 2760 1330 {lab=FN2}
N 2760 1390 2760 1420 {lab=VBN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2740 1240 0 0 {name=MTAPM2 W=0.84 L=0.35 nf=1 body=VDD mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2740 1360 0 0 {name=MTAPN2 W=0.42 L=0.15 nf=1 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 1240 0 0 {name=l92 lab=BYPB}
C {lab_pin.sym} 2720 1360 0 0 {name=l93 lab=BYP}
N 3040 1180 3040 1210 {lab=VBN}
N 3040 1270 3040 1300 {lab=FN3}
N 3040 1300 3040 1330 {lab=FN3}
N 3040 1390 3040 1420 {lab=VBN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3020 1240 0 0 {name=MTAPM3 W=0.84 L=0.35 nf=1 body=VDD mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3020 1360 0 0 {name=MTAPN3 W=0.42 L=0.15 nf=1 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3000 1240 0 0 {name=l94 lab=BYPB}
C {lab_pin.sym} 3000 1360 0 0 {name=l95 lab=BYP}
N 3320 1180 3320 1210 {lab=VBN}
N 3320 1270 3320 1300 {lab=FN4}
N 3320 1300 3320 1330 {lab=FN4}
N 3320 1390 3320 1420 {lab=VBN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3300 1240 0 0 {name=MTAPM4 W=0.84 L=0.35 nf=1 body=VDD mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3300 1360 0 0 {name=MTAPN4 W=0.42 L=0.15 nf=1 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3280 1240 0 0 {name=l96 lab=BYPB}
C {lab_pin.sym} 3280 1360 0 0 {name=l97 lab=BYP}
N 3600 1180 3600 1210 {lab=VBN}
N 3600 1270 3600 1300 {lab=FN5}
N 3600 1300 3600 1330 {lab=FN5}
N 3600 1390 3600 1420 {lab=VBN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3580 1240 0 0 {name=MTAPM5 W=0.84 L=0.35 nf=1 body=VDD mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3580 1360 0 0 {name=MTAPN5 W=0.42 L=0.15 nf=1 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3560 1240 0 0 {name=l98 lab=BYPB}
C {lab_pin.sym} 3560 1360 0 0 {name=l99 lab=BYP}
N 3880 1180 3880 1210 {lab=VBN}
N 3880 1270 3880 1300 {lab=VBNR}
N 3880 1300 3880 1330 {lab=VBNR}
N 3880 1390 3880 1420 {lab=VBN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3860 1240 0 0 {name=MBYPN W=4 L=0.15 nf=1 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3860 1360 0 0 {name=MBYPP W=8 L=0.35 nf=1 body=VDD mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3840 1240 0 0 {name=l100 lab=BYP}
C {lab_pin.sym} 3840 1360 0 0 {name=l101 lab=BYPB}
C {lab_wire.sym} 2440 1300 0 0 {name=l102 lab=FN1}
C {lab_wire.sym} 2720 1300 0 0 {name=l103 lab=FN2}
C {lab_wire.sym} 3000 1300 0 0 {name=l104 lab=FN3}
C {lab_wire.sym} 3280 1300 0 0 {name=l105 lab=FN4}
C {lab_wire.sym} 3560 1300 0 0 {name=l106 lab=FN5}

C {lab_pin.sym} 2140 1700 0 0 {name=l107 lab=VBP}
N 2140 1700 2200 1700 {lab=VBP}
N 2200 1580 2200 1700 {lab=VBP}
N 2200 1700 2200 1820 {lab=VBP}
N 2200 1580 3880 1580 {lab=VBP}
N 2200 1820 3880 1820 {lab=VBP}
N 2200 1700 2310 1700 {lab=VBP}
N 2370 1700 2480 1700 {lab=FP1}
N 2480 1700 2590 1700 {lab=FP1}
N 2650 1700 2760 1700 {lab=FP2}
N 2760 1700 2870 1700 {lab=FP2}
N 2930 1700 3040 1700 {lab=FP3}
N 3040 1700 3150 1700 {lab=FP3}
N 3210 1700 3320 1700 {lab=FP4}
N 3320 1700 3430 1700 {lab=FP4}
N 3490 1700 3600 1700 {lab=FP5}
N 3600 1700 3710 1700 {lab=FP5}
N 3770 1700 3880 1700 {lab=VBPR}
N 3880 1700 4060 1700 {lab=VBPR}
N 4060 1700 4140 1700 {lab=VBPR}
N 4060 1700 4060 1730 {lab=VBPR}
N 4060 1790 4060 1820 {lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 2340 1700 1 1 {name=RFP0 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2620 1700 1 1 {name=RFP1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2900 1700 1 1 {name=RFP2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3180 1700 1 1 {name=RFP3 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3460 1700 1 1 {name=RFP4 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3740 1700 1 1 {name=RFP5 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4060 1760 0 0 {name=CVBPR model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 4060 1820 0 1 {name=l108 lab=VDD}
N 2340 1720 2340 1750 {lab=VSS}
N 2620 1720 2620 1750 {lab=VSS}
N 2900 1720 2900 1750 {lab=VSS}
N 3180 1720 3180 1750 {lab=VSS}
N 3460 1720 3460 1750 {lab=VSS}
N 3740 1720 3740 1750 {lab=VSS}
C {lab_pin.sym} 2340 1750 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2620 1750 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 2900 1750 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3180 1750 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 3460 1750 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 3740 1750 0 1 {name=l114 lab=VSS}
N 2480 1580 2480 1610 {lab=VBP}
N 2480 1670 2480 1700 {lab=FP1}
N 2480 1700 2480 1730 {lab=FP1}
N 2480 1790 2480 1820 {lab=VBP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2460 1640 0 0 {name=MTAPP1 W=0.84 L=0.35 nf=1 body=VDD mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2460 1760 0 0 {name=MTAPQ1 W=0.42 L=0.15 nf=1 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2440 1640 0 0 {name=l115 lab=BYPB}
C {lab_pin.sym} 2440 1760 0 0 {name=l116 lab=BYP}
N 2760 1580 2760 1610 {lab=VBP}
N 2760 1670 2760 1700 {lab=FP2}
N 2760 1700 2760 1730 {lab=FP2}
N 2760 1790 2760 1820 {lab=VBP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2740 1640 0 0 {name=MTAPP2 W=0.84 L=0.35 nf=1 body=VDD mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2740 1760 0 0 {name=MTAPQ2 W=0.42 L=0.15 nf=1 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 1640 0 0 {name=l117 lab=BYPB}
C {lab_pin.sym} 2720 1760 0 0 {name=l118 lab=BYP}
N 3040 1580 3040 1610 {lab=VBP}
N 3040 1670 3040 1700 {lab=FP3}
N 3040 1700 3040 1730 {lab=FP3}
N 3040 1790 3040 1820 {lab=VBP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3020 1640 0 0 {name=MTAPP3 W=0.84 L=0.35 nf=1 body=VDD mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3020 1760 0 0 {name=MTAPQ3 W=0.42 L=0.15 nf=1 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3000 1640 0 0 {name=l119 lab=BYPB}
C {lab_pin.sym} 3000 1760 0 0 {name=l120 lab=BYP}
N 3320 1580 3320 1610 {lab=VBP}
N 3320 1670 3320 1700 {lab=FP4}
N 3320 1700 3320 1730 {lab=FP4}
N 3320 1790 3320 1820 {lab=VBP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3300 1640 0 0 {name=MTAPP4 W=0.84 L=0.35 nf=1 body=VDD mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3300 1760 0 0 {name=MTAPQ4 W=0.42 L=0.15 nf=1 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3280 1640 0 0 {name=l121 lab=BYPB}
C {lab_pin.sym} 3280 1760 0 0 {name=l122 lab=BYP}
N 3600 1580 3600 1610 {lab=VBP}
N 3600 1670 3600 1700 {lab=FP5}
N 3600 1700 3600 1730 {lab=FP5}
N 3600 1790 3600 1820 {lab=VBP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3580 1640 0 0 {name=MTAPP5 W=0.84 L=0.35 nf=1 body=VDD mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3580 1760 0 0 {name=MTAPQ5 W=0.42 L=0.15 nf=1 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3560 1640 0 0 {name=l123 lab=BYPB}
C {lab_pin.sym} 3560 1760 0 0 {name=l124 lab=BYP}
N 3880 1580 3880 1610 {lab=VBP}
N 3880 1670 3880 1700 {lab=VBPR}
N 3880 1700 3880 1730 {lab=VBPR}
N 3880 1790 3880 1820 {lab=VBP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3860 1640 0 0 {name=MTGN W=4 L=0.15 nf=2 body=VSS mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3860 1760 0 0 {name=MTGP W=4 L=0.35 nf=2 body=VDD mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3840 1640 0 0 {name=l125 lab=BYP}
C {lab_pin.sym} 3840 1760 0 0 {name=l126 lab=BYPB}
C {lab_wire.sym} 2440 1700 0 0 {name=l127 lab=FP1}
C {lab_wire.sym} 2720 1700 0 0 {name=l128 lab=FP2}
C {lab_wire.sym} 3000 1700 0 0 {name=l129 lab=FP3}
C {lab_wire.sym} 3280 1700 0 0 {name=l130 lab=FP4}
C {lab_wire.sym} 3560 1700 0 0 {name=l131 lab=FP5}
T {RFN0 to RFN5 and RFP0 to RFP5 (0.35 x 1000 um) make about 6 MOhm a line.
With the ring's tail gates (about 1.5 pF) the corner on VBNR is near 15 kHz.
The taps hold the inner nodes at VBN (VBP) while bypassed, so the chain's own
capacitance is already charged when FILT rises. Without them it pulls VBNR
by about 20 mV and the period moves by 10%} 2140 940 0 0 0.2 0.2 {}
T {MBYPN (LVT 4/0.15) and MBYPP (LVT 8/0.35) bypass VBN. The low threshold keeps
them conducting at mid-supply (ss, 1.62 V, -40 C), and most of the channel charge
cancels between the two. MTGN (4/0.15) and MTGP (4/0.35, 2 fingers) settle VBPR
inside the window. CVBPR (16 x 16 MIM, about 0.5 pF) can be small because the
frequency is ten times less sensitive to VBP than to VBN} 2140 1940 0 0 0.2 0.2 {}
T {The MOFF devices park every node with EN low. VBN and VBNR go to VSS,
VBP and VBPR to VDD, A2's common sources to VSS, the OTA's to VDD,
and VCI and IOTA to VDD} 1560 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 120 0 0 {name=CBYP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 90 0 1 {name=l900 lab=BYP}
C {lab_pin.sym} 500 150 0 1 {name=l901 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 120 0 0 {name=CBYPB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l902 lab=BYPB}
C {lab_pin.sym} 720 150 0 1 {name=l903 lab=VSS}
