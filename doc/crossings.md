# Crossings

The sign-off run judges every row at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). The specification's ranges allow other crossings of process, supply, temperature and passives. `make crossings` runs each block's shortest bench once at eight of them, with no mismatch:

    signoff sim signoff/crossings/crossings.toml release stab dac cal_offset pd_current line \
      --corner ss_cold_hv,ss_hot_lv,ff_hot_lv,ff_cold_lv,ss_cold_rlow,ff_hot_rhigh,sf_27,fs_27 \
      --samples 0 --out build/sweeps/crossings

signoff/crossings/crossings.toml includes signoff/watrim.toml and adds the eight corners. The core, the amplifier and the DAC are simulated from their extracted layouts (capacitance only), the other blocks from their schematics. The figures below are from the run of commit 9dbfcb9 (161 s on 8 cores); every row held at every crossing.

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
| ss_cold_hv | 76.4% | 79.5% | 86.8 deg | 23.4 mV | 0.76 mV | -0.43 mV, 1 | +0.06 mV, 0 | 0.0024 uA | 0.22% |
| ss_hot_lv | 57.0% | 79.5% | 97.8 deg | 24.8 mV | 0.80 mV | +0.14 mV, 0 | +0.32 mV, 0 | 0.0072 uA | 0.17% |
| ff_hot_lv | 60.2% | 84.1% | 94.3 deg | 25.7 mV | 0.83 mV | -0.49 mV, 1 | +0.03 mV, 0 | 0.115 uA | 0.19% |
| ff_cold_lv | 84.1% | 84.1% | 82.4 deg | 26.5 mV | 0.87 mV | -0.06 mV, 0 | +0.36 mV, 0 | 0.0019 uA | 0.18% |
| ss_cold_rlow | 77.9% | 77.9% | 83.5 deg | 27.1 mV | 0.89 mV | +0.31 mV, 0 | +0.79 mV, 1 | 0.0018 uA | 0.20% |
| ff_hot_rhigh | 58.2% | 85.0% | 100.4 deg | 22.6 mV | 0.73 mV | -0.03 mV, 0 | +0.02 mV, 0 | 0.205 uA | 0.21% |
| sf_27 | 64.6% | 78.0% | 88.5 deg | 24.5 mV | 0.80 mV | +0.09 mV, 0 | +0.34 mV, 0 | 0.0027 uA | 0.16% |
| fs_27 | 71.6% | 86.4% | 95.4 deg | 25.5 mV | 0.82 mV | -0.53 mV, 1 | +0.18 mV, 0 | 0.0126 uA | 0.13% |

Rows and benches: release is startup_release_window (release bench); the release at -40 C and 1.62 V is startup_release_ff_cold, whose `at` moves each crossing to -40 C and 1.62 V (so for the cold, low-supply crossings the two columns are one run, and for ss_hot_lv and ss_cold_hv the second is the ss_cold run at 1.62 V); phase margin is phase_margin (stab bench, loop gain 61.1 to 63.9 dB at 100 Hz); DAC span and step are dac_span and dac_step (dac bench); the forced-offset columns are offset_forced_residual (1.5 mV), its signed value, and code_error_steps (at most 1) of the cal_offset bench, which calibrates the chip through d_cosim with a 10.5 mV source in series with the amplifier's input and steps the code around the found one with the loop closed; READY rose in all 16 runs (offset_forced_ready). The EN-low current is pd_current; line and compliance is line_compliance (line bench).

## What the crossings found

- The start-up released at 90.87% of nominal at fs, -40 C, 1.62 V, over the 90% bound of the release window, in the first run of this sweep (commit 4c8b381). The reference units of the release comparator were resized (doc/failures, "Start-up release above 90% at fs, -40 C, 1.62 V"), and the release now spans 57.0% to 86.4% over the corners and crossings. The case stays as the startup_release_ff_cold row, which this sweep runs at every crossing.
- The forced-offset runs end one code from the closed loop's best code at four of the 16 points (ss_cold_hv and ff_hot_lv and fs_27 at +10.5 mV, ss_cold_rlow at -10.5 mV), within the row's one step. The largest residual is 0.79 mV at ss_cold_rlow, -10.5 mV.

## Not run here

Mismatch (--samples 0), and the longer benches (whole, cal, untrimmed, tempco, startup, supply_step), which the sign-off run covers at the three corners only.
