v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=VG}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=VCP}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=VCN}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=SRC1}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=SRC2}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=SRC3}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=SRC4}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=SNK1}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=SNK2}
T {SOURCES} -60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MSRC1 L=8 W=50.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l13 lab=VG}
C {lab_pin.sym} 20 -170 0 1 {name=l14 lab=a1}
C {lab_pin.sym} 20 -200 0 1 {name=l15 lab=VDD}
T {404 um2, overdrive 0.2 V, 1% wider than M2 to remove the core's own -1% at tt} 160 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MSCAS1 L=1 W=100 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l16 lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=VCP}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=SRC1}
C {lab_pin.sym} 20 0 0 1 {name=l19 lab=VDD}
T {wide lvt near weak inversion,
saturated from a VSD of 0.15 V} 160 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MSRC2 L=8 W=50.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -230 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=l21 lab=VG}
C {lab_pin.sym} 520 -170 0 1 {name=l22 lab=a2}
C {lab_pin.sym} 520 -200 0 1 {name=l23 lab=VDD}
T {as MSRC1} 660 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MSCAS2 L=1 W=100 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 1 {name=l24 lab=a2}
C {lab_pin.sym} 480 0 0 0 {name=l25 lab=VCP}
C {lab_pin.sym} 520 30 0 1 {name=l26 lab=SRC2}
C {lab_pin.sym} 520 0 0 1 {name=l27 lab=VDD}
T {as MSCAS1} 660 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MSRC3 L=8 W=50.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -230 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l29 lab=VG}
C {lab_pin.sym} 1020 -170 0 1 {name=l30 lab=a3}
C {lab_pin.sym} 1020 -200 0 1 {name=l31 lab=VDD}
T {as MSRC1} 1160 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MSCAS3 L=1 W=100 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 1 {name=l32 lab=a3}
C {lab_pin.sym} 980 0 0 0 {name=l33 lab=VCP}
C {lab_pin.sym} 1020 30 0 1 {name=l34 lab=SRC3}
C {lab_pin.sym} 1020 0 0 1 {name=l35 lab=VDD}
T {as MSCAS1} 1160 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MSRC4 L=8 W=50.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -230 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l37 lab=VG}
C {lab_pin.sym} 1520 -170 0 1 {name=l38 lab=a4}
C {lab_pin.sym} 1520 -200 0 1 {name=l39 lab=VDD}
T {as MSRC1} 1660 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MSCAS4 L=1 W=100 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 1 {name=l40 lab=a4}
C {lab_pin.sym} 1480 0 0 0 {name=l41 lab=VCP}
C {lab_pin.sym} 1520 30 0 1 {name=l42 lab=SRC4}
C {lab_pin.sym} 1520 0 0 1 {name=l43 lab=VDD}
T {as MSCAS1} 1660 -25 0 0 0.2 0.2 {}
T {SINK REFERENCE} 1940 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MREF L=8 W=50.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -230 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1980 -200 0 0 {name=l45 lab=VG}
C {lab_pin.sym} 2020 -170 0 1 {name=l46 lab=aref}
C {lab_pin.sym} 2020 -200 0 1 {name=l47 lab=VDD}
T {as MSRC1} 2160 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MRCAS L=1 W=100 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l48 lab=aref}
C {lab_pin.sym} 1980 0 0 0 {name=l49 lab=VCP}
C {lab_pin.sym} 2020 30 0 1 {name=l50 lab=nref}
C {lab_pin.sym} 2020 0 0 1 {name=l51 lab=VDD}
T {as MSCAS1} 2160 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MNCASR L=1 W=50 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 270 0 1 {name=l52 lab=nref}
C {lab_pin.sym} 1980 300 0 0 {name=l53 lab=VCN}
C {lab_pin.sym} 2020 330 0 1 {name=l54 lab=kref}
C {lab_pin.sym} 2020 300 0 1 {name=l55 lab=VSS}
T {as MNCAS1} 2160 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MNREF L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 470 0 1 {name=l56 lab=kref}
C {lab_pin.sym} 1980 500 0 0 {name=l57 lab=nref}
C {lab_pin.sym} 2020 530 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 2020 500 0 1 {name=l59 lab=VSS}
T {as MNSNK1} 2160 475 0 0 0.2 0.2 {}
T {SINKS} -60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNCAS1 L=1 W=50 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l60 lab=SNK1}
C {lab_pin.sym} -20 300 0 0 {name=l61 lab=VCN}
C {lab_pin.sym} 20 330 0 1 {name=l62 lab=k1}
C {lab_pin.sym} 20 300 0 1 {name=l63 lab=VSS}
T {wide, near weak inversion,
saturated from a VDS of 0.15 V} 160 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNSNK1 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 1 {name=l64 lab=k1}
C {lab_pin.sym} -20 500 0 0 {name=l65 lab=nref}
C {lab_pin.sym} 20 530 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l67 lab=VSS}
T {200 um2, overdrive 0.2 V,
matches the reference to 0.3%} 160 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MNCAS2 L=1 W=50 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 270 0 1 {name=l68 lab=SNK2}
C {lab_pin.sym} 480 300 0 0 {name=l69 lab=VCN}
C {lab_pin.sym} 520 330 0 1 {name=l70 lab=k2}
C {lab_pin.sym} 520 300 0 1 {name=l71 lab=VSS}
T {as MNCAS1} 660 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MNSNK2 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 470 0 1 {name=l72 lab=k2}
C {lab_pin.sym} 480 500 0 0 {name=l73 lab=nref}
C {lab_pin.sym} 520 530 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 520 500 0 1 {name=l75 lab=VSS}
T {as MNSNK1} 660 475 0 0 0.2 0.2 {}
T {WIRE LOADS} -400 700 0 0 0.2 0.2 {}
C {capa.sym} -300 800 0 0 {name=CVG m=1 value=50f footprint=1206 device="wire load"}
C {lab_pin.sym} -300 770 0 0 {name=l76 lab=VG}
C {lab_pin.sym} -300 830 0 0 {name=l77 lab=VSS}
T {estimate} -230 790 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=CVCP m=1 value=40f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 770 0 0 {name=l78 lab=VCP}
C {lab_pin.sym} 0 830 0 0 {name=l79 lab=VSS}
T {estimate} 70 790 0 0 0.2 0.2 {}
C {capa.sym} 300 800 0 0 {name=CVCN m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 770 0 0 {name=l80 lab=VCN}
C {lab_pin.sym} 300 830 0 0 {name=l81 lab=VSS}
T {estimate} 370 790 0 0 0.2 0.2 {}
