# Tempco over mismatch: sample 21 at ff, 85 C

Sample 21 is the worst of the 30 mismatch samples at every corner. In `make tempco-mismatch` of commit 7fb21a5 it gave 117.5 ppm/C at ff_hot, against 87 to 95 ppm/C for the next samples and 120 ppm/C for the tempco_mismatch row. The aim for the worst sample is now 100 ppm/C at tt, ss_cold and ff_hot.

## Cause

The amplifier's input offset sets it. The search trims that offset with the DAC at 27 C, and the held trim's input-referred weight follows the tail current, whose law follows the resistor of ptat_bias. A large trim therefore drifts over temperature, while the mismatch it cancels stays nearly flat.

`make tempco-groups` reruns one sample at one corner with the mismatch of a single device group left on. At commit e661965 (core, amplifier and DAC extracted) sample 21 at ff_hot gave:

| mismatch left on | code | tempco (ppm/C) |
|---|---|---|
| none (nominal part) | 31 | 63.6 |
| all | 38 | 117.5 |
| err_amp | 37 | 92.5 |
| err_amp, pfet_01v8_lvt only | 37 | 78.4 |
| err_amp, nfet_01v8 only | | 70.2 |
| trim_dac | | 71.2 |
| bg_core PNPs | | 70.4 |
| bias_bank | | 68.6 |

The pfet_01v8_lvt group holds the input pair but also the tail, the NB branch's PTAT units and the PMOS mirror. A copy of the groups bench that turns off the mismatch of single err_amp devices and leaves everything else on (same sample, same corner and commit, not kept in the tree) separates them:

| mismatch turned off | code | tempco (ppm/C) |
|---|---|---|
| nothing (all on) | 38 | 117.5 |
| input pair MINM, MINP | 34 | 97.5 |
| input pair and folding sinks (MSA, MSB, MBN) | 34 | 88.2 |
| mirror MMA, MMB | 35 | 94.0 |
| every err_amp device | 31 | 76.0 |

The mirror (pfet_01v8_lvt 25/1, two units a side) weighs as much as the pair. Its offset current is only cut by the degeneration to about VT mismatch over RMA, and it reaches the input through gm1. Even a perfect pair would have left sample 21 at 97.5 ppm/C.

## Attempts

The pair and the mirror keep their W/L, so gm1 and the trim step stay the same. The sinks can grow only to 20/4 (W/L 5 against 8), because a taller cell would reach the channel buses above the NMOS row. Every finger count is kept, so the extracted netlist has as many devices as before.

Note that Magic numbers the extracted devices in another order once the layout changes, so the amplifier's devices take other draws of the same seed and `make tempco-groups` then measures another amplifier sample. The same-draw figure below comes from the new extracted netlist with its err_amp devices put back into the old netlist's order (devices of one role and side matched in turn), so each device keeps its old draw scaled by its new area. The make target's own figure is given too.

| attempt | MINM, MINP | MSA, MSB, MBN | MMA, MMB | M6 | sample 21, same draw | sample 21, make target | nominal |
|---|---|---|---|---|---|---|---|
| before | 12.5/2 | 16/2 | 25/1 | 25/1 | 117.5 (code 38) | 117.5 (code 38) | 62.9 |
| 1 | 37.5/6 | 20/4 | 50/2 | 50/2 | 96.1 (code 34) | 83.8 (code 31) | 64.3 |
| 2 | 37.5/6 | 20/4 | 50/2 | 25/1 | 99.8 (code 34) | 76.7 (code 32) | 67.7 |

All figures are ppm/C at ff_hot with the core, the amplifier and the DAC extracted. The make target's figures are `make tempco-groups GROUPS="all none"`, the nominal ones its `none` run (before: `signoff sim signoff/watrim.toml tempco --corner ff_hot --samples 0` at e661965).

In attempt 1 M6 followed the mirror unit. Its gate then added about 220 fF to MB at tt (operating point of the block bench, schematic), the node that decides in compare mode, and the forced-offset runs ended one code from the best at two of six points (cal_offset bench, tt at +10.5 mV and ff_hot at -10.5 mV, against none before). With M6 back at 25/1 and everything else the same, both of those runs found the best code. Attempt 2 keeps that M6, but its own forced-offset runs end one code off at two other points (tt at -10.5 mV and ff_hot at +10.5 mV), within the row's one step. The one-code endings therefore follow the larger first stage as a whole and not M6 alone, and attempt 2 only keeps MB's load for the compare-mode decision. M6 at L=1 against the mirror's L=2 moves the systematic input offset from -0.01 to -0.1 mV (input_offset row, `signoff run signoff/err_amp.toml`) and raises the nominal tempco at ff_hot by 3.4 ppm/C, which sample 21 follows.

Sample 21 at the other corners (`make tempco-groups GROUPS="all none" GROUPS_CORNER=C`, and the same draw as above for `all`):

| corner | before, all | before, none | attempt 1, all | attempt 1, same draw | attempt 1, none | attempt 2, all | attempt 2, same draw | attempt 2, none |
|---|---|---|---|---|---|---|---|---|
| tt | 102.0 (code 38) | 58.2 | 77.7 (code 32) | 94.0 | 60.8 | 75.1 (code 32) | 98.7 | 64.9 |
| ss_cold | 97.8 (code 38) | 54.2 | 74.9 (code 32) | 92.6 | 57.7 | 71.2 (code 32) | 97.7 | 62.2 |
| ff_hot | 117.5 (code 38) | 63.6 | 83.8 (code 31) | 96.1 | 64.3 | 76.7 (code 32) | 99.8 | 67.7 |

## Decision time, and why the amplifier stayed as it was

Attempt 1 (the pair at 225 um2 a device, the sinks and the NB diode at 80 um2 a unit, the mirror and M6 at 100 um2 a unit) met every row above and was merged (commit d1786ea). The compare-mode bench then failed it. M6's gate adds about 220 fF to MB, the node that decides, and the new mirror moves the level that eq leaves MB at, so 0.2 mV from the trip point took 3.13, 3.44 and 2.33 us at tt, ss_cold and ff_hot (cmp_decide_us, 2.5 us), which is past the three clocks of free run at tt and ss_cold. Attempt 2 (M6 back at 25/1 on the attempt-1 amplifier) took 4.60, 3.87 and 4.61 us, because OUT then starts from the other side of VG after eq. Both runs: `signoff sim signoff/watrim.toml decide --corner tt,ss_cold,ff_hot`, core, amplifier and DAC extracted, on the merged tree with the four-clock controller and the centred DAC.

A trial that decides after its sample widens the band of small inputs that the search takes as the eq side, which the residual offset rows pay for. The larger amplifier was therefore taken out again (the merge was reverted), and the amplifier keeps its sizes of d759ed0.

A cure therefore needs the amplifier's compare path reworked together with its area: either the mirror and M6 grown with OUT parked near VG during eq (doc/failures, "A small trial input left undecided with three clocks of free run"), or the trim's weight made flat in temperature, so that a large trim no longer drifts. Neither touches bg_core. Until then the margin of tempco_mismatch at ff_hot rests on sample 21 and stands in signoff/pending. The row itself (120 ppm/C, 30 samples at tt) is met.
