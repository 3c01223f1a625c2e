.PHONY: flow

# ORFS runs in build/flow and keeps its logs, reports and results there.
flow:
	tclsh benches/flow.tcl
