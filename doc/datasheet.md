# watrim datasheet

watrim is a 10 uA bias generator for the receive chain of a SKY130 radio. A current-mode bandgap with split resistor dividers sets one reference current, which is flat over temperature and supply. A two-stage error amplifier holds the core's taps equal, and its offset, the largest error source of such a core, is removed at every enable by a 6-bit trim DAC and a small controller that searches the code on the amplifier itself. The current is copied to four cascoded PMOS sources and two cascoded NMOS sinks.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for the analog blocks and the controller |
| EN | logic in | high: run and calibrate; low: power down and reset the controller |
| CLK | logic in | 1 MHz calibration clock |
| SRC1 to SRC4 | analog out | 10 uA sourced, compliance 0.3 V to VDD - 0.5 V |
| SNK1, SNK2 | analog out | 10 uA sunk, compliance 0.5 V to VDD - 0.3 V |
| READY | logic out | high once the code is found and held |
| TRIM[5:0] | logic out | the held code, for test |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| clock | 1 MHz, kit cell edges |
| load on each output | within its compliance range |

- EN must be held low until VDD is within range. With EN tied to a slowly rising supply the core starts, but the calibration would run below the amplifier's headroom and is not supported.
- CLK must run from EN to READY. Without a clock the controller stays at code 32 with the loop closed, so the outputs carry the untrimmed current. A clock that stops during a search leaves the loop open with VG held on its own capacitance, and the code is not finished until the clock returns.
- The outputs are valid from READY, and within 1% of their final value at most 80 us after EN (settling row). The code is held until EN falls.
- With EN low the supply current is below 0.5 uA (pd_current row, 0.22 uA at ff_hot, extracted, `make test` of commit 09441ac).
- A dip of VDD below the operating range after READY keeps the code and READY, and the outputs are back within 1% about 2 us after VDD returns. On the way back they overshoot, to 3.4 times their level at tt for a dip to 1.2 V for 5 us with 1 us edges (see Supply dips).

## Calibration

At enable the start-up circuit kicks the core and lets go between 50% and 90% of its nominal current. Once its release has been seen for four clocks, the controller opens the loop and holds VG on its own gate capacitance, ties the amplifier's inputs together and takes the Miller capacitor out, so that the amplifier compares. Each trial takes four clocks: one with the first stage equalised and the new bit set, then three of free run, and the comparator is sampled on the edge that ends the fourth. A half-step DAC unit is on in normal mode and off in compare mode, so every trial sits half a step low and the search ends on the code nearest the loop's null, while a part with no offset nulls on code 31 itself. A trial input of 0.2 mV is decided within 2.27 us (cmp_decide_us at ss_cold, decide bench, extracted, `make test` of commit 09441ac). Inputs below about 0.1 to 0.15 mV are taken as the side that the equalising clock leaves the output on (the same bench swept over smaller inputs with `signoff sim` on commit 355cdd0), which can leave a residual of up to half a step plus that width.

The first search decides bits 5 to 1 with VG held at the untrimmed current. The offset moves that current by about 1.5% a millivolt, and with it the DAC's step, so the first result lies up to 12 codes above the nearest code at the ends of the trim range (controller bench against the model, `make test` of commit 257c67a). The loop is closed on that code for three clocks, so that VG follows the corrected current, and a second search of 4 bits covers the sixteen codes from 12 below the first result to 3 above. The loop is then closed for good and READY rises. The two searches take nine trials of four clocks each, and the whole sequence about 51 clocks from the release.

Calibration removes the amplifier's offset only. The mismatch of M1 against M2, of one divider's tap ratio against the other's and of each output's copy stays in the output, and sets the output spread after calibration.

## Performance

Every figure below comes from `make test` of commit 09441ac (`signoff run signoff/watrim.toml`, clean clone). Every locked row is met, and watrim ends `SIGNOFF OPEN` because the project row supply_dip_overshoot_pct is missed and listed as open. Each figure is the worst over tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors) and ff_hot (ff, 1.98 V, 85 C, low resistors) and, where a row has samples, over 30 fixed-seed mismatch samples. In the source column, "extracted" means the chip with the core, the amplifier and the trim DAC simulated from their capacitance-only extractions and every other block from its schematic with estimated wire loads. Those wire loads stay until a top-level assembly exists.

| row | limit | figure | where | source |
|---|---|---|---|---|
| function_tt, worst output after calibration, from 10 uA | 2% | 0.021% | tt | extracted |
| function_corners | 25% | 16.0% | ff_hot | extracted |
| settling, EN to every output within 1% of final | 80 us | 62.6 us | ss_cold, 10 us ramp | extracted |
| offset_residual, after calibration | 1.5 mV | 0.47 mV | ss_cold sample 8 | extracted |
| offset_residual_stretch (stretch) | 0.75 mV | 0.47 mV | ss_cold sample 8 | extracted |
| offset_before, reported | none | -4.1 to 7.2 mV | 90 samples | extracted |
| accuracy_untrimmed (stretch) | 10% | 29.1%, missed | ff_hot sample 17 | extracted |
| tempco, box method, code found at 27 C held | 120 ppm/C | 62.9 ppm/C | ff_hot | extracted |
| sigma_src1 to sigma_src4, sigma over mean | 1.5% | 0.70% | src1, ff_hot, 27 C | extracted |
| sigma_snk1, sigma_snk2 | 1.5% | 0.90% | snk1, ff_hot, 27 C | extracted |
| line_compliance, 1.62 to 1.98 V over the compliance range | 1% | 0.43% | ss_cold | extracted |
| supply_current, less the delivered currents | 100 uA | 61.1 uA | tt | extracted |
| phase_margin, start-up attached | 50 deg | 73.4 deg | ss_cold | extracted |
| phase_margin_schematic | 50 deg | 72.2 deg | ss_cold | schematic |
| startup_time, from an all-zero state | 20 us | 8.1 us | ss_cold, 10 us ramp | extracted |
| startup_release, start-up current once the core conducts | 20 nA | 0.007 nA | ff_hot | extracted |
| model_agreement, -40 to 85 C | 0.5% | 0.16% | tt | model against extracted |
| ctrl_bench_failures | 0 | 0 | | RTL against the model |
| ctrl_bench_codes | at least 64 | 64 | | RTL against the model |
| ctrl_reset_unknown | 0 | 0 | | RTL in Icarus |
| flow_violations | 0 | 0 | | routed controller |
| flow_slack_slow, 5% derate | at least 0 ns | 0.226 ns | ss_n40C_1v60 | routed controller |
| flow_slack_fast, 5% derate | at least 0 ns | 0.116 ns | ff_n40C_1v95 | routed controller |
| function_centre_pct, nominal part after calibration (project) | 0.5% | 0.021% | tt | extracted |
| tempco_mismatch (project) | 120 ppm/C | 102.0 ppm/C | tt sample 21 | extracted |
| tempco_same_sample (project) | 0.1% | 0.00019% | tt sample 21 | extracted |
| startup_mismatch, 10 us ramp (project) | 20 us | 9.1 us | ss_cold sample 3 | extracted |
| vg_droop over the hold (project) | 1 mV | 0.20 mV | ss_cold | extracted |
| dac_span, each way from code 31 (project) | at least 20 mV | 23.8 mV | ss_cold | extracted |
| dac_step (project) | 1.0 mV | 0.80 mV | ff_hot | extracted |
| startup_release_window (project) | 50% to 90% | 59.2% to 78.0% | ff_hot, ss_cold | extracted |
| startup_release_ff_cold (project) | 50% to 90% | 82.0% | ff, -40 C, 1.62 V | extracted |
| offset_forced_residual, 10.5 mV forced (project) | 1.5 mV | 0.93 mV | ss_cold, +10.5 mV | extracted |
| offset_forced_ready (project) | READY | met | every corner, both signs | extracted |
| code_error_steps (project) | 1 step | 1 | ss_cold, +10.5 mV | extracted |
| cmp_decide_us, 0.2 mV from the trip point in compare mode (project) | 2.5 us | 2.27 us | ss_cold | extracted |
| ctrl_bench_trial_clocks (project) | exactly 4 | 4 | every trial | RTL against the model |
| pd_current, EN low (project) | 0.5 uA | 0.22 uA | ff_hot | extracted |
| model_iout_tt, model on its null at 27 C (project) | 9.8 to 10.2 uA | 9.99 uA | tt | model |
| supply_step_pct, 100 mV in 10 ns after READY (project) | 10% | 6.0% | ss_cold | extracted |
| supply_ripple_pct, 20 mV at 100 kHz and 1 MHz (project) | 2% | 0.67% | ss_cold | extracted |
| supply_dip_overshoot_pct, dip to 1.2 V for 5 us (project) | 30% | 240%, missed | tt | extracted |
| supply_dip_recover_us, VDD's return to every output within 1% (project) | 10 us | 2.25 us | ss_cold | extracted |
| supply_dip_code_held (project) | code unchanged | met | every corner | extracted |
| supply_sensitivity, 100 Hz to 10 MHz, code held (stretch, project) | 100 %/V | 48.7 %/V | ss_cold | extracted |
| settling_ff_lv, ff, 85 C, 1.62 V, 200 us ramp (project) | 80 us | 61.1 us | ff_hot | extracted |
| ptat_line_pct, ptat_bias alone, 1.62 to 1.98 V (project) | 1% | 0.14% | ss_cold | schematic |
| ptat_temp_ratio, ptat_bias alone, 85 C over -40 C (project) | at least 1.35 | 1.40 | ff_hot | schematic |

One stretch row is missed: the untrimmed accuracy. Calibration removes the amplifier's offset but has no absolute trim, and the current is set by res_high_po, whose sheet resistance moves with the resistor corner. After calibration the resistor corner alone leaves the output 12.2% (ss_cold, high resistors) to 16.0% (ff_hot, low resistors) from 10 uA (function_corners, same run), so 10% before calibration cannot be reached with this resistor and no absolute trim, whatever the offset. The project row supply_dip_overshoot_pct is missed too (see Supply dips). The trim DAC's own rows, from its analog configuration in the same run (extracted), are a step error of 0.23% (2%), a gate line that settles in 10.7 us at ss_cold (12 us) and moves 0.87 mV peak to peak over code steps (1.5 mV).

## Supply dips

After READY the code is held whatever the supply does, and READY falls only with EN. In a dip of VDD to 1.2 V for 5 us with 1 us edges the core cannot deliver its current, the loop saturates and VG is pulled to ground. When VDD returns VG lags it, so the outputs overshoot before the amplifier has slewed back. They are back within 1% of their level 2.15, 2.25 and 1.32 us after VDD returns at tt, ss_cold and ff_hot, with the code unchanged (supply_step bench, `make test` of commit 09441ac, extracted):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| output level before the dip | 10.0 uA | 8.8 uA | 11.6 uA |
| largest output above that level | 240% | 73.6% | 71.7% |
| back within 1% after VDD returns | 2.15 us | 2.25 us | 1.32 us |

SRC1 through the dip at tt (supply_step bench, extracted):

![Supply dip](plots/supply_dip.png)

A client that must not see the overshoot should treat a supply dip below the operating range as a reset and cycle EN. A clamp on VG that was tried brought the overshoot to 40% at best but disturbed the start-up and the search, and was taken out.

## Curves

Output current against temperature at the three corners, with the code that the chip finds at 27 C held (tempco bench, extracted):

![SRC1 against temperature](plots/iout_temperature.png)

Output current against supply with the output at both ends of its range, code 32 held (line bench, extracted):

![SRC1 against supply](plots/iout_supply.png)

Offset left after calibration over the 90 mismatch samples (cal bench, extracted) and over 20,000 draws of the model (`make yield`, seed 11). Both are centred within 0.04 mV of zero at every corner:

![Residual offset](plots/residual_offset.png)

Start-up and calibration at tt with a 10 us supply ramp and EN at its end (whole bench, extracted). The two searches are seen in the code, and READY rises when the loop is closed for good:

![Start-up and calibration](plots/calibration.png)

Loop gain and phase with the loop broken at VG and the start-up attached (stab bench, extracted):

![Loop gain](plots/loop_gain.png)

The Verilog-A model against the chip at code 32 over temperature (model bench, chip extracted):

![Model against the chip](plots/model_agreement.png)

Change of SRC1 per volt of supply from 100 Hz to 10 MHz with code 32 held and the loop closed (supply_ac bench, extracted). The peak near the loop's unity-gain frequency is where neither the loop nor the VDD-referred output stage holds VG:

![Supply sensitivity](plots/supply_sensitivity.png)

Supply steps of 100 mV in 10 ns after READY, then 20 mV of ripple at 100 kHz and 1 MHz, at tt (supply_step bench, extracted). The outputs move by at most 5.1% at tt (supply_step_pct):

![Supply step](plots/supply_step.png)

The curves are drawn by doc/plots/plots.tcl (`make plots`) from the run folders of `make test` and `make yield` of commit 09441ac.

## Calibration yield

The model carries the calibration over many parts. With the amplifier's offset drawn at a sigma of 2.63 mV and the terms that calibration leaves (M1 against M2 with the tap ratios at 0.52%, each output's copy at 0.30%), all sigmas from the mismatch samples of the sign-off run of commit 09441ac, 20,000 draws with seed 11 (`make yield`, model) give:

| result | value |
|---|---|
| offset left after calibration | sigma 0.22 mV, worst 0.58 mV |
| parts within 1.5 mV | 100% |
| parts with all six outputs within 1.5% of the mean | 91.8% |

The model's comparator decides every input exactly. On the transistors a trial input below about 0.1 mV is taken as the side that the equalising clock leaves the output on, which the model does not carry.

## Layout

The core, the amplifier and the trim DAC are drawn in Magic and pass DRC (KLayout and Magic) and netgen LVS. The controller is placed and routed by the stock OpenROAD flow on sky130hd.

Areas from `signoff run` of each block's analog configuration (extracted, `make test` of commit 09441ac):

| block | area |
|---|---|
| bg_core | 20501 um2 |
| err_amp | 42134 um2 |
| trim_dac | 16934 um2 |

![bg_core](layout/bg_core.png)

![err_amp](layout/err_amp.png)

![trim_dac](layout/trim_dac.png)

The layout pictures are drawn from the GDS by doc/layout/layout_png.py.
