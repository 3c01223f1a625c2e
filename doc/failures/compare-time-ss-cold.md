# Trials at ss, -40 C decided before the first stage had moved

After the eq clock, the first stage starts each trial from LOADB = LOADA, while the closed loop holds LOADB 7 mV (tt) to 14 mV (ss, -40 C) above LOADA, because the second stage balances M6 against M7 only there. With three clocks of free run, a small input at ss, -40 C did not carry LOADB across that gap before the sample: with -10.5 mV forced, code 21 was kept where the null lies at 20.2, leaving 0.91 mV. A run with the clock slowed to 4 us per period returned code 20 (0.13 mV), so the error was the time, not the trip point.

Two other repairs were tried and dropped:

- Shorting LOADB to OUT during eq, so that the second stage starts as a diode near its own balance. ss, -40 C was mended, but at tt the start lies 0.5 mV of LOADB above the trip and +10.5 mV went back to code 44 (-0.80 mV).
- Changing the M6:M7 ratio (15 and 17 units of M6 against 13). The gap moves by the same amount at every corner, but its spread across corners (2.7 to 14 mV) stays, and the codes at tt and ff, 85 C got worse.

Fix: each trial has one eq clock and four clocks of free run instead of three. The time comes out of the wait for CORE_OK (8 clocks to 4) and the settle before the second search (4 clocks to 3), so settling at ss, -40 C with the 200 us ramp is 75.3 us against 71.3 us before (limit 80 us). With -10.5 mV forced, ss, -40 C now returns code 20 (0.13 mV), and code_error_steps is at most 1 at every corner.
