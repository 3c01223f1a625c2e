# Folded amplifier: the comparator rang through the sinks' bias

In the first folded amplifier the second stage's sink M7 took its gate from NB, the line that also biases the folding sinks. In comparator mode the Miller capacitor is out, so OUT swings from rail to rail, and M7's gate-drain capacitance kicked NB with every swing. Both folding sinks moved together. The B cascode passed its share to MB at once, while the A cascode's share reached MB only through the mirror's degenerated diode, so for a few hundred nanoseconds MB moved in the direction that drove OUT further. Whenever a trial sat near the trip point this loop rang at about 1.3 MHz (MA and MB swinging by 0.1 to 0.2 V, the fold nodes by 20 mV in common mode), and the comparator's output at the sampling edge was a matter of phase.

| case (cal_offset bench, schematic) | residual | code error |
|---|---|---|
| tt, +10.5 mV | 1.01 mV | 1 step |
| tt, -10.5 mV | 1.33 mV | 2 steps |
| ff, 85 C, +10.5 mV | 2.31 mV | 2 steps |
| ff, 85 C, -10.5 mV | 3.78 mV | 2 steps (best code 4 below) |

Runs: `signoff sim signoff/watrim.toml cal_offset --schematic --at vos=10.5m,-10.5m`, out folders runs/v3_co_tt and runs/v3_co_ff_hot.

A MOS capacitor of about 0.9 pF on NB, and another on the cascode gates VCN, weakened the ringing but did not stop it: at tt with -10.5 mV the search ended on the right code, with the limit cycle still visible on the last trial (private copy of the cal_offset bench writing MA, MB and OUT, run runs/co3_tt).

Fix: M7 has a diode of its own (MB7), fed by one more PTAT unit (MBP7), so OUT's swing stays out of the first stage's bias. The two capacitors stay, as they also keep NB and VCN quiet against the supply. With the fix every trial settles without ringing, and the forced-offset rows give 0.09 to 0.21 mV at tt, 0.51 to 0.78 mV at ss, -40 C and 0.21 to 0.33 mV at ff, 85 C, with at most one step of code error (runs runs/v4_co_tt, runs/v4_co_ss_cold, runs/v4_co_ff_hot, schematic).
