# Model bench lost the DAC scan when the DAC bench took an include

Commit fdba780 moved the circuit shared by benches/dac_transfer.sp and benches/drift.sp into benches/dac_fixture.spice, included by a name relative to benches/. The DAC and drift benches run their deck from benches/ and still worked, but the model bench copies dac_transfer.sp into its run folder before running it, and ngspice looks for an include beside the deck it runs. In the project's CI run of fdba780 the copied deck found no fixture, the model bench printed no figures, model_iout_tt failed, and with it the q2_seven_units fault could catch nothing (SIGNOFF FAIL).

Fix: benches/model.tcl gives every relative include of the copied deck its full path under benches/. `signoff sim signoff/watrim.toml model --corner tt` then gave model_agreement 0.325% and model_iout_tt 9.896 uA, as before the move. A bench that changes how it includes must be run through every bench that reads it, the model bench among them.
