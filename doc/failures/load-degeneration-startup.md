# Load degeneration cut the offset drift but stopped the start-up

The tempco over mismatch at tt reaches 114 ppm/C against 120. Its extra part over the nominal 70 ppm/C comes from the amplifier's remaining offset, which adds to the core's dVBE and drifts with temperature while the held trim does not. The drift bench (a private copy of the DAC bench that holds, per sample, the code that nulls the amplifier at 27 C and reads the offset at -40 C and 85 C) puts a number on it at tt over 30 samples:

| design | drift, -40 to 85 C | sd | part that follows the code |
|---|---|---|---|
| loads undegenerated (kept) | -0.33 to +0.42 mV | 0.14 mV | -0.021 mV per code |
| 9 units (50 kohm) under each load, 2 under M6 | -0.07 to +0.16 mV | 0.05 mV | -0.002 mV per code |
| 5 units (28 kohm) under each load, 1 under M6 | -0.16 to +0.38 mV | 0.10 mV | -0.015 mV per code |
| 14 units under each load, 3 under M6 (16 samples) | -0.16 to +0.18 mV | 0.08 mV | -0.002 mV per code |

The resistors are the core's 2.85 um units, and M6 drops the same voltage from its 4.7 times larger current, so that the second stage still balances near LOADA. The DAC bench at ff, 85 C kept its span (24.2 mV) and step (0.78 mV) with 9 units.

Each degenerated design failed elsewhere:

- 14 units: the nominal drift at ff, 85 C grew to -0.33 mV (0.07 mV undegenerated).
- 9 units: with EN raised after the supply ramp, the chip stays off at tt from 55 C up, and at ss, -40 C and ff, 85 C at some temperatures of the tempco bench. Before the core runs, INA and INB sit near ground, so the pair's tail sits one VSG (0.58 V) up. LOADA is the load's VGS plus the drop across the resistors, which leaves the pair 0.07 V of drain voltage. The first stage has no gain in triode, OUT stays at VG (0.84 V) and the start-up's kick on INA (1 uA into R2) cannot lift the input far enough.
- 5 units: over 30 samples at tt some samples still failed to start at some temperatures, and the tempco bench gave up to 292 ppm/C.

These start-up findings came from the tempco bench of that time, whose temperature points were 30 us long with no settling check; a slow start at ss was found later to need up to 100 us (doc/failures/tempco-steps-settling.md). The triode mechanism above does not depend on the window, but whether the 9-unit and 5-unit parts stayed off or only started late was not run again with the longer window.

The loads are therefore left undegenerated, and the row is met at 114 ppm/C (tempco bench, 30 samples at tt). Cutting the drift needs a start-up that lifts the amplifier's common mode first, or loads with a lower VGS, both larger changes than this repair.

## Folded amplifier

The folded amplifier (note "Folded error amplifier") moves the pair's drains to the fold nodes, which its cascodes hold at 0.20 to 0.28 V whatever the inputs do, so the sinks and the mirror are degenerated there without touching the start-up. Its drift figures are in that note's section on offset drift. The start-up was checked with EN raised after a 10 us ramp at the three corners and at -40, 0, 27, 55 and 85 C: every run calibrated and raised READY, with 0.24 to 0.38 mV left (cal bench, extracted amplifier, runs runs/e_temp_tt, runs/e_temp_ss_cold and runs/e_temp_ff_hot of commit d99056e).
