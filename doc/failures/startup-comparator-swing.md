# Start-up comparator output too low at ff, 85 C

The first version of the Q1 comparator fed its output X straight into an inverter. X can rise only to the comparator's tail node, about 0.8 to 0.95 V, while the inverter switches near half of VDD (0.99 V at ff, 85 C). At ff, 85 C X never crossed it, so CORE_OK never rose and the start-up kept kicking (forced-VG sweep through bg_core, ptat_bias and startup, `signoff sim` at ff_hot, schematic). The off-state leakers and the short MXOFF also held X down against the 70 nA tail.

Fix: X drives an NMOS with a ptat_bias current-source load, which switches near an NMOS threshold, well below the top of X. The tail is 140 nA and the leakers and MXOFF are L=1. The release bench now gives CORE_OK at every corner.
