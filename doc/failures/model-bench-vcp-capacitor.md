# Model bench lost its operating point with a VCP capacitor

A 3 pF lvt PMOS capacitor from VCP to VDD in cas_bias brought VCP's tracking of 1 MHz supply ripple from about 94% to 96.8%, level with VG. In `make test` of commit f714ddc the model bench then failed: its block deck (core, cas_bias and the bank on a bench amplifier, swept from 25 C to -40 C in 5 C steps) ended with "Transient op failed, timestep too small", so model_agreement and model_iout_tt printed nothing and the q2_seven_units fault could not be caught.

Removing the capacitor from that deck's netlist, 1 C steps, or node sets on VCP and the core's taps each let the deck converge when it was run by hand in the failed run's folder, but the same deck run by the bench through `signoff sim` (commit f714ddc plus each change) still failed. The operating point of that deck is fragile and the capacitor tips it.

Fix: cas_bias keeps no capacitor for now (commit 1ba530d), and the model bench is unchanged. VCP tracking stays listed in signoff/pending until the block deck converges with the capacitor in place.
