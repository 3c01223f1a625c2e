YIELD_DRAWS ?= 20000
YIELD_SEED  ?= 11
YIELD_SPEC  ?= build/signoff/watrim/spec

.PHONY: yield

# Reads the fitted model and the mismatch samples of the last sign-off run (make test).
yield:
	tclsh model/yield.tcl $(YIELD_DRAWS) $(YIELD_SEED) $(YIELD_SPEC)
