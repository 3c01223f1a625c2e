# VG drooped 20 mV over the hold at ff, 85 C

The power-down switch on VG was a pfet_01v8 W=1 L=0.15. Off, with 1.2 V across it at ff, 85 C, it leaked about 13 nA, which moved the held VG by 20 mV over the 28 us hold (cal bench, `signoff sim signoff/watrim.toml cal --corner ff_hot --samples 0`, schematic).

Fix: a W=0.42 L=2 device. The droop is now 0.16 to 0.24 mV at the three corners in the same bench.
