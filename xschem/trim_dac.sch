v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 130 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 160 0 0 {name=p3 lab=VG}
C {iopin.sym} 40 190 0 0 {name=p4 lab=VCP}
C {ipin.sym} 40 220 0 0 {name=p5 lab=D0}
C {ipin.sym} 40 250 0 0 {name=p6 lab=D1}
C {ipin.sym} 40 280 0 0 {name=p7 lab=D2}
C {ipin.sym} 40 310 0 0 {name=p8 lab=D3}
C {ipin.sym} 40 340 0 0 {name=p9 lab=D4}
C {ipin.sym} 40 370 0 0 {name=p10 lab=D5}
C {ipin.sym} 40 400 0 0 {name=p11 lab=D0_B}
C {ipin.sym} 40 430 0 0 {name=p12 lab=D1_B}
C {ipin.sym} 40 460 0 0 {name=p13 lab=D2_B}
C {ipin.sym} 40 490 0 0 {name=p14 lab=D3_B}
C {ipin.sym} 40 520 0 0 {name=p15 lab=D4_B}
C {ipin.sym} 40 550 0 0 {name=p16 lab=D5_B}
C {iopin.sym} 40 580 0 0 {name=p17 lab=OUTA}
C {iopin.sym} 40 610 0 0 {name=p18 lab=OUTB}
C {ipin.sym} 40 640 0 0 {name=p19 lab=CMPMODE}
T {A set bit sinks its units from OUTA. With OUTA on LOADA it raises the trip point of INP - INM.} 300 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MR W=1 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=RC}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=VDD}
T {narrow copy of the core current, so the unit stays near 7 nA} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 100 0 0 {name=MRC W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 70 0 1 {name=l5 lab=RC}
C {lab_pin.sym} 840 100 0 0 {name=l6 lab=VCP}
C {lab_pin.sym} 880 130 0 1 {name=l7 lab=ND}
C {lab_pin.sym} 880 100 0 1 {name=l8 lab=VDD}
T {cascode, same density as the core's} 900 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 100 0 0 {name=MRA W=0.7 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1400 100 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 1440 130 0 1 {name=l11 lab=RA}
C {lab_pin.sym} 1440 100 0 1 {name=l12 lab=VDD}
T {returns about 31 units, so the load current stays PTAT} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 100 0 0 {name=MRCA W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 70 0 1 {name=l13 lab=RA}
C {lab_pin.sym} 1960 100 0 0 {name=l14 lab=VCP}
C {lab_pin.sym} 2000 130 0 1 {name=l15 lab=OUTA}
C {lab_pin.sym} 2000 100 0 1 {name=l16 lab=VDD}
T {cascode on VCP} 2020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 360 0 0 {name=MRB W=0.7 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 280 360 0 0 {name=l18 lab=VG}
C {lab_pin.sym} 320 390 0 1 {name=l19 lab=RB}
C {lab_pin.sym} 320 360 0 1 {name=l20 lab=VDD}
T {returns about 31 units, so the load current stays PTAT} 340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 360 0 0 {name=MRCB W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 330 0 1 {name=l21 lab=RB}
C {lab_pin.sym} 840 360 0 0 {name=l22 lab=VCP}
C {lab_pin.sym} 880 390 0 1 {name=l23 lab=OUTB}
C {lab_pin.sym} 880 360 0 1 {name=l24 lab=VDD}
T {cascode on VCP} 900 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 360 0 0 {name=MD[44:0] W=2 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 330 0 1 {name=l25 lab=ND}
C {lab_pin.sym} 1400 360 0 0 {name=l26 lab=NG}
C {lab_pin.sym} 1440 390 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1440 360 0 1 {name=l28 lab=VSS}
T {45 of the units' own geometry, so the ratio holds over temperature} 1460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 360 0 0 {name=MU0 W=2 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 330 0 1 {name=l29 lab=T0}
C {lab_pin.sym} 1960 360 0 0 {name=l30 lab=NG}
C {lab_pin.sym} 2000 390 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2000 360 0 1 {name=l32 lab=VSS}
T {1 unit of 40 um2: units match to 1%} 2020 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 620 0 0 {name=MSA0 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 590 0 1 {name=l33 lab=OUTA}
C {lab_pin.sym} 280 620 0 0 {name=l34 lab=D0}
C {lab_pin.sym} 320 650 0 1 {name=l35 lab=T0}
C {lab_pin.sym} 320 620 0 1 {name=l36 lab=VSS}
T {switch, L=0.5 for low leakage} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 620 0 0 {name=MSB0 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 590 0 1 {name=l37 lab=OUTB}
C {lab_pin.sym} 840 620 0 0 {name=l38 lab=D0_B}
C {lab_pin.sym} 880 650 0 1 {name=l39 lab=T0}
C {lab_pin.sym} 880 620 0 1 {name=l40 lab=VSS}
T {switch, L=0.5 for low leakage} 900 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 620 0 0 {name=MU1[1:0] W=2 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 590 0 1 {name=l41 lab=T1}
C {lab_pin.sym} 1400 620 0 0 {name=l42 lab=NG}
C {lab_pin.sym} 1440 650 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1440 620 0 1 {name=l44 lab=VSS}
T {2 units of 40 um2: units match to 1%} 1460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 620 0 0 {name=MSA1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 590 0 1 {name=l45 lab=OUTA}
C {lab_pin.sym} 1960 620 0 0 {name=l46 lab=D1}
C {lab_pin.sym} 2000 650 0 1 {name=l47 lab=T1}
C {lab_pin.sym} 2000 620 0 1 {name=l48 lab=VSS}
T {switch, L=0.5 for low leakage} 2020 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=MSB1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 850 0 1 {name=l49 lab=OUTB}
C {lab_pin.sym} 280 880 0 0 {name=l50 lab=D1_B}
C {lab_pin.sym} 320 910 0 1 {name=l51 lab=T1}
C {lab_pin.sym} 320 880 0 1 {name=l52 lab=VSS}
T {switch, L=0.5 for low leakage} 340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 880 0 0 {name=MU2[3:0] W=2 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 850 0 1 {name=l53 lab=T2}
C {lab_pin.sym} 840 880 0 0 {name=l54 lab=NG}
C {lab_pin.sym} 880 910 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 880 880 0 1 {name=l56 lab=VSS}
T {4 units of 40 um2: units match to 1%} 900 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 880 0 0 {name=MSA2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 850 0 1 {name=l57 lab=OUTA}
C {lab_pin.sym} 1400 880 0 0 {name=l58 lab=D2}
C {lab_pin.sym} 1440 910 0 1 {name=l59 lab=T2}
C {lab_pin.sym} 1440 880 0 1 {name=l60 lab=VSS}
T {switch, L=0.5 for low leakage} 1460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 880 0 0 {name=MSB2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 850 0 1 {name=l61 lab=OUTB}
C {lab_pin.sym} 1960 880 0 0 {name=l62 lab=D2_B}
C {lab_pin.sym} 2000 910 0 1 {name=l63 lab=T2}
C {lab_pin.sym} 2000 880 0 1 {name=l64 lab=VSS}
T {switch, L=0.5 for low leakage} 2020 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1140 0 0 {name=MU3[7:0] W=2 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1110 0 1 {name=l65 lab=T3}
C {lab_pin.sym} 280 1140 0 0 {name=l66 lab=NG}
C {lab_pin.sym} 320 1170 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 320 1140 0 1 {name=l68 lab=VSS}
T {8 units of 40 um2: units match to 1%} 340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1140 0 0 {name=MSA3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1110 0 1 {name=l69 lab=OUTA}
C {lab_pin.sym} 840 1140 0 0 {name=l70 lab=D3}
C {lab_pin.sym} 880 1170 0 1 {name=l71 lab=T3}
C {lab_pin.sym} 880 1140 0 1 {name=l72 lab=VSS}
T {switch, L=0.5 for low leakage} 900 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1140 0 0 {name=MSB3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 1110 0 1 {name=l73 lab=OUTB}
C {lab_pin.sym} 1400 1140 0 0 {name=l74 lab=D3_B}
C {lab_pin.sym} 1440 1170 0 1 {name=l75 lab=T3}
C {lab_pin.sym} 1440 1140 0 1 {name=l76 lab=VSS}
T {switch, L=0.5 for low leakage} 1460 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1140 0 0 {name=MU4[15:0] W=2 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 1110 0 1 {name=l77 lab=T4}
C {lab_pin.sym} 1960 1140 0 0 {name=l78 lab=NG}
C {lab_pin.sym} 2000 1170 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2000 1140 0 1 {name=l80 lab=VSS}
T {16 units of 40 um2: units match to 1%} 2020 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MSA4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1370 0 1 {name=l81 lab=OUTA}
C {lab_pin.sym} 280 1400 0 0 {name=l82 lab=D4}
C {lab_pin.sym} 320 1430 0 1 {name=l83 lab=T4}
C {lab_pin.sym} 320 1400 0 1 {name=l84 lab=VSS}
T {switch, L=0.5 for low leakage} 340 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1400 0 0 {name=MSB4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1370 0 1 {name=l85 lab=OUTB}
C {lab_pin.sym} 840 1400 0 0 {name=l86 lab=D4_B}
C {lab_pin.sym} 880 1430 0 1 {name=l87 lab=T4}
C {lab_pin.sym} 880 1400 0 1 {name=l88 lab=VSS}
T {switch, L=0.5 for low leakage} 900 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1400 0 0 {name=MU5[31:0] W=2 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 1370 0 1 {name=l89 lab=T5}
C {lab_pin.sym} 1400 1400 0 0 {name=l90 lab=NG}
C {lab_pin.sym} 1440 1430 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1440 1400 0 1 {name=l92 lab=VSS}
T {32 units of 40 um2: units match to 1%} 1460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1400 0 0 {name=MSA5 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 1370 0 1 {name=l93 lab=OUTA}
C {lab_pin.sym} 1960 1400 0 0 {name=l94 lab=D5}
C {lab_pin.sym} 2000 1430 0 1 {name=l95 lab=T5}
C {lab_pin.sym} 2000 1400 0 1 {name=l96 lab=VSS}
T {switch, L=0.5 for low leakage} 2020 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1660 0 0 {name=MSB5 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1630 0 1 {name=l97 lab=OUTB}
C {lab_pin.sym} 280 1660 0 0 {name=l98 lab=D5_B}
C {lab_pin.sym} 320 1690 0 1 {name=l99 lab=T5}
C {lab_pin.sym} 320 1660 0 1 {name=l100 lab=VSS}
T {switch, L=0.5 for low leakage} 340 1700 0 0 0.2 0.2 {}
T {HALF-STEP UNIT} 300 1880 0 0 0.3 0.3 {}
T {One more unit on OUTA outside compare mode puts the zero-offset null on code 31 (span -62 to +64 units).} 300 1910 0 0 0.2 0.2 {}
T {Taking it off while the amplifier compares leaves every trial half a step below its code, so the search ends on the nearest code.} 300 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MUH W=2 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1970 0 1 {name=l200 lab=TH}
C {lab_pin.sym} 280 2000 0 0 {name=l201 lab=NG}
C {lab_pin.sym} 320 2030 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 320 2000 0 1 {name=l203 lab=VSS}
T {a unit like the others} 340 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 2000 0 0 {name=MSH W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1970 0 1 {name=l204 lab=OUTA}
C {lab_pin.sym} 840 2000 0 0 {name=l205 lab=CMPMODE_B}
C {lab_pin.sym} 880 2030 0 1 {name=l206 lab=TH}
C {lab_pin.sym} 880 2000 0 1 {name=l207 lab=VSS}
T {switch, L=0.5 for low leakage} 900 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 2000 0 0 {name=MINVP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 1970 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 1400 2000 0 0 {name=l209 lab=CMPMODE}
C {lab_pin.sym} 1440 2030 0 1 {name=l210 lab=CMPMODE_B}
C {lab_pin.sym} 1440 2000 0 1 {name=l211 lab=VDD}
T {local inverter: the ports keep CMPMODE only} 1460 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2000 0 0 {name=MINVN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 1970 0 1 {name=l212 lab=CMPMODE_B}
C {lab_pin.sym} 1960 2000 0 0 {name=l213 lab=CMPMODE}
C {lab_pin.sym} 2000 2030 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 2000 2000 0 1 {name=l215 lab=VSS}
T {GATE LINE BUFFER} 300 2200 0 0 0.3 0.3 {}
T {MF drives the gates of the bank and the units from the bank's drain node ND. MCD is ten devices of the units' geometry at the ends of the unit column.} 300 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2320 0 0 {name=MF W=40 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2290 0 1 {name=l300 lab=VDD}
C {lab_pin.sym} 280 2320 0 0 {name=l301 lab=ND}
C {lab_pin.sym} 320 2350 0 1 {name=l302 lab=NG}
C {lab_pin.sym} 320 2320 0 1 {name=l303 lab=VSS}
T {lvt follower at 5 uA: NG is charged and held by this current, not by the bank's nA} 340 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 2320 0 0 {name=MFP W=8 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 2290 0 1 {name=l304 lab=VDD}
C {lab_pin.sym} 840 2320 0 0 {name=l305 lab=VG}
C {lab_pin.sym} 880 2350 0 1 {name=l306 lab=FB}
C {lab_pin.sym} 880 2320 0 1 {name=l307 lab=VDD}
T {copy of the core current, 1.7 uA for the follower's sink} 900 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 2320 0 0 {name=MFB W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 2290 0 1 {name=l308 lab=FB}
C {lab_pin.sym} 1400 2320 0 0 {name=l309 lab=FB}
C {lab_pin.sym} 1440 2350 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 1440 2320 0 1 {name=l311 lab=VSS}
T {diode of the follower's sink} 1460 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2320 0 0 {name=MFS W=12 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 2290 0 1 {name=l312 lab=NG}
C {lab_pin.sym} 1960 2320 0 0 {name=l313 lab=FB}
C {lab_pin.sym} 2000 2350 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 2000 2320 0 1 {name=l315 lab=VSS}
T {three times MFB, 5 uA} 2020 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2580 0 0 {name=MCD[9:0] W=2 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2550 0 1 {name=l316 lab=VSS}
C {lab_pin.sym} 280 2580 0 0 {name=l317 lab=ND}
C {lab_pin.sym} 320 2610 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 320 2580 0 1 {name=l319 lab=VSS}
T {4 pF on ND: must exceed the bank's drain charge per volt on NG (about 2.5 pF), or the loop rings} 340 2620 0 0 0.2 0.2 {}
