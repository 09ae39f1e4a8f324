v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up sequencer} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=ICLK}
C {ipin.sym} -400 -400 0 0 {name=p2 lab=ENL}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {opin.sym} 3900 -440 0 0 {name=p4 lab=GATE}
C {opin.sym} 3900 -400 0 0 {name=p5 lab=FILT}
C {opin.sym} 3900 -360 0 0 {name=p6 lab=READY}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}

T {supply detector} 0 -480 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=XENB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=ENB}

C {sky130_fd_pr/pfet_01v8.sym} 200 -360 0 0 {name=MPEN W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -390 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 180 -360 0 0 {name=l4 lab=ENB}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=VDDSW}
C {lab_pin.sym} 220 -360 0 1 {name=l6 lab=VDD}
T {off while EN is low, so the detector draws nothing} 250 -400 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po.sym} 220 -240 0 0 {name=R1A W=0.35 L=21.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 -270 0 1 {name=l7 lab=VDDSW}
C {lab_pin.sym} 220 -210 0 1 {name=l8 lab=TAP}
C {lab_pin.sym} 200 -240 0 0 {name=l9 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=MPHYST W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l10 lab=VDDSW}
C {lab_pin.sym} 380 -240 0 0 {name=l11 lab=OKB}
C {lab_pin.sym} 420 -210 0 1 {name=l12 lab=TAP}
C {lab_pin.sym} 420 -240 0 1 {name=l13 lab=VDD}
T {shorts R1A once released, about 45 mV of hysteresis} 450 -200 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po.sym} 220 -120 0 0 {name=R1B W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 -150 0 1 {name=l14 lab=TAP}
C {lab_pin.sym} 220 -90 0 1 {name=l15 lab=DIV}
C {lab_pin.sym} 200 -120 0 0 {name=l16 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 20 -60 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l77 lab=VDDSW}
C {lab_pin.sym} 20 -30 0 1 {name=l78 lab=DIV}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 120 0 0 {name=C2 model=cap_mim_m3_1 W=10.25 L=10.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l79 lab=DIV}
C {lab_pin.sym} 20 150 0 1 {name=l80 lab=VSS}
T {C1 and C2 divide like the resistors (MSENSE's gate counted),
so DIV is right at once after EN and on a fast ramp.} -180 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 220 120 0 0 {name=R2 W=0.35 L=470 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 90 0 1 {name=l17 lab=DIV}
C {lab_pin.sym} 220 150 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 200 120 0 0 {name=l19 lab=VSS}
T {DIV at 0.66 of VDD, release near 1.48 V at tt} 250 170 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po.sym} 620 -240 0 0 {name=R3 W=0.35 L=183 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -270 0 1 {name=l20 lab=VDDSW}
C {lab_pin.sym} 620 -210 0 1 {name=l21 lab=SENSE}
C {lab_pin.sym} 600 -240 0 0 {name=l22 lab=VSS}
T {sets the trip current} 650 -280 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MSENSE W=1 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l23 lab=SENSE}
C {lab_pin.sym} 580 120 0 0 {name=l24 lab=DIV}
C {lab_pin.sym} 620 150 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 620 120 0 1 {name=l26 lab=VSS}
T {release 1.43 to 1.52 V over the corners, 1.39 to 1.47 V on the way down} 650 170 0 0 0.15 0.15 {}

C {sky130_stdcells/nor2_1.sym} 900 0 0 0 {name=XSUPPLY VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 -20 0 0 {name=l27 lab=SENSE}
C {lab_pin.sym} 840 20 0 0 {name=l28 lab=ENB}
C {lab_pin.sym} 960 0 0 1 {name=l29 lab=SUPOK}

C {sky130_stdcells/inv_1.sym} 900 -200 0 0 {name=XOKB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 -200 0 0 {name=l30 lab=SUPOK}
C {lab_pin.sym} 940 -200 0 1 {name=l31 lab=OKB}

T {clear} 1100 -480 0 0 0.25 0.25 {}
C {sky130_stdcells/and2_1.sym} 1200 0 0 0 {name=XCLEAR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 -20 0 0 {name=l32 lab=ENL}
C {lab_pin.sym} 1140 20 0 0 {name=l33 lab=SUPOK}
C {lab_pin.sym} 1260 0 0 1 {name=l34 lab=CLEARB}
C {capa.sym} 1300 120 0 0 {name=CWIRECLEAR m=1 value=3f}
C {lab_pin.sym} 1300 90 0 1 {name=l35 lab=CLEARB}
C {lab_pin.sym} 1300 150 0 1 {name=l36 lab=VSS}

C {sky130_stdcells/dfrtp_1.sym} 1500 0 0 0 {name=XSYNC1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1410 -20 0 0 {name=l37 lab=ICLK}
C {lab_pin.sym} 1410 0 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1410 20 0 0 {name=l39 lab=CLEARB}
C {lab_pin.sym} 1590 -20 0 1 {name=l40 lab=SYNC}

C {sky130_stdcells/dfrtp_1.sym} 1800 0 0 0 {name=XSYNC2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1710 -20 0 0 {name=l41 lab=ICLK}
C {lab_pin.sym} 1710 0 0 0 {name=l42 lab=SYNC}
C {lab_pin.sym} 1710 20 0 0 {name=l43 lab=CLEARB}
C {lab_pin.sym} 1890 -20 0 1 {name=l44 lab=GATE}
T {The clear is released through two flops, because it can end
inside a flop's recovery time before an ICLK edge (0.68 ns at ss, -40 C).} 1410 60 0 0 0.15 0.15 {}

T {counter} 2000 -480 0 0 0.25 0.25 {}
C {sky130_stdcells/and2_1.sym} 2100 200 0 0 {name=XSTOP VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2040 180 0 0 {name=l45 lab=GATE}
C {lab_pin.sym} 2040 220 0 0 {name=l46 lab=READYB}
C {lab_pin.sym} 2160 200 0 1 {name=l47 lab=RUN}
T {stops the counter once READY is high} 2040 250 0 0 0.15 0.15 {}

C {sky130_stdcells/dfrbp_1.sym} 2400 0 0 0 {name=XBIT0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2310 -20 0 0 {name=l48 lab=ICLK}
C {lab_pin.sym} 2310 0 0 0 {name=l49 lab=BIT0B}
C {lab_pin.sym} 2310 20 0 0 {name=l50 lab=RUN}
C {lab_pin.sym} 2490 -20 0 1 {name=l51 lab=BIT0}
C {lab_pin.sym} 2490 0 0 1 {name=l52 lab=BIT0B}

C {sky130_stdcells/dfsbp_1.sym} 2700 0 0 0 {name=XBIT1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2610 -20 0 0 {name=l53 lab=BIT0B}
C {lab_pin.sym} 2610 0 0 0 {name=l54 lab=BIT1B}
C {lab_pin.sym} 2610 20 0 0 {name=l55 lab=GATE}
C {lab_pin.sym} 2790 -20 0 1 {name=l56 lab=BIT1}
C {lab_pin.sym} 2790 0 0 1 {name=l57 lab=BIT1B}
T {Set while cleared, so the count stands at 2 when GATE rises
and FILT and READY follow edges 16 and 32.} 2610 60 0 0 0.15 0.15 {}

C {sky130_stdcells/dfrbp_1.sym} 3000 0 0 0 {name=XBIT2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2910 -20 0 0 {name=l58 lab=BIT1B}
C {lab_pin.sym} 2910 0 0 0 {name=l59 lab=BIT2B}
C {lab_pin.sym} 2910 20 0 0 {name=l60 lab=GATE}
C {lab_pin.sym} 3090 -20 0 1 {name=l61 lab=BIT2}
C {lab_pin.sym} 3090 0 0 1 {name=l62 lab=BIT2B}

C {sky130_stdcells/dfrbp_1.sym} 3300 0 0 0 {name=XBIT3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3210 -20 0 0 {name=l63 lab=BIT2B}
C {lab_pin.sym} 3210 0 0 0 {name=l64 lab=BIT3B}
C {lab_pin.sym} 3210 20 0 0 {name=l65 lab=GATE}
C {lab_pin.sym} 3390 -20 0 1 {name=l66 lab=BIT3}
C {lab_pin.sym} 3390 0 0 1 {name=l67 lab=BIT3B}

T {outputs} 3500 -480 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrtp_1.sym} 3600 0 0 0 {name=XFILT VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3510 -20 0 0 {name=l68 lab=BIT3B}
C {lab_pin.sym} 3510 0 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 3510 20 0 0 {name=l70 lab=GATE}
C {lab_pin.sym} 3690 -20 0 1 {name=l71 lab=FILT}

C {sky130_stdcells/dfrbp_1.sym} 3600 240 0 0 {name=XREADY VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3510 220 0 0 {name=l72 lab=BIT3B}
C {lab_pin.sym} 3510 240 0 0 {name=l73 lab=FILT}
C {lab_pin.sym} 3510 260 0 0 {name=l74 lab=GATE}
C {lab_pin.sym} 3690 220 0 1 {name=l75 lab=READY}
C {lab_pin.sym} 3690 240 0 1 {name=l76 lab=READYB}
