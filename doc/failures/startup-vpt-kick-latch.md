# Start-up latched with the PTAT reference kicked

The first start-up pulled VPT low through a strong NMOS for as long as the core was below its release threshold. The release threshold was itself a copy of the ptat_bias current, so the kick raised the reference it was compared with. At tt the core ran at 70 uA with VG at 0.16 V, the comparison never flipped, and the kick stayed on (untrimmed bench at tt, `signoff sim signoff/watrim.toml untrimmed --corner tt --samples 0`, schematic).

Fix: the VPT kick now stops as soon as ptat_bias runs (node Y, a ptat copy against 1% of the core current), so the reference is at its own value when the core is judged.
