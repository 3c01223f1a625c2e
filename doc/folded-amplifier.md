# Folded error amplifier

The error amplifier is folded so that its output stage and its compensation are referenced to VDD. OUT is driven by a PMOS common source from VDD with an NMOS sink as its load, and the Miller capacitor returns to the first-stage output MB, which sits a VSG below VDD. Above the loop's bandwidth OUT, and with it VG, then follows the supply, so every output device keeps its VSG through a supply step or ripple. The lvt PMOS pair stays for its headroom at a 0.54 V input. Its drains go into NMOS folding sinks, which are the first stage's load and the trim DAC's connection points (LOADA on the INM side, LOADB on the INP side), and NMOS cascodes carry the two currents up into a PMOS mirror whose diode is on the A side. The symbol and its ports are unchanged.

The folding sinks and the mirror are degenerated with res_high_po, using the core's 2.85 um units of 5.51 kohm. Both run in weak inversion, where gm R = I R / n VT. Their currents follow the PTAT law of the tail, so I R and n VT both scale with temperature and the degeneration holds the same strength from -40 to 85 C. The offset that the sinks and the mirror add then scales with R_ptat / R, which is flat, like the trim step.

## Circuit

| device | size | at tt | reason |
|---|---|---|---|
| MINM, MINP | pfet_01v8_lvt 12.5/2 | 1.4 uA each | unchanged pair, well on CS |
| MT[2:0] | pfet_01v8_lvt 50/2 | 2.8 uA | tail, three PTAT units on VPT |
| MSA[2:0], MSB[2:0] | nfet_01v8 16/2 | 2.8 uA a side | folding sinks, weak inversion |
| RSA, RSB | 8 units, 44 kohm | 0.12 V | sink degeneration |
| MBP[2:0], MBN[2:0], RBN | 50/2, 16/2, 8 units | 2.8 uA | NB: a copy of one sink side |
| RX | 4 units, 22 kohm | 61 mV | lifts the cascode gates VCN above NB |
| MCA, MCB | nfet_01v8_lvt 8/1 | 1.4 uA | cascodes; lvt puts LOADA one VGS below VCN |
| MMA[1:0], MMB[1:0] | pfet_01v8_lvt 25/1 | 1.4 uA a side | mirror, weak inversion |
| RMA, RMB | 13 units, 72 kohm | 0.10 V | mirror degeneration |
| M6 | pfet_01v8_lvt 25/1 | 5.6 uA | second stage from VDD, one mirror unit |
| M7[2:0], MB7, MBP7 | nfet_01v8 16/8, 8/8, pfet_01v8_lvt 50/2 | 5.6 uA | second-stage sink, six times a diode of its own |
| CC, MZ | 53 x 53 um MIM, nfet_01v8 1/6 | 5.6 pF | Miller capacitor on MB, nulling switch |
| MEQ, MEQD | pfet_01v8_lvt 1/0.5, 0.5/0.5 | | equaliser across MA and MB, half-size dummy on MB |
| MCNB, MCVN, MCN7 | nfet_01v8 10/10 | | hold NB, VCN and M7's diode |
| MEN | pfet_01v8 40/0.5 | 6.5 uA, 1 mV | opens the VPT units' sources at EN low |

Every NMOS bias is made inside the block from VPT: three PTAT units feed the diode MBN through RX, and one more feeds M7's diode. The folded branches and their bias add 5.6 uA at tt against the amplifier of the first cut (2.8 uA in the folds, 2.8 uA in the NB branch, 0.9 uA for M7's diode, and 0.9 uA less in the second stage), so the chip draws 53.1 uA at tt.

The pair's drains sit at the fold nodes, 0.21 V at ss, -40 C, 0.25 V at tt and 0.28 V at ff, 85 C, set by VCN whatever the inputs do. With both inputs at ground before the core runs, the tail sits one VSG up and the pair keeps 0.51 V of drain voltage at ss, -40 C and 0.29 V at tt, but only 0.12 V at ff, 85 C, where the lvt pair's VSG is smallest. The start-up still works there: 2.4 us in the startup bench, and READY at every temperature of the calibration runs below. The resistors drop 0.09 to 0.14 V and the mirror's 0.08 to 0.12 V from ss, -40 C to ff, 85 C, and the sinks keep 0.11 to 0.14 V across them above their resistors, against a saturation voltage of 0.04 to 0.07 V.

M6 is one mirror unit without degeneration. Its VSG at 5.6 uA matches the mirror's VSG plus the mirror's drop, because in weak inversion both the drop and the slope follow n VT. With OUT at VG, MB sits 8 to 10 mV above MA at the three corners, so eq leaves the first stage almost at its trip point.

In comparator mode MZ opens and MEQ shorts MA to MB. MEQ is a PMOS switch on EQ_B, because MA and MB sit 0.5 to 0.8 V below VDD, where an NMOS switch on EQ would barely conduct at ss, -40 C. The dummy MEQD is on MB, the node that decides.

With EN low, MOFFP holds OUT at VDD, MOFFM holds MB at VDD so M6 is off, MOFFN holds NB (and VCN through RX) at ground, and MEN opens the sources of every VPT unit.

## Variants that were dropped

- Regular-Vt cascodes needed an 11-unit shift (60 kohm) on their gates for the same fold level. The lvt cascodes need 4 units.
- A mirror in strong inversion (lvt 4/4) had gm R below 1, so the degeneration did little, and M6 could balance it only as a weak device with gm2 near 30 uS.
- M6 degenerated like the mirror balances by construction, but each mirror unit then gives only 3.8 uS, so the 150 uS that the VG pole needs would have cost 22 uA.
- M7 on NB made the comparator ring (failure note "Folded amplifier: the comparator rang through the sinks' bias").
- MEN at 8/0.5 dropped 10 mV and took 9% off the PTAT units (failure note "Folded amplifier: the enable switch cut the PTAT units' current").
- M7 as six units of 16/2: VG followed 92.5% of the supply ripple at 1 MHz at ss, -40 C (94.0% at tt). Three units of 16/8 on a diode of 8/8, with a 0.9 pF capacitor on the diode's node, bring it to 94.9% (95.9% at tt), and the output ripple per 10 mV at 1 MHz falls from 0.81% to 0.53% at ss, -40 C (closed-loop AC on the supply, schematic). Six units of 16/8 without the capacitor gave 0.50%, at twice the area.

## Offset drift

`make drift` runs a copy of the DAC's transfer bench over 30 mismatch samples at tt, with the amplifier, the DAC and ptat_bias from their schematics. Each sample holds the code that nulls the amplifier at 27 C and reads the offset at -40 and 85 C, so the figure is the change of the offset less the held trim, the term that the tempco over mismatch picks up.

| amplifier | drift, -40 to 85 C | mean | sd | part that follows the code |
|---|---|---|---|---|
| first cut, NMOS mirror load without degeneration | -0.33 to +0.42 mV | +0.145 mV | 0.142 mV | -0.021 mV per code |
| folded, sinks and mirror degenerated | -0.07 to +0.26 mV | +0.139 mV | 0.063 mV | -0.003 mV per code |

Runs: the drift bench as `make drift` runs it, at commit d99056e (runs/drift_new), and the same bench with `-D netlists=` pointing at the first cut's netlists (runs/drift_old).

The spread between samples falls by a factor of 2.3 and the part that follows the trim code by 7, close to what the earlier trial with 9 resistor units under the old loads gave (failure note "Load degeneration cut the offset drift but stopped the start-up"). The mean, +0.14 mV, is common to every sample and the same in both amplifiers, so it is not the loads' term. The bench lowers the inputs' common mode by 0.14 V over the range, as the core's taps fall.

The tempco over 30 mismatch samples at tt (project row tempco_mismatch, tempco bench with the code found at 27 C held, run runs/e_tempco_mm_tt) gives 54.2 to 105.9 ppm/C, worst at sample 22, against 54.6 to 101.4 ppm/C for the first cut. The smaller drift of the amplifier does not show in the worst sample: the spread over samples is about the same (sigma 12.3 ppm/C), and the nominal part starts 10 ppm/C higher. At this corner the terms that the trim cannot reach (M1 against M2 and the tap ratios) weigh at least as much as the amplifier's drift; which term sets sample 22 was not run.

At ss, -40 C (run runs/e_tempco_mm_ss_cold) 29 of the 30 samples give 63.8 to 120.8 ppm/C, worst at sample 9, so one sample is still 0.8 ppm/C over the 120 ppm/C bound, against 128.3 ppm/C for the first cut's worst. Sample 28 gave no figure: its calibration transient stopped at 43.5 us on a time step too small at a code-forcing source, a failure of the simulation and not of the chip. That run was made before the bench repairs for such time-step failures came in from the main line, and was not repeated.

## Layout

The block is drawn by one Magic script from the kit's generators, with the shared contacts file of the other blocks, and measures 42,100 um2. Every device is a generated cell in one of two rows whose guard rings share a line: NMOS cells leave by the bottom onto metal2 buses and have their gates on top, PMOS cells the other way round, and the gate buses of both rows share the channel between them. One n-well covers the whole PMOS row. Nets that reach more than one region climb metal3 risers in a column left of the rows, and the nets of the resistor strings run along their tracks to the same column.

- The input pair is one four-finger cell in its own well on CS, fingers 1 and 4 MINM and 2 and 3 MINP (strips LOADA CS LOADB CS LOADA), with INP strapped over the middle gates and INM bridging the outer ones on metal2.
- The folding sinks stand in the order A B B A A B, with the three units of the NB diode beside them and the two cascodes next to the pair.
- The mirror is A B B A with M6 beside it.
- The 54 resistor units and two dummies are one row of the core's 47.1 um units at the bottom. The mirror strings are interleaved as MmmM, the sink strings as SssS, so each pair sees the same gradient.
- The Miller capacitor stands right of the PMOS row: MB reaches the metal4 top plate from the end of its PMOS bus, and CF climbs on metal3 to the bottom plate.

LOADA carries one more strip in the pair than LOADB, so LOADB has a dummy line of the same length beside the pair and a longer bus. The MA and MB buses run the same length in each region, the two nodes' local wiring at the equaliser is kept short, and the MA channel bus runs on below the capacitor to make up for the top plate's edge on MB. The extracted capacitances, from the netlist that `signoff extract signoff/err_amp.toml err_amp` writes:

| net | total | to VSS |
|---|---|---|
| LOADA | 27.6 fF | 6.4 fF |
| LOADB | 27.2 fF | 6.0 fF |
| MA | 104.4 fF | 21.7 fF |
| MB | 98.1 fF | 22.9 fF |

MB's total leaves out the 242 fF that the extraction finds between the capacitor's plates, which stands in parallel with the 5.6 pF capacitor itself. The first cut's layout had 12.1 fF from LOADA to VSS against 35.6 fF from LOADB, because LOADB carried the top plate.

## Results

Every row below is met at the three corners with the core, the amplifier and the DAC from their capacitance-only extractions, at commit d99056e (`signoff sim signoff/watrim.toml BENCH --corner C`, one out folder a bench and corner, runs/e_*). The first cut's worst figure, from the sign-off run of 257c67a and, for the supply rows, the review of the work beyond the specification, is given where the row existed.

| row | limit | tt | ss, -40 C | ff, 85 C | first cut |
|---|---|---|---|---|---|
| phase_margin | 50 deg | 81.9 | 74.7 | 88.4 | 84.4 |
| phase_margin_schematic | 50 deg | 81.3 | 73.3 | 88.2 | 84.9 |
| dac_span | 20 mV | 24.0 | 25.7 | 23.3 | 24.0 |
| dac_step | 1.0 mV | 0.78 | 0.85 | 0.75 | 0.89 |
| offset_forced_residual, +-10.5 mV | 1.5 mV | 0.09 | 0.93 | 0.44 | 0.35 |
| code_error_steps | 1 | 0 | 1 | 1 | 0 |
| offset_forced_ready | READY | met | met | met | met |
| input_offset (block bench) | +-1 mV | -0.018 | -0.024 | -0.061 | |
| line_compliance | 1% | 0.24 | 0.52 | 0.34 | 0.22 |
| supply_current | 100 uA | 53.1 | 44.1 | 65.1 | 47.7 |
| pd_current | 0.5 uA | 0.002 | 0.0002 | 0.20 | 0.20 |
| startup_time, 10 us ramp | 20 us | 3.1 | 7.9 | 2.4 | 2.0 |
| startup_release | 20 nA | 0.002 | 0.002 | 0.007 | 0.007 |
| startup_release_window | 50 to 90% | 68.0 | 79.1 | 58.8 | 58.8 to 79.5 |
| startup_release_ff_cold | 50 to 90% | | | 84.6 | 84.1 |
| settling | 80 us | 68.6 | 75.8 | 69.2 (1.62 V, 200 us ramp) | 75.3 |
| settling_ff_lv | 80 us | | | 69.2 | 80.5 |
| function_tt | 2% | 1.57 | | | 0.64 |
| function_corners | 25% | 1.57 | 13.8 | 14.6 | 15.5 |
| offset_residual, 4 samples (first cut 30) | 1.5 mV | 0.31 | 0.24 | 0.34 | 0.76 |
| tempco, code found at 27 C held | 120 ppm/C | 79.4 | 77.1 | 80.7 | 71.4 |
| vg_droop | 1 mV | 0.17 | 0.22 | 0.13 | 0.23 |
| supply_step_pct | 10% | 5.3 | 6.5 | 4.4 | 53 to 94 |
| supply_ripple_pct | 2% | 0.68 | 1.09 | 0.42 | 10.9 to 16.9 |
| supply_sensitivity (stretch) | 100%/V | 39 | 62 | 32 | |

Rows from the run folders: e_misc_C (stab, stab_schematic, dac, line, idle, pd_current, release), e_co_C, e_startup_C, e_whole_tt, e_whole_ss_cold, e_whole_ff_lv (ff, 85 C at 1.62 V with the 200 us ramp), e_cal_C (four samples), e_supply_C, e_tempco_C. The input offset comes from `signoff run signoff/err_amp.toml`.

At tt the search now settles on code 31 where the first cut settled on 32. The nominal part's null lies at 31.4 (the tempco bench reads -0.33 mV at code 31, so code 32 would leave +0.45 mV), and code 31 takes the core's own -1% error to -1.57%. The nominal tempco is 77 to 81 ppm/C, against 64 to 71 ppm/C in the first cut, which held code 32 with a residual of the other sign; whether the sign of the residual accounts for the whole rise was not run. The forced-offset run at ss, -40 C with +10.5 mV ends one code from the best, as the first cut did at its worst crossing.

The start-up at ss, -40 C takes 7.9 us against 2.0 us before, because the folded first stage has to bring up its bias lines (NB, VCN and the second stage's diode, each held by a capacitor) before it can pull OUT down. Start-up and calibration were also run with EN raised after a 10 us ramp from -40 to 85 C at each corner (cal bench, runs e_temp_C): every run raised READY with 0.24 to 0.38 mV left.

## Supply rejection

The supply-step bench applies a 100 mV step in 10 ns and then 20 mV of ripple at 100 kHz and at 1 MHz after READY; tracking is the ripple amplitude of a node against the supply's own.

| figure | tt | ss, -40 C | ff, 85 C |
|---|---|---|---|
| step_pct | 5.3% | 6.5% | 4.4% |
| ripple at 100 kHz | 0.15% | 0.24% | 0.11% |
| ripple at 1 MHz | 0.68% | 1.09% | 0.42% |
| VG tracking, 100 kHz | 99.81% | 99.79% | 99.86% |
| VG tracking, 1 MHz | 96.1% | 94.9% | 97.1% |
| VCP tracking, 100 kHz | 98.81% | 98.77% | 98.90% |
| VCP tracking, 1 MHz | 96.8% | 96.9% | 96.8% |

Without a capacitor VCP followed 89 to 90% of the ripple at 1 MHz, because the loads on VCP that return to ground (the cascodes' gate-drain overlap to grounded outputs, the wire and the NMOS drain of the bias branch) stand against an impedance of about 145 kohm, mostly the triode device that sets the mirrors' drain voltage. The 3 pF lvt PMOS capacitor from VCP to VDD of this run brings it to 96.8 to 96.9%, level with VG at tt and ss, -40 C and 0.3% below it at ff, 85 C. At 100 kHz VCP stays about 1% below VG. There the error comes from the VCP branch's own current: it is a copy of VG's current (MCOPY), and the small lag of VG behind VDD gives it a ripple that the branch's 0.35 V of VSD-setting drop turns into VCP ripple. A capacitor cannot remove it, and a larger one costs at 100 kHz what it gains at 1 MHz. The outputs hardly see it: with or without the capacitor the 1 MHz output ripple changes by 2%, because a cascode's gate voltage reaches its drain current only through the main device's output resistance.

With that capacitor the model bench's block deck lost its operating point over temperature (failure note "Model bench lost its operating point with a VCP capacitor"), so it was taken out again in 1ba530d. cas_bias now has a 5 pF MIM capacitor (50 x 50 um, 4.5 pF at the low cap corner) from VCP to VDD, which has no DC model, and the model bench walks the temperature from one operating point to the next. The supply-step bench at commit 85e2a89 (core, amplifier and DAC extracted, runs/c_step_C):

| figure | tt | ss, -40 C | ff, 85 C |
|---|---|---|---|
| step_pct | 5.2% | 6.1% | 4.3% |
| ripple at 100 kHz | 0.15% | 0.27% | 0.11% |
| ripple at 1 MHz | 0.67% | 1.07% | 0.42% |
| VG tracking, 100 kHz | 99.81% | 99.82% | 99.86% |
| VG tracking, 1 MHz | 96.1% | 95.1% | 97.1% |
| VCP tracking, 100 kHz | 98.65% | 98.57% | 98.79% |
| VCP tracking, 1 MHz | 98.1% | 98.6% | 97.9% |

VCP now follows the 1 MHz ripple 0.7 to 3.6% more closely than VG, and 1.1 to 1.3% less closely at 100 kHz. The stretch row supply_sensitivity falls to 38.8, 60.7 and 31.3 %/V (supply_ac bench, runs/c_ac_C). Supply current is unchanged (53.1 uA at tt, idle bench). The start-up at ss, -40 C with the 10 us ramp takes 8.9 us, 1.3 us more than without the capacitor in `make test` of 1ba530d, and 9.9 us in the worst of 30 mismatch samples (startup bench, runs/c_startup_ss_cold). Settling at ss, -40 C rises from 74.8 to 76.8 us against the 80 us bound (whole bench, runs/c_whole_ss_cold), and at tt it stays at 69.6 us with function_tt at 1.57% (runs/c_whole_tt). line_compliance at ss, -40 C stays at 0.52% (runs/c_line_ss_cold).
