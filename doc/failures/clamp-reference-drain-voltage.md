# Clamp reference copy at another drain voltage

The VG clamp's trip sat 3.5% above the normal output current at ss, -40 C, 13% at tt and 19% at ff, 85 C, although its hvt sense device tracks the ptat_bias current within 2% over the three corners. The reference is an lvt copy of the ptat_bias diode (L=2), whose drain sits at the NMOS diode's 0.5 to 0.6 V. The diode it copies runs at its own VSG, which is 0.63 V at ss_cold and only 0.24 V at ff_hot, so channel-length modulation raises the copy by about 17% more at ff_hot than at ss_cold. At 3.5% the clamp was close to conducting in normal operation at ss_cold, and the overshoot was 34.5% there and 39.6% at ff_hot (`signoff sim signoff/watrim.toml supply_step --corner tt,ss_cold,ff_hot -j 2`, core, amplifier and DAC extracted).

Fix: the sense device is chosen so that its share of the reference is flat with the copy as it is. An operating-point sweep of the sense device at the bank's VSG against the reference copy at the VPT of each corner gives, for hvt W=1 L=0.7, a ratio of 0.624, 0.621 and 0.627 at tt, ss_cold and ff_hot, where W=2 L=1.5 gave 0.58 to 0.67. With the reference at 36/50 of a PTAT unit the trip is 12% above the sense current at all three.

The clamp was later taken out of the design for another reason (note "VG clamp holds the loop after the start-up").
