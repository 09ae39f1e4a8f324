v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Converter, restore and clock gate} -680 -780 0 0 0.5 0.5 {}
T {tail bias} -640 -660 0 0 0.3 0.3 {}
T {MDIODE (2/0.5) sets half the tail current.
RGATE (0.35/2.2) sits in the gate line and carries
no DC current. MCLAMP (0.42/0.15) holds VBD
at 0 V when off} -640 -600 0 0 0.2 0.2 {}
T {converter A} 0 -660 0 0 0.3 0.3 {}
T {MAD and MAO (1.5/0.15) are short for a fast mirror pole.
MA1 and MA2 (4/0.15, 2 fingers) are copied by the ring dummies.
MATAIL (4/0.5) sinks 80 uA, for 750 MHz at ss, -40 C,
and is long for output resistance.
MAOFF and MATOFF (0.42/0.15) pull DA and TA up when off} 0 -600 0 0 0.2 0.2 {}
T {converter B, inputs swapped} 1340 -660 0 0 0.3 0.3 {}
T {Same sizes as converter A} 1340 -600 0 0 0.2 0.2 {}
T {restore pair} 860 -660 0 0 0.3 0.3 {}
T {MPXBA, MPXAB (1/1) and MNXBA, MNXAB (0.42/1) are weak,
under half the converter current. Shorter pairs
locked the converter at ss_cold. MFOOTA and MFOOTB
(0.84/0.15) open the pair when off} 860 -600 0 0 0.2 0.2 {}
T {clock gate, delay and gated output} -200 520 0 0 0.3 0.3 {}
T {MPG1 and MPG2 (2.0/0.15) are in series, and their width
sets the duty cycle by 3.4% per um (duty bench).
MNG1 (0.42/0.15) keeps the load on OA light,
and MNG2 (0.42/0.15) holds the clock low when off} -200 580 0 0 0.2 0.2 {}
T {MP3 to MP10 (1.0/0.15) and MN3 to MN10 (0.42/0.15)
delay CKB behind CKA by eight inverters, so a latch
output that changes just as LEN falls still settles
before CKB rises. Four left about 35 ps at ff_hot} 360 580 0 0 0.2 0.2 {}
T {The series NMOS MNAND1 and MNAND2 (0.84/0.15) are
twice the single width, so the edges of the NAND match.
MPOUT (2.0/0.15) and MNOUT (0.84/0.15) drive DCLK} 1680 580 0 0 0.2 0.2 {}
T {sequencer clock buffer} -200 1520 0 0 0.3 0.3 {}
T {The buffer (1.0 and 0.42 um, then 2.0 and 0.84 um wide)
keeps the sequencer clock pins off CKA, which carries
about the load the two flops gave it} -200 1580 0 0 0.2 0.2 {}
T {latch enable} 480 1520 0 0 0.3 0.3 {}
T {MPNOR1 and MPNOR2 (2/0.15) are in series.
LEN is high only while
CKA and CKB are both low} 480 1580 0 0 0.2 0.2 {}
T {enable latch} 1200 1520 0 0 0.3 0.3 {}
T {The gates, feedback inverter and keeper are minimum
size (0.42/0.15), MPX and MNX are 1 and 0.42 um wide.
MPENL (2/0.15) and MNENL (0.84/0.15) drive ENL
to the mirror, bias and sequencer} 1200 1580 0 0 0.2 0.2 {}
T {gate latch} 2800 1520 0 0 0.3 0.3 {}
T {Sizes as in the enable latch. GATE passes only while
the clock is low. The output stage is a NOR with ENGB,
so the latched EN gates DCLK as well. ENLB pulls CKA
low as soon as EN passes, and without it a fall of EN
just before CKA rose left a 0.1 ns pulse on CLK.
MPGATEEN and MPGATEL (2/0.15) are in series.
MPENG and MNENG (1 and 0.42/0.15) copy ENLB from X
onto a light node, because ENLB itself is slow} 2800 1580 0 0 0.2 0.2 {}
C {ipin.sym} 60 0 0 0 {name=p1 lab=INP}
C {ipin.sym} 1940 100 0 1 {name=p2 lab=INN}
C {ipin.sym} -640 -200 0 0 {name=p3 lab=ID2S}
C {ipin.sym} 1200 1980 0 0 {name=p4 lab=EN}
C {ipin.sym} 2800 1980 0 0 {name=p5 lab=GATE}
C {opin.sym} 2660 2040 0 0 {name=p6 lab=ENL}
C {opin.sym} 300 2040 0 0 {name=p7 lab=ICLK}
C {opin.sym} 2180 1040 0 0 {name=p8 lab=DCLK}
C {opin.sym} -60 80 0 0 {name=p9 lab=VBD}
C {iopin.sym} -680 -400 0 1 {name=p10 lab=VDD}
C {iopin.sym} -680 320 0 1 {name=p11 lab=VSS}
N -680 -400 20 -400 {lab=VDD}
N 20 -400 220 -400 {lab=VDD}
N 220 -400 460 -400 {lab=VDD}
N 460 -400 900 -400 {lab=VDD}
N 900 -400 1100 -400 {lab=VDD}
N 1100 -400 1540 -400 {lab=VDD}
N 1540 -400 1780 -400 {lab=VDD}
N 1780 -400 1980 -400 {lab=VDD}
N 1980 -400 2100 -400 {lab=VDD}
N -680 320 -420 320 {lab=VSS}
N -420 320 -160 320 {lab=VSS}
N -160 320 340 320 {lab=VSS}
N 340 320 900 320 {lab=VSS}
N 900 320 1100 320 {lab=VSS}
N 1100 320 1660 320 {lab=VSS}
N 1660 320 2100 320 {lab=VSS}
N -640 -200 -520 -200 {lab=ID2S}
N -520 -200 -420 -200 {lab=ID2S}
N -420 -200 -420 -100 {lab=ID2S}
N -420 -100 -420 170 {lab=ID2S}
N -420 230 -420 320 {lab=VSS}
N -420 200 -420 230 {lab=VSS}
N -420 -100 -300 -100 {lab=ID2S}
N -300 -100 -300 -30 {lab=ID2S}
N -300 30 -300 140 {lab=VBD}
N -380 140 -380 200 {lab=VBD}
N -380 140 -300 140 {lab=VBD}
N -300 140 -160 140 {lab=VBD}
N -160 140 -100 140 {lab=VBD}
N -100 140 300 140 {lab=VBD}
N 300 140 300 200 {lab=VBD}
N -160 230 -160 320 {lab=VSS}
N -160 200 -160 230 {lab=VSS}
N -160 140 -160 170 {lab=VBD}
N -100 80 -100 140 {lab=VBD}
N -100 80 -60 80 {lab=VBD}
N 20 -400 20 -330 {lab=VDD}
N 20 -330 20 -300 {lab=VDD}
N 220 -400 220 -330 {lab=VDD}
N 220 -330 220 -300 {lab=VDD}
N 460 -400 460 -330 {lab=VDD}
N 460 -330 460 -300 {lab=VDD}
N 260 -300 300 -300 {lab=DA}
N 300 -300 420 -300 {lab=DA}
N 300 -300 300 -240 {lab=DA}
N 220 -240 300 -240 {lab=DA}
N 20 -270 20 -240 {lab=DA}
N 20 -240 220 -240 {lab=DA}
N 220 -270 220 -240 {lab=DA}
N 220 -240 220 -120 {lab=DA}
N 220 -120 220 -30 {lab=DA}
N 460 -270 460 -220 {lab=OA}
N 460 -220 460 -150 {lab=OA}
N 460 -150 460 -30 {lab=OA}
N 220 30 220 60 {lab=TA}
N 220 60 340 60 {lab=TA}
N 340 60 400 60 {lab=TA}
N 400 60 460 60 {lab=TA}
N 460 30 460 60 {lab=TA}
N 340 230 340 320 {lab=VSS}
N 340 200 340 230 {lab=VSS}
N 340 60 340 170 {lab=TA}
N 680 -10 680 20 {lab=VDD}
N 680 50 680 60 {lab=TA}
N 460 60 680 60 {lab=TA}
N 60 0 180 0 {lab=INP}
N 1980 -400 1980 -330 {lab=VDD}
N 1980 -330 1980 -300 {lab=VDD}
N 1780 -400 1780 -330 {lab=VDD}
N 1780 -330 1780 -300 {lab=VDD}
N 1540 -400 1540 -330 {lab=VDD}
N 1540 -330 1540 -300 {lab=VDD}
N 1580 -300 1700 -300 {lab=DB}
N 1700 -300 1740 -300 {lab=DB}
N 1700 -300 1700 -240 {lab=DB}
N 1700 -240 1780 -240 {lab=DB}
N 1980 -270 1980 -240 {lab=DB}
N 1780 -240 1980 -240 {lab=DB}
N 1780 -270 1780 -240 {lab=DB}
N 1780 -240 1780 -120 {lab=DB}
N 1780 -120 1780 -30 {lab=DB}
N 1540 -270 1540 -220 {lab=OB}
N 1540 -220 1540 -150 {lab=OB}
N 1540 -150 1540 -30 {lab=OB}
N 1780 30 1780 60 {lab=TB}
N 1540 60 1600 60 {lab=TB}
N 1600 60 1660 60 {lab=TB}
N 1660 60 1780 60 {lab=TB}
N 1540 30 1540 60 {lab=TB}
N 1660 230 1660 320 {lab=VSS}
N 1660 200 1660 230 {lab=VSS}
N 1660 60 1660 170 {lab=TB}
N 1320 -10 1320 20 {lab=VDD}
N 1320 50 1320 60 {lab=TB}
N 1320 60 1540 60 {lab=TB}
N 1880 100 1940 100 {lab=INN}
N 1880 0 1880 100 {lab=INN}
N 1820 0 1880 0 {lab=INN}
N 900 -400 900 -330 {lab=VDD}
N 900 -330 900 -300 {lab=VDD}
N 1100 -400 1100 -330 {lab=VDD}
N 1100 -330 1100 -300 {lab=VDD}
N 900 230 900 320 {lab=VSS}
N 900 200 900 230 {lab=VSS}
N 1100 230 1100 320 {lab=VSS}
N 1100 200 1100 230 {lab=VSS}
N 900 -270 900 -200 {lab=OA}
N 900 -200 900 -150 {lab=OA}
N 900 -150 900 -30 {lab=OA}
N 1100 -270 1100 -150 {lab=OB}
N 1100 -150 1100 -100 {lab=OB}
N 1100 -100 1100 -30 {lab=OB}
N 940 -300 940 -100 {lab=OB}
N 940 -100 940 0 {lab=OB}
N 1060 -300 1060 -200 {lab=OA}
N 1060 -200 1060 0 {lab=OA}
N 940 -100 1100 -100 {lab=OB}
N 900 -200 1060 -200 {lab=OA}
N 900 30 900 100 {lab=FOOTA}
N 900 100 900 170 {lab=FOOTA}
N 1100 30 1100 100 {lab=FOOTB}
N 1100 100 1100 170 {lab=FOOTB}
N 940 200 1000 200 {lab=ENL}
N 1000 200 1060 200 {lab=ENL}
N 460 -150 900 -150 {lab=OA}
N 1100 -150 1540 -150 {lab=OB}
N 20 700 20 770 {lab=VDD}
N 20 770 20 800 {lab=VDD}
N 20 1230 20 1320 {lab=VSS}
N 20 1200 20 1230 {lab=VSS}
N 220 1230 220 1320 {lab=VSS}
N 220 1200 220 1230 {lab=VSS}
N 20 830 20 860 {lab=GM}
N 20 860 20 890 {lab=GM}
N 20 950 20 1040 {lab=CKA}
N 20 1040 20 1100 {lab=CKA}
N 20 1100 20 1170 {lab=CKA}
N 20 1100 220 1100 {lab=CKA}
N 220 1100 220 1170 {lab=CKA}
N -40 920 -40 1040 {lab=OA}
N -40 1040 -40 1200 {lab=OA}
N -40 920 -20 920 {lab=OA}
N -40 1200 -20 1200 {lab=OA}
N -100 1040 -40 1040 {lab=OA}
N 420 700 420 850 {lab=VDD}
N 420 850 420 880 {lab=VDD}
N 420 1230 420 1320 {lab=VSS}
N 420 1200 420 1230 {lab=VSS}
N 420 910 420 1040 {lab=CK3}
N 420 1040 420 1170 {lab=CK3}
N 360 880 360 1040 {lab=CKA}
N 360 1040 360 1200 {lab=CKA}
N 360 880 380 880 {lab=CKA}
N 360 1200 380 1200 {lab=CKA}
N 20 1040 310 1040 {lab=CKA}
N 310 1040 360 1040 {lab=CKA}
N 580 700 580 850 {lab=VDD}
N 580 850 580 880 {lab=VDD}
N 580 1230 580 1320 {lab=VSS}
N 580 1200 580 1230 {lab=VSS}
N 580 910 580 1040 {lab=CK4}
N 580 1040 580 1170 {lab=CK4}
N 520 880 520 1040 {lab=CK3}
N 520 1040 520 1200 {lab=CK3}
N 520 880 540 880 {lab=CK3}
N 520 1200 540 1200 {lab=CK3}
N 420 1040 470 1040 {lab=CK3}
N 470 1040 520 1040 {lab=CK3}
N 740 700 740 850 {lab=VDD}
N 740 850 740 880 {lab=VDD}
N 740 1230 740 1320 {lab=VSS}
N 740 1200 740 1230 {lab=VSS}
N 740 910 740 1040 {lab=CK5}
N 740 1040 740 1170 {lab=CK5}
N 680 880 680 1040 {lab=CK4}
N 680 1040 680 1200 {lab=CK4}
N 680 880 700 880 {lab=CK4}
N 680 1200 700 1200 {lab=CK4}
N 580 1040 630 1040 {lab=CK4}
N 630 1040 680 1040 {lab=CK4}
N 900 700 900 850 {lab=VDD}
N 900 850 900 880 {lab=VDD}
N 900 1230 900 1320 {lab=VSS}
N 900 1200 900 1230 {lab=VSS}
N 900 910 900 1040 {lab=CK6}
N 900 1040 900 1170 {lab=CK6}
N 840 880 840 1040 {lab=CK5}
N 840 1040 840 1200 {lab=CK5}
N 840 880 860 880 {lab=CK5}
N 840 1200 860 1200 {lab=CK5}
N 740 1040 790 1040 {lab=CK5}
N 790 1040 840 1040 {lab=CK5}
N 1780 700 1780 850 {lab=VDD}
N 1780 850 1780 880 {lab=VDD}
N 1940 700 1940 850 {lab=VDD}
N 1940 850 1940 880 {lab=VDD}
N 1780 1270 1780 1320 {lab=VSS}
N 1780 1240 1780 1270 {lab=VSS}
N 1780 910 1780 960 {lab=DCLKB}
N 1780 960 1940 960 {lab=DCLKB}
N 1940 910 1940 960 {lab=DCLKB}
N 1780 960 1780 1090 {lab=DCLKB}
N 1780 1150 1780 1180 {lab=NANDM}
N 1780 1180 1780 1210 {lab=NANDM}
N 1720 880 1720 1040 {lab=CKB}
N 1720 1040 1720 1120 {lab=CKB}
N 1720 880 1740 880 {lab=CKB}
N 1720 1120 1740 1120 {lab=CKB}
N 2100 700 2100 850 {lab=VDD}
N 2100 850 2100 880 {lab=VDD}
N 2100 1230 2100 1320 {lab=VSS}
N 2100 1200 2100 1230 {lab=VSS}
N 2100 910 2100 1040 {lab=DCLK}
N 2100 1040 2100 1170 {lab=DCLK}
N 2040 880 2040 960 {lab=DCLKB}
N 2040 960 2040 1200 {lab=DCLKB}
N 2040 880 2060 880 {lab=DCLKB}
N 2040 1200 2060 1200 {lab=DCLKB}
N 1940 960 1990 960 {lab=DCLKB}
N 1990 960 2040 960 {lab=DCLKB}
N 2100 1040 2180 1040 {lab=DCLK}
N -200 1700 60 1700 {lab=VDD}
N 60 1700 220 1700 {lab=VDD}
N 220 1700 580 1700 {lab=VDD}
N 580 1700 980 1700 {lab=VDD}
N 980 1700 1720 1700 {lab=VDD}
N 1720 1700 1920 1700 {lab=VDD}
N 1920 1700 2560 1700 {lab=VDD}
N 2560 1700 3320 1700 {lab=VDD}
N 3320 1700 3520 1700 {lab=VDD}
N 3520 1700 4160 1700 {lab=VDD}
N 4160 1700 4480 1700 {lab=VDD}
N -200 2320 60 2320 {lab=VSS}
N 60 2320 220 2320 {lab=VSS}
N 220 2320 580 2320 {lab=VSS}
N 580 2320 780 2320 {lab=VSS}
N 780 2320 980 2320 {lab=VSS}
N 980 2320 1720 2320 {lab=VSS}
N 1720 2320 1920 2320 {lab=VSS}
N 1920 2320 2560 2320 {lab=VSS}
N 2560 2320 3320 2320 {lab=VSS}
N 3320 2320 3520 2320 {lab=VSS}
N 3520 2320 4160 2320 {lab=VSS}
N 4160 2320 4420 2320 {lab=VSS}
N 4420 2230 4420 2320 {lab=VSS}
N 4420 2200 4420 2230 {lab=VSS}
N 4060 1760 4120 1760 {lab=ENGB}
N 4320 2200 4380 2200 {lab=ENGB}
N 60 1700 60 1850 {lab=VDD}
N 60 1850 60 1880 {lab=VDD}
N 60 2230 60 2320 {lab=VSS}
N 60 2200 60 2230 {lab=VSS}
N 60 1910 60 2040 {lab=ICLKB}
N 60 2040 60 2170 {lab=ICLKB}
N 0 1880 0 2040 {lab=CKA}
N 0 2040 0 2200 {lab=CKA}
N 0 1880 20 1880 {lab=CKA}
N 0 2200 20 2200 {lab=CKA}
N -60 2040 0 2040 {lab=CKA}
N 220 1700 220 1850 {lab=VDD}
N 220 1850 220 1880 {lab=VDD}
N 220 2230 220 2320 {lab=VSS}
N 220 2200 220 2230 {lab=VSS}
N 220 1910 220 2040 {lab=ICLK}
N 220 2040 220 2170 {lab=ICLK}
N 160 1880 160 2040 {lab=ICLKB}
N 160 2040 160 2200 {lab=ICLKB}
N 160 1880 180 1880 {lab=ICLKB}
N 160 2200 180 2200 {lab=ICLKB}
N 60 2040 110 2040 {lab=ICLKB}
N 110 2040 160 2040 {lab=ICLKB}
N 220 2040 300 2040 {lab=ICLK}
N 580 1700 580 1770 {lab=VDD}
N 580 1770 580 1800 {lab=VDD}
N 580 2230 580 2320 {lab=VSS}
N 580 2200 580 2230 {lab=VSS}
N 780 2230 780 2320 {lab=VSS}
N 780 2200 780 2230 {lab=VSS}
N 580 1830 580 1860 {lab=NORM}
N 580 1860 580 1890 {lab=NORM}
N 580 1950 580 2040 {lab=LEN}
N 580 2040 580 2100 {lab=LEN}
N 580 2100 580 2170 {lab=LEN}
N 580 2100 780 2100 {lab=LEN}
N 780 2100 780 2170 {lab=LEN}
N 980 1700 980 1850 {lab=VDD}
N 980 1850 980 1880 {lab=VDD}
N 980 2230 980 2320 {lab=VSS}
N 980 2200 980 2230 {lab=VSS}
N 980 1910 980 2040 {lab=LENB}
N 980 2040 980 2170 {lab=LENB}
N 920 1880 920 2040 {lab=LEN}
N 920 2040 920 2200 {lab=LEN}
N 920 1880 940 1880 {lab=LEN}
N 920 2200 940 2200 {lab=LEN}
N 580 2040 860 2040 {lab=LEN}
N 860 2040 920 2040 {lab=LEN}
N 980 2040 1060 2040 {lab=LENB}
N 1300 1980 1300 2010 {lab=EN}
N 1300 1980 1500 1980 {lab=EN}
N 1500 1980 1500 2010 {lab=EN}
N 1300 2070 1300 2100 {lab=X}
N 1300 2100 1500 2100 {lab=X}
N 1500 2070 1500 2100 {lab=X}
N 1200 1980 1300 1980 {lab=EN}
N 1720 1700 1720 1850 {lab=VDD}
N 1720 1850 1720 1880 {lab=VDD}
N 1720 2230 1720 2320 {lab=VSS}
N 1720 2200 1720 2230 {lab=VSS}
N 1720 1910 1720 2040 {lab=ENLB}
N 1720 2040 1720 2170 {lab=ENLB}
N 1660 1880 1660 2100 {lab=X}
N 1660 2100 1660 2200 {lab=X}
N 1660 1880 1680 1880 {lab=X}
N 1660 2200 1680 2200 {lab=X}
N 1500 2100 1580 2100 {lab=X}
N 1580 2100 1660 2100 {lab=X}
N 1920 1700 1920 1850 {lab=VDD}
N 1920 1850 1920 1880 {lab=VDD}
N 1920 2230 1920 2320 {lab=VSS}
N 1920 2200 1920 2230 {lab=VSS}
N 1920 1910 1920 2040 {lab=XF}
N 1920 2040 1920 2170 {lab=XF}
N 1860 1880 1860 2040 {lab=ENLB}
N 1860 2040 1860 2200 {lab=ENLB}
N 1860 1880 1880 1880 {lab=ENLB}
N 1860 2200 1880 2200 {lab=ENLB}
N 1720 2040 1790 2040 {lab=ENLB}
N 1790 2040 1860 2040 {lab=ENLB}
N 2100 1980 2100 2010 {lab=XF}
N 2100 1980 2300 1980 {lab=XF}
N 2300 1980 2300 2010 {lab=XF}
N 2100 2070 2100 2100 {lab=X}
N 2100 2100 2200 2100 {lab=X}
N 2200 2100 2300 2100 {lab=X}
N 2300 2070 2300 2100 {lab=X}
N 1920 2040 1980 2040 {lab=XF}
N 1980 1980 1980 2010 {lab=XF}
N 1980 2010 1980 2040 {lab=XF}
N 1980 1980 2100 1980 {lab=XF}
N 1660 2200 1660 2280 {lab=X}
N 1660 2280 2200 2280 {lab=X}
N 2200 2100 2200 2280 {lab=X}
N 2560 1700 2560 1850 {lab=VDD}
N 2560 1850 2560 1880 {lab=VDD}
N 2560 2230 2560 2320 {lab=VSS}
N 2560 2200 2560 2230 {lab=VSS}
N 2560 1910 2560 2040 {lab=ENL}
N 2560 2040 2560 2170 {lab=ENL}
N 2500 1880 2500 2040 {lab=ENLB}
N 2500 2040 2500 2200 {lab=ENLB}
N 2500 1880 2520 1880 {lab=ENLB}
N 2500 2200 2520 2200 {lab=ENLB}
N 2460 2040 2500 2040 {lab=ENLB}
N 2560 2040 2660 2040 {lab=ENL}
N 2900 1980 2900 2010 {lab=GATE}
N 2900 1980 3100 1980 {lab=GATE}
N 3100 1980 3100 2010 {lab=GATE}
N 2900 2070 2900 2100 {lab=GATEX}
N 2900 2100 3100 2100 {lab=GATEX}
N 3100 2070 3100 2100 {lab=GATEX}
N 2800 1980 2900 1980 {lab=GATE}
N 3320 1700 3320 1850 {lab=VDD}
N 3320 1850 3320 1880 {lab=VDD}
N 3320 2230 3320 2320 {lab=VSS}
N 3320 2200 3320 2230 {lab=VSS}
N 3320 1910 3320 2040 {lab=GATELB}
N 3320 2040 3320 2170 {lab=GATELB}
N 3260 1880 3260 2100 {lab=GATEX}
N 3260 2100 3260 2200 {lab=GATEX}
N 3260 1880 3280 1880 {lab=GATEX}
N 3260 2200 3280 2200 {lab=GATEX}
N 3100 2100 3180 2100 {lab=GATEX}
N 3180 2100 3260 2100 {lab=GATEX}
N 3520 1700 3520 1850 {lab=VDD}
N 3520 1850 3520 1880 {lab=VDD}
N 3520 2230 3520 2320 {lab=VSS}
N 3520 2200 3520 2230 {lab=VSS}
N 3520 1910 3520 2040 {lab=GATEXF}
N 3520 2040 3520 2170 {lab=GATEXF}
N 3460 1880 3460 2040 {lab=GATELB}
N 3460 2040 3460 2200 {lab=GATELB}
N 3460 1880 3480 1880 {lab=GATELB}
N 3460 2200 3480 2200 {lab=GATELB}
N 3320 2040 3390 2040 {lab=GATELB}
N 3390 2040 3460 2040 {lab=GATELB}
N 3700 1980 3700 2010 {lab=GATEXF}
N 3700 1980 3900 1980 {lab=GATEXF}
N 3900 1980 3900 2010 {lab=GATEXF}
N 3700 2070 3700 2100 {lab=GATEX}
N 3700 2100 3800 2100 {lab=GATEX}
N 3800 2100 3900 2100 {lab=GATEX}
N 3900 2070 3900 2100 {lab=GATEX}
N 3520 2040 3580 2040 {lab=GATEXF}
N 3580 1980 3580 2010 {lab=GATEXF}
N 3580 2010 3580 2040 {lab=GATEXF}
N 3580 1980 3700 1980 {lab=GATEXF}
N 3260 2200 3260 2280 {lab=GATEX}
N 3260 2280 3800 2280 {lab=GATEX}
N 3800 2100 3800 2280 {lab=GATEX}
N 4160 1700 4160 1730 {lab=VDD}
N 4160 1730 4160 1760 {lab=VDD}
N 4160 1790 4160 1820 {lab=GATEM}
N 4160 1820 4160 1850 {lab=GATEM}
N 4160 2230 4160 2320 {lab=VSS}
N 4160 2200 4160 2230 {lab=VSS}
N 4160 1910 4160 2040 {lab=GATEL}
N 4160 2040 4160 2170 {lab=GATEL}
N 4100 1880 4100 2040 {lab=GATELB}
N 4100 2040 4100 2200 {lab=GATELB}
N 4100 1880 4120 1880 {lab=GATELB}
N 4100 2200 4120 2200 {lab=GATELB}
N 4060 2040 4100 2040 {lab=GATELB}
N 4160 2040 4420 2040 {lab=GATEL}
N 4420 2040 4480 2040 {lab=GATEL}
N 4420 2040 4420 2170 {lab=GATEL}
N -200 700 20 700 {lab=VDD}
N 20 700 420 700 {lab=VDD}
N 420 700 580 700 {lab=VDD}
N 580 700 740 700 {lab=VDD}
N 740 700 900 700 {lab=VDD}
N 900 700 1060 700 {lab=VDD}
N 1060 700 1220 700 {lab=VDD}
N 1220 700 1380 700 {lab=VDD}
N 1380 700 1540 700 {lab=VDD}
N 1540 700 1780 700 {lab=VDD}
N 1780 700 1940 700 {lab=VDD}
N 1940 700 2100 700 {lab=VDD}
N 2100 700 2240 700 {lab=VDD}
N -200 1320 20 1320 {lab=VSS}
N 20 1320 220 1320 {lab=VSS}
N 220 1320 420 1320 {lab=VSS}
N 420 1320 580 1320 {lab=VSS}
N 580 1320 740 1320 {lab=VSS}
N 740 1320 900 1320 {lab=VSS}
N 900 1320 1060 1320 {lab=VSS}
N 1060 1320 1220 1320 {lab=VSS}
N 1220 1320 1380 1320 {lab=VSS}
N 1380 1320 1540 1320 {lab=VSS}
N 1540 1320 1780 1320 {lab=VSS}
N 1780 1320 2100 1320 {lab=VSS}
N 2100 1320 2240 1320 {lab=VSS}
N 1060 700 1060 850 {lab=VDD}
N 1060 850 1060 880 {lab=VDD}
N 1060 1230 1060 1320 {lab=VSS}
N 1060 1200 1060 1230 {lab=VSS}
N 1060 910 1060 1040 {lab=CK7}
N 1060 1040 1060 1170 {lab=CK7}
N 1000 880 1000 1040 {lab=CK6}
N 1000 1040 1000 1200 {lab=CK6}
N 1000 880 1020 880 {lab=CK6}
N 1000 1200 1020 1200 {lab=CK6}
N 900 1040 950 1040 {lab=CK6}
N 950 1040 1000 1040 {lab=CK6}
N 1220 700 1220 850 {lab=VDD}
N 1220 850 1220 880 {lab=VDD}
N 1220 1230 1220 1320 {lab=VSS}
N 1220 1200 1220 1230 {lab=VSS}
N 1220 910 1220 1040 {lab=CK8}
N 1220 1040 1220 1170 {lab=CK8}
N 1160 880 1160 1040 {lab=CK7}
N 1160 1040 1160 1200 {lab=CK7}
N 1160 880 1180 880 {lab=CK7}
N 1160 1200 1180 1200 {lab=CK7}
N 1060 1040 1110 1040 {lab=CK7}
N 1110 1040 1160 1040 {lab=CK7}
N 1380 700 1380 850 {lab=VDD}
N 1380 850 1380 880 {lab=VDD}
N 1380 1230 1380 1320 {lab=VSS}
N 1380 1200 1380 1230 {lab=VSS}
N 1380 910 1380 1040 {lab=CK9}
N 1380 1040 1380 1170 {lab=CK9}
N 1320 880 1320 1040 {lab=CK8}
N 1320 1040 1320 1200 {lab=CK8}
N 1320 880 1340 880 {lab=CK8}
N 1320 1200 1340 1200 {lab=CK8}
N 1220 1040 1270 1040 {lab=CK8}
N 1270 1040 1320 1040 {lab=CK8}
N 1540 700 1540 850 {lab=VDD}
N 1540 850 1540 880 {lab=VDD}
N 1540 1230 1540 1320 {lab=VSS}
N 1540 1200 1540 1230 {lab=VSS}
N 1540 910 1540 1040 {lab=CKB}
N 1540 1040 1540 1170 {lab=CKB}
N 1480 880 1480 1040 {lab=CK9}
N 1480 1040 1480 1200 {lab=CK9}
N 1480 880 1500 880 {lab=CK9}
N 1480 1200 1500 1200 {lab=CK9}
N 1380 1040 1430 1040 {lab=CK9}
N 1430 1040 1480 1040 {lab=CK9}
N 1540 1040 1660 1040 {lab=CKB}
N 1660 1040 1720 1040 {lab=CKB}
N 4480 1700 4840 1700 {lab=VDD}
N 4420 2320 4840 2320 {lab=VSS}
N 4840 1700 4840 1850 {lab=VDD}
N 4840 1850 4840 1880 {lab=VDD}
N 4840 2230 4840 2320 {lab=VSS}
N 4840 2200 4840 2230 {lab=VSS}
N 4840 1910 4840 2040 {lab=ENGB}
N 4840 2040 4840 2170 {lab=ENGB}
N 4780 1880 4780 2040 {lab=X}
N 4780 2040 4780 2200 {lab=X}
N 4780 1880 4800 1880 {lab=X}
N 4780 2200 4800 2200 {lab=X}
N 4720 2040 4780 2040 {lab=X}
N 4840 2040 4920 2040 {lab=ENGB}
C {sky130_fd_pr/res_high_po.sym} -300 0 0 0 {name=RGATE W=0.35 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 1 {name=MDIODE W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -180 200 0 0 {name=MCLAMP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MAOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -300 0 1 {name=MAD W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -300 0 0 {name=MAO W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MA1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 1 {name=MA2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 20 0 0 {name=MATOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MATAIL W=4 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 1 {name=MBOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -300 0 0 {name=MBD W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -300 0 1 {name=MBO W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 1 {name=MB1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 0 0 0 {name=MB2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2)*W/nf*0.29'" as="'int((nf+2)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 20 0 1 {name=MBTOFF W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 1 {name=MBTAIL W=4 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 -300 0 1 {name=MPXBA W=1.0 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -300 0 0 {name=MPXAB W=1.0 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 1 {name=MNXBA W=0.42 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNXAB W=0.42 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 1 {name=MFOOTA W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MFOOTB W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPG1 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=MPG2 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNG1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MNG2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 40 1880 0 0 {name=MPICLK1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 2200 0 0 {name=MNICLK1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 1880 0 0 {name=MPICLK2 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=MNICLK2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 880 0 0 {name=MP3 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 880 0 0 {name=MP4 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 1200 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=MP5 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 880 0 0 {name=MP6 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 1800 0 0 {name=MPNOR1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 1920 0 0 {name=MPNOR2 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 2200 0 0 {name=MNNOR1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 2200 0 0 {name=MNNOR2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 1880 0 0 {name=MPLENB W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 2200 0 0 {name=MNLENB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2040 0 0 {name=MPTGIN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2040 2 1 {name=MNTGIN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1880 0 0 {name=MPX W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2200 0 0 {name=MNX W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1880 0 0 {name=MPFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2200 0 0 {name=MNFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2040 0 0 {name=MPTGFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 2040 2 1 {name=MNTGFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2540 1880 0 0 {name=MPENL W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2540 2200 0 0 {name=MNENL W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2880 2040 0 0 {name=MPTGGATE W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 2040 2 1 {name=MNTGGATE W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1880 0 0 {name=MPGATEX W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 2200 0 0 {name=MNGATEX W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1880 0 0 {name=MPGATEFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2200 0 0 {name=MNGATEFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3680 2040 0 0 {name=MPTGGATEFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3880 2040 2 1 {name=MNTGGATEFB W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4140 1880 0 0 {name=MPGATEL W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4140 2200 0 0 {name=MNGATEL W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 880 0 0 {name=MPNAND1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 880 0 0 {name=MPNAND2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1120 0 0 {name=MNAND1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1240 0 0 {name=MNAND2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 880 0 0 {name=MPOUT W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1200 0 0 {name=MNOUT W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -200 200 0 0 {name=l2 lab=ENLB}
C {lab_wire.sym} -520 -200 0 0 {name=l3 lab=ID2S}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=ENL}
C {lab_pin.sym} 220 0 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 680 -10 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 640 20 0 0 {name=l8 lab=ENL}
C {lab_wire.sym} 220 -120 0 0 {name=l9 lab=DA}
C {lab_wire.sym} 460 -220 0 1 {name=l10 lab=OA}
C {lab_wire.sym} 400 60 0 0 {name=l11 lab=TA}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=INN}
C {lab_pin.sym} 2020 -300 0 1 {name=l13 lab=ENL}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1540 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1320 -10 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1360 20 0 1 {name=l17 lab=ENL}
C {lab_wire.sym} 1780 -120 0 1 {name=l18 lab=DB}
C {lab_wire.sym} 1540 -220 0 0 {name=l19 lab=OB}
C {lab_wire.sym} 1600 60 0 0 {name=l20 lab=TB}
C {lab_pin.sym} 1500 0 0 0 {name=l21 lab=INP}
C {lab_pin.sym} 1700 200 0 1 {name=l22 lab=VBD}
C {lab_pin.sym} 900 0 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l24 lab=VSS}
C {lab_wire.sym} 1000 200 0 0 {name=l25 lab=ENL}
C {lab_wire.sym} 900 100 0 0 {name=l26 lab=FOOTA}
C {lab_wire.sym} 1100 100 0 1 {name=l27 lab=FOOTB}
C {lab_pin.sym} -200 700 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} -200 1320 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l30 lab=ENLB}
C {lab_pin.sym} 180 1200 0 0 {name=l31 lab=ENLB}
C {lab_pin.sym} 20 920 0 1 {name=l32 lab=VDD}
C {lab_wire.sym} 20 860 0 1 {name=l33 lab=GM}
C {lab_pin.sym} -100 1040 0 0 {name=l34 lab=OA}
C {lab_wire.sym} 310 1040 0 0 {name=l35 lab=CKA}
C {lab_wire.sym} 470 1040 0 0 {name=l36 lab=CK3}
C {lab_wire.sym} 630 1040 0 0 {name=l37 lab=CK4}
C {lab_wire.sym} 790 1040 0 0 {name=l38 lab=CK5}
C {lab_pin.sym} 1780 1120 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1900 880 0 0 {name=l40 lab=GATEL}
C {lab_pin.sym} 1740 1240 0 0 {name=l41 lab=GATEL}
C {lab_wire.sym} 950 1040 0 0 {name=l42 lab=CK6}
C {lab_wire.sym} 1990 960 0 0 {name=l43 lab=DCLKB}
C {lab_wire.sym} 1780 1180 0 1 {name=l44 lab=NANDM}
C {lab_pin.sym} -200 1700 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} -200 2320 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} -60 2040 0 0 {name=l47 lab=CKA}
C {lab_wire.sym} 110 2040 0 0 {name=l48 lab=ICLKB}
C {lab_pin.sym} 540 1800 0 0 {name=l49 lab=CKA}
C {lab_pin.sym} 540 1920 0 0 {name=l50 lab=CKB}
C {lab_pin.sym} 540 2200 0 0 {name=l51 lab=CKA}
C {lab_pin.sym} 740 2200 0 0 {name=l52 lab=CKB}
C {lab_pin.sym} 580 1920 0 1 {name=l53 lab=VDD}
C {lab_wire.sym} 580 1860 0 1 {name=l54 lab=NORM}
C {lab_wire.sym} 860 2040 0 0 {name=l55 lab=LEN}
C {lab_pin.sym} 1060 2040 0 1 {name=l56 lab=LENB}
C {lab_pin.sym} 1300 2040 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1500 2040 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1260 2040 0 0 {name=l59 lab=LENB}
C {lab_pin.sym} 1460 2040 0 0 {name=l60 lab=LEN}
C {lab_wire.sym} 1580 2100 0 0 {name=l61 lab=X}
C {lab_wire.sym} 1790 2040 0 0 {name=l62 lab=ENLB}
C {lab_pin.sym} 2100 2040 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2300 2040 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 2060 2040 0 0 {name=l65 lab=LEN}
C {lab_pin.sym} 2260 2040 0 0 {name=l66 lab=LENB}
C {lab_wire.sym} 1980 2010 0 1 {name=l67 lab=XF}
C {lab_pin.sym} 2460 2040 0 0 {name=l68 lab=ENLB}
C {lab_pin.sym} 2900 2040 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 3100 2040 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2860 2040 0 0 {name=l71 lab=LENB}
C {lab_pin.sym} 3060 2040 0 0 {name=l72 lab=LEN}
C {lab_wire.sym} 3180 2100 0 0 {name=l73 lab=GATEX}
C {lab_wire.sym} 3390 2040 0 0 {name=l74 lab=GATELB}
C {lab_pin.sym} 3700 2040 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 3900 2040 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 3660 2040 0 0 {name=l77 lab=LEN}
C {lab_pin.sym} 3860 2040 0 0 {name=l78 lab=LENB}
C {lab_wire.sym} 3580 2010 0 1 {name=l79 lab=GATEXF}
C {lab_pin.sym} 4060 2040 0 0 {name=l80 lab=GATELB}
C {lab_pin.sym} 4480 2040 0 1 {name=l81 lab=GATEL}
C {sky130_fd_pr/pfet_01v8.sym} 1040 880 0 0 {name=MP7 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 880 0 0 {name=MP8 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1110 1040 0 0 {name=l91 lab=CK7}
C {sky130_fd_pr/pfet_01v8.sym} 1360 880 0 0 {name=MP9 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1200 0 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1270 1040 0 0 {name=l92 lab=CK8}
C {sky130_fd_pr/pfet_01v8.sym} 1520 880 0 0 {name=MP10 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1200 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1430 1040 0 0 {name=l93 lab=CK9}
C {lab_wire.sym} 1660 1040 0 0 {name=l94 lab=CKB}
C {sky130_fd_pr/pfet_01v8.sym} 4140 1760 0 0 {name=MPGATEEN W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4400 2200 0 0 {name=MNGATEEN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4160 1880 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 4060 1760 0 0 {name=l96 lab=ENGB}
C {lab_pin.sym} 4320 2200 0 0 {name=l97 lab=ENGB}
C {lab_wire.sym} 4160 1820 0 1 {name=l98 lab=GATEM}
C {sky130_fd_pr/pfet_01v8.sym} 4820 1880 0 0 {name=MPENG W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4820 2200 0 0 {name=MNENG W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 2040 0 0 {name=l99 lab=X}
C {lab_pin.sym} 4920 2040 0 1 {name=l100 lab=ENGB}
