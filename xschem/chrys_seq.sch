v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up sequencer} 800 -760 0 0 0.5 0.5 {}
T {clear} 800 -660 0 0 0.3 0.3 {}
T {CWIRECLEAR is the estimated wire load of the clear line} 1140 300 0 0 0.2 0.2 {}
T {synchroniser} 1120 -660 0 0 0.3 0.3 {}
T {The clear is released through two flops, because it can end inside
a flop's recovery time before an ICLK edge (0.68 ns at ss, -40 C)} 1120 -620 0 0 0.2 0.2 {}
T {counter} 1740 -660 0 0 0.3 0.3 {}
T {XBIT1 is set while cleared, so the count stands at 2 when ARM rises
and FILT and READY follow edges 16 and 32. XSTOP stops the counter
once READY is high} 1740 -620 0 0 0.2 0.2 {}
T {outputs} 3420 -660 0 0 0.3 0.3 {}
T {XGATE raises GATE on the edge after the count reaches 7 and then
holds it, so the first CLK pulse comes with edge 9. The clock runs
up to 20% fast for several cycles after EN while VBP falls from VDD.
Each edge of wait costs about 7 ns at the slow end at ss, -40 C} 3200 800 0 0 0.2 0.2 {}
C {ipin.sym} 1040 -40 0 0 {name=p1 lab=ICLK}
C {ipin.sym} 820 100 0 0 {name=p2 lab=ENL}
C {ipin.sym} 820 140 0 0 {name=p9 lab=SUPOK}
C {opin.sym} 3760 600 0 0 {name=p4 lab=GATE}
C {opin.sym} 3760 80 0 0 {name=p5 lab=FILT}
C {opin.sym} 3760 340 0 0 {name=p6 lab=READY}
C {iopin.sym} 800 -400 0 1 {name=p7 lab=VDD}
C {iopin.sym} 800 320 0 1 {name=p8 lab=VSS}
N 800 -400 1000 -400 {lab=VDD}
N 800 320 1000 320 {lab=VSS}
N 820 100 880 100 {lab=ENL}
N 820 140 880 140 {lab=SUPOK}
N 1000 120 1040 120 {lab=CLEARB}
N 1040 120 1110 120 {lab=CLEARB}
N 1040 120 1040 200 {lab=CLEARB}
N 1040 200 1070 200 {lab=CLEARB}
N 1070 200 1100 200 {lab=CLEARB}
N 1100 200 1370 200 {lab=CLEARB}
N 1370 120 1370 200 {lab=CLEARB}
N 1370 120 1410 120 {lab=CLEARB}
N 1100 200 1100 230 {lab=CLEARB}
N 1040 -40 1080 -40 {lab=ICLK}
N 1080 -40 1200 -40 {lab=ICLK}
N 1200 -40 1380 -40 {lab=ICLK}
N 1380 -40 1970 -40 {lab=ICLK}
N 1080 -40 1080 80 {lab=ICLK}
N 1080 80 1110 80 {lab=ICLK}
N 1380 -40 1380 80 {lab=ICLK}
N 1380 80 1410 80 {lab=ICLK}
N 1290 80 1340 80 {lab=SYNC}
N 1340 80 1340 90 {lab=SYNC}
N 1340 90 1340 100 {lab=SYNC}
N 1340 100 1410 100 {lab=SYNC}
N 1590 80 1640 80 {lab=ARM}
N 1640 80 1720 80 {lab=ARM}
N 1640 80 1640 240 {lab=ARM}
N 1640 240 1740 240 {lab=ARM}
N 1860 260 1910 260 {lab=RUN}
N 1910 260 1960 260 {lab=RUN}
N 1960 120 1960 260 {lab=RUN}
N 1960 120 2010 120 {lab=RUN}
N 1970 -40 1970 80 {lab=ICLK}
N 1970 80 2010 80 {lab=ICLK}
N 2190 100 2270 100 {lab=BIT0B}
N 2270 20 2270 100 {lab=BIT0B}
N 1990 20 2120 20 {lab=BIT0B}
N 2120 20 2270 20 {lab=BIT0B}
N 1990 20 1990 100 {lab=BIT0B}
N 1990 100 2010 100 {lab=BIT0B}
N 2530 100 2610 100 {lab=BIT1B}
N 2610 20 2610 100 {lab=BIT1B}
N 2330 20 2460 20 {lab=BIT1B}
N 2460 20 2610 20 {lab=BIT1B}
N 2330 20 2330 100 {lab=BIT1B}
N 2330 100 2350 100 {lab=BIT1B}
N 2870 100 2950 100 {lab=BIT2B}
N 2950 20 2950 100 {lab=BIT2B}
N 2670 20 2800 20 {lab=BIT2B}
N 2800 20 2950 20 {lab=BIT2B}
N 2670 20 2670 100 {lab=BIT2B}
N 2670 100 2690 100 {lab=BIT2B}
N 3210 100 3290 100 {lab=BIT3B}
N 3290 20 3290 100 {lab=BIT3B}
N 3010 20 3140 20 {lab=BIT3B}
N 3140 20 3290 20 {lab=BIT3B}
N 3010 20 3010 100 {lab=BIT3B}
N 3010 100 3030 100 {lab=BIT3B}
N 2270 100 2300 100 {lab=BIT0B}
N 2300 80 2300 100 {lab=BIT0B}
N 2300 80 2350 80 {lab=BIT0B}
N 2610 100 2640 100 {lab=BIT1B}
N 2640 80 2640 100 {lab=BIT1B}
N 2640 80 2690 80 {lab=BIT1B}
N 2950 100 2980 100 {lab=BIT2B}
N 2980 80 2980 100 {lab=BIT2B}
N 2980 80 3030 80 {lab=BIT2B}
N 3290 100 3320 100 {lab=BIT3B}
N 3320 80 3320 100 {lab=BIT3B}
N 3320 80 3430 80 {lab=BIT3B}
N 3320 100 3320 340 {lab=BIT3B}
N 3320 340 3430 340 {lab=BIT3B}
N 3610 80 3660 80 {lab=FILT}
N 3660 80 3760 80 {lab=FILT}
N 3660 80 3660 220 {lab=FILT}
N 3360 220 3660 220 {lab=FILT}
N 3360 220 3360 360 {lab=FILT}
N 3360 360 3430 360 {lab=FILT}
N 3610 340 3760 340 {lab=READY}
N 3380 620 3510 620 {lab=GATEON}
N 3690 600 3760 600 {lab=GATE}
C {sky130_stdcells/and2_1.sym} 940 120 0 0 {name=XCLEAR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {capa.sym} 1100 260 0 0 {name=CWIRECLEAR m=1 value=3f}
C {sky130_stdcells/dfrtp_1.sym} 1200 100 0 0 {name=XSYNC1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dfrtp_1.sym} 1500 100 0 0 {name=XSYNC2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/and2_1.sym} 1800 260 0 0 {name=XSTOP VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dfrbp_1.sym} 2100 100 0 0 {name=XBIT0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dfsbp_1.sym} 2440 100 0 0 {name=XBIT1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dfrbp_1.sym} 2780 100 0 0 {name=XBIT2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dfrbp_1.sym} 3120 100 0 0 {name=XBIT3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dfrtp_1.sym} 3520 100 0 0 {name=XFILT VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dfrbp_1.sym} 3520 360 0 0 {name=XREADY VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1100 290 0 0 {name=l15 lab=VSS}
C {lab_wire.sym} 1070 200 0 0 {name=l16 lab=CLEARB}
C {lab_pin.sym} 1110 100 0 0 {name=l17 lab=VDD}
C {lab_wire.sym} 1200 -40 0 0 {name=l18 lab=ICLK}
C {lab_wire.sym} 1340 90 0 1 {name=l19 lab=SYNC}
C {lab_pin.sym} 1740 280 0 0 {name=l20 lab=READYB}
C {lab_wire.sym} 1910 260 0 0 {name=l21 lab=RUN}
C {lab_pin.sym} 2190 80 0 1 {name=l22 lab=BIT0}
C {lab_wire.sym} 2120 20 0 0 {name=l23 lab=BIT0B}
C {lab_pin.sym} 2530 80 0 1 {name=l24 lab=BIT1}
C {lab_wire.sym} 2460 20 0 0 {name=l25 lab=BIT1B}
C {lab_pin.sym} 2870 80 0 1 {name=l26 lab=BIT2}
C {lab_wire.sym} 2800 20 0 0 {name=l27 lab=BIT2B}
C {lab_pin.sym} 3210 80 0 1 {name=l28 lab=BIT3}
C {lab_wire.sym} 3140 20 0 0 {name=l29 lab=BIT3B}
C {lab_pin.sym} 2350 120 0 0 {name=l30 lab=ARM}
C {lab_pin.sym} 2690 120 0 0 {name=l31 lab=ARM}
C {lab_pin.sym} 3030 120 0 0 {name=l32 lab=ARM}
C {lab_pin.sym} 3430 100 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 3430 120 0 0 {name=l34 lab=ARM}
C {lab_pin.sym} 3430 380 0 0 {name=l35 lab=ARM}
C {lab_pin.sym} 3610 360 0 1 {name=l36 lab=READYB}
C {sky130_stdcells/a31o_1.sym} 3300 620 0 0 {name=XGATEON VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dfrtp_1.sym} 3600 620 0 0 {name=XGATE VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1720 80 0 1 {name=l37 lab=ARM}
C {lab_pin.sym} 3220 560 0 0 {name=l38 lab=BIT0}
C {lab_pin.sym} 3220 600 0 0 {name=l39 lab=BIT1}
C {lab_pin.sym} 3220 640 0 0 {name=l43 lab=BIT2}
C {lab_pin.sym} 3220 680 0 0 {name=l44 lab=GATE}
C {lab_pin.sym} 3510 600 0 0 {name=l40 lab=ICLK}
C {lab_pin.sym} 3510 640 0 0 {name=l41 lab=ARM}
C {lab_wire.sym} 3460 620 0 0 {name=l42 lab=GATEON}
