v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDD dir=inout}
T {VDD} -95 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
T {VSS} -95 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=EN dir=in}
T {EN} -95 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INP dir=in}
T {INP} -95 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=INM dir=in}
T {INM} -95 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=OUT dir=inout}
T {OUT} -95 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VPT dir=inout}
T {VPT} -95 44 0 0 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=VG dir=inout}
T {VG} 95 -76 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=LOADA dir=inout}
T {LOADA} 95 -56 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=LOADB dir=inout}
T {LOADB} 95 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=CMPMODE dir=in}
T {CMPMODE} 95 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=CMPMODE_B dir=in}
T {CMPMODE_B} 95 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=EQ dir=in}
T {EQ} 95 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=EQ_B dir=in}
T {EQ_B} 95 44 0 1 0.15 0.15 {}
T {@symname} 0 95 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -115 0 0 0.2 0.2 {hcenter=true}
