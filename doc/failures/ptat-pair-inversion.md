# ptat_bias pair in moderate inversion

The law I = n VT ln 8 / R holds only while both devices of the pair are in weak inversion. MA (pfet_01v8_lvt W=50 L=2) carries 0.87 uA at tt, where its gm/Id times VT is 0.47 against about 0.75 deep in weak inversion. With both PMOS branches cascoded and MA left at that size, the drop across R grew to 108 mV and the branch current rose only 19% from -40 to 85 C at tt. These figures come from operating points of the cell alone at tt, with ideal cascode biases, from the schematic netlist.

MA cannot simply be made wider. Its gate is VPT, and every PTAT copy in the amplifier and the start-up is sized against it, so at the same VSG a wider MA carries the same current density as the copies do.

Fix: the pair moved to the NMOS side, where W/L 20 (nfet_01v8 W=40 L=2) is enough for weak inversion at 0.87 uA. Their bodies sit on VSS, so the law becomes VT ln 8 / R and the slope factor drops out. MA stays the same device and keeps VSD = VSG as a diode, with a stacked diode (MCA) below it, so the copies see VPT as before.

A first NMOS version used lvt cascodes with their gates on NG (a self-cascode). The threshold difference between nfet_01v8 and nfet_01v8_lvt left only 0.10 to 0.12 V at the pair's drains, so MNB, whose source sits 54 mV up on R, ran in triode at 0.04 to 0.07 V. Over the sizes tried the current rose 23% to 36% from -40 to 85 C and moved 0.6% to 1.4% from 1.62 to 1.98 V at tt (operating points of the cell alone, schematic), with the law hanging on MNB's drain voltage. The cascode gate now comes from its own diode (MNV, W=1 L=6, fed by one PTAT unit), which puts the pair's drains at 0.17 to 0.29 V at every corner.
