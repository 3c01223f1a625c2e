# The model bench's core lost its operating point

The model bench (benches/model.tcl) closes the core on a bench amplifier and sweeps the temperature in one DC analysis. Three tries failed before it worked, all in runs of the block deck by hand with ngspice at tt, before the bench was written.

- With a gain of 1e5 and a nodeset on VG, the sweep from -40 C ran for over ten minutes without an answer, and was stopped.
- With a gain of 1e3 around a reference of VDD/2, the sweep converged in half a second but on a state of a few nanoamperes. At that current Q1 and Q2 carry almost nothing, the taps sit at a few hundred microvolts and stay equal, so the loop is satisfied with VG at the reference.
- With a gain of 1e4 around ground, the operating point at -40 C failed (gmin and source stepping, then the transient fallback).

Fix: the amplifier drives VG as 1e4 times INB - INA from ground, so the near-zero state cannot hold (it would need VG near VDD). Each sweep starts at 25 C, where the operating point is found from the nodeset, and walks out to -40 C and to 85 C, each step starting from the last. The fit reads the node voltages that result, so the 0.1 mV that the finite gain leaves between the taps does not enter the model.

A second failure came with the model's fault (Q2 drawn as seven units): the bench probes the core's E2 net, which had no label in the layout, and under the changed layout the extraction named it differently, so the probe failed and the bench stopped with an ngspice error instead of giving a figure (`signoff sim` of the model bench in a copy of the project with the patch applied). E2 now has a label in layout/bg_core.tcl, and the fault is caught by model_iout_tt (9.57 uA).
