# Crossings

The sign-off run judges every row at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). The specification's ranges allow other crossings of process, supply, temperature and passives. `make crossings` runs each block's shortest bench once at eight of them, with no mismatch:

    signoff sim signoff/crossings/crossings.toml release stab dac decide cal_offset pd_current line \
      whole supply_step \
      --corner ss_cold_hv,ss_hot_lv,ff_hot_lv,ff_cold_lv,ss_cold_rlow,ff_hot_rhigh,sf_27,fs_27 \
      --samples 0 --out build/sweeps/crossings

signoff/crossings/crossings.toml includes signoff/watrim.toml and adds the eight corners. The core, the amplifier and the DAC are simulated from their extracted layouts (capacitance only), the other blocks from their schematics. The figures below are from that command on the circuit of commit 09441ac (with `-j 4`, beside `make tempco-mismatch`, 37 minutes). Every locked row held at every crossing. Two project rows did not: cmp_decide_us at ss_cold_hv and ff_hot_rhigh, and supply_dip_overshoot_pct, which misses at the sign-off corners too. signoff also prints function_tt and function_centre_pct, whose limits apply at tt only, as missed at the crossings away from it, so the command exits 1. At those crossings the whole bench is judged by function_corners.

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

| crossing | release (50 to 90%) | release at -40 C, 1.62 V (50 to 90%) | phase margin (50 deg) | DAC span each way (20 mV) | largest DAC step (1 mV) | compare-mode decision, 0.2 mV (2.5 us) | forced +10.5 mV: residual, code error | forced -10.5 mV: residual, code error | supply current with EN low (0.5 uA) | line and compliance (1%) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 74.0% | 78.0% | 76.6 deg | 22.2 mV | 0.74 mV | 2.88 us, missed | -0.13 mV, 0 | +0.22 mV, 0 | 0.00045 uA | 0.36% |
| ss_hot_lv | 59.2% | 78.0% | 89.7 deg | 23.5 mV | 0.77 mV | 1.18 us | -0.40 mV, 0 | +0.30 mV, 0 | 0.0059 uA | 0.27% |
| ff_hot_lv | 61.4% | 82.0% | 84.2 deg | 25.5 mV | 0.83 mV | 1.08 us | -0.48 mV, 1 | +0.45 mV, 1 | 0.135 uA | 0.27% |
| ff_cold_lv | 82.0% | 82.0% | 70.1 deg | 26.0 mV | 0.86 mV | 1.58 us | -0.14 mV, 0 | +0.34 mV, 0 | 0.00043 uA | 0.33% |
| ss_cold_rlow | 76.8% | 76.8% | 72.4 deg | 23.3 mV | 0.78 mV | 1.77 us | -0.26 mV, 0 | -0.22 mV, 0 | 0.00031 uA | 0.40% |
| ff_hot_rhigh | 59.1% | 83.0% | 90.6 deg | 24.3 mV | 0.80 mV | 3.31 us, missed | -0.34 mV, 0 | +0.73 mV, 1 | 0.225 uA | 0.24% |
| sf_27 | 65.2% | 77.1% | 79.0 deg | 23.2 mV | 0.77 mV | 1.16 us | -0.56 mV, 1 | +0.43 mV, 1 | 0.00077 uA | 0.24% |
| fs_27 | 70.8% | 84.2% | 84.0 deg | 25.5 mV | 0.84 mV | 2.42 us | -0.39 mV, 0 | -0.21 mV, 0 | 0.014 uA | 0.17% |

| crossing | worst output after calibration, either ramp (function_corners, 25%) | settling, 10 us and 200 us ramps (80 us) | settling at 1.62 V, 200 us ramp (80 us) | VG droop over the hold (1 mV) | supply step (10%) | output ripple, 100 kHz and 1 MHz (2%) | overshoot after a dip to 1.2 V (30%) | back within 1% after the dip (10 us) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 12.4% | 59.3 us, 59.3 us | 62.6 us | 0.19 mV | 5.90% | 0.54% | 87.9%, missed | 1.71 us |
| ss_hot_lv | 12.2% | 62.7 us, 62.7 us | 62.7 us | 0.10 mV | 5.98% | 0.34% | 50.9%, missed | 2.15 us |
| ff_hot_lv | 16.1% | 61.1 us, 61.1 us | 61.1 us | 0.14 mV | 4.32% | 0.34% | 64.1%, missed | 1.45 us |
| ff_cold_lv | 15.9% | 61.3 us, 61.3 us | 61.3 us | 0.21 mV | 4.37% | 0.71% | 76.4%, missed | 1.37 us |
| ss_cold_rlow | 17.3% | 61.4 us, 60.4 us | 60.4 us | 0.27 mV | 4.89% | 0.74% | 70.4%, missed | 1.91 us |
| ff_hot_rhigh | 13.4% | 57.8 us, 57.8 us | 62.7 us | 0.10 mV | 5.22% | 0.30% | 38.0%, missed | 1.43 us |
| sf_27 | 0.14% | 58.7 us, 57.7 us | 58.6 us | 0.18 mV | 5.45% | 0.43% | 71.5%, missed | 1.09 us |
| fs_27 | 0.08% | 60.4 us, 60.4 us | 61.5 us | 0.08 mV | 4.69% | 0.40% | 135%, missed | 1.67 us |

Rows and benches: release is startup_release_window (release bench); the release at -40 C and 1.62 V is startup_release_ff_cold, whose `at` moves each crossing to -40 C and 1.62 V (so for the cold, low-supply crossings the two columns are one run, and for ss_hot_lv and ss_cold_hv the second is the ss_cold run at 1.62 V); phase margin is phase_margin (stab bench); DAC span and step are dac_span and dac_step (dac bench); the compare-mode decision is cmp_decide_us (decide bench); the forced-offset columns are offset_forced_residual (1.5 mV), its signed value, and code_error_steps (at most 1) of the cal_offset bench, which calibrates the chip through d_cosim with a 10.5 mV source in series with the amplifier's input and steps the code around the found one with the loop closed; READY rose in all 16 runs (offset_forced_ready), and the code was the same after the dip as before it in all 8 supply_step runs (supply_dip_code_held). The EN-low current is pd_current; line and compliance is line_compliance (line bench). The second table is the whole bench (function_corners, settling at both ramps, settling_ff_lv, whose `at` takes each crossing to 1.62 V with the 200 us ramp, and vg_droop at the 10 us ramp) and the supply_step bench (supply_step_pct, supply_ripple_pct, supply_dip_overshoot_pct and supply_dip_recover_us).

## What the crossings found

- The compare-mode decision of a 0.2 mV trial takes 2.88 us at ss_cold_hv and 3.31 us at ff_hot_rhigh, against the 2.5 us of cmp_decide_us (2.27 us worst at the sign-off corners). At ff_hot_rhigh the slow sign is the one below the trip point, and the time passes the three clocks of free run, so a trial input of 0.2 mV there can be taken as the equalising clock's side. The forced-offset runs at the same crossings still end within one code of the best (0.73 mV at ff_hot_rhigh, -10.5 mV). The miss is listed in signoff/pending. The mend belongs with the band of small inputs (doc/failures, "A small trial input left undecided with three clocks of free run"): a shorter path for OUT in compare mode, or an equaliser that leaves the first stage nearer its trip point.
- The overshoot after a supply dip misses at every crossing, from 38% at ff_hot_rhigh to 135% at fs_27, as it does at the sign-off corners (signoff/pending). The outputs are back within 1% 1.1 to 2.2 us after VDD returns and the code is held everywhere.
- The forced-offset runs end one code from the closed loop's best code at five of the 16 points (ff_hot_lv and sf_27 at both signs, ff_hot_rhigh at -10.5 mV), within the row's one step. The largest residual is 0.73 mV.
- The release spans 59.1% to 84.2% over the corners and crossings. The longest settling at any crossing is 62.7 us, and the worst output after calibration 17.3% (ss_cold_rlow), within the 25% of function_corners.
- Earlier runs of this sweep found the start-up releasing at 90.9% at fs, -40 C, 1.62 V (commit 4c8b381, mended by resizing the release comparator's reference units and kept as the startup_release_ff_cold row) and KLU stopping seven chip runs on a time step (commit 7c31849, the chip benches went back to ngspice's default solver). Neither recurred.

## Not run here

Mismatch (--samples 0), and the longer benches (cal, untrimmed, tempco, startup, supply_ac), which the sign-off run covers at the three corners only.
