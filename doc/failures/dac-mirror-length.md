# Trim DAC mirror between different channel lengths

The DAC's unit sinks (MU*, nfet_01v8 W=2 L=20) are mirrored from a diode bank MD fed by MR (pfet_01v8 L=8 from VG, through the cascode MRC). The bank was 27 diodes of nfet_01v8 W=2 L=5. In weak inversion the ratio of a mirror between two channel lengths is not set by geometry alone, and here it moved with temperature, so the unit current and the weight of the held trim fell by about a quarter from -40 to 85 C.

The old PTAT bias hid this, because its shallow law happened to leave the step nearly flat. With the truly PTAT amplifier tail the offset less the held trim drifted by -0.109 mV per code. The drift bench at tt over 30 samples (runs/drift) gave -1.40 to +1.32 mV (sd 0.534 mV), and 9 samples were over the 0.5 mV of the offset_drift row. The tempco bench over 30 mismatch samples at tt (runs/tempco_mm_tt) reached 157.3 ppm/C against the limit of 120.

## Sizes tried

Every figure is from the schematic netlist. The drift runs are the drift bench at tt over 30 samples, and the slope is the drift per held code.

| Diodes | MR W (um) | Drift (mV) | Per code (mV) | Run | Result |
|---|---|---|---|---|---|
| 27 of W=2 L=5 (before) | 2.5 | -1.40 to +1.32 | -0.109 | runs/drift | drift over the limit |
| 27 of W=6.3 L=20 | 2.5 | -0.45 to +0.17 | -0.013 | runs/drift_dacL20 | span 19.7 mV at ss_cold (runs/dac_dacL20) |
| 27 of W=5.2 L=20 | 2.5 | -0.86 to +0.66 | -0.060 | runs/drift_dacF | drift over the limit |
| 27 of W=2 L=20 | 1 | | | | step 1.35 mV, too coarse |
| 27 of W=2 L=20 | 0.59 | -0.80 to +0.59 | -0.068 | runs/drift_dacE | the narrow feed moved with temperature |
| 45 of W=2 L=20 | 1 | -0.42 to +0.13 | -0.009 | runs/drift_dacG | adopted |

Wider diodes at L=20 brought the slope down to -0.013 mV per code at W=6.3, but the span then missed its 20 mV at ss_cold, and at W=5.2 the slope was back at -0.060 mV per code. With diodes of the units' own size the unit current grows, so 27 of them with MR at W=1 give too coarse a step. Narrowing MR further to W=0.59 restores the step, but the narrow feed moves with temperature.

## Fix

The bank is now 45 diodes of exactly the units' device (nfet_01v8 W=2 L=20), so the ratio is set by the count alone at every temperature. MR is narrowed to W=1 to keep the unit near 7 nA. MRA, MRB and the cascodes are unchanged.

With this netlist the drift bench at tt over 30 samples gives -0.42 to +0.13 mV (sd 0.127 mV) and -0.009 mV per code. The DAC bench (runs/dac_new, schematic) gives:

| Corner | Span (mV) | Largest step (mV) |
|---|---|---|
| tt | 25.4 | 0.82 |
| ss_cold | 25.8 | 0.85 |
| ff_hot | 25.4 | 0.82 |

The limits are a span of at least 20 mV and a step of at most 1.0 mV.

In the layout the diodes take slots in the unit column, interleaved with the unit groups and mirrored about the centre, with the same orientation as the units and the dummies at both ends.

## Held back: the search at ss, -40 C

In the sign-off run of commit c5935e9 (core, amplifier and DAC extracted, clean clone) the equal-geometry DAC broke the calibration at ss_cold: 12 of 30 samples ended on code 17 and 5 on code 36, leaving up to 8.85 mV. A waveform of sample 1 shows the first search's second trial (code 16 against a null near 28) deciding the wrong way. After eq releases, the first-stage output first runs the wrong way and turns back only after about three clocks, too late for the decision. The same two samples with the old DAC and everything else unchanged calibrate to 0.18 and 0.26 mV (`signoff sim signoff/watrim.toml cal --corner ss_cold --samples 2`), and with the old PTAT bias but the new DAC sample 1 still ends on code 36. The change therefore sits in the DAC. The diode node NG now carries 45 gates of 40 um2 besides the 63 units, fed by a third of the old current, so it recovers from a code change several times more slowly. At ss, -40 C the unit current is near 3 nA.

Both the equal-geometry DAC and the truly PTAT bias are therefore left out of the chip, which keeps the old DAC and the old ptat_bias. The next step is to drive NG from a buffer, so that its recovery no longer depends on the diodes' own current, and then to bring both changes back together.
