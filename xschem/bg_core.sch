v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CURRENT-MODE BANDGAP CORE} 0 -560 0 0 0.4 0.4 {}
T {I = VT ln8 / R1 + VEB1 / R2, R2 = R2x1 + R2x2} 0 -520 0 0 0.25 0.25 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -380 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 -350 0 0 {name=p4 lab=VG}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=VCP}
C {opin.sym} -300 -290 0 0 {name=p6 lab=INA}
C {opin.sym} -300 -260 0 0 {name=p7 lab=INB}
C {opin.sym} -300 -230 0 0 {name=p8 lab=A}
T {MIRROR} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -380 0 0 {name=M1 L=8 W=50 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -410 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 40 -380 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 80 -350 0 1 {name=l3 lab=DA}
C {lab_pin.sym} 80 -380 0 1 {name=l4 lab=VDD}
T {400 um2, overdrive near 0.2 V: M1/M2 match 0.4% sigma} 100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -380 0 0 {name=M2 L=8 W=50 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -410 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 440 -380 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 480 -350 0 1 {name=l7 lab=DB}
C {lab_pin.sym} 480 -380 0 1 {name=l8 lab=VDD}
T {same W and L as every bank source} 500 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -280 0 0 {name=MC1 L=1 W=100 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -310 0 1 {name=l9 lab=DA}
C {lab_pin.sym} 40 -280 0 0 {name=l10 lab=VCP}
C {lab_pin.sym} 80 -250 0 1 {name=l11 lab=A}
C {lab_pin.sym} 80 -280 0 1 {name=l12 lab=VDD}
T {lvt, same as every bank cascode: M1 and the bank see one VSD} 100 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -280 0 0 {name=MC2 L=1 W=100 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -310 0 1 {name=l13 lab=DB}
C {lab_pin.sym} 440 -280 0 0 {name=l14 lab=VCP}
C {lab_pin.sym} 480 -250 0 1 {name=l15 lab=B}
C {lab_pin.sym} 480 -280 0 1 {name=l16 lab=VDD}
T {POWER-DOWN} 800 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -380 0 0 {name=MPD L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -410 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 840 -380 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 880 -350 0 1 {name=l19 lab=VG}
C {lab_pin.sym} 880 -380 0 1 {name=l20 lab=VDD}
T {EN low: VG to VDD turns off every mirror. Long and narrow: its off-state leakage would droop the held VG at ff, 85 C} 900 -420 0 0 0.2 0.2 {}
T {PNP PAIR 1:8} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 60 -80 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 80 -110 0 1 {name=l21 lab=A}
C {lab_pin.sym} 40 -80 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 80 -50 0 1 {name=l23 lab=VSS}
T {one unit, centre of the 5 x 5 array (3 x 3 with a dummy ring)} 100 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 460 -80 0 0 {name=Q2[7:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -110 0 1 {name=l24 lab=E2}
C {lab_pin.sym} 440 -80 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 480 -50 0 1 {name=l26 lab=VSS}
T {eight units: dVBE = VT ln 8 = 53.8 mV at 27 C} 500 -130 0 0 0.2 0.2 {}
T {RESISTORS: res_high_po_2p85 units L=47.1, 5.51 kohm each, a width that the kit draws} 0 40 0 0 0.3 0.3 {}
T {2.85 um width keeps tap-ratio mismatch low, heads under 5% of a unit} 0 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 460 180 0 0 {name=R1[1:0] L=47.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 460 150 0 0 {name=l27 lab=B,NR1}
C {lab_pin.sym} 460 210 0 0 {name=l28 lab=NR1,E2}
C {lab_pin.sym} 440 180 0 0 {name=l29 lab=VSS}
T {R1 = 2 units = 11.0 kohm: 4.9 uA PTAT} 480 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 60 180 0 0 {name=R2A1[8:0] L=47.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 60 150 0 0 {name=l30 lab=A,NA1[7:0]}
C {lab_pin.sym} 60 210 0 0 {name=l31 lab=NA1[7:0],INA}
C {lab_pin.sym} 40 180 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 60 300 0 0 {name=R2A2[16:0] L=47.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 60 270 0 0 {name=l33 lab=INA,NA2[15:0]}
C {lab_pin.sym} 60 330 0 0 {name=l34 lab=NA2[15:0],VSS}
C {lab_pin.sym} 40 300 0 0 {name=l35 lab=VSS}
T {R2 = 26 units = 143 kohm: 5.1 uA CTAT, R2/R1 = 13 centres the curvature} 80 230 0 0 0.2 0.2 {}
T {tap ratio k = 17/26 = 0.65 puts INA near 0.47 V} 80 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 260 180 0 0 {name=R2B1[8:0] L=47.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 260 150 0 0 {name=l36 lab=B,NB1[7:0]}
C {lab_pin.sym} 260 210 0 0 {name=l37 lab=NB1[7:0],INB}
C {lab_pin.sym} 240 180 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 260 300 0 0 {name=R2B2[16:0] L=47.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 260 270 0 0 {name=l39 lab=INB,NB2[15:0]}
C {lab_pin.sym} 260 330 0 0 {name=l40 lab=NB2[15:0],VSS}
C {lab_pin.sym} 240 300 0 0 {name=l41 lab=VSS}
