# The second search cannot reach the nearest code at large offsets

The controller bench (`tclsh benches/ctrl.tcl`) runs the controller through d_cosim against the Verilog-A model, with one amplifier offset for each of the 64 codes, chosen so that the null of the second search lies near the middle of that code. Every trial decides as the model answers, but for codes 1 to 7 and 47 to 55 the calibration ends 1 to 5 codes above the code nearest the model's null. The bench prints 16 failures and 48 codes checked, against 0 and 64 (rows ctrl_bench_failures and ctrl_bench_codes).

Cause: the first search runs with VG held at the untrimmed core current, and the offset moves that current a long way. A positive offset raises it, so the first search's steps are too large and it stops short of the null below mid-scale. A negative offset lowers it, so the steps are too small and the search runs past the null above mid-scale. In both cases the first result lies at or above the nearest code. The second search covers the four codes below the first result and the three above, so it misses whenever the first result is more than four codes high.

| case | offset | first result | current held, first search | current held, second search | final code | model's nearest |
|---|---|---|---|---|---|---|
| code1 | 25.64 mV | 8 | 13.83 uA | 10.79 uA | 4 | 1 |
| code7 | 20.00 mV | 12 | 12.98 uA | 10.51 uA | 8 | 7 |
| code8 | 19.34 mV | 12 | 12.88 uA | 10.43 uA | 8 | 8 |
| code46 | -11.76 mV | 50 | 8.20 uA | 10.40 uA | 46 | 46 |
| code47 | -12.80 mV | 52 | 8.04 uA | 10.51 uA | 48 | 47 |
| code51 | -17.06 mV | 61 | 7.40 uA | 11.22 uA | 56 | 51 |
| code55 | -20.04 mV | 63 | 6.95 uA | 10.93 uA | 56 | 55 |

Code 8 and code 46 are met at the lower edge of the window. The misses start between -11.8 and -12.8 mV and between +19.3 and +20.0 mV, outside the 3-sigma offset of 10.5 mV that the forced-offset rows use, so those rows do not show it. Codes 56 to 63 are met because the first search clamps at 63 there, and the window from 56 reaches them.

Fix: none yet. The second search would have to reach further below the first result, by up to 11 codes in these cases (code52, first result 63).
