# Chip benches stopped on a time step with KLU

With KLU in the chip fixture, cal_offset and the tempco bench, the sign-off corners ran clean, but seven runs at the crossings of `make crossings` (commit 7c31849) stopped with "Timestep too small" half a microsecond after a clock edge, the step having fallen to about 1e-19 s. The failing device was a PNP of the core or the start-up, or a bridge output of the controller. With ngspice's default solver every one of those runs finished and met its rows, and a trtol of 1 in place of 7 did not help, so the solver was the cause. One tempco sample at ss_cold had stopped the same way before.

Fix: the chip fixture, cal_offset and the tempco bench use the default solver again, at about 15% more CPU time in those benches (doc/run_cost.md, "KLU taken out of the chip benches"). The start-up bench keeps KLU.
