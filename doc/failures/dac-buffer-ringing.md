# Trim DAC gate buffer rang on the bank's drain charge

The gate line buffer drives NG from the bank's drain node ND through the lvt follower MF. With too little capacitance on ND the loop does not settle. The DAC's start bench on the schematic with ND's capacitor cut to four or six of its ten unit devices (`signoff sim signoff/trim_dac.toml dac_start --schematic`, commit 975a064 with MCD[3:0] or MCD[5:0] in place of MCD[9:0]) gives:

| capacitance on ND | NG peak to peak, 20 to 60 us | settled within 1 mV |
|---|---|---|
| 4 devices, 1.6 pF | 779 to 825 mV | never, at any corner |
| 6 devices, 2.4 pF | 222 to 277 mV | never, at any corner |
| 10 devices, 4 pF (adopted) | 0.58 to 0.83 mV | 6.1 to 10.0 us |

With 1.6 pF NG runs between ground and about 0.8 V in a relaxation cycle.

Cause: the bank's gates are on NG and its drains on ND, and in the kit's model a channel takes a part of its charge from the drain. An operating point of one bank device (nfet_01v8 W=2 L=20) at ss, -40 C, with 0.55 V on the gate and 1.18 V on the drain, gives cdg = -55 fF against cgg = 175 fF, so the 45 devices move about 2.5 pF times the change of NG onto ND. A rise of NG therefore lifts ND, which the follower passes back onto NG. The loop has positive feedback unless ND's own capacitance is well above that. The charge grows with the gate voltage, so an overshoot of NG into moderate inversion makes it worse, and the cycle ends only when the bank pulls ND to ground.

Fix: MCD, ten devices of the units' geometry at the ends of the unit column with their gates on ND, about 4 pF in inversion. They also serve as extra dummies for the column. The follower runs at 5 uA, so its pole on NG (about 17 pF of gates) stays above the loop's crossing.
