# ptat_bias slow to start

With the NMOS pair in place, the start-up bench at ss, -40 C took 49.6 us (10 us ramp) and 57.1 us (200 us ramp) against 20 us, and 9.4 us at tt and 11.0 us at ff, 85 C, where the cell before took about 2 us (`signoff sim signoff/watrim.toml startup --samples 0` at each corner, schematic). The cal_offset bench at ss, -40 C never raised READY for the same reason (`signoff sim signoff/watrim.toml cal_offset --corner ss_cold --samples 0`, schematic).

The start-up kicks VPT only until its copy (node Y) shows that ptat_bias runs, and with the core still off that happens as soon as VPT moves. The kick comes during the supply ramp near 1 V, too low for the cascoded branches to conduct, and ends within 0.5 us. After it the pair's gate NG (9 devices of 80 um2, about 6 pF) is charged only by MB's subthreshold current, which took tens of microseconds to bring NG from 0.06 V to its 0.56 V.

Fix: ptat_bias now starts itself. A weak pull-up (MSP, three pfet_01v8 W=0.42 L=20 in series) holds SU high while NG is low, and MSI pulls VPT down until NG is high enough for MSN (nfet_01v8 W=40 L=0.5) to take SU back to ground. With the cell running SU is below 12 mV at every corner and MSI carries under 5 pA. The same start-up runs then gave 1.6 us at ss, -40 C and 0 us (within the ramp) at tt and ff, 85 C.

A first version had a single pull-up device (W=0.42 L=20). At ss, -40 C and 1.98 V it carried 0.79 uA, MSN could not take SU low, and MSI stayed on, so the ptat bench gave a line figure of 158% at that corner (`signoff sim signoff/watrim.toml ptat --corner ss_cold`, schematic). Three devices in series cut the pull-up to 0.29 uA at most.
