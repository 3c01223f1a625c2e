# VG clamp holds the loop after the start-up

The VG clamp is not clear of the start-up. Without it, the outputs overshoot to 24 uA about 1 us after the release at tt and are back at 10.07 uA well before the first hold. With it they stop at 11.5 uA, but the clamp then keeps them near 11.3 uA until the amplifier has unwound its Miller capacitor, which takes longer than the 8-clock wait. The first search therefore starts with VG held 14 mV low (0.526 V against 0.540 V), at about 15% more current than the untrimmed loop would give. Runs: `signoff sim signoff/watrim.toml whole --corner tt --at tramp=10u -j 1`, with and without the clamp (netlists of b5a3ea6 and d759ed0).

In that run the search still ends on code 31, settling is 69.6 us in both, and the droop of the held VG is 0.28 mV against 0.12 mV. The start-up takes 0.1 to 0.6 us longer (startup bench, 10 us ramp: 4.12, 8.70 and 1.79 us at tt, ss_cold and ff_hot against 3.75, 8.11 and 1.68 us).

With a forced offset of -10.5 mV the search ended two codes from the closed-loop best at tt and at ss, -40 C, leaving 1.25 and 1.32 mV (code_error_steps 2 against 1, offset_forced_residual 1.32 mV against 1.5, `signoff sim signoff/watrim.toml cal_offset --corner tt,ss_cold,ff_hot -j 2` at b5a3ea6). With +10.5 mV, and at ff_hot with either sign, it ended within one code. Without the clamp the row gives 1 step at most (sign-off run of 7fb21a5, the same netlists). Which part of the held state moves the search was not run.

Fix: the clamp is taken out again (4296dae). The same slow hand-back set the 8.5 us recovery after a dip at tt: once the clamp has taken the second stage's pull-down, the amplifier sees only the trip's 12% as its input. A clamp that is armed only after calibration, or one whose trip sits well above the start-up's overshoot until then, would leave the search at the untrimmed current.
