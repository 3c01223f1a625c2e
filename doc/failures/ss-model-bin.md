# No working ss model for a narrow, long nfet

A transient of the whole chip at ss failed at its first time point, blaming Q1 (`signoff sim signoff/watrim.toml cal --corner ss_cold --samples 0`, schematic). The cause was an nfet_01v8 W=0.42 L=20 in the start-up: at the ss corner that size fails on its own in a transient from zero.

Fix: three W=0.42 L=15 devices in series. A new device size is now tried alone at ss before it is used.
