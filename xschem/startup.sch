v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP AND CORE_OK} 0 -760 0 0 0.3 0.3 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -380 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -350 0 0 {name=p4 lab=HOLD_B}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=VG}
C {iopin.sym} -300 -290 0 0 {name=p6 lab=VPT}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=A}
C {iopin.sym} -300 -230 0 0 {name=p8 lab=INA}
C {opin.sym} -300 -200 0 0 {name=p9 lab=CORE_OK}
T {Q1 CURRENT AGAINST A PTAT REFERENCE (X)} 0 -700 0 0 0.3 0.3 {}
T {X is high once Q1 carries more than a fixed share of its own PTAT current: the node A emitter is compared} 0 -670 0 0 0.2 0.2 {}
T {with a small replica PNP fed from ptat_bias. Both sides are PTAT, so the release follows the core current: 68% of nominal at tt.} 0 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 60 -540 0 0 {name=Q3 model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {lab_pin.sym} 80 -570 0 1 {name=l10 lab=A3}
C {lab_pin.sym} 40 -540 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 80 -510 0 1 {name=l12 lab=VSS}
T {small unit: the same VEB as Q1 at about 1/63 of its current} 100 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -620 0 0 {name=MQB L=2 W=1.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -650 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 -590 0 1 {name=l14 lab=A3}
C {lab_pin.sym} 240 -620 0 0 {name=l15 lab=VPT}
C {lab_pin.sym} 280 -620 0 1 {name=l16 lab=VDD}
T {1 unit (W=1.1, 1/45 of a ptat_bias device) keeps CORE_OK once released} 300 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -620 0 0 {name=MQH[3:0] L=2 W=1.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -650 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 -590 0 1 {name=l18 lab=NQH}
C {lab_pin.sym} 440 -620 0 0 {name=l19 lab=VPT}
C {lab_pin.sym} 480 -620 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -500 0 0 {name=MQS L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -530 0 1 {name=l21 lab=NQH}
C {lab_pin.sym} 480 -470 0 1 {name=l22 lab=A3}
C {lab_pin.sym} 440 -500 0 0 {name=l23 lab=OKR}
C {lab_pin.sym} 480 -500 0 1 {name=l24 lab=VDD}
T {4 more units while CORE_OK is low. W=1.1 centres the release, 57 to 86% of nominal over the corners and crossings, in the 50 to 90% window. The 5:1 hysteresis (30 mV at node A at -40 C) outweighs the kick's own pull on node A} 500 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -660 0 0 {name=MCT[3:0] L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -690 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 880 -630 0 1 {name=l26 lab=CS}
C {lab_pin.sym} 840 -660 0 0 {name=l27 lab=VPT}
C {lab_pin.sym} 880 -660 0 1 {name=l28 lab=VDD}
T {comparator tail, 140 nA: its output must beat the off-state leaks at ff, 85 C} 900 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -540 0 0 {name=MCA L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 -570 0 1 {name=l29 lab=CS}
C {lab_pin.sym} 780 -510 0 1 {name=l30 lab=NCD}
C {lab_pin.sym} 740 -540 0 0 {name=l31 lab=A}
C {lab_pin.sym} 780 -540 0 1 {name=l32 lab=CS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -540 0 0 {name=MCB L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -570 0 1 {name=l33 lab=CS}
C {lab_pin.sym} 980 -510 0 1 {name=l34 lab=X}
C {lab_pin.sym} 940 -540 0 0 {name=l35 lab=A3}
C {lab_pin.sym} 980 -540 0 1 {name=l36 lab=CS}
T {lvt pair, well on source: node A sits at 0.6 to 0.85 V} 1000 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -420 0 0 {name=MCLA L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 -450 0 1 {name=l37 lab=NCD}
C {lab_pin.sym} 780 -390 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 740 -420 0 0 {name=l39 lab=NCD}
C {lab_pin.sym} 780 -420 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 -420 0 0 {name=MCLB L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -450 0 1 {name=l41 lab=X}
C {lab_pin.sym} 980 -390 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 940 -420 0 0 {name=l43 lab=NCD}
C {lab_pin.sym} 980 -420 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -420 0 0 {name=MXOFF L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 -450 0 1 {name=l45 lab=X}
C {lab_pin.sym} 1180 -390 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1140 -420 0 0 {name=l47 lab=EN_B}
C {lab_pin.sym} 1180 -420 0 1 {name=l48 lab=VSS}
T {X and Y start low after a disable, so the kicks start with EN} 1200 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -420 0 0 {name=MXLEAK L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -450 0 1 {name=l49 lab=X}
C {lab_pin.sym} 1380 -390 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1340 -420 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1380 -420 0 1 {name=l52 lab=VSS}
T {off-state leaks: X and Y rest low when nothing runs, so no dead state holds} 1400 -390 0 0 0.2 0.2 {}
T {PTAT_BIAS RUNNING (Y)} 0 -300 0 0 0.3 0.3 {}
T {ptat copy against 1% of the core current (three L=15 in series: a W=0.42 L=20 nfet has no working ss model)} 0 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -160 0 0 {name=MPY L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -190 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 80 -130 0 1 {name=l54 lab=Y}
C {lab_pin.sym} 40 -160 0 0 {name=l55 lab=VPT}
C {lab_pin.sym} 80 -160 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -160 0 0 {name=MSY L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -190 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 280 -130 0 1 {name=l58 lab=NY}
C {lab_pin.sym} 240 -160 0 0 {name=l59 lab=VG}
C {lab_pin.sym} 280 -160 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -40 0 0 {name=MNYD[3:0] L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -70 0 1 {name=l61 lab=NY}
C {lab_pin.sym} 280 -10 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 240 -40 0 0 {name=l63 lab=NY}
C {lab_pin.sym} 280 -40 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 -40 0 0 {name=MNY[2:0] L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -70 0 1 {name=l65 lab=Y,NYM[1:0]}
C {lab_pin.sym} 80 -10 0 1 {name=l66 lab=NYM[1:0],VSS}
C {lab_pin.sym} 40 -40 0 0 {name=l67 lab=NY}
C {lab_pin.sym} 80 -40 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -40 0 0 {name=MYOFF L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -70 0 1 {name=l69 lab=Y}
C {lab_pin.sym} 480 -10 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 440 -40 0 0 {name=l71 lab=EN_B}
C {lab_pin.sym} 480 -40 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 -40 0 0 {name=MYLEAK L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -70 0 1 {name=l73 lab=Y}
C {lab_pin.sym} 680 -10 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 640 -40 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 680 -40 0 1 {name=l76 lab=VSS}
T {DECISION LOGIC} 1600 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -600 0 0 {name=MI1P L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -630 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1680 -570 0 1 {name=l78 lab=XB}
C {lab_pin.sym} 1640 -600 0 0 {name=lq79 lab=VPT}
C {lab_pin.sym} 1680 -600 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -480 0 0 {name=MI1N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -510 0 1 {name=l81 lab=XB}
C {lab_pin.sym} 1680 -450 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1640 -480 0 0 {name=l83 lab=X}
C {lab_pin.sym} 1680 -480 0 1 {name=l84 lab=VSS}
T {X rises only to the comparator's tail node, so an NMOS with a ptat load gives XB; the Y inverter is long} 1700 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -600 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 -630 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1880 -570 0 1 {name=l86 lab=OKR}
C {lab_pin.sym} 1840 -600 0 0 {name=l87 lab=XB}
C {lab_pin.sym} 1880 -600 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -480 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 -510 0 1 {name=l89 lab=OKR}
C {lab_pin.sym} 1880 -450 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1840 -480 0 0 {name=l91 lab=XB}
C {lab_pin.sym} 1880 -480 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -600 0 0 {name=MENP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 -630 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2080 -570 0 1 {name=l94 lab=EN_B}
C {lab_pin.sym} 2040 -600 0 0 {name=l95 lab=EN}
C {lab_pin.sym} 2080 -600 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -480 0 0 {name=MENN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 -510 0 1 {name=l97 lab=EN_B}
C {lab_pin.sym} 2080 -450 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 2040 -480 0 0 {name=l99 lab=EN}
C {lab_pin.sym} 2080 -480 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -600 0 0 {name=MYIP L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2280 -630 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 2280 -570 0 1 {name=l102 lab=YB}
C {lab_pin.sym} 2240 -600 0 0 {name=l103 lab=Y}
C {lab_pin.sym} 2280 -600 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -480 0 0 {name=MYIN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2280 -510 0 1 {name=l105 lab=YB}
C {lab_pin.sym} 2280 -450 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 2240 -480 0 0 {name=l107 lab=Y}
C {lab_pin.sym} 2280 -480 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -600 0 0 {name=MHIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 -630 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 2480 -570 0 1 {name=l110 lab=HOLD}
C {lab_pin.sym} 2440 -600 0 0 {name=l111 lab=HOLD_B}
C {lab_pin.sym} 2480 -600 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -480 0 0 {name=MHIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 -510 0 1 {name=l113 lab=HOLD}
C {lab_pin.sym} 2480 -450 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 2440 -480 0 0 {name=l115 lab=HOLD_B}
C {lab_pin.sym} 2480 -480 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -600 0 0 {name=MXBOFF L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2680 -630 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 2680 -570 0 1 {name=l208 lab=XB}
C {lab_pin.sym} 2640 -600 0 0 {name=l209 lab=EN}
C {lab_pin.sym} 2680 -600 0 1 {name=l210 lab=VDD}
T {XB is pulled high while EN is low. With VPT at VDD and X at ground nothing else drives it, and the OKR inverter would conduct from a floating input.} 2600 -680 0 0 0.2 0.2 {}
T {CORE_OK = OKR and EN and Y} 1600 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -300 0 0 {name=MOK1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -330 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1680 -270 0 1 {name=l118 lab=OKN}
C {lab_pin.sym} 1640 -300 0 0 {name=l119 lab=OKR}
C {lab_pin.sym} 1680 -300 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -300 0 0 {name=MOK2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 -330 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1880 -270 0 1 {name=l122 lab=OKN}
C {lab_pin.sym} 1840 -300 0 0 {name=l123 lab=EN}
C {lab_pin.sym} 1880 -300 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -300 0 0 {name=MOK4P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 -330 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2080 -270 0 1 {name=l126 lab=OKN}
C {lab_pin.sym} 2040 -300 0 0 {name=l127 lab=Y}
C {lab_pin.sym} 2080 -300 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -180 0 0 {name=MOK1N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -210 0 1 {name=l129 lab=OKN}
C {lab_pin.sym} 1680 -150 0 1 {name=l130 lab=NOK}
C {lab_pin.sym} 1640 -180 0 0 {name=l131 lab=OKR}
C {lab_pin.sym} 1680 -180 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -60 0 0 {name=MOK2N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -90 0 1 {name=l133 lab=NOK}
C {lab_pin.sym} 1680 -30 0 1 {name=l134 lab=NOK2}
C {lab_pin.sym} 1640 -60 0 0 {name=l135 lab=EN}
C {lab_pin.sym} 1680 -60 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 60 0 0 {name=MOK4N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 30 0 1 {name=l137 lab=NOK2}
C {lab_pin.sym} 1680 90 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1640 60 0 0 {name=l139 lab=Y}
C {lab_pin.sym} 1680 60 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -300 0 0 {name=MOK3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2280 -330 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 2280 -270 0 1 {name=l142 lab=CORE_OK}
C {lab_pin.sym} 2240 -300 0 0 {name=l143 lab=OKN}
C {lab_pin.sym} 2280 -300 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -180 0 0 {name=MOK3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2280 -210 0 1 {name=l145 lab=CORE_OK}
C {lab_pin.sym} 2280 -150 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 2240 -180 0 0 {name=l147 lab=OKN}
C {lab_pin.sym} 2280 -180 0 1 {name=l148 lab=VSS}
T {KICK_B = not (XB and EN)} 1600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 240 0 0 {name=MK1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 210 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1680 270 0 1 {name=l150 lab=KICK_B}
C {lab_pin.sym} 1640 240 0 0 {name=l151 lab=XB}
C {lab_pin.sym} 1680 240 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1860 240 0 0 {name=MK2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 210 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1880 270 0 1 {name=l154 lab=KICK_B}
C {lab_pin.sym} 1840 240 0 0 {name=l155 lab=EN}
C {lab_pin.sym} 1880 240 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 360 0 0 {name=MK1N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 330 0 1 {name=l157 lab=KICK_B}
C {lab_pin.sym} 1680 390 0 1 {name=l158 lab=NKK}
C {lab_pin.sym} 1640 360 0 0 {name=l159 lab=XB}
C {lab_pin.sym} 1680 360 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 480 0 0 {name=MK2N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 450 0 1 {name=l161 lab=NKK}
C {lab_pin.sym} 1680 510 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1640 480 0 0 {name=l163 lab=EN}
C {lab_pin.sym} 1680 480 0 1 {name=l164 lab=VSS}
T {KICKPT = YB and EN} 1600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 660 0 0 {name=MP1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 630 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1680 690 0 1 {name=l166 lab=KPN}
C {lab_pin.sym} 1640 660 0 0 {name=l167 lab=YB}
C {lab_pin.sym} 1680 660 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1860 660 0 0 {name=MP2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 630 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1880 690 0 1 {name=l170 lab=KPN}
C {lab_pin.sym} 1840 660 0 0 {name=l171 lab=EN}
C {lab_pin.sym} 1880 660 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 780 0 0 {name=MP1N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 750 0 1 {name=l173 lab=KPN}
C {lab_pin.sym} 1680 810 0 1 {name=l174 lab=NKP}
C {lab_pin.sym} 1640 780 0 0 {name=l175 lab=YB}
C {lab_pin.sym} 1680 780 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 900 0 0 {name=MP2N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 870 0 1 {name=l177 lab=NKP}
C {lab_pin.sym} 1680 930 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1640 900 0 0 {name=l179 lab=EN}
C {lab_pin.sym} 1680 900 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2060 660 0 0 {name=MP3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 630 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 2080 690 0 1 {name=l182 lab=KICKPT}
C {lab_pin.sym} 2040 660 0 0 {name=l183 lab=KPN}
C {lab_pin.sym} 2080 660 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2060 780 0 0 {name=MP3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 750 0 1 {name=l185 lab=KICKPT}
C {lab_pin.sym} 2080 810 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 2040 780 0 0 {name=l187 lab=KPN}
C {lab_pin.sym} 2080 780 0 1 {name=l188 lab=VSS}
T {KICKS} 0 140 0 0 0.3 0.3 {}
T {The core is started through the amplifier: current into INA makes the amplifier pull VG down} 0 170 0 0 0.2 0.2 {}
T {with its own output stage, so the kick never fights the loop and the Miller capacitor is not wound up.} 0 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 280 0 0 {name=MKA L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 250 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 80 310 0 1 {name=l190 lab=NKA}
C {lab_pin.sym} 40 280 0 0 {name=l191 lab=KICK_B}
C {lab_pin.sym} 80 280 0 1 {name=l192 lab=VDD}
T {about 0.7 uA: INA 60 mV up while the core is off, node A only 2 mV once Q1 conducts} 100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 400 0 0 {name=MKAH L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 370 0 1 {name=l193 lab=NKA}
C {lab_pin.sym} 80 430 0 1 {name=l194 lab=INA}
C {lab_pin.sym} 40 400 0 0 {name=l195 lab=HOLD}
C {lab_pin.sym} 80 400 0 1 {name=l196 lab=VDD}
T {HOLD opens the kick path, so nothing disturbs the comparator} 100 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 280 0 0 {name=MKPT L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 250 0 1 {name=l197 lab=VPT}
C {lab_pin.sym} 480 310 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 440 280 0 0 {name=l199 lab=KICKPT}
C {lab_pin.sym} 480 280 0 1 {name=l200 lab=VSS}
T {starts ptat_bias and stops once it runs, so the reference is not inflated at release} 500 250 0 0 0.2 0.2 {}
T {WIRE LOADS, ESTIMATED} 0 500 0 0 0.3 0.3 {}
C {capa.sym} 60 600 0 0 {name=CWX value=10f}
C {lab_pin.sym} 60 570 0 0 {name=l201 lab=X}
C {lab_pin.sym} 60 630 0 0 {name=l202 lab=VSS}
C {capa.sym} 260 600 0 0 {name=CWY value=10f}
C {lab_pin.sym} 260 570 0 0 {name=l203 lab=Y}
C {lab_pin.sym} 260 630 0 0 {name=l204 lab=VSS}
C {capa.sym} 460 600 0 0 {name=CWA3 value=10f}
C {lab_pin.sym} 460 570 0 0 {name=l205 lab=A3}
C {lab_pin.sym} 460 630 0 0 {name=l206 lab=VSS}
