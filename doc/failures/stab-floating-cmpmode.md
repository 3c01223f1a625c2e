# Stability bench: the DAC's CMPMODE gate floated, and the margin was not wrapped

In benches/stab.sp the trim DAC's last port, CMPMODE, was wired to a node named cmpmode that nothing drove. The gate of the half-step unit floated, the operating point found a singular matrix at every corner and converged only by ngspice's transient fallback, and the state it reached depended on the rest of the circuit. It showed when the Miller capacitor was cut to 17 x 17 um (tests/faults/miller_cap_small.patch, stab_schematic bench on the schematic netlists): at ff, 85 C the operating point landed with 2.6 dB of loop gain at 100 Hz, the unity-gain point at 12 kHz, and the bench printed a margin of 304 degrees, which is 180 plus a phase read without wrapping.

Fix: CMPMODE is tied low, as in the closed loop after READY. The margin is wrapped into (-180, 180], and the bench prints no margin when the loop gain at 100 Hz is under 40 dB (the loop's own operating point gives 61.6 to 63.3 dB), so that row reads as not measured and fails. A nodeset named xcore.a, a port that does not exist inside the subcircuit; it now sets the core's node A from outside, and the nodeset on the core's node B is dropped (with it, the extracted loop at ss, -40 C again converged only through the fallback). The operating point of the stab bench (extracted core, amplifier and DAC) now converges directly at the three corners; on the schematic netlists it still needs the transient fallback at ss, -40 C and ff, 85 C, and the gain check guards what it finds.

| corner | phase margin before (extracted core, amplifier and DAC) | after |
|---|---|---|
| tt | 91.57 deg | 91.57 deg |
| ss, -40 C | 84.48 deg | 84.33 deg |
| ff, 85 C | 98.09 deg | 98.10 deg |

Before: `make test`, spec/stab. After: `signoff sim signoff/watrim.toml stab stab_schematic`, the same netlists.

With the fix, the 17 x 17 um capacitor gives 14.6 deg at tt and 16.4 deg at ff, 85 C; at ss, -40 C the transient fallback again lands away from the loop's own point (21 dB at 100 Hz) and no margin is printed (stab_schematic in a patched copy, `signoff sim signoff/watrim.toml stab_schematic`).
