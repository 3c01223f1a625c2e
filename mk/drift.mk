# OFFSET DRIFT
# Outside the sign-off run: the amplifier's offset less the held trim over -40 to 85 C,
# 30 samples at tt, with the amplifier and DAC from their schematics.
.PHONY: drift

drift: netlists
	@mkdir -p build/sweeps
	signoff sim signoff/drift/drift.toml drift --corner tt --samples 30 --out build/sweeps/drift | tee build/sweeps/drift.log
	tclsh benches/drift_table.tcl build/sweeps/drift
