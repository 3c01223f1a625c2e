# Start-up release spread over the corners

Comparing a copy of the core current with a copy of the ptat_bias current released at 42% of nominal at ss, -40 C and 86% at ff, 85 C (a DC sweep of a forced VG through bg_core, ptat_bias and startup at each corner, schematic; the release bench now does the same in a transient). The ratio of the two currents moves with temperature (PTAT against flat) and with process (ptat_bias runs in moderate inversion). At 42% the core is at the edge of the dead zone, where the amplifier sees almost no input, and an operating point with the core stuck there existed at ss, -40 C.

Fix: the release compares node A (the Q1 emitter) with a small replica PNP fed from ptat_bias. Both sides are PTAT, and the Q1 current is the PTAT part of the core current, so the release follows the core itself. The release bench (`signoff sim signoff/watrim.toml release`, schematic) now gives 73% (tt), 84% (ss, -40 C) and 64% (ff, 85 C) of nominal.

A first version of this comparator chattered at -40 C in 2 of 30 mismatch samples (tempco bench, `signoff sim signoff/watrim.toml tempco --corner tt --samples 30`, schematic): the kick into INA moves node A by a few mV, as much as the 25% hysteresis. The hysteresis is now 5:1 in the reference current, about 30 mV at node A at -40 C.
