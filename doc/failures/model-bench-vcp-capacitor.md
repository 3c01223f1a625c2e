# Model bench lost its operating point with a VCP capacitor

A 3 pF lvt PMOS capacitor from VCP to VDD in cas_bias brought VCP's tracking of 1 MHz supply ripple from about 94% to 96.8%, level with VG. In `make test` of commit f714ddc the model bench then failed: its block deck (core, cas_bias and the bank on a bench amplifier, swept from 25 C to -40 C in 5 C steps) ended with "Transient op failed, timestep too small", so model_agreement and model_iout_tt printed nothing and the q2_seven_units fault could not be caught.

Removing the capacitor from that deck's netlist, 1 C steps, or node sets on VCP and the core's taps each let the deck converge when it was run by hand in the failed run's folder, but the same deck run by the bench through `signoff sim` (commit f714ddc plus each change) still failed. cas_bias therefore kept no capacitor (commit 1ba530d), and VCP tracking was listed in signoff/pending.

## Cause

signoff starts ngspice with `ngbehavior=hsa` in its .spiceinit. In that compatibility mode ngspice solves every point of a dc sweep from scratch instead of from the point before, so each temperature sweep of the block deck was a row of separate operating points with only the node set on VG to go on. Most of them needed gmin stepping, and where gmin and source stepping both failed, ngspice fell back to a transient operating point, in which the capacitors take part. A deck run by hand in the run folder does not read signoff's .spiceinit, so it continues each sweep from the last point and converges. That is why the fixes tried by hand did not hold under signoff.

The deck was fragile without the capacitor too. At ss_cold on commit 7c31849, which has no VCP capacitor, the output-voltage sweep at -40 C fell through to a transient operating point that had not ended after 4.5 minutes and was stopped (`signoff sim signoff/watrim.toml model --corner ss_cold -j 1`). The model rows are judged at tt only, so `make test` never ran the bench at that corner.

## Fix

- benches/model.tcl walks the temperature with one operating point per ngspice process, from 25 C out to 85 C and to -40 C in 5 C steps. Each point starts from node sets on every node of the point before, and only the first point at 25 C is solved from scratch. The supply and output sweeps start from the node sets of the point nearest the corner's temperature.
- Started next to its solution, Newton stops early at the default reltol of 1e-3. At 30 C the core current came out 120 ppm low, and at 70 C still 95 ppm low with reltol 1e-4. The block decks therefore run at reltol 1e-6, where every point lies within 3 ppm of a solve from scratch, and the figures at tt equal those of the old deck to every printed digit.
- The capacitor is now a MIM capacitor (sky130_fd_pr__cap_mim_m3_1, 50 x 50 um, 5.0 pF, 4.5 pF at the low cap corner) from VCP to VDD, with its bottom plate on VDD. It has no DC model, so no operating point depends on it. The lvt PMOS capacitor did not reach VG's tracking at ff_hot (96.8% against 97.1%), and 5 pF leaves a margin at every corner.

## Results

Commit 85e2a89, `signoff sim signoff/watrim.toml BENCH --corner C -j 1`, with the core, the amplifier and the DAC from their capacitance-only extractions and cas_bias and the other blocks from their schematics. Run folders runs/c_model_C_1 to _3 and runs/c_step_C.

The model bench ran three times at each corner, and every run reached the end with the same figures to the last printed digit. The block walk takes about 8 s of the bench's 80 to 120 s.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model_agreement (0.5%, judged at tt) | 0.3253% | 0.4503% | 0.5456% |
| model_iout_tt (9.8 to 10.2 uA, judged at tt) | 9.8959 uA | 8.7406 uA | 11.548 uA |
| VG tracking at 1 MHz | 96.10% | 95.06% | 97.15% |
| VCP tracking at 1 MHz | 98.15% | 98.63% | 97.88% |

At tt the model figures are those of commit 7c31849 (0.3253%, 9.8959 uA), and at ff_hot the agreement is also that of 7c31849. VCP now follows the 1 MHz ripple at least as closely as VG at every corner, so vcp_tracking has left signoff/pending.

With tests/faults/q2_seven_units.patch applied to the same commit (layout rebuilt, model bench at tt), the walk converges too and model_iout_tt catches the fault at 9.5669 uA (emission 0.950).
