v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/schematics.tcl. Edit the script, not this file.} -400 -80 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -400 80 0 0 {name=p2 lab=IOTA}
C {ipin.sym} -400 120 0 0 {name=p3 lab=EN}
C {opin.sym} -400 160 0 0 {name=p4 lab=VBN}
C {opin.sym} -400 200 0 0 {name=p5 lab=VBP}
C {opin.sym} -400 240 0 0 {name=p6 lab=REP}
C {ipin.sym} -400 280 0 0 {name=p7 lab=SENSE}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RFILTER W=0.35 L=107 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VF}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {control filter, about 100 kOhm} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CFILTER model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l4 lab=VF}
C {lab_pin.sym} 400 30 0 1 {name=l5 lab=VDD}
T {control filter, 20 pF to VDD} 460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MBYPASS W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l6 lab=VCTRL}
C {lab_pin.sym} 780 0 0 0 {name=l7 lab=ENB}
C {lab_pin.sym} 820 30 0 1 {name=l8 lab=VF}
C {lab_pin.sym} 820 0 0 1 {name=l9 lab=VSS}
T {shorts the filter resistor while off, its release charge offsets the OTA kick} 860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MPOWERUPN W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l10 lab=VCTRL}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=POWERUP}
C {lab_pin.sym} 1220 30 0 1 {name=l12 lab=VF}
C {lab_pin.sym} 1220 0 0 1 {name=l13 lab=VSS}
T {shorts the filter resistor for about 1 us after a supply ramp} 1260 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MPOWERUPP W=10 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l14 lab=VF}
C {lab_pin.sym} 1580 0 0 0 {name=l15 lab=POWERUPB}
C {lab_pin.sym} 1620 30 0 1 {name=l16 lab=VCTRL}
C {lab_pin.sym} 1620 0 0 1 {name=l17 lab=VF}
T {shorts the filter resistor for about 1 us after a supply ramp, own well on VF} 1660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CPOWERUP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 2000 30 0 1 {name=l19 lab=POWERUP}
T {power-up timer, 5 pF} 2060 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=RPOWERUP W=0.35 L=1075 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 1 {name=l20 lab=POWERUP}
C {lab_pin.sym} 0 270 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=l22 lab=VSS}
T {power-up timer, 1 MOhm} 60 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MPUINVP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 380 240 0 0 {name=l24 lab=POWERUP}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=POWERUPB}
C {lab_pin.sym} 420 240 0 1 {name=l26 lab=VDD}
T {long, limits the crowbar current while the timer decays} 460 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=MPUINVN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l27 lab=POWERUPB}
C {lab_pin.sym} 780 240 0 0 {name=l28 lab=POWERUP}
C {lab_pin.sym} 820 270 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 820 240 0 1 {name=l30 lab=VSS}
T {long, limits the crowbar current while the timer decays} 860 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1180 240 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 1220 270 0 1 {name=l33 lab=ENB}
C {lab_pin.sym} 1220 240 0 1 {name=l34 lab=VDD}
T {enable inverter, small load} 1260 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l35 lab=ENB}
C {lab_pin.sym} 1580 240 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 1620 270 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1620 240 0 1 {name=l38 lab=VSS}
T {enable inverter, small load} 1660 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 240 0 0 {name=MDIODE W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 210 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1980 240 0 0 {name=l40 lab=IOTA}
C {lab_pin.sym} 2020 270 0 1 {name=l41 lab=IOTA}
C {lab_pin.sym} 2020 240 0 1 {name=l42 lab=VDD}
T {takes IOTA, mirrored into the OTA tail} 2060 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MTAIL W=12 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l44 lab=IOTA}
C {lab_pin.sym} 20 510 0 1 {name=l45 lab=CS}
C {lab_pin.sym} 20 480 0 1 {name=l46 lab=VDD}
T {OTA tail, three times IOTA to slew VBN} 60 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 480 0 0 {name=MINREP W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l47 lab=CS}
C {lab_pin.sym} 380 480 0 0 {name=l48 lab=SENSE}
C {lab_pin.sym} 420 510 0 1 {name=l49 lab=MIRROR}
C {lab_pin.sym} 420 480 0 1 {name=l50 lab=CS}
T {wide for Vsg headroom at the slow end} 460 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 480 0 0 {name=MINCTRL W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l51 lab=CS}
C {lab_pin.sym} 780 480 0 0 {name=l52 lab=VF}
C {lab_pin.sym} 820 510 0 1 {name=l53 lab=VBN}
C {lab_pin.sym} 820 480 0 1 {name=l54 lab=CS}
T {wide for Vsg headroom at the slow end} 860 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MMIRROR W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l55 lab=MIRROR}
C {lab_pin.sym} 1180 480 0 0 {name=l56 lab=MIRROR}
C {lab_pin.sym} 1220 510 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1220 480 0 1 {name=l58 lab=VSS}
T {OTA load, low Vgs keeps the input pair saturated at the fast end} 1260 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=MOUT W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l59 lab=VBN}
C {lab_pin.sym} 1580 480 0 0 {name=l60 lab=MIRROR}
C {lab_pin.sym} 1620 510 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1620 480 0 1 {name=l62 lab=VSS}
T {OTA load, equal to its diode} 1660 520 0 0 0.15 0.15 {}
C {chrys_delay.sym} 2000 480 0 0 {name=XREP}
C {lab_pin.sym} 1920 440 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1920 460 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 2080 440 0 1 {name=l65 lab=REPX}
C {lab_pin.sym} 2080 460 0 1 {name=l66 lab=REP}
C {lab_pin.sym} 1920 500 0 0 {name=l67 lab=VBN}
C {lab_pin.sym} 1920 520 0 0 {name=l68 lab=VBP}
C {lab_pin.sym} 2080 500 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2080 520 0 1 {name=l70 lab=VSS}
T {replica of a switched stage, gives REP} 2060 520 0 0 0.15 0.15 {}
C {chrys_delay.sym} 0 720 0 0 {name=XVBP}
C {lab_pin.sym} -80 680 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} -80 700 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 80 680 0 1 {name=l73 lab=VBPX}
C {lab_pin.sym} 80 700 0 1 {name=l74 lab=VBP}
C {lab_pin.sym} -80 740 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} -80 760 0 0 {name=l76 lab=VBP}
C {lab_pin.sym} 80 740 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 80 760 0 1 {name=l78 lab=VSS}
T {replica with its loads as diodes, makes VBP} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 720 0 0 {name=MOFFTAIL W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 380 720 0 0 {name=l80 lab=EN}
C {lab_pin.sym} 420 750 0 1 {name=l81 lab=IOTA}
C {lab_pin.sym} 420 720 0 1 {name=l82 lab=VDD}
T {tail gate to VDD when off} 460 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=MOFFCS W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 690 0 1 {name=l83 lab=CS}
C {lab_pin.sym} 780 720 0 0 {name=l84 lab=ENB}
C {lab_pin.sym} 820 750 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 820 720 0 1 {name=l86 lab=VSS}
T {common source to VSS when off} 860 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MOFFVBN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l87 lab=VBN}
C {lab_pin.sym} 1180 720 0 0 {name=l88 lab=ENB}
C {lab_pin.sym} 1220 750 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1220 720 0 1 {name=l90 lab=VSS}
T {VBN clamp} 1260 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 720 0 0 {name=MOFFVBP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1580 720 0 0 {name=l92 lab=EN}
C {lab_pin.sym} 1620 750 0 1 {name=l93 lab=VBP}
C {lab_pin.sym} 1620 720 0 1 {name=l94 lab=VDD}
T {VBP clamp} 1660 760 0 0 0.15 0.15 {}
