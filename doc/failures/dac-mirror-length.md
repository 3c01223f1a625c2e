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

## The search at ss, -40 C, and the buffered gate line

In the sign-off run of commit c5935e9 (core, amplifier and DAC extracted, clean clone) the equal-geometry DAC broke the calibration at ss_cold: 12 of 30 samples ended on code 17 and 5 on code 36, leaving up to 8.85 mV. The same two samples with the old DAC calibrated to 0.18 and 0.26 mV, and with the old PTAT bias but the new DAC sample 1 still ended on code 36, so the DAC and the cascoded ptat_bias of commit 71fec43 were held out of the chip together (commit f714ddc).

We checked the suspected slow recovery of NG on 7c31849 with f714ddc's files restored, which is the equal-geometry DAC without a buffer. `signoff sim signoff/watrim.toml cal --corner ss_cold --samples 6` (extracted) ended 4 of 6 samples on code 17 and one on 36, with up to 9.74 mV left. Sample 1's deck, rerun with NG saved, shows that NG had not come up when the search began. It stayed at ground until VG came up at 17 us and then rose by about 35 mV/us, because the bank does not conduct until NG is near its level and the whole reference current charges the gates of 108 devices. NG was at 0.45 V when the first search tried code 16 at 31 us and reached its 0.561 V only after 40 us. With the old DAC (7c31849, sample 1 of the same command) NG was 16 mV short at the start of the search and within 2 mV two clocks later. Between the two searches the unbuffered NG also dipped by 10 mV and took about 5 us to recover, where the old DAC moved by about 1 mV. The node was the right suspect, but most of the damage was done by its first charge rather than by recovery between trials.

### Fix

The bank's drains are now a node of their own (ND), fed by MRC, and an lvt source follower (MF, W=40 L=0.5) drives NG from ND. The follower carries 5 uA from a 1.7 uA copy of VG (MFP) through a 1:3 NMOS mirror (MFB, MFS), so NG is charged and held by that current, and the loop still sets the bank's current equal to MR's. Ten devices of the units' geometry at the ends of the unit column give ND 4 pF (MCD). Less than the bank's own drain charge on ND made the loop ring (failure note "Trim DAC gate buffer rang on the bank's drain charge"). The ratio is still set by the count of equal devices. The bank now runs at a VDS of 0.87 to 1.15 V against the units' 0.21 to 0.28 V, which its L=20 tolerates (drift and tempco below).

The DAC's start bench (benches/dac_start.sp, rows dac_gate_settle and dac_gate_swing in signoff/trim_dac.toml) steps VG and VCP to the calibrated chip's levels at each corner and then runs a search-like code sequence with a CMPMODE change. It reports the time from the end of the VG step until NG stays within 1 mV of its final value, and NG's peak-to-peak movement from 20 us on. The first two rows are the same bench run on the schematics of 7c31849 and 5b479aa, the buffered DAC is commit 975a064 (`signoff sim signoff/trim_dac.toml dac_start`, with `--schematic` where stated).

| DAC | netlist | settle tt (us) | settle ss_cold (us) | settle ff_hot (us) | swing (mV) |
|---|---|---|---|---|---|
| 27 diodes at L=5 (old) | schematic | 8.4 | 10.0 | 7.9 | 0.86 to 1.19 |
| 45 diodes at L=20, no buffer | schematic | 22.3 | 27.7 | 20.0 | 4.9 to 61.5 |
| 45 at L=20 with follower | schematic | 7.2 | 10.0 | 6.1 | 0.58 to 0.83 |
| 45 at L=20 with follower | extracted | 7.7 | 10.7 | 6.4 | 0.57 to 0.81 |

The rows allow 12 us, about the time from VG to the first trial that depends on the unit weight at ss, -40 C, and 1.5 mV.

### Headroom

The start bench also prints the drops once NG has settled (extracted, commit 4288e22, same circuit as 975a064). ND sits at 1.15 V at ss_cold and 0.87 V at ff_hot, so MRC keeps 0.23 V at ss, -40 C and 1.62 V, against about 80 mV that it needs in weak inversion, and 0.36 V at ff, 85 C and 1.62 V (`--at vdd=1.62`). MR keeps 0.24 to 0.39 V, as before, because MRC's source is set by VCP. MFP keeps at least 0.96 V and MF at least 1.06 V.

### Results

Runs on commits 975a064 to 6cfe900, which share the circuit and the chip's benches, with the core, the amplifier and the DAC from their extractions and the other blocks from their schematics (`signoff sim signoff/watrim.toml BENCH --corner C`, 30 samples where the row has them). The drift bench is `make drift` run as `signoff sim signoff/drift/drift.toml drift --corner tt --samples 30` and benches/drift_table.tcl, with the amplifier, the DAC and ptat_bias from their schematics.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| offset_residual, 30 samples | 1.5 mV | 0.429 | 0.446 | 0.453 |
| codes found | | 24 to 38 | 24 to 38 | 24 to 37 |
| dac_span | 20 mV | 24.5 | 24.2 | 25.0 |
| dac_step | 1.0 mV | 0.79 | 0.80 | 0.80 |
| ptat_line_pct | 1% | 0.088 | 0.140 | 0.079 |
| ptat_temp_ratio | 1.35 | 1.407 | 1.409 | 1.404 |
| tempco_mismatch, 30 samples | 120 ppm/C | 108.4 | 104.5 | |
| tempco, nominal | 120 ppm/C | 59.1 | 55.5 | 63.6 |
| function_tt, function_corners | 2%, 25% | 1.61 | 13.66 | 15.62 |
| settling | 80 us | 68.6 | 70.6 | 66.5 |
| settling_ff_lv (1.62 V, 200 us ramp) | 80 us | | | 70.3 |
| vg_droop | 1 mV | 0.18 | 0.21 | 0.14 |
| startup_time, 10 us ramp | 20 us | | 6.8 | |
| startup_mismatch, 30 samples | 20 us | | 7.6 | |
| supply_step_pct | 10% | 6.0 | | |
| supply_ripple_pct | 2% | 0.42 | | |
| offset_forced_residual, +-10.5 mV | 1.5 mV | 0.55 | 0.47 | 0.55 |
| code_error_steps | 1 | 1 | 0 | 0 |
| supply_current | 100 uA | 60.7 | | |
| pd_current | 0.5 uA | 0.002 | 0.0003 | 0.22 |
| phase_margin | 50 deg | 81.8 | 74.2 | 88.4 |
| phase_margin_schematic | 50 deg | 81.4 | 73.0 | 88.6 |
| model_iout_tt, model_agreement | 9.8 to 10.2 uA, 0.5% | 9.90, 0.13 | | |

The drift bench gives -0.31 to +0.30 mV (sd 0.133 mV) and +0.014 mV per held code, against the 0.5 mV of offset_drift (5b479aa's schematic DAC with the same bias: -0.42 to +0.13 mV, -0.009 mV per code). The tempco over mismatch is 50.6 to 108.4 ppm/C at tt, worst at sample 21, against 55.4 to 88.6 ppm/C for 5b479aa on the schematic, and 52.6 to 104.5 ppm/C at ss_cold, where the folded amplifier with the old bias and DAC left one sample of 29 at 120.8 ppm/C (signoff/pending). The nominal tempco is 17 to 22 ppm/C lower than the folded amplifier's figures with the old bias and DAC (doc/folded-amplifier.md). The follower carries 4.4, 5.4 and 6.0 uA and MFP 1.3, 1.7 and 2.0 uA at ss_cold, tt and ff_hot (start bench on the schematic, device currents read at 59.9 us), so the chip draws 60.7 uA at tt against 53.1 uA before.

No sample ends more than one code from its null. Two samples at tt, two at ss_cold and three at ff_hot leave more than half the mean step (0.39 to 0.40 mV), which means the second search ended one code from the closed loop's best. That is the controller's known behaviour (README, calibration yield), and the old DAC showed it too, with 0.534 mV at ss_cold in the sign-off run of 1ba530d.
