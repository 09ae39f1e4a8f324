v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply detector} -480 -760 0 0 0.5 0.5 {}
T {supply detector} -440 -660 0 0 0.3 0.3 {}
T {MPEN (4/0.15) switches the detector off while EN is low, so it draws nothing.
R1A, R1B and R2 (0.35 um wide, 21.5, 220 and 470 um long) put DIV at 0.66 of VDD,
for a release near 1.38 V at tt. MPHYST (0.42/0.15) shorts R1A once released,
for about 45 mV of hysteresis. R3 (183 um) sets the trip current of MSENSE (1.2/4).
Release is at 1.30 to 1.43 V over the corners, and at 1.20 V (ff, 85 C, high R and C)
to 1.50 V (ss, -40 C, low R and C) at the crossings (DC sweeps). At W = 1 um it sat at 1.61 V there.
C1 (16 x 16 um) and C2 (10.25 x 10.25 um) divide like the resistors (MSENSE's gate counted),
so DIV is right at once after EN and on a fast ramp.} -440 -620 0 0 0.2 0.2 {}
T {SUPOK is high once VDD is up with EN high,
and OKB then turns MPHYST on} 620 -200 0 0 0.2 0.2 {}
C {ipin.sym} -480 -300 0 0 {name=p3 lab=EN}
C {opin.sym} 880 140 0 0 {name=p2 lab=SUPOK}
C {iopin.sym} -480 -400 0 1 {name=p7 lab=VDD}
C {iopin.sym} -480 320 0 1 {name=p8 lab=VSS}
N -480 -400 -80 -400 {lab=VDD}
N -480 320 -200 320 {lab=VSS}
N -200 320 100 320 {lab=VSS}
N 100 320 520 320 {lab=VSS}
N -480 -300 -360 -300 {lab=EN}
N -80 -400 -80 -330 {lab=VDD}
N -80 -330 -80 -300 {lab=VDD}
N -280 -300 -200 -300 {lab=ENB}
N -200 -300 -120 -300 {lab=ENB}
N -80 -270 -80 -230 {lab=VDDSW}
N -200 -230 -80 -230 {lab=VDDSW}
N -80 -230 100 -230 {lab=VDDSW}
N 100 -230 300 -230 {lab=VDDSW}
N 300 -230 520 -230 {lab=VDDSW}
N 100 -230 100 -190 {lab=VDDSW}
N 300 -230 300 -190 {lab=VDDSW}
N 100 -130 100 -100 {lab=TAP}
N 100 -100 200 -100 {lab=TAP}
N 200 -100 300 -100 {lab=TAP}
N 300 -130 300 -100 {lab=TAP}
N 100 -100 100 -60 {lab=TAP}
N 100 0 100 60 {lab=DIV}
N 100 60 100 130 {lab=DIV}
N 100 190 100 320 {lab=VSS}
N -200 -230 -200 -130 {lab=VDDSW}
N -200 -70 -200 60 {lab=DIV}
N -200 60 100 60 {lab=DIV}
N -200 60 -200 130 {lab=DIV}
N -200 190 -200 320 {lab=VSS}
N 520 -230 520 -130 {lab=VDDSW}
N 520 190 520 320 {lab=VSS}
N 520 160 520 190 {lab=VSS}
N 520 -70 520 20 {lab=SENSE}
N 520 20 520 130 {lab=SENSE}
N 100 60 260 60 {lab=DIV}
N 260 60 420 60 {lab=DIV}
N 420 60 420 160 {lab=DIV}
N 420 160 480 160 {lab=DIV}
N 520 20 570 20 {lab=SENSE}
N 570 20 620 20 {lab=SENSE}
N 740 40 760 40 {lab=SUPOK}
N 760 -100 760 -30 {lab=SUPOK}
N 760 -30 760 40 {lab=SUPOK}
N 760 -100 820 -100 {lab=SUPOK}
N 760 40 760 140 {lab=SUPOK}
N 760 140 880 140 {lab=SUPOK}
C {sky130_stdcells/inv_1.sym} -320 -300 0 0 {name=XENB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=MPEN W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 100 -160 0 0 {name=R1A W=0.35 L=21.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 320 -160 0 1 {name=MPHYST W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 100 -30 0 0 {name=R1B W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -100 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 160 0 0 {name=C2 model=cap_mim_m3_1 W=10.25 L=10.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 100 160 0 0 {name=R2 W=0.35 L=470 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 520 -100 0 0 {name=R3 W=0.35 L=183 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MSENSE W=1.2 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_stdcells/nor2_1.sym} 680 40 0 0 {name=XSUPPLY VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 860 -100 0 0 {name=XOKB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} -200 -300 0 0 {name=l1 lab=ENB}
C {lab_wire.sym} 300 -230 0 0 {name=l2 lab=VDDSW}
C {lab_pin.sym} 80 -160 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 300 -160 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 340 -160 0 1 {name=l5 lab=OKB}
C {lab_wire.sym} 200 -100 0 0 {name=l6 lab=TAP}
C {lab_pin.sym} 80 -30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 80 160 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 500 -100 0 0 {name=l9 lab=VSS}
C {lab_wire.sym} 260 60 0 0 {name=l10 lab=DIV}
C {lab_wire.sym} 570 20 0 0 {name=l11 lab=SENSE}
C {lab_pin.sym} 620 60 0 0 {name=l12 lab=ENB}
C {lab_wire.sym} 760 -30 0 1 {name=l13 lab=SUPOK}
C {lab_pin.sym} 900 -100 0 1 {name=l14 lab=OKB}
