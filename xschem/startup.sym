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
L 4 -80 180 80 180 {}
L 4 -80 0 -80 180 {}
L 4 80 0 80 180 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
T {VDD} -75 16 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {VSS} -75 36 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=EN dir=in}
T {EN} -75 56 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=HOLD_B dir=in}
T {HOLD_B} -75 76 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VG dir=in}
T {VG} -75 96 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VPT dir=inout}
T {VPT} -75 116 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=A dir=in}
T {A} -75 136 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=INA dir=inout}
T {INA} -75 156 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=CORE_OK dir=out}
T {CORE_OK} 75 16 0 1 0.15 0.15 {}
T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
