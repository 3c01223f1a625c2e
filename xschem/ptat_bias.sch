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
T {PTAT PAIR} 300 -120 0 0 0.3 0.3 {}
T {I = VT ln 8 / R: MNA and MNB in weak inversion with their bodies on VSS, so the slope factor drops out.} 300 -80 0 0 0.2 0.2 {}
T {Cascodes hold MA and MB at one drain voltage (VPT) and MNA and MNB at another (NAD = NBD).} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MA W=50 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=VPT}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=VPT}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=VDD}
T {VPT diode at VSD = VSG, the unit that every PTAT copy is ratioed to} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 100 0 0 {name=MB W=50 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 70 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 840 100 0 0 {name=l6 lab=VPT}
C {lab_pin.sym} 880 130 0 1 {name=l7 lab=PB}
C {lab_pin.sym} 880 100 0 1 {name=l8 lab=VDD}
T {1:1 with MA} 900 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 100 0 0 {name=MNA W=40 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 70 0 1 {name=l9 lab=NAD}
C {lab_pin.sym} 1400 100 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 1440 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1440 100 0 1 {name=l12 lab=VSS}
T {W/L 20: gm/Id within 20% of its weak-inversion value at every corner} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 100 0 0 {name=MNB[7:0] W=40 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 70 0 1 {name=l13 lab=NBD}
C {lab_pin.sym} 1960 100 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 2000 130 0 1 {name=l15 lab=SR}
C {lab_pin.sym} 2000 100 0 1 {name=l16 lab=VSS}
T {K = 8 units of MNA} 2020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2540 100 0 0 {name=R[13:0] L=47.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2540 70 0 0 {name=l17 lab=SR,r[12:0]}
C {lab_pin.sym} 2540 130 0 0 {name=l18 lab=r[12:0],VSS}
C {lab_pin.sym} 2520 100 0 0 {name=l19 lab=VSS}
T {14 units of 5.51 kohm as in the core: 0.87 uA a branch at tt} 2580 140 0 0 0.2 0.2 {}
T {CASCODES} 300 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 360 0 0 {name=MCA W=50 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 330 0 1 {name=l20 lab=VPT}
C {lab_pin.sym} 280 360 0 0 {name=l21 lab=CP}
C {lab_pin.sym} 320 390 0 1 {name=l22 lab=CP}
C {lab_pin.sym} 320 360 0 1 {name=l23 lab=VPT}
T {stacked diode, well on source: CP sits one VSG below VPT} 340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 360 0 0 {name=MCB W=50 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 330 0 1 {name=l24 lab=PB}
C {lab_pin.sym} 840 360 0 0 {name=l25 lab=CP}
C {lab_pin.sym} 880 390 0 1 {name=l26 lab=NG}
C {lab_pin.sym} 880 360 0 1 {name=l27 lab=PB}
T {same size and current as MCA, so PB follows VPT} 900 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 360 0 0 {name=MNCA W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 330 0 1 {name=l28 lab=NG}
C {lab_pin.sym} 1400 360 0 0 {name=l29 lab=CN}
C {lab_pin.sym} 1440 390 0 1 {name=l30 lab=NAD}
C {lab_pin.sym} 1440 360 0 1 {name=l31 lab=VSS}
T {NAD at 0.17 to 0.27 V keeps MNB saturated above R} 1460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 360 0 0 {name=MNCB W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 330 0 1 {name=l32 lab=CP}
C {lab_pin.sym} 1960 360 0 0 {name=l33 lab=CN}
C {lab_pin.sym} 2000 390 0 1 {name=l34 lab=NBD}
C {lab_pin.sym} 2000 360 0 1 {name=l35 lab=VSS}
T {same as MNCA} 2020 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 620 0 0 {name=MPV W=50 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 590 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 280 620 0 0 {name=l37 lab=VPT}
C {lab_pin.sym} 320 650 0 1 {name=l38 lab=CN}
C {lab_pin.sym} 320 620 0 1 {name=l39 lab=VDD}
T {one PTAT unit into MNV} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 620 0 0 {name=MNV W=1 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 590 0 1 {name=l40 lab=CN}
C {lab_pin.sym} 840 620 0 0 {name=l41 lab=CN}
C {lab_pin.sym} 880 650 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 880 620 0 1 {name=l43 lab=VSS}
T {long diode in strong inversion: its overdrive sets NAD and NBD} 900 660 0 0 0.2 0.2 {}
T {START} 1420 500 0 0 0.3 0.3 {}
T {The start-up's kick on VPT ends as soon as VPT moves, too early for the 6 pF on NG, so the cell starts itself.} 1420 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 620 0 0 {name=MSP[2:0] W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 590 0 1 {name=l44 lab=VDD,sp[1],sp[0]}
C {lab_pin.sym} 1400 620 0 0 {name=l45 lab=ENB}
C {lab_pin.sym} 1440 650 0 1 {name=l46 lab=sp[1],sp[0],SU}
C {lab_pin.sym} 1440 620 0 1 {name=l47 lab=VDD}
T {three in series: a weak pull-up (0.3 uA at most) that MSN outruns} 1460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 620 0 0 {name=MSN W=40 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 590 0 1 {name=l48 lab=SU}
C {lab_pin.sym} 1960 620 0 0 {name=l49 lab=NG}
C {lab_pin.sym} 2000 650 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 2000 620 0 1 {name=l51 lab=VSS}
T {takes SU low once NG is up} 2020 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 620 0 0 {name=MSI W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2560 590 0 1 {name=l52 lab=VPT}
C {lab_pin.sym} 2520 620 0 0 {name=l53 lab=SU}
C {lab_pin.sym} 2560 650 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 2560 620 0 1 {name=l55 lab=VSS}
T {pulls VPT down while NG is low} 2580 660 0 0 0.2 0.2 {}
T {POWER-DOWN} 300 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 880 0 0 {name=MOFFP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 850 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 280 880 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 320 910 0 1 {name=l58 lab=VPT}
C {lab_pin.sym} 320 880 0 1 {name=l59 lab=VDD}
T {VPT to VDD at EN low} 340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 880 0 0 {name=MOFFC W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 850 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 840 880 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 880 910 0 1 {name=l62 lab=CP}
C {lab_pin.sym} 880 880 0 1 {name=l63 lab=VDD}
T {CP to VDD at EN low} 900 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 880 0 0 {name=MOFFN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 850 0 1 {name=l64 lab=NG}
C {lab_pin.sym} 1400 880 0 0 {name=l65 lab=ENB}
C {lab_pin.sym} 1440 910 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1440 880 0 1 {name=l67 lab=VSS}
T {NG to VSS at EN low. MNV holds CN at MPV's leakage (0.3 to 0.45 V) while MNA and MNB are off} 1460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 880 0 0 {name=MSOFF W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 850 0 1 {name=l68 lab=SU}
C {lab_pin.sym} 1960 880 0 0 {name=l69 lab=ENB}
C {lab_pin.sym} 2000 910 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2000 880 0 1 {name=l71 lab=VSS}
T {SU low at EN low} 2020 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1140 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1110 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 280 1140 0 0 {name=l73 lab=EN}
C {lab_pin.sym} 320 1170 0 1 {name=l74 lab=ENB}
C {lab_pin.sym} 320 1140 0 1 {name=l75 lab=VDD}
T {EN inverter, minimum size} 340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1140 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1110 0 1 {name=l76 lab=ENB}
C {lab_pin.sym} 840 1140 0 0 {name=l77 lab=EN}
C {lab_pin.sym} 880 1170 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 880 1140 0 1 {name=l79 lab=VSS}
T {EN inverter, minimum size} 900 1180 0 0 0.2 0.2 {}
