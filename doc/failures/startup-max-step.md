# A longer start-up step alone lost the kick current's tail

With a 10 us ramp the start-up bench ran with a step of at most 5 ns (tramp/2000) for the 60 us after the ramp, which made it the third most costly bench. We let the step grow to 25 ns and to 100 ns after a short ramp. The start time moved by at most 0.002 us, but release_na fell from 0.00243 to 0.00009 nA at tt (100 ns) and from 0.00174 to 0.0000004 nA in sample 3 at ss_cold (25 ns).

Cause: once the core conducts, the kick devices' gates discharge slowly, and the kick current falls roughly as 1/t (at tt, 0.044 nA at 10.3 us and 0.0037 nA at 16.7 us, after a ramp that ends at 10 us). The charge involved is below the default chgtol of 1e-14 C, so the truncation error check did not limit the step and the long steps skipped the tail. The 200 us ramp, whose step was already 100 ns, had the same error at tt (0.00018 against 0.00243 nA).

Kept in another form: chgtol=1e-16 with the step allowed to grow to 100 ns. Against a run limited to 2.5 ns, the start time differs by at most 0.003 us and release_na by 0.0000003 nA.
