# LONG SWEEPS
# Outside the sign-off run; their results are recorded in doc/crossings.md and the README.
CROSSINGS := ss_cold_hv,ss_hot_lv,ff_hot_lv,ff_cold_lv,ss_cold_rlow,ff_hot_rhigh,sf_27,fs_27

.PHONY: crossings tempco-mismatch

crossings: all
	@mkdir -p build/sweeps
	signoff sim signoff/crossings/crossings.toml release stab dac cal_offset pd_current line whole supply_step \
	  --corner $(CROSSINGS) --samples 0 --out build/sweeps/crossings | tee build/sweeps/crossings.log

tempco-mismatch: all
	@mkdir -p build/sweeps
	signoff sim signoff/watrim.toml tempco --corner tt,ss_cold,ff_hot --samples 30 \
	  --out build/sweeps/tempco_mismatch | tee build/sweeps/tempco_mismatch.log
