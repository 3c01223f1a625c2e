# Start-up release spread over the corners

Comparing a copy of the core current with a copy of the ptat_bias current released at 42% of nominal at ss, -40 C and 86% at ff, 85 C. The ratio of the two currents moves with temperature (PTAT against flat) and with process (ptat_bias runs in moderate inversion). At 42% the core is at the edge of the dead zone, where the amplifier sees almost no input, and an operating point with the core stuck there existed at ss, -40 C.

Fix: the release compares node A (the Q1 emitter) with a small replica PNP fed from ptat_bias. Both sides are PTAT, and the Q1 current is the PTAT part of the core current, so the release tracks the core itself. It now lands at 66% (tt), 74% (ss, -40 C) and 61% (ff, 85 C) of nominal, and at 56% to 78% at the other crossings checked.
