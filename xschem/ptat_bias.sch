v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 130 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 160 0 0 {name=p3 lab=EN}
C {iopin.sym} 40 190 0 0 {name=p4 lab=VPT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MA W=50 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=VPT}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=VPT}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=VDD}
T {W/L 25 at 0.93 uA, weak inversion like the input pair, so n VT cancels in gm1} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 100 0 0 {name=MB[7:0] W=50 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 70 0 1 {name=l5 lab=SB}
C {lab_pin.sym} 840 100 0 0 {name=l6 lab=VPT}
C {lab_pin.sym} 880 130 0 1 {name=l7 lab=ND}
C {lab_pin.sym} 880 100 0 1 {name=l8 lab=SB}
T {K = 8 units of MA, well on source: I = n VT ln K / R} 900 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 100 0 0 {name=R[13:0] W=2 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 70 0 1 {name=l9 lab=r12,r11,r10,r9,r8,r7,r6,r5,r4,r3,r2,r1,r0,VDD}
C {lab_pin.sym} 1420 130 0 1 {name=l10 lab=SB,r12,r11,r10,r9,r8,r7,r6,r5,r4,r3,r2,r1,r0}
C {lab_pin.sym} 1400 100 0 0 {name=l11 lab=VSS}
T {14 x 10 kohm units: 0.93 uA a branch at tt} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 100 0 0 {name=MN1 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 70 0 1 {name=l12 lab=NN}
C {lab_pin.sym} 1960 100 0 0 {name=l13 lab=NN}
C {lab_pin.sym} 2000 130 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 2000 100 0 1 {name=l15 lab=VSS}
T {1:1 mirror, long L for equal branches} 2020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=MN2 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 330 0 1 {name=l16 lab=VPT}
C {lab_pin.sym} 280 360 0 0 {name=l17 lab=NN}
C {lab_pin.sym} 320 390 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 320 360 0 1 {name=l19 lab=VSS}
T {1:1 mirror, long L for equal branches} 340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 360 0 0 {name=MEN W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 330 0 1 {name=l20 lab=NN}
C {lab_pin.sym} 840 360 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 880 390 0 1 {name=l22 lab=ND}
C {lab_pin.sym} 880 360 0 1 {name=l23 lab=VSS}
T {cuts the lvt leakage of MB at EN low (100 nA at ff_hot)} 900 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 360 0 0 {name=MOFFP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 330 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1400 360 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 1440 390 0 1 {name=l26 lab=VPT}
C {lab_pin.sym} 1440 360 0 1 {name=l27 lab=VDD}
T {VPT to VDD at EN low} 1460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 360 0 0 {name=MOFFN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 330 0 1 {name=l28 lab=NN}
C {lab_pin.sym} 1960 360 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 2000 390 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 2000 360 0 1 {name=l31 lab=VSS}
T {NMOS side off at EN low} 2020 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 620 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 590 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 280 620 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 320 650 0 1 {name=l34 lab=ENB}
C {lab_pin.sym} 320 620 0 1 {name=l35 lab=VDD}
T {EN inverter, minimum size} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 620 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 590 0 1 {name=l36 lab=ENB}
C {lab_pin.sym} 840 620 0 0 {name=l37 lab=EN}
C {lab_pin.sym} 880 650 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 880 620 0 1 {name=l39 lab=VSS}
T {EN inverter, minimum size} 900 660 0 0 0.2 0.2 {}
