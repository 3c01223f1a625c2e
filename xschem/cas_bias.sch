v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=VG}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VCP}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VCN}
T {VCN BRANCH} -60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MCOPY L=8 W=11.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=VG}
C {lab_pin.sym} 20 -170 0 1 {name=l8 lab=VCN}
C {lab_pin.sym} 20 -200 0 1 {name=l9 lab=VDD}
T {narrow copy, 2.4 uA at VSD near 0.8 V, keeps the block under 5 uA
and adds only 0.5 pF to VG. Not cascoded, because a copy
cascoded on VCP can hold the block at zero current.} 160 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNREP L=1 W=12.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=VCN}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=VCN}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=zn}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=VSS}
T {sink cascode at the same current density, so VGS tracks it} 160 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNSET L=6 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l14 lab=zn}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=VCN}
C {lab_pin.sym} 20 230 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l17 lab=VSS}
T {long and in triode, its VDS sets the sink mirror VDS near 0.3 V} 160 175 0 0 0.2 0.2 {}
T {VCP BRANCH} 1040 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=MPSET L=2 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -230 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1080 -200 0 0 {name=l19 lab=VCP}
C {lab_pin.sym} 1120 -170 0 1 {name=l20 lab=yp}
C {lab_pin.sym} 1120 -200 0 1 {name=l21 lab=VDD}
T {long and in triode, its VSD sets the mirror VSD near 0.3 V} 1260 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MPREP L=1 W=25 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -30 0 1 {name=l22 lab=yp}
C {lab_pin.sym} 1080 0 0 0 {name=l23 lab=VCP}
C {lab_pin.sym} 1120 30 0 1 {name=l24 lab=VCP}
C {lab_pin.sym} 1120 0 0 1 {name=l25 lab=VDD}
T {source cascode at the same current density and body bias} 1260 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MNCAS L=1 W=12.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 170 0 1 {name=l26 lab=VCP}
C {lab_pin.sym} 1080 200 0 0 {name=l27 lab=VCN}
C {lab_pin.sym} 1120 230 0 1 {name=l28 lab=zb}
C {lab_pin.sym} 1120 200 0 1 {name=l29 lab=VSS}
T {same pair as MNREP and MNSET, so the VCP diode runs at the same current} 1260 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MNSINK L=6 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 370 0 1 {name=l30 lab=zb}
C {lab_pin.sym} 1080 400 0 0 {name=l31 lab=VCN}
C {lab_pin.sym} 1120 430 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1120 400 0 1 {name=l33 lab=VSS}
T {copy of MNSET} 1260 375 0 0 0.2 0.2 {}
T {SUPPLY TRACKING} 1040 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=CVP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l34 lab=VCP}
C {lab_pin.sym} 1100 630 0 0 {name=l35 lab=VDD}
T {5 pF to VDD, 4.5 pF at low cap: against the branch's 145 kohm
VCP then follows 1 MHz supply ripple at least as closely as VG.
MIM rather than MOS, so no DC operating point sees it.
Bottom plate on VDD keeps its substrate capacitance off VCP.} 1260 575 0 0 0.2 0.2 {}
