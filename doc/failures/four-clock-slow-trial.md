# A small trial input left undecided with three clocks of free run

With four clocks a trial (one eq clock, three of free run), mismatch sample 1 of the cal bench at tt calibrated to code 26 and left -0.497 mV, where the five-clock controller had found code 27 and left +0.248 mV (`signoff sim signoff/watrim.toml cal --corner tt,ss_cold --samples 3`, core, amplifier and DAC extracted, both trees run the same way). The other five samples and all six forced-offset runs of cal_offset ended on the same code as before. No row missed: offset_residual stays at 0.545 mV (tt sample 3, as before) and code_error_steps at 1.

The sample was run again with OUT, VG, EQ and CMP saved. Every trial decided as before except the last one of the second search, at code 27. There OUT crossed the held VG 3.09 us after the eq release with four clocks and 3.11 us with five. With five clocks the sample came 4 us after the release and CMP was high. With four it came at 3 us, OUT sat exactly at VG, CMP was still low, and the bit was cleared.

The eq clock leaves OUT on one side of VG at every corner (below at tt and ss, -40 C, above at ff, 85 C), so an input towards the other side must slew OUT across before the sample, while an input the same way is decided at once. The compare-mode bench (benches/decide.sp, core, amplifier and DAC extracted) gives the time from the release to OUT crossing VG for the slow sign:

| input from the trip point | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.20 mV (cmp_decide_us) | 1.84 us | 2.19 us | 1.47 us |
| 0.14 mV | 2.48 us | 2.88 us | 1.97 us |
| 0.10 mV | 3.26 us | 3.71 us | 2.56 us |
| 0.05 mV | 5.44 us | 6.01 us | 4.18 us |

Taking the time as a + b / input through the 0.05 and 0.1 mV points, with 3 us of free run an input below about 0.11 mV at tt, 0.15 mV at ss, -40 C and 0.08 mV at ff, 85 C is therefore taken as the eq clock's side, against about 0.08, 0.09 and 0.05 mV with 4 us. The trial of tt sample 1 fits an input of about 0.11 mV. The last trial then ends one code to that side, and the residual can reach half a step plus that width, about 0.55 mV against the 1.5 mV limit. The stretch row's 0.75 mV leaves about 0.2 mV for the spread after calibration.

The schematics of err_amp and cal_sw were not changed here. These would narrow the band:

- A shorter way for OUT: most of the time is OUT slewing from its rail through M6's gate-drain capacitance. A clamp on OUT's swing below and above VG in compare mode, or parking OUT near VG during eq, leaves only the first stage's move.
- An eq start nearer the trip point, so that neither sign must cross a gap of 8 to 10 mV on MB. The M6:M7 ratio alone did not hold across corners (doc/failures, "Trials at ss, -40 C decided before the first stage had moved").
- Eq for the first half of the first clock only, from a flop on the falling edge, which gives 3.5 us of free run without changing the clock count. The controller bench's decoding would then read EQ in the first half cycle.
