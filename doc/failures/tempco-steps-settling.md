# Tempco bench: some samples at ss had not settled within a 30 us step

The tempco bench calibrates the chip at 27 C, then powers it up from zero with the found code held at each of 14 temperatures, each a 30 us transient with EN raised at the end of the 10 us supply ramp. `make tempco-mismatch` (tempco over 30 mismatch samples at tt, ss_cold and ff_hot, commit 9dbfcb9, core, amplifier and DAC extracted) gave 101 ppm/C at tt and 108 ppm/C at ff, 85 C, but 46 to 1042 ppm/C at ss, 1.62 V, with 16 of 30 samples over 120 ppm/C, and the 27 C output of the steps run differed from the calibration run's own by up to 6.9% in 23 samples (tempco_same_sample, 0.1%).

Cause: the steps run had not settled. In sample 28 at ss, 1.62 V, 27 C, the amplifier pulls VG down from 0.74 V to 0.44 V at about 40 mV/us after EN, the core conducts only 10.5 us after EN, and the output is still rising by about 3% a microsecond at the end of the 30 us window (7.86 uA at 29 us against 8.82 uA at the end of the 120 us calibration run). With code 32 in place of 42 the same sample starts as late, so the held code is not the cause. The calibration run, 120 us long, had settled.

Fix: each temperature point checks that its output moved by no more than 0.01% over the last 5 us of the 30 us window; where it did, the point is run again over 100 us, and a point that still moves by more than 0.01% over its last 5 us fails the bench. The bench prints windows_long, the number of points that needed the longer window. Sample 28 at ss, 1.62 V then gives 89.0 ppm/C, all 14 points on the long window, and 0.000005% between the two runs at 27 C (tempco.tcl run by hand on that sample's netlist, 297 s).

Second cause, found in the sign-off run of commit 85e0894: with that check even the nominal tt part needed the long window at 11 of 14 points, and the tempco bench took 9851 s of CPU over its 33 runs (4301 s before the check), so `make test` took 2825 s. At tt, 85 C the output conducts 5 to 10 us after EN and is 0.03% from its final value at 25 us and 0.0006% at 30 us (0.009% and under 0.0001% at -40 C), so a check between 25 and 29.9 us trips although the end of the window has settled. Fix: the first window is 40 us, checked between 35 and 39.9 us, with the same 0.01% bound and the same 100 us retry. Run by hand on the tt and ss_cold netlists of that sign-off run (core, amplifier and DAC extracted): no point needed the long window, tempco 70.2674 against 70.2705 ppm/C at tt and 69.7394 against 69.7404 ppm/C at ss_cold, in 121 s against 255 s and 130 s against 291 s.

Left open: the slow power-up itself. At ss, 1.62 V a mismatch sample can take 10 us from EN to conduct and tens of microseconds more to settle in the closed loop with a fixed code. The chip calibrates after every enable, with the loop open during the search, so this is the start before the first search; the settling row (80 us, EN to every output within 1%) is judged at the three corners without mismatch.
