# LONG SWEEPS
# Outside the sign-off run; their results are recorded in doc/crossings.md and the README.
CROSSINGS := ss_cold_hv,ss_hot_lv,ff_hot_lv,ff_cold_lv,ss_cold_rlow,ff_hot_rhigh,sf_27,fs_27

.PHONY: crossings tempco-mismatch

crossings: all
	@mkdir -p build/sweeps
	signoff sim signoff/crossings/crossings.toml release stab dac decide cal_offset pd_current line whole supply_step \
	  --corner $(CROSSINGS) --samples 0 --out build/sweeps/crossings | tee build/sweeps/crossings.log

tempco-mismatch: all
	@mkdir -p build/sweeps
	signoff sim signoff/watrim.toml tempco --corner tt,ss_cold,ff_hot --samples 30 \
	  --out build/sweeps/tempco_mismatch | tee build/sweeps/tempco_mismatch.log

# Tempco of one mismatch sample with one device group's mismatch left on at a time. GROUPS
# picks some of the groups named in benches/tempco_groups.tcl; empty runs them all, one by one.
GROUPS_CORNER ?= ff_hot
GROUPS_SAMPLE ?= 21
GROUPS        ?=

.PHONY: tempco-groups

tempco-groups: all
	@mkdir -p build/sweeps
	signoff sim signoff/watrim.toml tempco --corner $(GROUPS_CORNER) --samples 0 --out build/sweeps/tempco_groups_run
	tclsh benches/tempco_groups.tcl build/sweeps/tempco_groups_run/spec/tempco/$(GROUPS_CORNER) $(GROUPS_SAMPLE) \
	  build/sweeps/tempco_groups $(GROUPS)
	cat build/sweeps/tempco_groups/groups.txt
