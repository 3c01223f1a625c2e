# Compare-mode decision over 2.5 us at two crossings

`make crossings` on the circuit of commit 09441ac (core, amplifier and DAC extracted, `signoff sim signoff/crossings/crossings.toml ... --samples 0 -j 4`) gave a decision time of 3.31 us at ff, 85 C, 1.98 V with high resistors and 2.88 us at ss, -40 C, 1.98 V, against the 2.5 us of cmp_decide_us. At the sign-off corners the worst is 2.27 us (ss_cold). At ff_hot_rhigh the slow trial is the one 0.2 mV below the trip point, and 3.31 us is past the three clocks of free run, so a 0.2 mV trial there can be taken as the side of the equalising clock.

Cause: the eq clock leaves OUT on one side of the held VG. A trial towards the other side must move MB from the eq level to its trip level and then slew OUT across VG through M6's gate-drain capacitance, and both the eq level's distance from the trip and M6's drive move with the crossing. This is the same mechanism as the band of small inputs in "A small trial input left undecided with three clocks of free run".

Fix: not built. The candidates are the ones of that note: a short path for OUT in compare mode (OUT parked near VG during eq), or an equaliser that leaves the first stage nearer its trip point at every crossing. The forced-offset runs at the same crossings still end within one code of the best (0.73 mV at ff_hot_rhigh, -10.5 mV). The miss stands in signoff/pending under cmp_decide_crossings.
