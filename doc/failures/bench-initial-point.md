# Transient benches failed at their first time point at ss

The chip benches held the output loads at mid-compliance from time zero while the supply ramped from 0 V, so the bank's junctions started forward biased. At ss, -40 C the initial operating point did not converge (`signoff sim signoff/watrim.toml cal --corner ss_cold --samples 0`, schematic).

Fix: the loads follow the supply ramp, and every transient bench starts from the all-zero state with uic, as the chip does at power-up.
