v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CALIBRATION SWITCHES} 0 -560 0 0 0.3 0.3 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -380 0 0 {name=p3 lab=INA}
C {ipin.sym} -300 -350 0 0 {name=p4 lab=INB}
C {opin.sym} -300 -320 0 0 {name=p5 lab=AINB}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=HOLD_B}
C {ipin.sym} -300 -230 0 0 {name=p8 lab=TIE}
C {ipin.sym} -300 -200 0 0 {name=p9 lab=TIE_B}
C {ipin.sym} -300 -170 0 0 {name=p10 lab=CMPMODE}
C {ipin.sym} -300 -140 0 0 {name=p11 lab=AOUT}
C {iopin.sym} -300 -110 0 0 {name=p12 lab=VG}
C {opin.sym} -300 -80 0 0 {name=p13 lab=CMP}
T {LOOP SWITCH} 0 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -380 0 0 {name=MLOOP L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -410 0 1 {name=l14 lab=AOUT}
C {lab_pin.sym} 80 -350 0 1 {name=l15 lab=VG}
C {lab_pin.sym} 40 -380 0 0 {name=l16 lab=HOLD_B}
C {lab_pin.sym} 80 -380 0 1 {name=l17 lab=VSS}
T {NMOS alone: VGS above 1.1 V at every corner, about 1.3 kohm on, pole above 7 MHz with VG} 100 -420 0 0 0.2 0.2 {}
T {L=1 keeps off-state leakage well under the 1 mV droop over the hold} 100 -400 0 0 0.2 0.2 {}
T {HOLD high opens the loop: VG stays on its own gate capacitance} 100 -330 0 0 0.2 0.2 {}
T {INPUT TIE} 600 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -380 0 0 {name=MTIEB L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -410 0 1 {name=l22 lab=INB}
C {lab_pin.sym} 680 -350 0 1 {name=l23 lab=AINB}
C {lab_pin.sym} 640 -380 0 0 {name=l24 lab=TIE_B}
C {lab_pin.sym} 680 -380 0 1 {name=l25 lab=VSS}
T {normal mode: amplifier input on INB} 700 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -260 0 0 {name=MTIEA L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -290 0 1 {name=l26 lab=INA}
C {lab_pin.sym} 680 -230 0 1 {name=l27 lab=AINB}
C {lab_pin.sym} 640 -260 0 0 {name=l28 lab=TIE}
C {lab_pin.sym} 680 -260 0 1 {name=l29 lab=VSS}
T {compare mode: both inputs on INA, the amplifier reads its own offset} 700 -290 0 0 0.2 0.2 {}
T {COMPARATOR READ} 0 -120 0 0 0.3 0.3 {}
T {PMOS pair against the held VG: CMPN falls when AOUT is above VG, which is the loop's own null} 0 -90 0 0 0.2 0.2 {}
T {so the trip does not depend on a logic threshold; no current outside compare mode} 0 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 0 0 0 {name=MRP1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 40 0 0 0 {name=l60 lab=AOUT}
C {lab_pin.sym} 80 30 0 1 {name=l61 lab=CMPN}
C {lab_pin.sym} 80 0 0 1 {name=l62 lab=VDD}
T {L=4 W=1: about 0.4 uA at VG, 2 um2 keeps the gate charge on VG small} 100 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MRV L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -30 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l64 lab=VG}
C {lab_pin.sym} 280 30 0 1 {name=l65 lab=CMPD}
C {lab_pin.sym} 280 0 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=MRP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -30 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 640 0 0 0 {name=l68 lab=CMPMODE}
C {lab_pin.sym} 680 30 0 1 {name=l69 lab=CMPN}
C {lab_pin.sym} 680 0 0 1 {name=l70 lab=VDD}
T {holds CMPN high, so CMP low, outside compare mode} 700 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 120 0 0 {name=MRN1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 90 0 1 {name=l71 lab=CMPN}
C {lab_pin.sym} 40 120 0 0 {name=l72 lab=CMPD}
C {lab_pin.sym} 80 150 0 1 {name=l73 lab=NRS}
C {lab_pin.sym} 80 120 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 120 0 0 {name=MRND L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 90 0 1 {name=l75 lab=CMPD}
C {lab_pin.sym} 240 120 0 0 {name=l76 lab=CMPD}
C {lab_pin.sym} 280 150 0 1 {name=l77 lab=NRS}
C {lab_pin.sym} 280 120 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 240 0 0 {name=MRN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 210 0 1 {name=l79 lab=NRS}
C {lab_pin.sym} 40 240 0 0 {name=l80 lab=CMPMODE}
C {lab_pin.sym} 80 270 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 80 240 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=MRP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -30 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 480 30 0 1 {name=l47 lab=CMP}
C {lab_pin.sym} 440 0 0 0 {name=l48 lab=CMPN}
C {lab_pin.sym} 480 0 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 120 0 0 {name=MRN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 90 0 1 {name=l50 lab=CMP}
C {lab_pin.sym} 480 150 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 440 120 0 0 {name=l52 lab=CMPN}
C {lab_pin.sym} 480 120 0 1 {name=l53 lab=VSS}
T {WIRE LOADS, ESTIMATED} 700 -120 0 0 0.3 0.3 {}
C {capa.sym} 760 0 0 0 {name=CWAOUT value=20f}
C {lab_pin.sym} 760 -30 0 0 {name=l54 lab=AOUT}
C {lab_pin.sym} 760 30 0 0 {name=l55 lab=VSS}
C {capa.sym} 860 0 0 0 {name=CWAIN value=10f}
C {lab_pin.sym} 860 -30 0 0 {name=l56 lab=AINB}
C {lab_pin.sym} 860 30 0 0 {name=l57 lab=VSS}
