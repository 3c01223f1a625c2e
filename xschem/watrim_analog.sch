v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WATRIM ANALOG TOP} 0 -700 0 0 0.3 0.3 {}
T {every mirror gate on VG; the amplifier reaches VG only through the loop switch in cal_sw} 0 -660 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=HOLD_B}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=TIE}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=TIE_B}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=CMPMODE}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=CMPMODE_B}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=EQ}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=EQ_B}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=D0}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=D1}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=D2}
C {ipin.sym} -400 -210 0 0 {name=p14 lab=D3}
C {ipin.sym} -400 -180 0 0 {name=p15 lab=D4}
C {ipin.sym} -400 -150 0 0 {name=p16 lab=D5}
C {ipin.sym} -400 -120 0 0 {name=p17 lab=D0_B}
C {ipin.sym} -400 -90 0 0 {name=p18 lab=D1_B}
C {ipin.sym} -400 -60 0 0 {name=p19 lab=D2_B}
C {ipin.sym} -400 -30 0 0 {name=p20 lab=D3_B}
C {ipin.sym} -400 0 0 0 {name=p21 lab=D4_B}
C {ipin.sym} -400 30 0 0 {name=p22 lab=D5_B}
C {opin.sym} -400 60 0 0 {name=p23 lab=CMP}
C {opin.sym} -400 90 0 0 {name=p24 lab=CORE_OK}
C {iopin.sym} -400 120 0 0 {name=p25 lab=SRC1}
C {iopin.sym} -400 150 0 0 {name=p26 lab=SRC2}
C {iopin.sym} -400 180 0 0 {name=p27 lab=SRC3}
C {iopin.sym} -400 210 0 0 {name=p28 lab=SRC4}
C {iopin.sym} -400 240 0 0 {name=p29 lab=SNK1}
C {iopin.sym} -400 270 0 0 {name=p30 lab=SNK2}
C {ptat_bias.sym} 400 -500 0 0 {name=xptat}
C {lab_pin.sym} 300 -520 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 300 -500 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 500 -520 0 1 {name=l40 lab=EN}
C {lab_pin.sym} 500 -500 0 1 {name=l41 lab=VPT}
C {err_amp.sym} 800 -500 0 0 {name=xamp}
C {lab_pin.sym} 700 -570 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 700 -550 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 700 -530 0 0 {name=l44 lab=EN}
C {lab_pin.sym} 700 -510 0 0 {name=l45 lab=AINB}
C {lab_pin.sym} 700 -490 0 0 {name=l46 lab=INA}
C {lab_pin.sym} 700 -470 0 0 {name=l47 lab=AOUT}
C {lab_pin.sym} 700 -450 0 0 {name=l48 lab=VPT}
C {lab_pin.sym} 900 -570 0 1 {name=l49 lab=VG}
C {lab_pin.sym} 900 -550 0 1 {name=l50 lab=LOADA}
C {lab_pin.sym} 900 -530 0 1 {name=l51 lab=LOADB}
C {lab_pin.sym} 900 -510 0 1 {name=l52 lab=CMPMODE}
C {lab_pin.sym} 900 -490 0 1 {name=l53 lab=CMPMODE_B}
C {lab_pin.sym} 900 -470 0 1 {name=l54 lab=EQ}
C {lab_pin.sym} 900 -450 0 1 {name=l55 lab=EQ_B}
T {INP is non-inverting: INB up means too much current, so VG must rise} 800 -560 0 0 0.2 0.2 {}
C {trim_dac.sym} 1200 -500 0 0 {name=xdac}
C {lab_pin.sym} 1100 -590 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1100 -570 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1100 -550 0 0 {name=l58 lab=VG}
C {lab_pin.sym} 1100 -530 0 0 {name=l59 lab=VCP}
C {lab_pin.sym} 1100 -510 0 0 {name=l60 lab=D0}
C {lab_pin.sym} 1100 -490 0 0 {name=l61 lab=D1}
C {lab_pin.sym} 1100 -470 0 0 {name=l62 lab=D2}
C {lab_pin.sym} 1100 -450 0 0 {name=l63 lab=D3}
C {lab_pin.sym} 1100 -430 0 0 {name=l64 lab=D4}
C {lab_pin.sym} 1100 -410 0 0 {name=l818 lab=CMPMODE}
C {lab_pin.sym} 1300 -590 0 1 {name=l65 lab=D5}
C {lab_pin.sym} 1300 -570 0 1 {name=l66 lab=D0_B}
C {lab_pin.sym} 1300 -550 0 1 {name=l67 lab=D1_B}
C {lab_pin.sym} 1300 -530 0 1 {name=l68 lab=D2_B}
C {lab_pin.sym} 1300 -510 0 1 {name=l69 lab=D3_B}
C {lab_pin.sym} 1300 -490 0 1 {name=l70 lab=D4_B}
C {lab_pin.sym} 1300 -470 0 1 {name=l71 lab=D5_B}
C {lab_pin.sym} 1300 -450 0 1 {name=l72 lab=LOADA}
C {lab_pin.sym} 1300 -430 0 1 {name=l73 lab=LOADB}
T {a set bit sinks from the diode side and lowers OUT, so CMP high keeps the bit} 1200 -560 0 0 0.2 0.2 {}
C {cas_bias.sym} 800 0 0 0 {name=xcas}
C {lab_pin.sym} 700 -40 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 700 40 0 0 {name=l95 lab=VG}
C {lab_pin.sym} 900 -40 0 1 {name=l96 lab=VCP}
C {lab_pin.sym} 900 0 0 1 {name=l97 lab=VCN}
C {bias_bank.sym} 1200 0 0 0 {name=xbank}
C {lab_pin.sym} 1100 -100 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1100 -60 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1100 -20 0 0 {name=l100 lab=VG}
C {lab_pin.sym} 1100 20 0 0 {name=l101 lab=VCP}
C {lab_pin.sym} 1100 60 0 0 {name=l102 lab=VCN}
C {lab_pin.sym} 1300 -100 0 1 {name=l103 lab=SRC1}
C {lab_pin.sym} 1300 -60 0 1 {name=l104 lab=SRC2}
C {lab_pin.sym} 1300 -20 0 1 {name=l105 lab=SRC3}
C {lab_pin.sym} 1300 20 0 1 {name=l106 lab=SRC4}
C {lab_pin.sym} 1300 60 0 1 {name=l107 lab=SNK1}
C {lab_pin.sym} 1300 100 0 1 {name=l108 lab=SNK2}
T {WIRE LOADS, ESTIMATED} 0 400 0 0 0.3 0.3 {}
C {capa.sym} 60 500 0 0 {name=CWVG value=200f}
C {lab_pin.sym} 60 470 0 0 {name=l109 lab=VG}
C {lab_pin.sym} 60 530 0 0 {name=l110 lab=VSS}
T {VG route across the whole macro} 100 480 0 0 0.2 0.2 {}
C {capa.sym} 260 500 0 0 {name=CWVCP value=50f}
C {lab_pin.sym} 260 470 0 0 {name=l111 lab=VCP}
C {lab_pin.sym} 260 530 0 0 {name=l112 lab=VSS}
C {capa.sym} 460 500 0 0 {name=CWAOUT value=30f}
C {lab_pin.sym} 460 470 0 0 {name=l113 lab=AOUT}
C {lab_pin.sym} 460 530 0 0 {name=l114 lab=VSS}

C {cal_sw.sym} 400 0 0 0 {name=xcal}
C {lab_pin.sym} 320 20 0 0 {name=l609 lab=VDD}
C {lab_pin.sym} 320 40 0 0 {name=l610 lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=l611 lab=INA}
C {lab_pin.sym} 320 80 0 0 {name=l612 lab=INB}
C {lab_pin.sym} 480 20 0 1 {name=l613 lab=AINB}
C {lab_pin.sym} 320 100 0 0 {name=l614 lab=HOLD_B}
C {lab_pin.sym} 320 120 0 0 {name=l615 lab=TIE}
C {lab_pin.sym} 320 140 0 0 {name=l616 lab=TIE_B}
C {lab_pin.sym} 320 160 0 0 {name=l617 lab=CMPMODE}
C {lab_pin.sym} 320 180 0 0 {name=l618 lab=AOUT}
C {lab_pin.sym} 320 200 0 0 {name=l619 lab=VG}
C {lab_pin.sym} 480 40 0 1 {name=l620 lab=CMP}

C {bg_core.sym} 0 -500 0 0 {name=xcore}
C {lab_pin.sym} -80 -560 0 0 {name=l801 lab=VDD}
C {lab_pin.sym} -80 -440 0 0 {name=l802 lab=VSS}
C {lab_pin.sym} -80 -520 0 0 {name=l803 lab=EN}
C {lab_pin.sym} 80 -560 0 1 {name=l804 lab=VG}
C {lab_pin.sym} -80 -480 0 0 {name=l805 lab=VCP}
C {lab_pin.sym} 80 -500 0 1 {name=l806 lab=INA}
C {lab_pin.sym} 80 -460 0 1 {name=l807 lab=INB}
C {lab_pin.sym} 80 -440 0 1 {name=l808 lab=A}
C {startup.sym} 0 0 0 0 {name=xsu}
C {lab_pin.sym} -80 20 0 0 {name=l809 lab=VDD}
C {lab_pin.sym} -80 40 0 0 {name=l810 lab=VSS}
C {lab_pin.sym} -80 60 0 0 {name=l811 lab=EN}
C {lab_pin.sym} -80 80 0 0 {name=l812 lab=HOLD_B}
C {lab_pin.sym} -80 100 0 0 {name=l813 lab=VG}
C {lab_pin.sym} -80 120 0 0 {name=l814 lab=VPT}
C {lab_pin.sym} -80 140 0 0 {name=l815 lab=A}
C {lab_pin.sym} -80 160 0 0 {name=l816 lab=INA}
C {lab_pin.sym} 80 20 0 1 {name=l817 lab=CORE_OK}
