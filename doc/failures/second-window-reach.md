# The second search could not reach the nearest code at large offsets

The controller bench (`tclsh benches/ctrl.tcl`) runs the controller through d_cosim against the Verilog-A model, with one amplifier offset for each of the 64 codes, chosen so that the null of the second search lies near the middle of that code. With the first controller (a 6-bit search, then a 3-bit search over the eight codes from four below its result), in the bench's run at commit 75f16fb, every trial decided as the model answers, but for codes 1 to 7 and 47 to 55 the calibration ended 1 to 5 codes above the code nearest the model's null. The bench printed 16 failures and 48 codes checked, against 0 and 64.

Cause: the first search runs with VG held at the untrimmed core current, and the offset moves that current by about 1.5% a millivolt. A positive offset raises it, so the first search's steps are too large and it stops short of the null below mid-scale. A negative offset lowers it, so the steps are too small and the search runs past the null above mid-scale. In both cases the first result lies at or above the nearest code.

| case | offset | first result | current held, first search | current held, second search | final code | model's nearest |
|---|---|---|---|---|---|---|
| code1 | 25.64 mV | 8 | 13.83 uA | 10.79 uA | 4 | 1 |
| code7 | 20.00 mV | 12 | 12.98 uA | 10.51 uA | 8 | 7 |
| code47 | -12.80 mV | 52 | 8.04 uA | 10.51 uA | 48 | 47 |
| code51 | -17.06 mV | 61 | 7.40 uA | 11.22 uA | 56 | 51 |
| code55 | -20.04 mV | 63 | 6.95 uA | 10.93 uA | 56 | 55 |

The misses started between -11.8 and -12.8 mV and between +19.3 and +20.0 mV, outside the 3-sigma offset of 10.5 mV that the forced-offset rows use, so those rows did not show it.

Fix: the first search now decides bits 5 to 1 and leaves bit 0 clear, and the second searches 4 bits over the sixteen codes from 12 below the first result to 3 above (clamped to 0 and 48 at the ends). The first result is at most 12 codes above the null when it clamps at 62, and at most one and a half below. Both searches together still take nine trials, so the calibration keeps its 45 clocks. A first cut that left bit 0 set and searched from 13 below to 2 above also reached every code, but it ended one code off at ss, -40 C, -10.5 mV on the transistors (`signoff sim` of the cal_offset bench, code_error_steps 1 against 0 before). A calculation with the model's equations at its default parameters, stepping the offset from -10.5 to +10.5 mV by 0.05 mV (a scratch script, not kept), then counted the offsets that end off the closed loop's best code: 57 of 420 for that cut, 38 with bit 0 clear and 40 for the old controller. With bit 0 clear the cal_offset bench gives code_error_steps 0 at every corner again. Because the current held in the second search changed, the bench's offsets were chosen again so that each null lies near the middle of its code. The bench then ends on the model's nearest code in all 64 cases (failures 0, codes checked 64).
