v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
L 4 100 -40 100 40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDD dir=inout}
T {VDD} -95 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSS dir=inout}
T {VSS} -95 -6 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=EN dir=in}
T {EN} 95 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VPT dir=inout}
T {VPT} 95 -6 0 1 0.15 0.15 {}
T {@symname} 0 45 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -65 0 0 0.2 0.2 {hcenter=true}
