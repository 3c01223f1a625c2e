PLOT_SPEC  ?= build/signoff/watrim/spec
PLOT_YIELD ?= build/yield
PLOT_RUN   ?= signoff run of the working copy

.PHONY: plots

# gnuplot is needed here only, so CI does not install it.
plots:
	command -v gnuplot >/dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	tclsh doc/plots/plots.tcl $(PLOT_SPEC) $(PLOT_YIELD) "$(PLOT_RUN)"
