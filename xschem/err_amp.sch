v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 130 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 160 0 0 {name=p3 lab=EN}
C {ipin.sym} 40 190 0 0 {name=p4 lab=INP}
C {ipin.sym} 40 220 0 0 {name=p5 lab=INM}
C {iopin.sym} 40 250 0 0 {name=p6 lab=OUT}
C {iopin.sym} 40 280 0 0 {name=p7 lab=VPT}
C {iopin.sym} 40 310 0 0 {name=p8 lab=VG}
C {iopin.sym} 40 340 0 0 {name=p9 lab=LOADA}
C {iopin.sym} 40 370 0 0 {name=p10 lab=LOADB}
C {ipin.sym} 40 400 0 0 {name=p11 lab=CMPMODE}
C {ipin.sym} 40 430 0 0 {name=p12 lab=CMPMODE_B}
C {ipin.sym} 40 460 0 0 {name=p13 lab=EQ}
C {ipin.sym} 40 490 0 0 {name=p14 lab=EQ_B}
T {OUT rises with INP. LOADA is the load diode (INM side), LOADB the first-stage output.
VG and CMPMODE are not used inside: the second stage runs from VPT.} 300 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MINM W=12.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 70 0 1 {name=l1 lab=CS}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=INM}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=LOADA}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=CS}
T {25 um2: offset sigma 3.3 mV with the load; L=2 for gain} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 100 0 0 {name=MINP W=12.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 70 0 1 {name=l5 lab=CS}
C {lab_pin.sym} 840 100 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 880 130 0 1 {name=l7 lab=LOADB}
C {lab_pin.sym} 880 100 0 1 {name=l8 lab=CS}
T {25 um2: offset sigma 3.3 mV with the load; L=2 for gain} 900 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 100 0 0 {name=MEN W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1400 100 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 1440 130 0 1 {name=l11 lab=VT}
C {lab_pin.sym} 1440 100 0 1 {name=l12 lab=VDD}
T {cuts the tail leakage at EN low, 2 mV drop} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 100 0 0 {name=MT[2:0] W=50 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 70 0 1 {name=l13 lab=VT}
C {lab_pin.sym} 1960 100 0 0 {name=l14 lab=VPT}
C {lab_pin.sym} 2000 130 0 1 {name=l15 lab=CS}
C {lab_pin.sym} 2000 100 0 1 {name=l16 lab=VDD}
T {tail: 3 PTAT units, 2.8 uA at tt} 2020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 360 0 0 {name=ML1[2:0] W=4 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 330 0 1 {name=l17 lab=LOADA}
C {lab_pin.sym} 280 360 0 0 {name=l18 lab=LOADA}
C {lab_pin.sym} 320 390 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 360 0 1 {name=l20 lab=VSS}
T {36 um2 a side; lvt keeps the pair saturated at ff_hot} 340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 360 0 0 {name=ML2[2:0] W=4 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 330 0 1 {name=l21 lab=LOADB}
C {lab_pin.sym} 840 360 0 0 {name=l22 lab=LOADA}
C {lab_pin.sym} 880 390 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 880 360 0 1 {name=l24 lab=VSS}
T {36 um2 a side; lvt keeps the pair saturated at ff_hot} 900 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 360 0 0 {name=M6[12:0] W=4 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 330 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 1400 360 0 0 {name=l26 lab=LOADB}
C {lab_pin.sym} 1440 390 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1440 360 0 1 {name=l28 lab=VSS}
T {13 load units: trip point near the diode voltage} 1460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 360 0 0 {name=M7[6:0] W=50 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1960 360 0 0 {name=l30 lab=VPT}
C {lab_pin.sym} 2000 390 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 2000 360 0 1 {name=l32 lab=VDD}
T {7 PTAT units: gm2 goes as 1/R like gm1} 2020 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 620 0 0 {name=CC model=cap_mim_m3_1 W=53 L=53 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 590 0 0 {name=l33 lab=LOADB}
C {lab_pin.sym} 300 650 0 0 {name=l34 lab=CF}
T {5.6 pF: unity gain 0.3 MHz at tt} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 620 0 0 {name=MZ W=1 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 590 0 1 {name=l35 lab=CF}
C {lab_pin.sym} 840 620 0 0 {name=l36 lab=CMPMODE_B}
C {lab_pin.sym} 880 650 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 880 620 0 1 {name=l38 lab=VSS}
T {about 5/gm2: the zero sits on the VG pole} 900 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 620 0 0 {name=MEQ W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 590 0 1 {name=l39 lab=LOADA}
C {lab_pin.sym} 1400 620 0 0 {name=l40 lab=EQ}
C {lab_pin.sym} 1440 650 0 1 {name=l41 lab=LOADB}
C {lab_pin.sym} 1440 620 0 1 {name=l42 lab=VSS}
T {eq switch, small charge} 1460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 620 0 0 {name=MEQD W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 590 0 1 {name=l43 lab=LOADB}
C {lab_pin.sym} 1960 620 0 0 {name=l44 lab=EQ_B}
C {lab_pin.sym} 2000 650 0 1 {name=l45 lab=LOADB}
C {lab_pin.sym} 2000 620 0 1 {name=l46 lab=VSS}
T {half-size dummy takes back the eq charge} 2020 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=MOFFN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 850 0 1 {name=l47 lab=LOADB}
C {lab_pin.sym} 280 880 0 0 {name=l48 lab=ENB}
C {lab_pin.sym} 320 910 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 320 880 0 1 {name=l50 lab=VSS}
T {second stage off at EN low} 340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 880 0 0 {name=MOFFP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 850 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 840 880 0 0 {name=l52 lab=EN}
C {lab_pin.sym} 880 910 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 880 880 0 1 {name=l54 lab=VDD}
T {OUT to VDD at EN low} 900 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 880 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 850 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1400 880 0 0 {name=l56 lab=EN}
C {lab_pin.sym} 1440 910 0 1 {name=l57 lab=ENB}
C {lab_pin.sym} 1440 880 0 1 {name=l58 lab=VDD}
T {EN inverter, minimum size} 1460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 880 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 850 0 1 {name=l59 lab=ENB}
C {lab_pin.sym} 1960 880 0 0 {name=l60 lab=EN}
C {lab_pin.sym} 2000 910 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 2000 880 0 1 {name=l62 lab=VSS}
T {EN inverter, minimum size} 2020 920 0 0 0.2 0.2 {}
