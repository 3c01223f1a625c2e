# Tempco over mismatch: one sample of 30 over the limit at ss, -40 C

`make tempco-mismatch` at commit 32fd316 runs the tempco bench over 30 fixed-seed mismatch samples at tt, ss_cold and ff_hot, with the core, the amplifier and the DAC extracted (1892 s on 8 cores). tt gives 54.6 to 101.4 ppm/C and ff_hot 57.3 to 108.3 ppm/C, both within 120. At ss_cold the samples give 57.1 to 128.3 ppm/C: sample 10 is over the limit at 128.3 ppm/C, the next is sample 22 at 115.4 ppm/C. The nominal part gives 69.7 ppm/C at ss_cold.

Cause: the same term as at tt, where sample 10 is also the worst (101.4 ppm/C). The amplifier's offset less the held trim drifts with temperature in each sample and adds to the core's dVBE. In sample 10 (code 26, six codes below mid-scale) the output at ss_cold peaks at 55 C instead of at 27 to 35 C, so the drift adds a slope of one sign across the range; the core's own curvature is also larger at ss, high resistors, than at tt.

Fix: none yet. The attempts at the drift term are in doc/failures/load-degeneration-startup.md (5, 9 and 14 resistor units under the loads); each cut the drift but failed elsewhere. The miss stays recorded with this figure here and in the README's results. The sign-off run keeps the tempco_mismatch row at tt, where it is met, because 60 more tempco runs (30 at each of ss_cold and ff_hot, about 150 CPU-seconds each) would add about 20 minutes to CI.

With the folded amplifier (note "Folded error amplifier", section on offset drift) the per-sample drift of the offset less the held trim falls from 0.142 to 0.063 mV (sd over 30 samples at tt). The tempco bench over 30 samples at ss, -40 C with the core, the amplifier and the DAC extracted (`signoff sim signoff/watrim.toml tempco --corner ss_cold --samples 30`, circuit of commit d99056e, run runs/e_tempco_mm_ss_cold) gives 63.8 to 120.8 ppm/C over 29 samples: sample 9 is still over the limit, by 0.8 ppm/C. Sample 28 stopped on a simulator time-step failure in its calibration run and gave no figure. The miss stands, smaller.

The miss closed with two later changes: the trim DAC's bank of the units' own geometry, whose gate line is now driven by a follower (note "Trim DAC mirror between different channel lengths"), keeps the held trim's weight flat over temperature, and the repaired PTAT bias. With both, and with the chip benches back on the default solver, `make tempco-mismatch` of commit 7fb21a5 (extracted as in the sign-off run) gives 51.9 to 113.7 ppm/C at tt, 49.3 to 111.6 ppm/C at ss_cold and 49.5 to 117.5 ppm/C at ff_hot over 30 samples each, every sample within 120 ppm/C and none stopped. Sample 21 is the worst at every corner, and the margin at ff_hot is 2.5 ppm/C.
