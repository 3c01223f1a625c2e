v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP AND CORE_OK} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -380 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -350 0 0 {name=p4 lab=HOLD_B}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=VG}
C {iopin.sym} -300 -290 0 0 {name=p6 lab=VPT}
C {iopin.sym} -300 -260 0 0 {name=p7 lab=INA}
C {opin.sym} -300 -230 0 0 {name=p8 lab=CORE_OK}
T {CORE CURRENT AGAINST PTAT REFERENCE (X)} 0 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -540 0 0 {name=MSENSE L=16 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -570 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 80 -510 0 1 {name=l10 lab=X}
C {lab_pin.sym} 40 -540 0 0 {name=l11 lab=VG}
C {lab_pin.sym} 80 -540 0 1 {name=l12 lab=VDD}
T {0.45 uA at nominal core current: X slews fast enough to stop the kick near 68%} 100 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -540 0 0 {name=MPREF L=2 W=17.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -570 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 480 -510 0 1 {name=l14 lab=NR}
C {lab_pin.sym} 440 -540 0 0 {name=l15 lab=VPT}
C {lab_pin.sym} 480 -540 0 1 {name=l16 lab=VDD}
T {copy of the ptat_bias unit} 500 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -420 0 0 {name=MNDIO[4:0] L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -450 0 1 {name=l17 lab=NR}
C {lab_pin.sym} 480 -390 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 440 -420 0 0 {name=l19 lab=NR}
C {lab_pin.sym} 480 -420 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 -300 0 0 {name=MREF1[3:0] L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -330 0 1 {name=l21 lab=X}
C {lab_pin.sym} 80 -270 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 40 -300 0 0 {name=l23 lab=NR}
C {lab_pin.sym} 80 -300 0 1 {name=l24 lab=VSS}
T {4 of 5 units: re-engage near 55% of nominal} 100 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -420 0 0 {name=MHYS L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -450 0 1 {name=l25 lab=X}
C {lab_pin.sym} 280 -390 0 1 {name=l26 lab=NH}
C {lab_pin.sym} 240 -420 0 0 {name=l27 lab=XB}
C {lab_pin.sym} 280 -420 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 -300 0 0 {name=MREF2 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -330 0 1 {name=l29 lab=NH}
C {lab_pin.sym} 280 -270 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 240 -300 0 0 {name=l31 lab=NR}
C {lab_pin.sym} 280 -300 0 1 {name=l32 lab=VSS}
T {1 unit added while CORE_OK is low: release near 68% of nominal at 27 C} 300 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -300 0 0 {name=MXOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -330 0 1 {name=l33 lab=X}
C {lab_pin.sym} 680 -270 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 640 -300 0 0 {name=l35 lab=EN_B}
C {lab_pin.sym} 680 -300 0 1 {name=l36 lab=VSS}
T {X and Y start low after a disable, so the kicks start with EN} 700 -330 0 0 0.2 0.2 {}
T {PTAT_BIAS RUNNING (Y)} 0 -200 0 0 0.3 0.3 {}
T {ptat copy against 1% of the core current (three L=15 in series: a W=0.42 L=20 nfet has no working ss model): Y stays high with the core at its maximum} 0 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -80 0 0 {name=MPY L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -110 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 80 -50 0 1 {name=l38 lab=Y}
C {lab_pin.sym} 40 -80 0 0 {name=l39 lab=VPT}
C {lab_pin.sym} 80 -80 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -80 0 0 {name=MSY L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -110 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 280 -50 0 1 {name=l42 lab=NY}
C {lab_pin.sym} 240 -80 0 0 {name=l43 lab=VG}
C {lab_pin.sym} 280 -80 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=MNYD[3:0] L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 10 0 1 {name=l45 lab=NY}
C {lab_pin.sym} 280 70 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 240 40 0 0 {name=l47 lab=NY}
C {lab_pin.sym} 280 40 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 40 0 0 {name=MNY[2:0] L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 10 0 1 {name=l49 lab=Y,NYM[1:0]}
C {lab_pin.sym} 80 70 0 1 {name=l50 lab=NYM[1:0],VSS}
C {lab_pin.sym} 40 40 0 0 {name=l51 lab=NY}
C {lab_pin.sym} 80 40 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 40 0 0 {name=MYOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 10 0 1 {name=l53 lab=Y}
C {lab_pin.sym} 480 70 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 440 40 0 0 {name=l55 lab=EN_B}
C {lab_pin.sym} 480 40 0 1 {name=l56 lab=VSS}
T {DECISION LOGIC} 1000 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -540 0 0 {name=MI1P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -570 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1080 -510 0 1 {name=l58 lab=XB}
C {lab_pin.sym} 1040 -540 0 0 {name=l59 lab=X}
C {lab_pin.sym} 1080 -540 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -420 0 0 {name=MI1N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -450 0 1 {name=l61 lab=XB}
C {lab_pin.sym} 1080 -390 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1040 -420 0 0 {name=l63 lab=X}
C {lab_pin.sym} 1080 -420 0 1 {name=l64 lab=VSS}
T {long first inverters: X and Y move slowly near the trip point} 1100 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -540 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -570 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1280 -510 0 1 {name=l66 lab=OKR}
C {lab_pin.sym} 1240 -540 0 0 {name=l67 lab=XB}
C {lab_pin.sym} 1280 -540 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -420 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -450 0 1 {name=l69 lab=OKR}
C {lab_pin.sym} 1280 -390 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1240 -420 0 0 {name=l71 lab=XB}
C {lab_pin.sym} 1280 -420 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -540 0 0 {name=MENP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1480 -510 0 1 {name=l74 lab=EN_B}
C {lab_pin.sym} 1440 -540 0 0 {name=l75 lab=EN}
C {lab_pin.sym} 1480 -540 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -420 0 0 {name=MENN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -450 0 1 {name=l77 lab=EN_B}
C {lab_pin.sym} 1480 -390 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1440 -420 0 0 {name=l79 lab=EN}
C {lab_pin.sym} 1480 -420 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -540 0 0 {name=MYIP L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -570 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1680 -510 0 1 {name=l82 lab=YB}
C {lab_pin.sym} 1640 -540 0 0 {name=l83 lab=Y}
C {lab_pin.sym} 1680 -540 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -420 0 0 {name=MYIN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -450 0 1 {name=l85 lab=YB}
C {lab_pin.sym} 1680 -390 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1640 -420 0 0 {name=l87 lab=Y}
C {lab_pin.sym} 1680 -420 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -540 0 0 {name=MHIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 -570 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1880 -510 0 1 {name=l90 lab=HOLD}
C {lab_pin.sym} 1840 -540 0 0 {name=l91 lab=HOLD_B}
C {lab_pin.sym} 1880 -540 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -420 0 0 {name=MHIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 -450 0 1 {name=l93 lab=HOLD}
C {lab_pin.sym} 1880 -390 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1840 -420 0 0 {name=l95 lab=HOLD_B}
C {lab_pin.sym} 1880 -420 0 1 {name=l96 lab=VSS}
T {CORE_OK = OKR and EN and Y} 1000 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -240 0 0 {name=MOK1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -270 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1080 -210 0 1 {name=l98 lab=OKN}
C {lab_pin.sym} 1040 -240 0 0 {name=l99 lab=OKR}
C {lab_pin.sym} 1080 -240 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -240 0 0 {name=MOK2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -270 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1280 -210 0 1 {name=l102 lab=OKN}
C {lab_pin.sym} 1240 -240 0 0 {name=l103 lab=EN}
C {lab_pin.sym} 1280 -240 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -240 0 0 {name=MOK4P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -270 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1480 -210 0 1 {name=l106 lab=OKN}
C {lab_pin.sym} 1440 -240 0 0 {name=l107 lab=Y}
C {lab_pin.sym} 1480 -240 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -120 0 0 {name=MOK1N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -150 0 1 {name=l109 lab=OKN}
C {lab_pin.sym} 1080 -90 0 1 {name=l110 lab=NOK}
C {lab_pin.sym} 1040 -120 0 0 {name=l111 lab=OKR}
C {lab_pin.sym} 1080 -120 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=MOK2N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -30 0 1 {name=l113 lab=NOK}
C {lab_pin.sym} 1080 30 0 1 {name=l114 lab=NOK2}
C {lab_pin.sym} 1040 0 0 0 {name=l115 lab=EN}
C {lab_pin.sym} 1080 0 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 120 0 0 {name=MOK4N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 90 0 1 {name=l117 lab=NOK2}
C {lab_pin.sym} 1080 150 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1040 120 0 0 {name=l119 lab=Y}
C {lab_pin.sym} 1080 120 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -240 0 0 {name=MOK3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -270 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1680 -210 0 1 {name=l122 lab=CORE_OK}
C {lab_pin.sym} 1640 -240 0 0 {name=l123 lab=OKN}
C {lab_pin.sym} 1680 -240 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -120 0 0 {name=MOK3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -150 0 1 {name=l125 lab=CORE_OK}
C {lab_pin.sym} 1680 -90 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1640 -120 0 0 {name=l127 lab=OKN}
C {lab_pin.sym} 1680 -120 0 1 {name=l128 lab=VSS}
T {KICK_B = not (XB and EN)} 1000 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 300 0 0 {name=MK1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 270 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1080 330 0 1 {name=l130 lab=KICK_B}
C {lab_pin.sym} 1040 300 0 0 {name=l131 lab=XB}
C {lab_pin.sym} 1080 300 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 300 0 0 {name=MK2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 270 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1280 330 0 1 {name=l134 lab=KICK_B}
C {lab_pin.sym} 1240 300 0 0 {name=l135 lab=EN}
C {lab_pin.sym} 1280 300 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 420 0 0 {name=MK1N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 390 0 1 {name=l137 lab=KICK_B}
C {lab_pin.sym} 1080 450 0 1 {name=l138 lab=NKK}
C {lab_pin.sym} 1040 420 0 0 {name=l139 lab=XB}
C {lab_pin.sym} 1080 420 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 540 0 0 {name=MK2N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 510 0 1 {name=l141 lab=NKK}
C {lab_pin.sym} 1080 570 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1040 540 0 0 {name=l143 lab=EN}
C {lab_pin.sym} 1080 540 0 1 {name=l144 lab=VSS}
T {KICKPT = YB and EN} 1000 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 720 0 0 {name=MP1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 690 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1080 750 0 1 {name=l146 lab=KPN}
C {lab_pin.sym} 1040 720 0 0 {name=l147 lab=YB}
C {lab_pin.sym} 1080 720 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 720 0 0 {name=MP2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 690 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1280 750 0 1 {name=l150 lab=KPN}
C {lab_pin.sym} 1240 720 0 0 {name=l151 lab=EN}
C {lab_pin.sym} 1280 720 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 840 0 0 {name=MP1N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 810 0 1 {name=l153 lab=KPN}
C {lab_pin.sym} 1080 870 0 1 {name=l154 lab=NKP}
C {lab_pin.sym} 1040 840 0 0 {name=l155 lab=YB}
C {lab_pin.sym} 1080 840 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 960 0 0 {name=MP2N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 930 0 1 {name=l157 lab=NKP}
C {lab_pin.sym} 1080 990 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 1040 960 0 0 {name=l159 lab=EN}
C {lab_pin.sym} 1080 960 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 720 0 0 {name=MP3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 690 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1480 750 0 1 {name=l162 lab=KICKPT}
C {lab_pin.sym} 1440 720 0 0 {name=l163 lab=KPN}
C {lab_pin.sym} 1480 720 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 840 0 0 {name=MP3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 810 0 1 {name=l165 lab=KICKPT}
C {lab_pin.sym} 1480 870 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 1440 840 0 0 {name=l167 lab=KPN}
C {lab_pin.sym} 1480 840 0 1 {name=l168 lab=VSS}
T {KICKS} 0 200 0 0 0.3 0.3 {}
T {The core is started through the amplifier: current into INA makes the amplifier pull VG down} 0 230 0 0 0.2 0.2 {}
T {with its own output stage, so the kick never fights the loop and the Miller capacitor is not wound up.} 0 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 340 0 0 {name=MKA L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 310 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 80 370 0 1 {name=l170 lab=NKA}
C {lab_pin.sym} 40 340 0 0 {name=l171 lab=KICK_B}
C {lab_pin.sym} 80 340 0 1 {name=l172 lab=VDD}
T {about 1.5 uA: INA 50 mV up while the core is off, a few mV once Q1 conducts} 100 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 460 0 0 {name=MKAH L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 430 0 1 {name=l173 lab=NKA}
C {lab_pin.sym} 80 490 0 1 {name=l174 lab=INA}
C {lab_pin.sym} 40 460 0 0 {name=l175 lab=HOLD}
C {lab_pin.sym} 80 460 0 1 {name=l176 lab=VDD}
T {HOLD opens the kick path, so nothing disturbs the comparator} 100 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 340 0 0 {name=MKPT L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 310 0 1 {name=l177 lab=VPT}
C {lab_pin.sym} 480 370 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 440 340 0 0 {name=l179 lab=KICKPT}
C {lab_pin.sym} 480 340 0 1 {name=l180 lab=VSS}
T {starts ptat_bias and stops once it runs, so the reference is not inflated at release} 500 310 0 0 0.2 0.2 {}
T {WIRE LOADS, ESTIMATED} 0 560 0 0 0.3 0.3 {}
C {capa.sym} 60 660 0 0 {name=CWX value=10f}
C {lab_pin.sym} 60 630 0 0 {name=l181 lab=X}
C {lab_pin.sym} 60 690 0 0 {name=l182 lab=VSS}
C {capa.sym} 260 660 0 0 {name=CWY value=10f}
C {lab_pin.sym} 260 630 0 0 {name=l183 lab=Y}
C {lab_pin.sym} 260 690 0 0 {name=l184 lab=VSS}
