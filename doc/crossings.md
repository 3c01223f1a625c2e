# Crossings

The sign-off run judges every row at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). The specification's ranges allow other crossings of process, supply, temperature and passives. `make crossings` runs each block's shortest bench once at eight of them, with no mismatch:

    signoff sim signoff/crossings/crossings.toml release stab dac cal_offset pd_current line \
      whole supply_step \
      --corner ss_cold_hv,ss_hot_lv,ff_hot_lv,ff_cold_lv,ss_cold_rlow,ff_hot_rhigh,sf_27,fs_27 \
      --samples 0 --out build/sweeps/crossings

signoff/crossings/crossings.toml includes signoff/watrim.toml and adds the eight corners. The core, the amplifier and the DAC are simulated from their extracted layouts (capacitance only), the other blocks from their schematics. The figures below are from the command above on commit 7fb21a5 (with `-j 3`, beside another run, 28 minutes). Every row held at every crossing. signoff also prints function_tt, whose 2% applies at tt only, as missed at the crossings away from 27 C, so the command exits 1. At those crossings the whole bench is judged by function_corners.

| crossing | process | supply | temp | resistors, capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ss_hot_lv | ss | 1.62 V | 85 C | high |
| ff_hot_lv | ff | 1.62 V | 85 C | low |
| ff_cold_lv | ff | 1.62 V | -40 C | low |
| ss_cold_rlow | ss | 1.62 V | -40 C | low |
| ff_hot_rhigh | ff | 1.98 V | 85 C | high |
| sf_27 | sf | 1.8 V | 27 C | nominal |
| fs_27 | fs | 1.8 V | 27 C | nominal |

## Results

| crossing | release (50 to 90%) | release at -40 C, 1.62 V (50 to 90%) | phase margin (50 deg) | DAC span each way (20 mV) | largest DAC step (1 mV) | forced +10.5 mV: residual, code error | forced -10.5 mV: residual, code error | supply current with EN low (0.5 uA) | line and compliance (1%) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 74.0% | 78.0% | 76.4 deg | 22.5 mV | 0.74 mV | -0.55 mV, 1 | -0.10 mV, 0 | 0.00045 uA | 0.31% |
| ss_hot_lv | 59.2% | 78.0% | 89.5 deg | 23.9 mV | 0.77 mV | +0.05 mV, 0 | -0.05 mV, 0 | 0.0059 uA | 0.24% |
| ff_hot_lv | 61.4% | 82.0% | 84.0 deg | 25.9 mV | 0.83 mV | +0.01 mV, 0 | +0.08 mV, 0 | 0.135 uA | 0.25% |
| ff_cold_lv | 82.0% | 82.0% | 69.8 deg | 26.4 mV | 0.86 mV | -0.63 mV, 1 | -0.03 mV, 0 | 0.00043 uA | 0.29% |
| ss_cold_rlow | 76.8% | 76.8% | 72.1 deg | 23.7 mV | 0.78 mV | -0.70 mV, 1 | +0.13 mV, 0 | 0.00031 uA | 0.35% |
| ff_hot_rhigh | 59.1% | 83.0% | 90.3 deg | 24.7 mV | 0.79 mV | +0.12 mV, 0 | +0.38 mV, 1 | 0.225 uA | 0.22% |
| sf_27 | 65.2% | 77.1% | 78.8 deg | 23.6 mV | 0.76 mV | -0.12 mV, 0 | +0.09 mV, 0 | 0.00077 uA | 0.22% |
| fs_27 | 70.8% | 84.2% | 83.8 deg | 25.9 mV | 0.84 mV | +0.10 mV, 0 | +0.17 mV, 0 | 0.014 uA | 0.16% |

| crossing | worst output after calibration, either ramp (function_corners, 25%) | settling, 10 us and 200 us ramps (80 us) | settling at 1.62 V, 200 us ramp (80 us) | VG droop over the hold (1 mV) | supply step (10%) | output ripple, 100 kHz and 1 MHz (2%) |
|---|---|---|---|---|---|---|
| ss_cold_hv | 13.8% | 68.7 us, 68.7 us | 71.7 us | 0.19 mV | 5.98% | 0.55% |
| ss_hot_lv | 12.5% | 71.8 us, 72.8 us | 72.8 us | 0.18 mV | 5.99% | 0.42% |
| ff_hot_lv | 14.3% | 70.4 us, 70.4 us | 70.4 us | 0.15 mV | 4.38% | 0.35% |
| ff_cold_lv | 14.0% | 70.5 us, 69.5 us | 69.5 us | 0.21 mV | 4.43% | 0.72% |
| ss_cold_rlow | 15.4% | 70.5 us, 69.5 us | 69.5 us | 0.28 mV | 4.96% | 0.75% |
| ff_hot_rhigh | 13.7% | 67.7 us, 67.7 us | 72.7 us | 0.10 mV | 5.22% | 0.39% |
| sf_27 | 0.5% | 68.7 us, 67.7 us | 68.7 us | 0.19 mV | 5.45% | 0.50% |
| fs_27 | 1.6% | 69.5 us, 69.5 us | 70.5 us | 0.09 mV | 4.76% | 0.41% |

Rows and benches: release is startup_release_window (release bench); the release at -40 C and 1.62 V is startup_release_ff_cold, whose `at` moves each crossing to -40 C and 1.62 V (so for the cold, low-supply crossings the two columns are one run, and for ss_hot_lv and ss_cold_hv the second is the ss_cold run at 1.62 V); phase margin is phase_margin (stab bench, loop gain 63.6 to 66.3 dB at 100 Hz); DAC span and step are dac_span and dac_step (dac bench); the forced-offset columns are offset_forced_residual (1.5 mV), its signed value, and code_error_steps (at most 1) of the cal_offset bench, which calibrates the chip through d_cosim with a 10.5 mV source in series with the amplifier's input and steps the code around the found one with the loop closed; READY rose in all 16 runs (offset_forced_ready). The EN-low current is pd_current; line and compliance is line_compliance (line bench). The second table is the whole bench (function_corners, settling at both ramps, settling_ff_lv, whose `at` takes each crossing to 1.62 V with the 200 us ramp, and vg_droop at the 10 us ramp) and the supply_step bench (supply_step_pct and supply_ripple_pct).

## What the crossings found

- The start-up released at 90.87% of nominal at fs, -40 C, 1.62 V, over the 90% bound of the release window, in the first run of this sweep (commit 4c8b381). The reference units of the release comparator were resized (doc/failures, "Start-up release above 90% at fs, -40 C, 1.62 V"), and the release now spans 59.1% to 84.2% over the corners and crossings (this run and the sign-off run of 7fb21a5). The case stays as the startup_release_ff_cold row, which this sweep runs at every crossing.
- The forced-offset runs end one code from the closed loop's best code at four of the 16 points (ss_cold_hv, ff_cold_lv and ss_cold_rlow at +10.5 mV, ff_hot_rhigh at -10.5 mV), within the row's one step. The largest residual is 0.70 mV at ss_cold_rlow, +10.5 mV.
- In the first run with the whole and supply_step benches (commit 7c31849), 5 of the 16 cal_offset runs and 2 of the 8 supply_step runs stopped on "Timestep too small" with KLU. The chip benches went back to ngspice's default solver (doc/failures, "Chip benches stopped on a time step with KLU"), and every run above finished.
- The longest settling at any crossing is 72.8 us (ss_hot_lv, 200 us ramp), and the worst output after calibration 15.4% (ss_cold_rlow), within the 25% of function_corners. The supply step moves the outputs by at most 6.0% and the ripple by at most 0.75%.

## Not run here

Mismatch (--samples 0), and the longer benches (cal, untrimmed, tempco, startup, supply_ac), which the sign-off run covers at the three corners only.
