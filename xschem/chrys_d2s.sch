v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Converter, restore and clock gate} -700 -700 0 0 0.3 0.3 {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -700 -560 0 0 {name=p2 lab=INN}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=ID2S}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=EN}
C {ipin.sym} -700 -440 0 0 {name=p5 lab=GATE}
C {opin.sym} -700 -400 0 0 {name=p6 lab=ENL}
C {opin.sym} -700 -360 0 0 {name=p7 lab=ICLK}
C {opin.sym} -700 -320 0 0 {name=p8 lab=DCLK}
C {opin.sym} -700 -280 0 0 {name=p9 lab=VBD}
C {iopin.sym} -700 -240 0 0 {name=p10 lab=VDD}
C {iopin.sym} -700 -200 0 0 {name=p11 lab=VSS}

T {tail bias} -500 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -300 100 0 0 {name=RGATE W=0.35 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 70 0 1 {name=lRGATEp lab=ID2S}
C {lab_pin.sym} -300 130 0 1 {name=lRGATEm lab=VBD}
C {lab_pin.sym} -320 100 0 0 {name=lRGATEb lab=VSS}
T {gate line, carries no DC current} -280 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 250 0 0 {name=MDIODE W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 220 0 1 {name=lMDIODEd lab=ID2S}
C {lab_pin.sym} -520 250 0 0 {name=lMDIODEg lab=VBD}
C {lab_pin.sym} -480 280 0 1 {name=lMDIODEs lab=VSS}
C {lab_pin.sym} -480 250 0 1 {name=lMDIODEb lab=VSS}
T {same size as the tails} -600 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 250 0 0 {name=MCLAMP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 220 0 1 {name=lMCLAMPd lab=VBD}
C {lab_pin.sym} -320 250 0 0 {name=lMCLAMPg lab=ENLB}
C {lab_pin.sym} -280 280 0 1 {name=lMCLAMPs lab=VSS}
C {lab_pin.sym} -280 250 0 1 {name=lMCLAMPb lab=VSS}
T {VBD at 0 V when off} -320 300 0 0 0.15 0.15 {}

T {converter A} 0 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=MAOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=lMAOFFs lab=VDD}
C {lab_pin.sym} -120 -300 0 0 {name=lMAOFFg lab=ENL}
C {lab_pin.sym} -80 -270 0 1 {name=lMAOFFd lab=DA}
C {lab_pin.sym} -80 -300 0 1 {name=lMAOFFb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 50 -300 0 0 {name=MAD W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 -330 0 1 {name=lMADs lab=VDD}
C {lab_pin.sym} 30 -300 0 0 {name=lMADg lab=DA}
C {lab_pin.sym} 70 -270 0 1 {name=lMADd lab=DA}
C {lab_pin.sym} 70 -300 0 1 {name=lMADb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MAO W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=lMAOs lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=lMAOg lab=DA}
C {lab_pin.sym} 220 -270 0 1 {name=lMAOd lab=OA}
C {lab_pin.sym} 220 -300 0 1 {name=lMAOb lab=VDD}
T {short mirror for a fast pole} 40 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 0 0 0 {name=MA1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 -30 0 1 {name=lMA1d lab=DA}
C {lab_pin.sym} 30 0 0 0 {name=lMA1g lab=INP}
C {lab_pin.sym} 70 30 0 1 {name=lMA1s lab=TA}
C {lab_pin.sym} 70 0 0 1 {name=lMA1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MA2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lMA2d lab=OA}
C {lab_pin.sym} 180 0 0 0 {name=lMA2g lab=INN}
C {lab_pin.sym} 220 30 0 1 {name=lMA2s lab=TA}
C {lab_pin.sym} 220 0 0 1 {name=lMA2b lab=VSS}
T {input pair, copied by the ring dummies} 40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 100 0 0 {name=MATOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 70 0 1 {name=lMATOFFs lab=VDD}
C {lab_pin.sym} 330 100 0 0 {name=lMATOFFg lab=ENL}
C {lab_pin.sym} 370 130 0 1 {name=lMATOFFd lab=TA}
C {lab_pin.sym} 370 100 0 1 {name=lMATOFFb lab=VDD}
T {lifts the tail node when off} 330 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 130 250 0 0 {name=MATAIL W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 150 220 0 1 {name=lMATAILd lab=TA}
C {lab_pin.sym} 110 250 0 0 {name=lMATAILg lab=VBD}
C {lab_pin.sym} 150 280 0 1 {name=lMATAILs lab=VSS}
C {lab_pin.sym} 150 250 0 1 {name=lMATAILb lab=VSS}
T {40 uA, long for output resistance} 100 300 0 0 0.15 0.15 {}

T {converter B, inputs swapped} 550 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MBOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=lMBOFFs lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=lMBOFFg lab=ENL}
C {lab_pin.sym} 520 -270 0 1 {name=lMBOFFd lab=DB}
C {lab_pin.sym} 520 -300 0 1 {name=lMBOFFb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 650 -300 0 0 {name=MBD W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -330 0 1 {name=lMBDs lab=VDD}
C {lab_pin.sym} 630 -300 0 0 {name=lMBDg lab=DB}
C {lab_pin.sym} 670 -270 0 1 {name=lMBDd lab=DB}
C {lab_pin.sym} 670 -300 0 1 {name=lMBDb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MBO W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=lMBOs lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=lMBOg lab=DB}
C {lab_pin.sym} 820 -270 0 1 {name=lMBOd lab=OB}
C {lab_pin.sym} 820 -300 0 1 {name=lMBOb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=MB1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -30 0 1 {name=lMB1d lab=DB}
C {lab_pin.sym} 630 0 0 0 {name=lMB1g lab=INN}
C {lab_pin.sym} 670 30 0 1 {name=lMB1s lab=TB}
C {lab_pin.sym} 670 0 0 1 {name=lMB1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=lMB2d lab=OB}
C {lab_pin.sym} 780 0 0 0 {name=lMB2g lab=INP}
C {lab_pin.sym} 820 30 0 1 {name=lMB2s lab=TB}
C {lab_pin.sym} 820 0 0 1 {name=lMB2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 100 0 0 {name=MBTOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 70 0 1 {name=lMBTOFFs lab=VDD}
C {lab_pin.sym} 930 100 0 0 {name=lMBTOFFg lab=ENL}
C {lab_pin.sym} 970 130 0 1 {name=lMBTOFFd lab=TB}
C {lab_pin.sym} 970 100 0 1 {name=lMBTOFFb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 730 250 0 0 {name=MBTAIL W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 220 0 1 {name=lMBTAILd lab=TB}
C {lab_pin.sym} 710 250 0 0 {name=lMBTAILg lab=VBD}
C {lab_pin.sym} 750 280 0 1 {name=lMBTAILs lab=VSS}
C {lab_pin.sym} 750 250 0 1 {name=lMBTAILb lab=VSS}

T {restore pair} 1150 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MPXBA W=1.0 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=lMPXBAs lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=lMPXBAg lab=OB}
C {lab_pin.sym} 1220 -270 0 1 {name=lMPXBAd lab=OA}
C {lab_pin.sym} 1220 -300 0 1 {name=lMPXBAb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MPXAB W=1.0 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=lMPXABs lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=lMPXABg lab=OA}
C {lab_pin.sym} 1420 -270 0 1 {name=lMPXABd lab=OB}
C {lab_pin.sym} 1420 -300 0 1 {name=lMPXABb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNXBA W=0.42 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lMNXBAd lab=OA}
C {lab_pin.sym} 1180 0 0 0 {name=lMNXBAg lab=OB}
C {lab_pin.sym} 1220 30 0 1 {name=lMNXBAs lab=FOOTA}
C {lab_pin.sym} 1220 0 0 1 {name=lMNXBAb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNXAB W=0.42 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=lMNXABd lab=OB}
C {lab_pin.sym} 1380 0 0 0 {name=lMNXABg lab=OA}
C {lab_pin.sym} 1420 30 0 1 {name=lMNXABs lab=FOOTB}
C {lab_pin.sym} 1420 0 0 1 {name=lMNXABb lab=VSS}
T {Weak, L = 1 um, under half the converter current.
Shorter pairs locked the converter at ss_cold.} 1180 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MFOOTA W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=lMFOOTAd lab=FOOTA}
C {lab_pin.sym} 1180 250 0 0 {name=lMFOOTAg lab=ENL}
C {lab_pin.sym} 1220 280 0 1 {name=lMFOOTAs lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=lMFOOTAb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=MFOOTB W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=lMFOOTBd lab=FOOTB}
C {lab_pin.sym} 1380 250 0 0 {name=lMFOOTBg lab=ENL}
C {lab_pin.sym} 1420 280 0 1 {name=lMFOOTBs lab=VSS}
C {lab_pin.sym} 1420 250 0 1 {name=lMFOOTBb lab=VSS}
T {open the pair when off} 1180 300 0 0 0.15 0.15 {}

T {internal clock} 1700 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -350 0 0 {name=MPG1 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -380 0 1 {name=lMPG1s lab=VDD}
C {lab_pin.sym} 1730 -350 0 0 {name=lMPG1g lab=ENLB}
C {lab_pin.sym} 1770 -320 0 1 {name=lMPG1d lab=GM}
C {lab_pin.sym} 1770 -350 0 1 {name=lMPG1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -200 0 0 {name=MPG2 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -230 0 1 {name=lMPG2s lab=GM}
C {lab_pin.sym} 1730 -200 0 0 {name=lMPG2g lab=OA}
C {lab_pin.sym} 1770 -170 0 1 {name=lMPG2d lab=CKA}
C {lab_pin.sym} 1770 -200 0 1 {name=lMPG2b lab=VDD}
T {Series pair. Its width sets the duty cycle,
3.4% per um (duty bench).} 1800 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MNG1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=lMNG1d lab=CKA}
C {lab_pin.sym} 1680 0 0 0 {name=lMNG1g lab=OA}
C {lab_pin.sym} 1720 30 0 1 {name=lMNG1s lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=lMNG1b lab=VSS}
T {light load on OA} 1680 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 0 0 0 {name=MNG2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 -30 0 1 {name=lMNG2d lab=CKA}
C {lab_pin.sym} 1830 0 0 0 {name=lMNG2g lab=ENLB}
C {lab_pin.sym} 1870 30 0 1 {name=lMNG2s lab=VSS}
C {lab_pin.sym} 1870 0 0 1 {name=lMNG2b lab=VSS}
T {clock low when off} 1830 50 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=MPICLK1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=lMPICLK1s lab=VDD}
C {lab_pin.sym} 1680 400 0 0 {name=lMPICLK1g lab=CKA}
C {lab_pin.sym} 1720 430 0 1 {name=lMPICLK1d lab=ICLKB}
C {lab_pin.sym} 1720 400 0 1 {name=lMPICLK1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=MNICLK1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=lMNICLK1d lab=ICLKB}
C {lab_pin.sym} 1680 600 0 0 {name=lMNICLK1g lab=CKA}
C {lab_pin.sym} 1720 630 0 1 {name=lMNICLK1s lab=VSS}
C {lab_pin.sym} 1720 600 0 1 {name=lMNICLK1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1850 400 0 0 {name=MPICLK2 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 370 0 1 {name=lMPICLK2s lab=VDD}
C {lab_pin.sym} 1830 400 0 0 {name=lMPICLK2g lab=ICLKB}
C {lab_pin.sym} 1870 430 0 1 {name=lMPICLK2d lab=ICLK}
C {lab_pin.sym} 1870 400 0 1 {name=lMPICLK2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1850 600 0 0 {name=MNICLK2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 570 0 1 {name=lMNICLK2d lab=ICLK}
C {lab_pin.sym} 1830 600 0 0 {name=lMNICLK2g lab=ICLKB}
C {lab_pin.sym} 1870 630 0 1 {name=lMNICLK2s lab=VSS}
C {lab_pin.sym} 1870 600 0 1 {name=lMNICLK2b lab=VSS}
T {Buffer for the sequencer's clock pins,
so CKA carries about the load the two flops gave it.} 1680 660 0 0 0.15 0.15 {}

T {delay} 2100 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MP3 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=lMP3s lab=VDD}
C {lab_pin.sym} 2080 -200 0 0 {name=lMP3g lab=CKA}
C {lab_pin.sym} 2120 -170 0 1 {name=lMP3d lab=CK3}
C {lab_pin.sym} 2120 -200 0 1 {name=lMP3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=lMN3d lab=CK3}
C {lab_pin.sym} 2080 0 0 0 {name=lMN3g lab=CKA}
C {lab_pin.sym} 2120 30 0 1 {name=lMN3s lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=lMN3b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -200 0 0 {name=MP4 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -230 0 1 {name=lMP4s lab=VDD}
C {lab_pin.sym} 2230 -200 0 0 {name=lMP4g lab=CK3}
C {lab_pin.sym} 2270 -170 0 1 {name=lMP4d lab=CK4}
C {lab_pin.sym} 2270 -200 0 1 {name=lMP4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2250 0 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 1 {name=lMN4d lab=CK4}
C {lab_pin.sym} 2230 0 0 0 {name=lMN4g lab=CK3}
C {lab_pin.sym} 2270 30 0 1 {name=lMN4s lab=VSS}
C {lab_pin.sym} 2270 0 0 1 {name=lMN4b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MP5 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=lMP5s lab=VDD}
C {lab_pin.sym} 2380 -200 0 0 {name=lMP5g lab=CK4}
C {lab_pin.sym} 2420 -170 0 1 {name=lMP5d lab=CK5}
C {lab_pin.sym} 2420 -200 0 1 {name=lMP5b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=lMN5d lab=CK5}
C {lab_pin.sym} 2380 0 0 0 {name=lMN5g lab=CK4}
C {lab_pin.sym} 2420 30 0 1 {name=lMN5s lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=lMN5b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -200 0 0 {name=MP6 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 -230 0 1 {name=lMP6s lab=VDD}
C {lab_pin.sym} 2530 -200 0 0 {name=lMP6g lab=CK5}
C {lab_pin.sym} 2570 -170 0 1 {name=lMP6d lab=CKB}
C {lab_pin.sym} 2570 -200 0 1 {name=lMP6b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2550 0 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 -30 0 1 {name=lMN6d lab=CKB}
C {lab_pin.sym} 2530 0 0 0 {name=lMN6g lab=CK5}
C {lab_pin.sym} 2570 30 0 1 {name=lMN6s lab=VSS}
C {lab_pin.sym} 2570 0 0 1 {name=lMN6b lab=VSS}
T {CKB lags CKA, so the latches close before CKB rises} 2080 50 0 0 0.15 0.15 {}

T {latch enable} 2750 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -350 0 0 {name=MPNOR1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -380 0 1 {name=lMPNOR1s lab=VDD}
C {lab_pin.sym} 2780 -350 0 0 {name=lMPNOR1g lab=CKA}
C {lab_pin.sym} 2820 -320 0 1 {name=lMPNOR1d lab=NORM}
C {lab_pin.sym} 2820 -350 0 1 {name=lMPNOR1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=MPNOR2 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=lMPNOR2s lab=NORM}
C {lab_pin.sym} 2780 -200 0 0 {name=lMPNOR2g lab=CKB}
C {lab_pin.sym} 2820 -170 0 1 {name=lMPNOR2d lab=LEN}
C {lab_pin.sym} 2820 -200 0 1 {name=lMPNOR2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2750 0 0 0 {name=MNNOR1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 -30 0 1 {name=lMNNOR1d lab=LEN}
C {lab_pin.sym} 2730 0 0 0 {name=lMNNOR1g lab=CKA}
C {lab_pin.sym} 2770 30 0 1 {name=lMNNOR1s lab=VSS}
C {lab_pin.sym} 2770 0 0 1 {name=lMNNOR1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=MNNOR2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=lMNNOR2d lab=LEN}
C {lab_pin.sym} 2880 0 0 0 {name=lMNNOR2g lab=CKB}
C {lab_pin.sym} 2920 30 0 1 {name=lMNNOR2s lab=VSS}
C {lab_pin.sym} 2920 0 0 1 {name=lMNNOR2b lab=VSS}
T {LEN is high only while CKA and CKB are both low} 2730 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3050 -200 0 0 {name=MPLENB W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3070 -230 0 1 {name=lMPLENBs lab=VDD}
C {lab_pin.sym} 3030 -200 0 0 {name=lMPLENBg lab=LEN}
C {lab_pin.sym} 3070 -170 0 1 {name=lMPLENBd lab=LENB}
C {lab_pin.sym} 3070 -200 0 1 {name=lMPLENBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3050 0 0 0 {name=MNLENB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3070 -30 0 1 {name=lMNLENBd lab=LENB}
C {lab_pin.sym} 3030 0 0 0 {name=lMNLENBg lab=LEN}
C {lab_pin.sym} 3070 30 0 1 {name=lMNLENBs lab=VSS}
C {lab_pin.sym} 3070 0 0 1 {name=lMNLENBb lab=VSS}

T {enable latch} 3250 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -200 0 0 {name=MPTGIN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=lMPTGINs lab=EN}
C {lab_pin.sym} 3280 -200 0 0 {name=lMPTGINg lab=LENB}
C {lab_pin.sym} 3320 -170 0 1 {name=lMPTGINd lab=X}
C {lab_pin.sym} 3320 -200 0 1 {name=lMPTGINb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=MNTGIN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=lMNTGINd lab=X}
C {lab_pin.sym} 3280 0 0 0 {name=lMNTGINg lab=LEN}
C {lab_pin.sym} 3320 30 0 1 {name=lMNTGINs lab=EN}
C {lab_pin.sym} 3320 0 0 1 {name=lMNTGINb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3450 -200 0 0 {name=MPX W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3470 -230 0 1 {name=lMPXs lab=VDD}
C {lab_pin.sym} 3430 -200 0 0 {name=lMPXg lab=X}
C {lab_pin.sym} 3470 -170 0 1 {name=lMPXd lab=ENLB}
C {lab_pin.sym} 3470 -200 0 1 {name=lMPXb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3450 0 0 0 {name=MNX W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3470 -30 0 1 {name=lMNXd lab=ENLB}
C {lab_pin.sym} 3430 0 0 0 {name=lMNXg lab=X}
C {lab_pin.sym} 3470 30 0 1 {name=lMNXs lab=VSS}
C {lab_pin.sym} 3470 0 0 1 {name=lMNXb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MPFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=lMPFBs lab=VDD}
C {lab_pin.sym} 3580 -200 0 0 {name=lMPFBg lab=ENLB}
C {lab_pin.sym} 3620 -170 0 1 {name=lMPFBd lab=XF}
C {lab_pin.sym} 3620 -200 0 1 {name=lMPFBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MNFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=lMNFBd lab=XF}
C {lab_pin.sym} 3580 0 0 0 {name=lMNFBg lab=ENLB}
C {lab_pin.sym} 3620 30 0 1 {name=lMNFBs lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=lMNFBb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3750 -200 0 0 {name=MPTGFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 -230 0 1 {name=lMPTGFBs lab=XF}
C {lab_pin.sym} 3730 -200 0 0 {name=lMPTGFBg lab=LEN}
C {lab_pin.sym} 3770 -170 0 1 {name=lMPTGFBd lab=X}
C {lab_pin.sym} 3770 -200 0 1 {name=lMPTGFBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3750 0 0 0 {name=MNTGFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 -30 0 1 {name=lMNTGFBd lab=X}
C {lab_pin.sym} 3730 0 0 0 {name=lMNTGFBg lab=LENB}
C {lab_pin.sym} 3770 30 0 1 {name=lMNTGFBs lab=XF}
C {lab_pin.sym} 3770 0 0 1 {name=lMNTGFBb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -200 0 0 {name=MPENL W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -230 0 1 {name=lMPENLs lab=VDD}
C {lab_pin.sym} 3880 -200 0 0 {name=lMPENLg lab=ENLB}
C {lab_pin.sym} 3920 -170 0 1 {name=lMPENLd lab=ENL}
C {lab_pin.sym} 3920 -200 0 1 {name=lMPENLb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3900 0 0 0 {name=MNENL W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=lMNENLd lab=ENL}
C {lab_pin.sym} 3880 0 0 0 {name=lMNENLg lab=ENLB}
C {lab_pin.sym} 3920 30 0 1 {name=lMNENLs lab=VSS}
C {lab_pin.sym} 3920 0 0 1 {name=lMNENLb lab=VSS}
T {drives the mirror, bias and sequencer} 3880 50 0 0 0.15 0.15 {}

T {gate latch} 4100 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4150 -200 0 0 {name=MPTGGATE W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4170 -230 0 1 {name=lMPTGGATEs lab=GATE}
C {lab_pin.sym} 4130 -200 0 0 {name=lMPTGGATEg lab=LENB}
C {lab_pin.sym} 4170 -170 0 1 {name=lMPTGGATEd lab=GATEX}
C {lab_pin.sym} 4170 -200 0 1 {name=lMPTGGATEb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4150 0 0 0 {name=MNTGGATE W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4170 -30 0 1 {name=lMNTGGATEd lab=GATEX}
C {lab_pin.sym} 4130 0 0 0 {name=lMNTGGATEg lab=LEN}
C {lab_pin.sym} 4170 30 0 1 {name=lMNTGGATEs lab=GATE}
C {lab_pin.sym} 4170 0 0 1 {name=lMNTGGATEb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -200 0 0 {name=MPGATEX W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -230 0 1 {name=lMPGATEXs lab=VDD}
C {lab_pin.sym} 4280 -200 0 0 {name=lMPGATEXg lab=GATEX}
C {lab_pin.sym} 4320 -170 0 1 {name=lMPGATEXd lab=GATELB}
C {lab_pin.sym} 4320 -200 0 1 {name=lMPGATEXb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4300 0 0 0 {name=MNGATEX W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -30 0 1 {name=lMNGATEXd lab=GATELB}
C {lab_pin.sym} 4280 0 0 0 {name=lMNGATEXg lab=GATEX}
C {lab_pin.sym} 4320 30 0 1 {name=lMNGATEXs lab=VSS}
C {lab_pin.sym} 4320 0 0 1 {name=lMNGATEXb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4450 -200 0 0 {name=MPGATEFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4470 -230 0 1 {name=lMPGATEFBs lab=VDD}
C {lab_pin.sym} 4430 -200 0 0 {name=lMPGATEFBg lab=GATELB}
C {lab_pin.sym} 4470 -170 0 1 {name=lMPGATEFBd lab=GATEXF}
C {lab_pin.sym} 4470 -200 0 1 {name=lMPGATEFBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4450 0 0 0 {name=MNGATEFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4470 -30 0 1 {name=lMNGATEFBd lab=GATEXF}
C {lab_pin.sym} 4430 0 0 0 {name=lMNGATEFBg lab=GATELB}
C {lab_pin.sym} 4470 30 0 1 {name=lMNGATEFBs lab=VSS}
C {lab_pin.sym} 4470 0 0 1 {name=lMNGATEFBb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -200 0 0 {name=MPTGGATEFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -230 0 1 {name=lMPTGGATEFBs lab=GATEXF}
C {lab_pin.sym} 4580 -200 0 0 {name=lMPTGGATEFBg lab=LEN}
C {lab_pin.sym} 4620 -170 0 1 {name=lMPTGGATEFBd lab=GATEX}
C {lab_pin.sym} 4620 -200 0 1 {name=lMPTGGATEFBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4600 0 0 0 {name=MNTGGATEFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 1 {name=lMNTGGATEFBd lab=GATEX}
C {lab_pin.sym} 4580 0 0 0 {name=lMNTGGATEFBg lab=LENB}
C {lab_pin.sym} 4620 30 0 1 {name=lMNTGGATEFBs lab=GATEXF}
C {lab_pin.sym} 4620 0 0 1 {name=lMNTGGATEFBb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4750 -200 0 0 {name=MPGATEL W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4770 -230 0 1 {name=lMPGATELs lab=VDD}
C {lab_pin.sym} 4730 -200 0 0 {name=lMPGATELg lab=GATELB}
C {lab_pin.sym} 4770 -170 0 1 {name=lMPGATELd lab=GATEL}
C {lab_pin.sym} 4770 -200 0 1 {name=lMPGATELb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4750 0 0 0 {name=MNGATEL W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4770 -30 0 1 {name=lMNGATELd lab=GATEL}
C {lab_pin.sym} 4730 0 0 0 {name=lMNGATELg lab=GATELB}
C {lab_pin.sym} 4770 30 0 1 {name=lMNGATELs lab=VSS}
C {lab_pin.sym} 4770 0 0 1 {name=lMNGATELb lab=VSS}
T {GATE passes only while the clock is low} 4130 50 0 0 0.15 0.15 {}

T {output} 4950 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4950 -200 0 0 {name=MPNAND1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4970 -230 0 1 {name=lMPNAND1s lab=VDD}
C {lab_pin.sym} 4930 -200 0 0 {name=lMPNAND1g lab=CKB}
C {lab_pin.sym} 4970 -170 0 1 {name=lMPNAND1d lab=DCLKB}
C {lab_pin.sym} 4970 -200 0 1 {name=lMPNAND1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -200 0 0 {name=MPNAND2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -230 0 1 {name=lMPNAND2s lab=VDD}
C {lab_pin.sym} 5080 -200 0 0 {name=lMPNAND2g lab=GATEL}
C {lab_pin.sym} 5120 -170 0 1 {name=lMPNAND2d lab=DCLKB}
C {lab_pin.sym} 5120 -200 0 1 {name=lMPNAND2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5000 0 0 0 {name=MNAND1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 1 {name=lMNAND1d lab=DCLKB}
C {lab_pin.sym} 4980 0 0 0 {name=lMNAND1g lab=CKB}
C {lab_pin.sym} 5020 30 0 1 {name=lMNAND1s lab=NANDM}
C {lab_pin.sym} 5020 0 0 1 {name=lMNAND1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 200 0 0 {name=MNAND2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 170 0 1 {name=lMNAND2d lab=NANDM}
C {lab_pin.sym} 4980 200 0 0 {name=lMNAND2g lab=GATEL}
C {lab_pin.sym} 5020 230 0 1 {name=lMNAND2s lab=VSS}
C {lab_pin.sym} 5020 200 0 1 {name=lMNAND2b lab=VSS}
T {series pair at twice the width, edges matched} 4980 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -200 0 0 {name=MPOUT W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 -230 0 1 {name=lMPOUTs lab=VDD}
C {lab_pin.sym} 5280 -200 0 0 {name=lMPOUTg lab=DCLKB}
C {lab_pin.sym} 5320 -170 0 1 {name=lMPOUTd lab=DCLK}
C {lab_pin.sym} 5320 -200 0 1 {name=lMPOUTb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5300 0 0 0 {name=MNOUT W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 -30 0 1 {name=lMNOUTd lab=DCLK}
C {lab_pin.sym} 5280 0 0 0 {name=lMNOUTg lab=DCLKB}
C {lab_pin.sym} 5320 30 0 1 {name=lMNOUTs lab=VSS}
C {lab_pin.sym} 5320 0 0 1 {name=lMNOUTb lab=VSS}
