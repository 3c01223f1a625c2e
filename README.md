# watrim

watrim is a self-calibrating 10 uA bias generator for the receive chain of a SKY130 radio transceiver. A current-mode bandgap with split resistor dividers makes one reference current, a folded two-stage error amplifier, whose output stage and compensation are referred to VDD so that VG follows the supply, holds the core's taps equal, and a 6-bit trim DAC on the amplifier's first-stage load removes the amplifier's offset at every enable. The current is copied to four cascoded PMOS sources (LNA, mixer, filter, ADC) and two cascoded NMOS sinks. The supply is 1.62 to 1.98 V and the temperature -40 to 85 C.

At enable a SystemVerilog controller opens the loop, ties the amplifier's inputs together, takes the Miller capacitor out and runs a successive-approximation search at four clocks per bit (one with the first stage equalised and the new bit set, three to decide) against the transistors. A PMOS pair compares the amplifier's output with the held VG. A half-step DAC unit sinks from OUTA in normal mode and is switched off in compare mode, so each trial sits half a step low and the search ends on the code nearest the loop's null, while a part with no offset nulls on code 31 itself. The first search decides bits 5 to 1 with VG held at the untrimmed current, which the offset itself moves by about 1.5% a millivolt, so its result can lie up to 12 codes above the nearest code. The controller closes the loop on that code for three clocks, so that VG follows the corrected current, and then runs a 4-bit search over the sixteen codes from 12 below the first result to 3 above before it closes the loop for good and raises READY. Both searches take nine trials, 36 clocks.

Two commands cover normal use. `make sim` builds the netlists and runs the whole circuit at tt, printing the six outputs, the code and READY. `make test` is the test command that CI runs: it builds everything, runs the tcltest suites and then `signoff run` on every configuration in signoff/. signoff, the project's sign-off command, prints its verdict on its last line, and only `SIGNOFF PASS` is signed off.

## Block diagram

```
            VDD
             |
  EN ---> [startup] --core_ok--> +-------------+
   kick INA, VPT   <-- node A    | watrim_ctrl | <-- CLK (1 MHz)
                                 |  (SV, SAR)  |
  [bg_core] <--VG-- [cal_sw] <-- +-------------+ --> READY
   INA INB  A        ^   ^  hold, tie, cmpmode, eq | trim[5:0] = TRIM
    |   |            |   |                         v
    +---+--------> [err_amp] <---------------- [trim_dac] <-- VG (core current copy)
                     ^   | cmp (comparator mode)
       PTAT tail  [ptat_bias]
  VG, VCP, VCN --> [bias_bank] --> SRC1..4, SNK1..2
        ^
   [cas_bias]
```

| block | file | what it is |
|---|---|---|
| bg_core | xschem/bg_core.sch | M1, M2 (pfet W=50 L=8) with lvt cascodes, Q1 and eight Q2 units, R1 of 2 and R2 of 26 units of 5.51 kohm, tap ratio 17/26 |
| ptat_bias | xschem/ptat_bias.sch | cascoded beta multiplier, NMOS pair in weak inversion with bodies on VSS (1:8), I = VT ln 8 / R on 14 units of the core's resistor, own start, gives VPT |
| err_amp | xschem/err_amp.sch | folded: lvt PMOS pair into degenerated NMOS sinks, lvt cascodes into a degenerated PMOS mirror, PMOS second stage from VDD, 5.6 pF Miller capacitor on the mirror output with a series switch, EQ switch (doc/folded-amplifier.md) |
| trim_dac | xschem/trim_dac.sch | six binary NMOS sinks of 1 to 32 units, each steered to one side of the load, and a half-step unit on OUTA that is on outside compare mode; unit current copied from VG into a bank of 45 devices of the units' geometry, whose gate line is driven by an lvt source follower |
| startup | xschem/startup.sch | kicks INA and VPT until Q1 carries a fixed share of its PTAT current, then raises CORE_OK |
| cal_sw | xschem/cal_sw.sch | loop switch from the amplifier to VG, input tie switches, comparator read gate |
| cas_bias | xschem/cas_bias.sch | VCP and VCN for the low-voltage cascodes, 5 pF MIM capacitor from VCP to VDD so that VCP follows supply ripple |
| bias_bank | xschem/bias_bank.sch | four cascoded PMOS sources and two cascoded NMOS sinks, sources and sink reference 1% wider than M2 to take out the core's own -1% |
| watrim_analog | xschem/watrim_analog.sch | the analog top |
| watrim_logic | spice/watrim_logic.spice | d_cosim instance of the controller (Verilator) with bridges and kit buffers to the switches |
| watrim | spice/watrim.spice | the chip: analog top and logic |
| watrim_ctrl | rtl/watrim_ctrl.sv | the calibration controller |
| model | model/watrim.va | Verilog-A model of the output current against temperature, supply, trim code and amplifier offset |

## Results

The figures below come from `make test` of commit 09441ac on a clean clone with an empty HOME (`.ci/run`, 2632 s on this 8-core machine, see Build and test). bg_core, err_amp and trim_dac ended `SIGNOFF PASS`. watrim ended `SIGNOFF OPEN`: every locked row is met, and the one failing item is the project row supply_dip_overshoot_pct, listed in signoff/pending after four recorded attempts (see Supply rejection). Stretch rows in the same run: offset_residual_stretch met at 0.467 mV (ss_cold sample 8), accuracy_untrimmed missed at 29.1% (ff_hot sample 17, see the datasheet for the reason), supply_sensitivity met at 48.7 %/V (ss_cold). The sigma rows print sigma over mean as a fraction. In that run bg_core, err_amp and trim_dac are simulated from their capacitance-only extractions and every other block from its schematic netlist with estimated wire loads; signoff labels the rows "met on the schematic" because not every block is drawn. Each figure is the worst over the corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, -40 C, high resistors; ff_hot: ff, 1.98 V, 85 C, low resistors) and, where a row has samples, over 30 fixed-seed mismatch samples. The datasheet (doc/datasheet.md) has every row with its source and the main curves.

| row | limit | figure | where |
|---|---|---|---|
| function_tt | at most 2 | 0.020642 % | tt tramp=10u |
| function_corners | at most 25 | 16.018 % | ff_hot tramp=10u |
| settling | at most 80 | 62.59 us | ss_cold tramp=10u |
| offset_residual | at most 1.5 | 0.46707 mV | ss_cold sample 8 |
| tempco | at most 120 | 62.891 ppm/C | ff_hot |
| sigma_src1 | at most 0.015 | 0.0069982 | ff_hot temp=27, sigma/mean of 30 samples |
| sigma_src2 | at most 0.015 | 0.0064857 | ff_hot temp=27, sigma/mean of 30 samples |
| sigma_src3 | at most 0.015 | 0.0063454 | tt temp=27, sigma/mean of 30 samples |
| sigma_src4 | at most 0.015 | 0.0066617 | ff_hot temp=27, sigma/mean of 30 samples |
| sigma_snk1 | at most 0.015 | 0.0089829 | ff_hot temp=27, sigma/mean of 30 samples |
| sigma_snk2 | at most 0.015 | 0.0079173 | ff_hot temp=27, sigma/mean of 30 samples |
| line_compliance | at most 1 | 0.43162 % | ss_cold |
| supply_current | at most 100 | 61.105 uA | tt |
| phase_margin | at least 50 | 73.416 deg | ss_cold |
| phase_margin_schematic | at least 50 | 72.22 deg | ss_cold |
| startup_time | at most 20 | 8.128 us | ss_cold tramp=10u |
| startup_release | at most 20 | 0.0070296 nA | ff_hot tramp=10u |
| model_agreement | at most 0.5 | 0.1644 % | tt |
| ctrl_bench_failures | at most 0 | 0 | tt |
| ctrl_bench_codes | at least 64 | 64 | tt |
| ctrl_reset_unknown | at most 0 | 0 | tt |
| flow_violations | at most 0 | 0 | tt |
| flow_slack_slow | at least 0 | 0.226 ns | tt |
| flow_slack_fast | at least 0 | 0.116 ns | tt |

The project's own rows, in the same run:

| row | limit | figure | where |
|---|---|---|---|
| function_centre_pct | at most 0.5 | 0.020642 % | tt tramp=10u |
| tempco_mismatch | at most 120 | 101.97 ppm/C | tt sample 21 |
| tempco_same_sample | at most 0.1 | 0.0001878 % | tt sample 21 |
| startup_mismatch | at most 20 | 9.099 us | ss_cold tramp=10u sample 3 |
| vg_droop | at most 1 | 0.19928 mV | ss_cold tramp=10u |
| dac_span | at least 20 | 23.813 mV | ss_cold |
| dac_step | at most 1 | 0.80266 mV | ff_hot |
| startup_release_window | at least 50, at most 90 | 59.18 % | ff_hot |
| startup_release_ff_cold | at least 50, at most 90 | 82.045 % | ff_hot temp=-40 vdd=1.62 |
| offset_forced_residual | at most 1.5 | 0.92562 mV | ss_cold vos=10.5m |
| offset_forced_ready | at least 1 | 1 | tt vos=10.5m |
| code_error_steps | at most 1 | 1 | ss_cold vos=10.5m |
| pd_current | at most 0.5 | 0.22498 uA | ff_hot |
| model_iout_tt | at least 9.8, at most 10.2 | 9.9934 uA | tt |
| supply_step_pct | at most 10 | 6.0173 % | ss_cold |
| supply_ripple_pct | at most 2 | 0.67492 % | ss_cold |
| supply_dip_overshoot_pct | at most 30 | 240.15 %, missed (open) | tt |
| supply_dip_recover_us | at most 10 | 2.2483 us | ss_cold |
| supply_dip_code_held | at least 1 | 1 | every corner |
| settling_ff_lv | at most 80 | 61.125 us | ff_hot tramp=200u vdd=1.62 |
| ptat_line_pct | at most 1 | 0.13995 % | ss_cold |
| ptat_temp_ratio | at least 1.35 | 1.4044 | ff_hot |
| cmp_decide_us | at most 2.5 | 2.2652 us | ss_cold |
| ctrl_bench_trial_clocks | exactly 4 | 4 | tt |

Outside the sign-off run, `make crossings` on the same circuit found cmp_decide_us missed at two crossings (3.31 us at ff, 85 C, 1.98 V with high resistors, and 2.88 us at ss, -40 C, 1.98 V), and `make tempco-mismatch` found sample 21 over the 100 ppm/C wanted for margin at tt and ff_hot. Both stand in signoff/pending (doc/crossings.md and the tempco paragraph below).

The four faults are caught in the same run: miller_cap_small by phase_margin_schematic, q2_seven_units by model_iout_tt, window_low_unclamped by ctrl_bench_failures and, in the bg_core configuration, q2_emitter_open by LVS. The stability bench prints a margin only where the loop gain at 100 Hz is at least 40 dB.

With the code found at 27 C held, the output's peak over temperature lies at 23.1 C at tt, 21.2 C at ss_cold and 25.3 C at ff_hot (peak_temp_c of the tempco bench, same run), and the box tempco is 58.2, 54.2 and 62.9 ppm/C. The core was not redrawn, so R2 against R1 was left as it is.

A forced offset of +10.5 mV at ss_cold ends one code from the closed loop's best code (code_error_steps 1). With the DAC centred, that null now lies almost on a code, so the miss leaves most of a step (0.93 mV) where the off-centre DAC had left half a step. A run with every block from its schematic (`signoff sim signoff/watrim.toml --schematic`) was last made at commit 32fd316 and was not repeated.

**Tempco over mismatch at three corners.** `make tempco-mismatch` ran the tempco bench over the 30 mismatch samples at tt, ss_cold and ff_hot on the circuit of commit 09441ac, extracted as in the sign-off run (`signoff sim signoff/watrim.toml tempco --corner tt,ss_cold,ff_hot --samples 30 -j 4`, 34 minutes beside the crossings). Against 120 ppm/C (the row) and the 100 ppm/C wanted for margin:

| corner | least | greatest | next worst | over 100 ppm/C | same sample, largest difference at 27 C |
|---|---|---|---|---|---|
| tt | 48.9 ppm/C | 102.0 ppm/C, sample 21 | 81.2 ppm/C, sample 20 | sample 21 | 0.00019% |
| ss_cold | 51.3 ppm/C | 97.8 ppm/C, sample 21 | 86.5 ppm/C, sample 20 | none | 0.00014% |
| ff_hot | 48.5 ppm/C | 107.2 ppm/C, sample 21 | 91.6 ppm/C, sample 10 | sample 21 | 0.00009% |

Every sample is within 120 ppm/C at every corner, and sample 21 is the worst at all three, as it was on commit 7fb21a5 (113.7, 111.6 and 117.5 ppm/C). `make tempco-groups` reran it at ff_hot on the circuit of e661965 with one device group's mismatch at a time. The amplifier alone gave 92.5 ppm/C against 63.6 ppm/C for the nominal part, its input pair and PMOS mirror most, because their offset needs a trim of 6 to 7 codes and the trim's weight follows the tail's resistor over temperature. Next came the DAC (71.2), the core's PNPs (70.4) and the bank (68.6). A larger pair, folding sinks and mirror brought the same draw to 92.6 to 96.1 ppm/C at the three corners but slowed the compare-mode decision to 3.4 us at ss_cold, so they were taken out again, and the margin at 100 ppm/C stands in signoff/pending (doc/failures, "Tempco over mismatch: sample 21 at ff, 85 C"). The sign-off run judges tempco_mismatch at tt only.

## Supply rejection

The error amplifier is folded so that its output stage and its compensation are referred to VDD (doc/folded-amplifier.md). OUT is driven by a PMOS common source from VDD, and the Miller capacitor returns to the PMOS mirror's output node, a VSG below VDD. Above the loop's bandwidth VG therefore follows the supply, and every output device keeps its VSG through a supply step or ripple. The first amplifier's NMOS second stage held VG to ground there, so a 100 mV step moved the outputs by 53% to 94%.

The supply_step bench calibrates the chip, steps VDD up and back down by 100 mV in 10 ns after READY, applies 20 mV of ripple for 30 us at 100 kHz and 5 us at 1 MHz, and then dips VDD to 1.2 V for 5 us with 1 us edges and leaves it 12 us to recover. Tracking is a node's ripple amplitude as a share of the supply's. VCP carries a 5 pF MIM capacitor to VDD in cas_bias, so that the cascodes' VSG, which sets the main devices' VSD, follows the supply as closely as VG. In `make test` of commit 09441ac (core, amplifier and DAC extracted):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst output excursion after the steps (supply_step_pct, 10%) | 5.09% | 6.02% | 4.21% |
| output ripple at 100 kHz | 0.11% | 0.20% | 0.07% |
| output ripple at 1 MHz (supply_ripple_pct, 2%) | 0.42% | 0.67% | 0.26% |
| VG tracking, 100 kHz / 1 MHz | 100.0% / 97.6% | 100.1% / 96.8% | 100.0% / 98.2% |
| VCP tracking, 100 kHz / 1 MHz | 99.1% / 98.3% | 99.1% / 98.7% | 99.2% / 98.0% |
| largest output above its level after the dip (supply_dip_overshoot_pct, 30%) | 240%, missed | 73.6%, missed | 71.7%, missed |
| from VDD's return to every output within 1% (supply_dip_recover_us, 10 us) | 2.15 us | 2.25 us | 1.32 us |
| code before and after the dip (supply_dip_code_held) | 31, 31 | 31, 31 | 31, 31 |
| lowest VG in the dip | -14 mV | -48 mV | +15 mV |
| bank VSG before the dip, largest after it | 1.258 V, 1.452 V | 1.335 V, 1.400 V | 1.195 V, 1.279 V |

Without the capacitor (`make test` of commit 1ba530d) VCP followed 93.4% to 94.2% at 1 MHz and the outputs rippled by up to 1.10%. At 100 kHz VCP still follows about 1% less than VG, which the capacitor cannot change.

In the dip the core cannot deliver its current, the loop saturates and the second stage's pull-down holds VG at ground. When VDD returns VG lags it, so every output device sees nearly the whole supply as VSG until the amplifier has slewed back: the outputs peak at 3.4 times their level at tt. The code is held and READY stays high, because READY means that calibration is done, and the outputs are back within 1% about 2 us after VDD. Four clamps on VG in the start-up block, which sourced current into VG once the output current was about 12% above its level and were parked while HOLD was high, brought the overshoot to 40%, 43% and 27% at best. The clamp then held the outputs about 15% high after the start-up, the first search began with VG 14 mV low, and the forced-offset search ended two codes from its best, so it was taken out again (doc/failures, "Outputs overshoot after a supply dip"). supply_dip_overshoot_pct stands in signoff/pending. A clamp armed by READY, with a reference that stores the VSG of normal operation, is the next candidate.

The supply_ac bench (loop closed on code 32, start-up attached) gives the output's change per volt of supply from 100 Hz to 10 MHz: at most 48.7 %/V (ss_cold, same run), against 676 %/V at 1 MHz at tt with the first amplifier. The datasheet has the curve.

## Model

model/watrim.va is a static Verilog-A model (OpenVAF) of the chip written as the core's equations. With the loop holding INB - INA at the amplifier's offset plus the trim, V = vos + step (code - 31), the branch current is

    I = (n VT ln 8 + V/k) / R1 + (VEB1 + V/k) / R2
    VEB1(T) = VG0 (1 - T/T0) + VEB0 T/T0 - XTI' VT ln(T/T0)
    R(T) = R(T0) (1 + tc1 (T - T0) + tc2 (T - T0)^2)

and each output is that current times its copy ratio, a supply term and an output-voltage term, with a tanh knee at the edge of compliance. The DAC's step follows the current held on VG and the resistors' coefficient, and the half-step unit is on outside compare mode, so a comparator output answers whether the code under trial, half a step low, lies below the loop's null. Mismatch enters through vos and three parameters: M2 against M1, one tap ratio against the other, and each output's copy.

The model bench (benches/model.tcl, command bench `model`, at tt) fits it to block simulations of the netlists that signoff supplies: the core with cas_bias and bias_bank on a bench amplifier swept from -40 to 85 C (VEB1, dVBE, tap ratio, copy ratios), the core's R1 and R2 strings from the kit's units, the supply and output-voltage slopes, and the DAC's transfer bench (step, and the amplifier's own offset at code 31, where the DAC balances). The block simulations walk the temperature in 5 C steps from 25 C, one operating point per ngspice process, each from every node of the point before, because in signoff's compatibility mode ngspice solves every point of a dc sweep from scratch. It then compiles the model and compares it with the chip, extracted as in the sign-off run, at code 32 over six temperatures. The fit in `make test` of commit 09441ac:

| parameter | value | parameter | value |
|---|---|---|---|
| emission (n) | 1.0154 | R1 | 11.016 kohm |
| VEB0 at 27 C | 721.67 mV | R2 | 143.21 kohm |
| VG0 | 1.1032 V | tc1, tc2 | 496.85 ppm/K, 1.20 ppm/K2 |
| XTI' | 4.98 | tap ratio k | 0.65385 |
| trim step | 0.7784 mV | amplifier offset at code 31 | +0.048 mV |
| source copy ratio | 0.99966 | sink copy ratio | 0.99992 |
| supply slope | 0.163%/V | output slope | 0.162%/V |

| temperature | chip (extracted) | model | chip INB - INA |
|---|---|---|---|
| -40 C | 10.0589 uA | 10.0601 uA | 0.877 mV |
| -15 C | 10.1057 uA | 10.1013 uA | 0.876 mV |
| 10 C | 10.1276 uA | 10.1191 uA | 0.861 mV |
| 35 C | 10.1265 uA | 10.1147 uA | 0.836 mV |
| 60 C | 10.1039 uA | 10.0895 uA | 0.802 mV |
| 85 C | 10.0614 uA | 10.0448 uA | 0.761 mV |

The worst difference is 0.16% (model_agreement, limit 0.5%). Most of it is the amplifier's offset, which the model holds at its 27 C value while the chip's moves by 116 uV over the range. At code 32 the centred DAC holds INB - INA about one step above the null, so the chip's output sits 1.2% above the calibrated part's. The model's own output on its null at 27 C is 9.99 uA (project row model_iout_tt, within the 2% of function_tt). The fault tests/faults/q2_seven_units.patch enters and draws Q2 as seven units: the fit then gives an emission coefficient of 0.950 and the model's output 9.66 uA (the faults step of the same run), and model_iout_tt catches it.

**Calibration yield.** `make yield` (model/yield.tcl) draws the amplifier's offset and the mismatch terms for each part, runs both of the controller's searches on the model's comparator as rtl/watrim_ctrl.sv sequences them, and closes the loop on the final code. The sigmas come from the mismatch samples of the sign-off run that it reads: the amplifier's offset from the 30 untrimmed samples at tt (INB - INA at code 32), M1 against M2 and the tap ratios together from the spread of each calibrated sample's mean output at tt, less what its residual offset explains, and each output's copy from the spread of the outputs about their sample's mean. `make yield` with the model and controller of commit 09441ac, 20,000 draws with seed 11 (draw_seed in model/yield.tcl, set by YIELD_SEED), read the sign-off run of 09441ac (the clean-clone `make test` above, `make yield YIELD_SPEC=` its spec folder) and took 437 s beside two other runs:

| drawn term | sigma | from |
|---|---|---|
| amplifier offset, INB - INA at code 32 | 2.63 mV | 30 untrimmed samples at tt |
| M1 against M2 with the tap ratios | 0.52% | 30 calibrated samples at tt, sample means |
| each output's copy | 0.30% | the same samples, outputs about their sample's mean |

| result | value |
|---|---|
| offset left after calibration | mean +0.001 mV, sigma 0.22 mV, worst 0.58 mV |
| parts within 1.5 mV | 100% (20,000 of 20,000) |
| worst of six outputs against the mean of all outputs | mean 0.88%, worst 3.06% |
| parts with all six outputs within 1.5% | 91.8% (1,645 of 20,000 miss) |
| codes clamped at 0 or 63 | none |
| draws where the second search changed the first result | 9,979 |

The model's comparator decides every input exactly, so the band of small inputs that the transistors' three clocks of free run leave undecided (README, Controller) is not in these figures.

Every miss against 1.5% comes from the terms that calibration does not remove, M1 against M2 and the tap ratios above all. A residual offset above half a step (0.39 mV) arises where the second search, run at the current held on the first result, ends one code from the closed loop's best. The failing draws are listed in build/yield/summary.txt, which is not committed. The transistors' own residual offset after calibration (cal bench, 30 samples a corner, `make test` of commit 09441ac) is centred at -0.011 mV at tt, -0.023 mV at ss_cold and +0.032 mV at ff_hot, with a standard deviation of 0.21 to 0.23 mV (0.24 to 0.29 mV with the five-clock controller and the off-centre DAC of 7fb21a5). With the first amplifier it was centred at +0.25 mV and +0.39 mV at tt and ss_cold, which took offset_residual_stretch to 0.76 mV. The folded amplifier's equaliser leaves its first stage within 8 to 10 mV of the trip point, and its two first-stage nodes are drawn alike (LOADA 27.6 fF against LOADB 27.2 fF, where the first layout had 12 against 36 fF). Which of the two carried the shift was not separated.

## Controller

The controller's bench (benches/ctrl.tcl, command bench `ctrl`, about 20 s) runs rtl/watrim_ctrl.sv through d_cosim against the Verilog-A model, one ngspice process a case: an offset for each of the 64 codes, chosen so that the second search's null lies near the middle of the code, EN dropped and raised again in each search, the clock stopped in the first search for 30 us, and the clock stopped high in the second search until the end of the run. With EN rising at 2 us the first search runs from 12.5 to 32.5 us, the second from 39.5 to 55.5 us, and READY rises at 56.5 us; the drops and stops are placed inside those spans. The current held during each search is sampled from the model on an ideal switch and capacitor. Each trial must decide as the model answers, the outputs must change only on a clock edge, and the run must end on the code nearest the model's null at the current held in the second search, with READY and the code held. In `make test` of commit 09441ac every trial decided as the model answered and every case ended on the model's code: 0 failures, 64 codes checked. A stopped clock holds every output with no READY, and the search goes on from where it stopped when the clock returns. VG's droop over a long stop is not modelled.

The first cut of the controller (a 6-bit search, then 3 bits over the eight codes from four below its result) missed 16 of these cases, because the first search runs with VG held at the untrimmed current and lands up to 12 codes high at large offsets (doc/failures/second-window-reach.md). The controller now decides bits 5 to 1 first and searches 4 bits from 12 below that result; with it the transistor benches give the worst figures of the run before the change (commit eb18d85) within 0.05 us for settling and 0.001 mV for the residual offset, the same tempco over mismatch at tt, and sigma rows that moved by less than 0.1 percentage point.

The bench also counts the clocks of every trial, from the cycle in which EQ rises to the next rise or to the end of compare mode, and prints each distinct count as trial_clocks. The project row ctrl_bench_trial_clocks holds it at exactly 4. Every trial of every case takes 4 clocks (`make test` of 09441ac), and the five-clock controller of d759ed0 gives 5 on the same cases (`signoff sim signoff/watrim.toml ctrl` of commit 72e2f56).

The compare-mode bench (benches/decide.sp with benches/decide.tcl, core, amplifier and DAC extracted) puts the amplifier in compare mode on its real loads: the DAC at code 32 on its first stage, cal_sw with its comparator read against VG, and the core's taps at its inputs through the tie switch, with VG held on the core's gates after a replica of its mirror is switched off. A bounded servo finds the input difference at which OUT sits at VG in the operating point. The transient then gives two trials as a search would, each after 2 us at 5 mV on the far side, with EQ from kit cells for 1 us: 0.2 mV above the trip point, then 0.2 mV below. decide_us is the longer time from the eq release to OUT's last crossing of VG, and a trial that ends on the wrong side counts its whole length.

| corner | trip point | above | below | decide_us (cmp_decide_us, 2.5 us) |
|---|---|---|---|---|
| tt | +0.434 mV | 1.93 us | 0 (already below at the release) | 1.93 us |
| ss_cold | +0.504 mV | 2.27 us | 0 (already below at the release) | 2.27 us |
| ff_hot | +0.362 mV | 0.08 us | 1.34 us | 1.34 us |

The trip point is measured against INA = INB at code 32, and with the half-step unit off in compare mode it lies about half a step (0.39 to 0.47 mV) above the loop's own balance. The figures are from `make test` of 09441ac. Smaller inputs take longer (about 3.3 us at 0.1 mV at tt, `signoff sim` of the same bench on commit 355cdd0), so an input below about 0.11 mV at tt, 0.15 mV at ss_cold and 0.08 mV at ff_hot is taken as the side that eq leaves OUT on. In the cal bench this moved one of six samples one code (doc/failures/four-clock-slow-trial.md).

READY now comes 9 us sooner, so the cal, cal_offset, idle and whole benches end and read 9 us sooner, with the same margin after READY as before. The same points were run on d759ed0 (five clocks) and on the benches of 355cdd0 (four clocks) with `signoff sim`, core, amplifier and DAC extracted:

| figure | points | five clocks | four clocks |
|---|---|---|---|
| offset_residual and its stretch row | tt and ss_cold, 3 samples | 0.545 mV, tt sample 3 | 0.545 mV, tt sample 3 |
| code and residual of tt sample 1 | | 27, +0.248 mV | 26, -0.497 mV |
| offset_forced_residual | three corners, +-10.5 mV | 0.550 mV, tt +10.5 mV | 0.550 mV, tt +10.5 mV |
| code_error_steps, offset_forced_ready | the same | 1, 1 | 1, 1 (every code as before) |
| settling | ss_cold, 200 us ramp | 71.68 us | 62.48 us |
| settling_ff_lv | ff_hot, 1.62 V, 200 us ramp | 70.37 us | 61.37 us |
| settling | tt, 10 us ramp | 69.62 us | 60.53 us |
| vg_droop | tt, 10 us ramp | 0.117 mV | 0.116 mV |
| supply_current | tt | 60.74 uA | 60.74 uA |

Every other code and output current of these runs is unchanged. The Results above still give the settling of the five-clock controller.

The reset test (benches/ctrl_reset.tcl with benches/ctrl_reset.sv) runs the RTL in Icarus (iverilog -g2012), holds EN low with the clock running and checks every output for x or z after reset and again after EN rises: 0 unknown outputs. The logic fault tests/faults/window_low_unclamped.patch drops the clamp at the bottom of the second search's window, and the bench catches it (1 failure).

## Ports and operating conditions

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for analog and logic |
| EN | logic in | high runs and calibrates, low powers down and resets the controller |
| CLK | logic in | 1 MHz calibration clock |
| SRC1 to SRC4 | analog out | 10 uA sourced, compliance 0.3 V to VDD - 0.5 V |
| SNK1, SNK2 | analog out | 10 uA sunk, compliance 0.5 V to VDD - 0.3 V |
| READY | logic out | calibration finished, code held |
| TRIM[5:0] | logic out | held code, for test |

- EN must stay low until VDD is within range. A calibration during a slow ramp with EN tied to VDD runs below the amplifier's headroom and is not supported, although the core itself starts.
- CLK must run from EN to READY. With no clock the controller stays at code 32 with the loop closed.

## Build and test

The project needs the chip machine image's tools: ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts (ORFS) in $FLOW_HOME, Magic, Netgen, KLayout, tclsh with tcllib, and **signoff**, the sign-off command. `signoff` judges every row of the specification over corners and mismatch and prints a verdict on its last line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and `SIGNOFF FAIL` fails the build.

| command | does |
|---|---|
| `make` | netlists every schematic into build/ and builds the controller's Verilator library for d_cosim |
| `make sim` | runs the whole circuit at tt and prints the six outputs, the code and READY |
| `make tcltest` | runs the tcltest suites of the measurement scripts |
| `make layout` | draws bg_core, err_amp and trim_dac in Magic and writes their .mag and GDS into build/layout/ (part of `make`) |
| `make crossings` | runs each block's shortest bench at the eight crossings of doc/crossings.md (outside CI) |
| `make tempco-mismatch` | runs the tempco bench over 30 mismatch samples at tt, ss_cold and ff_hot (outside CI) |
| `make tempco-groups` | reruns one mismatch sample of the tempco bench (GROUPS_SAMPLE, default 21, at GROUPS_CORNER, default ff_hot) with the mismatch of one device group left on at a time (outside CI) |
| `make drift` | the amplifier's offset less the held trim from -40 to 85 C over 30 samples at tt, amplifier, DAC and ptat_bias from their schematics (outside CI) |
| `make flow` | places and routes the controller with ORFS in build/flow/ and prints the flow bench's three figures |
| `make yield` | runs the calibration yield on the model from the last `make test` (outside CI) |
| `make plots` | draws the datasheet's curves into doc/plots/ from the last `make test` and `make yield`, installing gnuplot if it is missing (outside CI) |
| `make test` | the test command: builds, runs the tcltest suites, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

CI runs `.ci/run`, which installs what the build uses and calls `make test`. On a clean clone of commit 09441ac with an empty HOME, on this 8-core machine with nothing else running, `make test` took 2632 s, nearly all of it in `signoff run` of signoff/watrim.toml (spec 2434 s, faults 153 s), and ended as in the Results above. That is over the 1350 s aimed at, and the miss stands in signoff/pending. Its benches took 18,032 CPU-seconds, each bench's share being the sum of its ngspice or command runs' wall times, read from the start and end times of each run's command and log files in build/signoff/watrim/spec. The record of 7fb21a5 beside it was made on another machine of the same kind:

| bench | runs | CPU time, 09441ac (this machine) | CPU time, 7fb21a5 (earlier record) |
|---|---|---|---|
| cal | 180 | 9198 s | 4661 s |
| tempco | 33 | 3047 s | 4174 s |
| whole | 7 | 2205 s | 777 s |
| untrimmed | 90 | 1309 s | 636 s |
| supply_step | 3 | 641 s | 303 s |
| cal_offset | 6 | 401 s | 190 s |
| startup | 69 | 379 s | 242 s |
| dac | 3 | 191 s | 132 s |
| model | 1 | 153 s | 100 s |
| flow | 1 | 150 s | 115 s |
| line | 3 | 108 s | 51 s |
| idle | 1 | 78 s | 48 s |
| stab | 3 | 41 s | 30 s |
| stab_schematic | 3 | 35 s | 23 s |
| supply_ac | 3 | 25 s | 20 s |
| pd_current | 3 | 24 s | 14 s |
| ctrl | 1 | 18 s | 13 s |
| decide | 3 | 16 s | not run |
| release | 4 | 10 s | 7 s |
| ptat | 3 | 3 s | 2 s |
| ctrl_reset | 1 | under 1 s | under 1 s |

This machine runs the same decks about twice as slowly as the one of the earlier record. The untrimmed bench, whose deck did not change, took 14.5 s a run against 7.1 s, and the cal bench, whose transient ends 9 us sooner, 51 s against 26 s. On this machine a cal run of tt sample 2 took 58.5 s with the five-clock benches of d759ed0 and 57.1 s with four-clock ones, side by side. Scaled by the untrimmed bench's ratio (2.06), the run above comes to about 8,750 CPU-seconds and 1,280 s of make test on the earlier machine, against 11,536 CPU-seconds and 1635 s. That is an estimate, not a record. The tempco bench took 92 s a run here against 126 s there, because its 14 temperature points are now operating points (doc/run_cost.md). The supply_step runs are longer by the dip and its recovery, and the decide bench is new.

The cal, untrimmed, cal_offset and tempco calibration runs restore the trtol of 7 that ngspice lowers for XSPICE devices. The start-up bench takes longer steps with a smaller chgtol and uses KLU, and vg_droop is read from the whole bench, so the cal bench makes 180 runs. The chip benches went back to ngspice's default solver after KLU stopped seven runs of `make crossings` on a time step, which costs them about 15% (the run of 1ba530d, with KLU and before the DAC's buffer and the PTAT bias, took 1343 s and 9,215 CPU-seconds). The note "Sign-off run cost" in doc/ has the runs, the bounds and the estimate for each bench.

## Layout

The core, the amplifier and the trim DAC are drawn in Magic by one Tcl script each under layout/, placing the kit's own device generators and fixed PNP cells. `make layout` writes their .mag and GDS into build/layout/. Each has its own analog configuration (signoff/bg_core.toml, signoff/err_amp.toml, signoff/trim_dac.toml) with DRC in KLayout and Magic, netgen LVS, a capacitance-only extraction and one row on the block alone, and signoff/watrim.toml simulates the chip with the three extractions in place of their schematics. The stab_schematic bench keeps the loop on the schematic netlists of every block.

| block | placement | area | wiring | own row (extracted, worst corner) |
|---|---|---|---|---|
| bg_core | 5 x 5 PNP array, Q1 central, Q2 around it, dummy ring; R1 and the four R2 strings in one interdigitated row of 56 units with dummy ends; M1 and M2 as one ABBA device, cascodes beside | 20501 um2 | 515 fF | branch current 8.77 uA (8 to 13 uA), ss_cold |
| err_amp | input pair as one four-finger cell (A B B A) in its own n-well on CS; folding sinks A B B A A B, mirror A B B A beside M6; 54 resistor units in one interleaved row; 53 x 53 um MIM beside the PMOS row | 42134 um2 | 1677 fF | input offset -0.061 mV (within +-1 mV), ff_hot |
| trim_dac | one column of 63 unit sinks, 45 bank devices and the half-step unit, every group mirrored about the centre, ten ND capacitor devices and dummies at the ends; switches and the half-step unit's inverter beside; the gate-line follower and its sink mirror in a row below the PMOS copies | 16934 um2 | 819 fF | step error 0.23% (2%, normal and compare mode and the half-step shift), ff_hot; NG settles in 10.7 us (12 us), ss_cold, and moves 0.87 mV peak to peak over code steps (1.5 mV), ff_hot |

Areas, wiring capacitance and the block rows come from `signoff run` of each analog configuration, extracted, in `make test` of commit 09441ac. The pictures in doc/layout/ are drawn from the GDS by doc/layout/layout_png.py (KLayout's Python module).

A layout fault is planted by tests/faults/q2_emitter_open.patch, which leaves one Q2 emitter off the E2 ring; the bg_core configuration's LVS catches it.

## Controller flow

The controller is placed and routed on sky130hd by the stock ORFS flow. benches/flow.tcl writes the design configuration and the SDC into its run folder (build/flow/ for `make flow`, the bench's own folder under signoff), runs ORFS to 6_final.odb on two threads, and then times the routed design in OpenROAD on the flow's extraction, with one corner loaded at a time. The flow bench of signoff/watrim.toml runs it once, at tt, because the corners are the flow's own.

The SDC puts the 1 MHz clock on clk and gives the analog side half the period at every input and output. Each input is driven by an inv_2, each output carries 10 fF, and the cell and wire delays are derated by 0.95 early and 1.05 late. The flow repairs both corners in one session with a hold margin of 0.1 ns.

| corner | Liberty | reason |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | nearest ss view below 1.62 V, slower than ss_100C_1v60 on this design |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | at 1.95 V the cells are fastest cold, and 100 C lies outside the operating range |

| figure | what it counts | result, `make test` of 09441ac |
|---|---|---|
| violations | detailed-routing DRC, nets that break the antenna rule, max slew, capacitance and fanout at both corners | 0 |
| slack_slow_ns | worst setup or hold slack at the slow corner | 0.226 ns |
| slack_fast_ns | worst setup or hold slack at the fast corner | 0.116 ns |

In the run of 257c67a synthesis gave 37 flip-flops in 237 cells, placed on a 7200 um2 die. The port budgets leave about 494 ns of setup slack, so both slack figures are hold checks, the worst being the removal check from the reset synchroniser's output to the search registers. The flow bench took 119 s of wall time on two threads.
