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
T {FOLDED ERROR AMPLIFIER} 300 -160 0 0 0.3 0.3 {}
T {OUT rises with INP. LOADA and LOADB are the fold nodes, where the trim DAC takes its currents. MA is the PMOS mirror diode, MB the first-stage output.
OUT is a PMOS common source from VDD and Cc returns to MB, so above the loop bandwidth OUT follows VDD. VG and CMPMODE are not used inside.} 300 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MINM W=12.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 70 0 1 {name=l1 lab=LOADA}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=INM}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=CS}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=CS}
T {25 um2: offset sigma near 3.3 mV; well on CS} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 100 0 0 {name=MINP W=12.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 70 0 1 {name=l5 lab=LOADB}
C {lab_pin.sym} 840 100 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 880 130 0 1 {name=l7 lab=CS}
C {lab_pin.sym} 880 100 0 1 {name=l8 lab=CS}
T {25 um2: offset sigma near 3.3 mV; well on CS} 900 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 100 0 0 {name=MT[2:0] W=50 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 70 0 1 {name=l9 lab=CS}
C {lab_pin.sym} 1400 100 0 0 {name=l10 lab=VPT}
C {lab_pin.sym} 1440 130 0 1 {name=l11 lab=VT}
C {lab_pin.sym} 1440 100 0 1 {name=l12 lab=VDD}
T {tail: 3 PTAT units, 2.8 uA at tt} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 100 0 0 {name=MEN W=40 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 70 0 1 {name=l13 lab=VT}
C {lab_pin.sym} 1960 100 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 2000 130 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 2000 100 0 1 {name=l16 lab=VDD}
T {cuts the lvt leakage of the VPT units at EN low; 1 mV at 6.5 uA, because every mV here is 3% of their current} 2020 140 0 0 0.2 0.2 {}
T {FOLDING SINKS AND THEIR BIAS} 300 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=MSA[2:0] W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 330 0 1 {name=l17 lab=LOADA}
C {lab_pin.sym} 280 360 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 320 390 0 1 {name=l19 lab=SA}
C {lab_pin.sym} 320 360 0 1 {name=l20 lab=VSS}
T {weak inversion: gm R = I R / n VT holds over temperature} 340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 860 360 0 0 {name=RSA[7:0] L=47.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 860 330 0 0 {name=l21 lab=SA,NSA[6:0]}
C {lab_pin.sym} 860 390 0 0 {name=l22 lab=NSA[6:0],VSS}
C {lab_pin.sym} 840 360 0 0 {name=l23 lab=VSS}
T {8 units, 44 kohm: 0.12 V at tt} 900 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 360 0 0 {name=MSB[2:0] W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 330 0 1 {name=l24 lab=LOADB}
C {lab_pin.sym} 1400 360 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 1440 390 0 1 {name=l26 lab=SB}
C {lab_pin.sym} 1440 360 0 1 {name=l27 lab=VSS}
T {sink: the pair current plus 1.4 uA} 1460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1980 360 0 0 {name=RSB[7:0] L=47.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 330 0 0 {name=l28 lab=SB,NSB[6:0]}
C {lab_pin.sym} 1980 390 0 0 {name=l29 lab=NSB[6:0],VSS}
C {lab_pin.sym} 1960 360 0 0 {name=l30 lab=VSS}
T {as RSA} 2020 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 620 0 0 {name=MBP[2:0] W=50 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 590 0 1 {name=l31 lab=VCN}
C {lab_pin.sym} 280 620 0 0 {name=l32 lab=VPT}
C {lab_pin.sym} 320 650 0 1 {name=l33 lab=VT}
C {lab_pin.sym} 320 620 0 1 {name=l34 lab=VDD}
T {3 PTAT units, so the fold current follows the tail} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 860 620 0 0 {name=RX[3:0] L=47.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 860 590 0 0 {name=l35 lab=VCN,NX[2:0]}
C {lab_pin.sym} 860 650 0 0 {name=l36 lab=NX[2:0],NB}
C {lab_pin.sym} 840 620 0 0 {name=l37 lab=VSS}
T {lifts the cascode gates; with lvt cascodes LOADA sits near 0.25 V} 900 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 620 0 0 {name=MBN[2:0] W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 590 0 1 {name=l38 lab=NB}
C {lab_pin.sym} 1400 620 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 1440 650 0 1 {name=l40 lab=SBN}
C {lab_pin.sym} 1440 620 0 1 {name=l41 lab=VSS}
T {diode: copy of one sink side} 1460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1980 620 0 0 {name=RBN[7:0] L=47.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 590 0 0 {name=l42 lab=SBN,NBN[6:0]}
C {lab_pin.sym} 1980 650 0 0 {name=l43 lab=NBN[6:0],VSS}
C {lab_pin.sym} 1960 620 0 0 {name=l44 lab=VSS}
T {as RSA} 2020 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=MCNB W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 850 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 280 880 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 320 910 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 320 880 0 1 {name=l48 lab=VSS}
T {holds NB} 340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 880 0 0 {name=MCVN W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 850 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 840 880 0 0 {name=l50 lab=VCN}
C {lab_pin.sym} 880 910 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 880 880 0 1 {name=l52 lab=VSS}
T {holds the cascode gates} 900 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 880 0 0 {name=MCN7 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 850 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1400 880 0 0 {name=l54 lab=N7}
C {lab_pin.sym} 1440 910 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1440 880 0 1 {name=l56 lab=VSS}
T {holds N7 against the supply} 1460 920 0 0 0.2 0.2 {}
T {CASCODES AND PMOS MIRROR} 300 1070 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1140 0 0 {name=MCA W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1110 0 1 {name=l57 lab=MA}
C {lab_pin.sym} 280 1140 0 0 {name=l58 lab=VCN}
C {lab_pin.sym} 320 1170 0 1 {name=l59 lab=LOADA}
C {lab_pin.sym} 320 1140 0 1 {name=l60 lab=VSS}
T {lvt: a VGS below the sink bias} 340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1140 0 0 {name=MCB W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1110 0 1 {name=l61 lab=MB}
C {lab_pin.sym} 840 1140 0 0 {name=l62 lab=VCN}
C {lab_pin.sym} 880 1170 0 1 {name=l63 lab=LOADB}
C {lab_pin.sym} 880 1140 0 1 {name=l64 lab=VSS}
T {lvt: a VGS below the sink bias} 900 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1140 0 0 {name=MMA[1:0] W=25 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 1110 0 1 {name=l65 lab=MA}
C {lab_pin.sym} 1400 1140 0 0 {name=l66 lab=MA}
C {lab_pin.sym} 1440 1170 0 1 {name=l67 lab=PA}
C {lab_pin.sym} 1440 1140 0 1 {name=l68 lab=VDD}
T {diode side, weak inversion like the sinks} 1460 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 1140 0 0 {name=MMB[1:0] W=25 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 1110 0 1 {name=l69 lab=MB}
C {lab_pin.sym} 1960 1140 0 0 {name=l70 lab=MA}
C {lab_pin.sym} 2000 1170 0 1 {name=l71 lab=PB}
C {lab_pin.sym} 2000 1140 0 1 {name=l72 lab=VDD}
T {mirror output: drives the second stage} 2020 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 1400 0 0 {name=RMA[12:0] L=47.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1370 0 0 {name=l73 lab=VDD,NMA[11:0]}
C {lab_pin.sym} 300 1430 0 0 {name=l74 lab=NMA[11:0],PA}
C {lab_pin.sym} 280 1400 0 0 {name=l75 lab=VSS}
T {13 units, 72 kohm: 0.1 V at 1.4 uA} 340 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 860 1400 0 0 {name=RMB[12:0] L=47.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 860 1370 0 0 {name=l76 lab=VDD,NMB[11:0]}
C {lab_pin.sym} 860 1430 0 0 {name=l77 lab=NMB[11:0],PB}
C {lab_pin.sym} 840 1400 0 0 {name=l78 lab=VSS}
T {as RMA} 900 1440 0 0 0.2 0.2 {}
T {SECOND STAGE} 300 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1660 0 0 {name=M6 W=25 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1630 0 1 {name=l79 lab=OUT}
C {lab_pin.sym} 280 1660 0 0 {name=l80 lab=MB}
C {lab_pin.sym} 320 1690 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 320 1660 0 1 {name=l82 lab=VDD}
T {one mirror unit: with OUT at VG, MB sits within 10 mV of MA} 340 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1660 0 0 {name=M7[2:0] W=16 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1630 0 1 {name=l83 lab=OUT}
C {lab_pin.sym} 840 1660 0 0 {name=l84 lab=N7}
C {lab_pin.sym} 880 1690 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 880 1660 0 1 {name=l86 lab=VSS}
T {6 times the diode, 5.6 uA at tt; L=8 so that VG follows VDD at 1 MHz} 900 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1660 0 0 {name=MBP7 W=50 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 1630 0 1 {name=l87 lab=N7}
C {lab_pin.sym} 1400 1660 0 0 {name=l88 lab=VPT}
C {lab_pin.sym} 1440 1690 0 1 {name=l89 lab=VT}
C {lab_pin.sym} 1440 1660 0 1 {name=l90 lab=VDD}
T {one PTAT unit} 1460 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1660 0 0 {name=MB7 W=8 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 1630 0 1 {name=l91 lab=N7}
C {lab_pin.sym} 1960 1660 0 0 {name=l92 lab=N7}
C {lab_pin.sym} 2000 1690 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2000 1660 0 1 {name=l94 lab=VSS}
T {own diode: OUT kicks N7 through M7, and on NB that made the comparator ring} 2020 1700 0 0 0.2 0.2 {}
T {COMPENSATION AND EQUALISER} 300 1850 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1920 0 0 {name=CC model=cap_mim_m3_1 W=53 L=53 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1890 0 0 {name=l95 lab=MB}
C {lab_pin.sym} 300 1950 0 0 {name=l96 lab=CF}
T {5.6 pF: top plate on MB} 340 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1920 0 0 {name=MZ W=1 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1890 0 1 {name=l97 lab=CF}
C {lab_pin.sym} 840 1920 0 0 {name=l98 lab=CMPMODE_B}
C {lab_pin.sym} 880 1950 0 1 {name=l99 lab=OUT}
C {lab_pin.sym} 880 1920 0 1 {name=l100 lab=VSS}
T {nulling resistor, opens in comparator mode} 900 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1920 0 0 {name=MEQ W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 1890 0 1 {name=l101 lab=MA}
C {lab_pin.sym} 1400 1920 0 0 {name=l102 lab=EQ_B}
C {lab_pin.sym} 1440 1950 0 1 {name=l103 lab=MB}
C {lab_pin.sym} 1440 1920 0 1 {name=l104 lab=VDD}
T {eq switch, lvt for the 0.7 V VSG at ss_cold} 1460 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 1920 0 0 {name=MEQD W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 1890 0 1 {name=l105 lab=MB}
C {lab_pin.sym} 1960 1920 0 0 {name=l106 lab=EQ}
C {lab_pin.sym} 2000 1950 0 1 {name=l107 lab=MB}
C {lab_pin.sym} 2000 1920 0 1 {name=l108 lab=VDD}
T {half-size dummy takes back the eq charge} 2020 1960 0 0 0.2 0.2 {}
T {POWER-DOWN} 300 2110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2180 0 0 {name=MOFFP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2150 0 1 {name=l109 lab=OUT}
C {lab_pin.sym} 280 2180 0 0 {name=l110 lab=EN}
C {lab_pin.sym} 320 2210 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 320 2180 0 1 {name=l112 lab=VDD}
T {OUT to VDD at EN low} 340 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 2180 0 0 {name=MOFFM W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 2150 0 1 {name=l113 lab=MB}
C {lab_pin.sym} 840 2180 0 0 {name=l114 lab=EN}
C {lab_pin.sym} 880 2210 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 880 2180 0 1 {name=l116 lab=VDD}
T {second stage off at EN low} 900 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 2180 0 0 {name=MOFFN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 2150 0 1 {name=l117 lab=NB}
C {lab_pin.sym} 1400 2180 0 0 {name=l118 lab=ENB}
C {lab_pin.sym} 1440 2210 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1440 2180 0 1 {name=l120 lab=VSS}
T {NB and, through RX, VCN low at EN low} 1460 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2440 0 0 {name=MIP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2410 0 1 {name=l121 lab=ENB}
C {lab_pin.sym} 280 2440 0 0 {name=l122 lab=EN}
C {lab_pin.sym} 320 2470 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 320 2440 0 1 {name=l124 lab=VDD}
T {EN inverter} 340 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 2440 0 0 {name=MIN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 2410 0 1 {name=l125 lab=ENB}
C {lab_pin.sym} 840 2440 0 0 {name=l126 lab=EN}
C {lab_pin.sym} 880 2470 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 880 2440 0 1 {name=l128 lab=VSS}
T {EN inverter} 900 2480 0 0 0.2 0.2 {}
