v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=EN dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=VG dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VCP dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=INA dir=out}
B 5 77.5 37.5 82.5 42.5 {name=INB dir=out}
B 5 77.5 57.5 82.5 62.5 {name=A dir=out}
T {VDD} -75 -66 0 0 0.15 0.15 {}
T {VSS} -75 54 0 0 0.15 0.15 {}
T {EN} -75 -26 0 0 0.15 0.15 {}
T {VCP} -75 14 0 0 0.15 0.15 {}
T {VG} 75 -66 0 1 0.15 0.15 {}
T {INA} 75 -6 0 1 0.15 0.15 {}
T {INB} 75 34 0 1 0.15 0.15 {}
T {A} 75 54 0 1 0.15 0.15 {}
T {@symname} 0 -100 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
