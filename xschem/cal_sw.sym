v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 -80 220 80 220 {}
L 4 -80 0 -80 220 {}
L 4 80 0 80 220 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
T {VDD} -75 16 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {VSS} -75 36 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=INA dir=in}
T {INA} -75 56 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=INB dir=in}
T {INB} -75 76 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=AINB dir=out}
T {AINB} 75 16 0 1 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=HOLD_B dir=in}
T {HOLD_B} -75 96 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=TIE dir=in}
T {TIE} -75 116 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=TIE_B dir=in}
T {TIE_B} -75 136 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=CMPMODE dir=in}
T {CMPMODE} -75 156 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=AOUT dir=in}
T {AOUT} -75 176 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=VG dir=inout}
T {VG} -75 196 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=CMP dir=out}
T {CMP} 75 36 0 1 0.15 0.15 {}
T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 225 0 0 0.2 0.2 {hcenter=true}
