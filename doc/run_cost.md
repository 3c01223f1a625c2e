# Sign-off run cost

Nearly all of the sign-off run's CPU time goes into transient runs of the whole chip: the analog top at transistor level, the controller through d_cosim and 25 kit buffers and inverters. In a cal run at tt, 30 of the 42 s are spent evaluating devices, 8 s factoring and solving the matrix, and 1731 of 8615 time points are rejected. Two ngspice settings drive that cost, and neither is needed for the figures that most benches read:

- ngspice uses its old Sparse 1.3 solver unless asked for KLU.
- With any XSPICE device in the netlist, ngspice cuts the truncation error tolerance trtol from 7 to 1 for the whole circuit. In that cal run it takes 6883 accepted time points and 35,701 iterations, against 4507 and 20,672 at 7.

The start-up bench has no XSPICE devices, but its step was held at tramp/2000 (5 ns after a 10 us ramp) for the 60 us after the ramp.

## Changes

| bench | change | runs |
|---|---|---|
| cal | KLU, trtol 7; vg_droop moved to the whole bench, so the three runs without mismatch are no longer made | 180 (183) |
| tempco | KLU in both runs, trtol 7 in the calibration run at 27 C; the temperature steps keep trtol 1 | 33 |
| startup | KLU, chgtol 1e-16 C, step up to max(tramp/2000, 100 ns) | 69 |
| untrimmed | KLU, trtol 7 | 90 |
| cal_offset | KLU, trtol 7 | 6 |
| whole | KLU; prints vg_droop_mv, which the vg_droop row reads at the 10 us ramp | 12 |
| idle, line, supply_step | KLU, through the shared chip fixture | 1, 3, 3 |

The whole bench at the 10 us ramp runs exactly the cal bench's old nominal transient up to 100 us, so vg_droop is the same figure in both (0.179344 mV at tt, 0.225551 mV at ss_cold, 0.140009 mV at ff_hot). trtol is restored with `set xtrtol=7` in each deck's control block. The whole bench and the tempco steps keep trtol 1 because their figures moved with it (doc/failures, "The whole bench and the tempco steps need the XSPICE trtol of 1"), and the start-up bench needs the smaller chgtol (doc/failures, "A longer start-up step alone lost the kick current's tail").

## Before and after

Each pair ran with `signoff sim ... -j 1` on the same points, before on the tree of bbe55a9 and after on these benches, on a shared machine. Core, amplifier and DAC are extracted as in the sign-off run.

| bench | points | before | after |
|---|---|---|---|
| cal | tt, 2 samples | 196 s (5 runs) | 75 s (4 runs) |
| cal | ss_cold, 3 samples | 308 s (7 runs) | 94 s (6 runs) |
| cal | tt, 5 other samples (`--seed 7`) | 423 s (11 runs) | 182 s (10 runs) |
| cal | ss_cold, 5 other samples (`--seed 7`) | 413 s (11 runs) | 159 s (10 runs) |
| tempco | tt, nominal and 2 samples | 395 s | 242 s |
| tempco | ss_cold, nominal and 2 samples | 466 s | 335 s |
| startup | tt and ss_cold, 3 ramps and 3 samples | 186 s | 36 s |
| untrimmed | tt and ss_cold, 3 samples | 39 s | 31 s |
| cal_offset | tt and ss_cold, both offsets | 174 s | 85 s |
| whole | tt and ss_cold, both ramps | 355 s | 305 s |

The benches that only gained KLU through the chip fixture were timed as single ngspice runs of the same decks: supply_step 65.8 to 59.0 s at tt and 69.7 to 57.4 s at ss_cold, idle 38.1 to 31.8 s and 37.0 to 32.4 s, line 13.6 to 11.5 s and 13.1 to 11.4 s.

Every figure that a row reads stayed within these bounds on the same points:

| figure | largest change | bound |
|---|---|---|
| offset_residual_mv, offset_initial_mv | 0.00007 mV | 0.01 mV |
| forced_residual_mv | 0.0009 mV (ss_cold, +10.5 mV) | 0.01 mV |
| code, ready_ok, code_error_steps | none | none |
| output currents | 0.00015% | 0.01% |
| iout_err_pct of the untrimmed bench | 0.0002 points | 0.01 points |
| sigma/mean of the outputs | 0.0000014 | 0.00001 |
| tempco_ppm | none | 0.001 ppm/C |
| same_sample_pct | 0.0001% | 0.001% |
| whole bench: iout_err_pct, settle_us, vg_droop_mv | none | none |
| start_us | 0.005 us | 0.1 us |
| release_na | 0.0023 nA, tt with the 200 us ramp | 0.01 nA |

The cal bench was also compared at ff_hot with 2 samples, where the offsets moved by 0.000001 mV and the sigma rows not at all.

The release current with the 200 us ramp at tt rose from 0.00018 to 0.00243 nA, the value of the 10 us ramp, because the old step lost the kick current's tail there too. The row's worst case (0.00703 nA at ff_hot) is unchanged.

## Estimate

Scaling each bench's CPU time in the sign-off run of 257c67a by the ratio above (0.86 for supply_step, idle and line), the sign-off run of signoff/watrim.toml comes to about 7,700 CPU-seconds against 14,565, about 16 minutes on 8 cores for the benches alone:

| bench | before | estimate |
|---|---|---|
| cal | 7017 s | 2970 s |
| tempco | 4021 s | 2690 s |
| startup | 1357 s | 260 s |
| untrimmed | 722 s | 570 s |
| whole | 533 s | 460 s |
| cal_offset | 284 s | 140 s |
| supply_step | 191 s | 165 s |
| other benches | 440 s | 430 s |
| total | 14,565 s | 7,700 s |

The next sign-off run records the measured figure in the README.

## KLU taken out of the chip benches

`make crossings` of commit 7c31849 (core, amplifier and DAC extracted, `-j 3`) stopped on "Timestep too small" in 5 of the 16 cal_offset runs (ss_cold_hv both offsets, ff_hot_rhigh and fs_27 at +10.5 mV, fs_27 at -10.5 mV) and in 2 of the 8 supply_step runs (ss_hot_lv, fs_27). Each stopped half a microsecond after a clock edge, with the step at 1e-19 s. The same eight cal_offset runs and four supply_step runs with the chip fixture and cal_offset on ngspice's default solver all ran to the end and met their rows (`signoff sim signoff/crossings/crossings.toml cal_offset supply_step --corner fs_27,ss_cold_hv,ff_hot_rhigh,ss_hot_lv --samples 0 -j 3`). A trtol of 1 instead of 7 in the failing cal_offset deck stopped the same way, so the solver is the cause. The tempco sample at ss_cold that stopped on a time-step error earlier (sample 28, see signoff/pending) ran with KLU as well.

The chip fixture, cal_offset and the tempco bench therefore use the default solver again. On the same crossings a single run took 25 to 33 s for cal_offset and 95 to 107 s for supply_step without KLU, against 14 to 27 s and 84 to 91 s with it where it finished, so the chip benches cost about 15% more. The start-up bench, which has no XSPICE devices and stopped nowhere, keeps KLU.

## Tempco steps as operating points

The tempco bench made 14 power-ups of the whole chip after its calibration run, one at each temperature, each a 40 us transient from zero with the code held. Once the code is found nothing in the chip moves, so each temperature is now an operating point of the same netlist with the code held by sources and the clock stopped. An operating point solved from scratch can land on the chip switched off, because the start-up is attached, and in the compatibility mode that signoff sets (hsa) ngspice solves every point of a dc sweep from scratch. The walk therefore runs one ngspice process a temperature, each with node sets from every node of its neighbour: from the calibration run's last point to 27 C, up to 85 C, and from 27 C down to -40 C. At the default reltol Newton stops early from a neighbouring point, so these points use 1e-6. Each point checks that every output lies between 5 and 20 uA, so that a point on the switched-off state fails the bench, and the supplies and loads carry dc values for the purpose (benches/ramp_loads.spice, benches/tempco_chip.spice), which the transients, all started with uic, do not use.

The two benches were run on the same points and the same circuit (commit d759ed0, core, amplifier and DAC extracted), the power-up bench in a work tree of d759ed0 and the walk on the tree of commit f0446c3, each with `signoff sim signoff/watrim.toml tempco`:

| point | power-up steps | operating-point walk |
|---|---|---|
| tt | 59.0827 ppm/C | 59.0829 ppm/C |
| ss_cold | 55.5162 ppm/C | 55.5167 ppm/C |
| ff_hot | 63.6267 ppm/C | 63.6268 ppm/C |
| tt sample 1 | 54.4731 ppm/C | 54.4730 ppm/C |
| tt sample 2 | 52.9647 ppm/C | 52.9646 ppm/C |

The largest difference is 0.0005 ppm/C, and every run found the same code. The 14 steps took about 170 s of a 226 s run at tt before and take about 36 s now on a loaded machine, so the calibration transient at 27 C is now most of the bench's time. The make test record in the README gives the bench's CPU time in the sign-off run.
