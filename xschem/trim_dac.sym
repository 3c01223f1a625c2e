v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 -100 110 100 110 {}
L 4 -100 -110 -100 110 {}
L 4 100 -110 100 110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VDD dir=inout}
T {VDD} -95 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VSS dir=inout}
T {VSS} -95 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VG dir=inout}
T {VG} -95 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VCP dir=inout}
T {VCP} -95 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=D0 dir=in}
T {D0} -95 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=D1 dir=in}
T {D1} -95 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=D2 dir=in}
T {D2} -95 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=D3 dir=in}
T {D3} -95 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=D4 dir=in}
T {D4} -95 64 0 0 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=D5 dir=in}
T {D5} 95 -96 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=D0_B dir=in}
T {D0_B} 95 -76 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=D1_B dir=in}
T {D1_B} 95 -56 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=D2_B dir=in}
T {D2_B} 95 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=D3_B dir=in}
T {D3_B} 95 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=D4_B dir=in}
T {D4_B} 95 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=D5_B dir=in}
T {D5_B} 95 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=OUTA dir=inout}
T {OUTA} 95 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=OUTB dir=inout}
T {OUTB} 95 64 0 1 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=CMPMODE dir=in}
T {CMPMODE} -95 84 0 0 0.15 0.15 {}
T {@symname} 0 115 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -135 0 0 0.2 0.2 {hcenter=true}
