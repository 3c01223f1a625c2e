BLOCKS   := bg_core ptat_bias err_amp trim_dac startup cal_sw cas_bias bias_bank
TOP      := watrim_analog
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
NETLISTS := $(patsubst %,build/%.spice,$(BLOCKS) $(TOP))
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists sim test tcltest clean

all: netlists ctrl layout

netlists: $(NETLISTS)

include $(wildcard mk/*.mk)

# xschem exits 1 with no netlist where HOME has no .xschem folder
define netlist
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }
endef

build/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	$(netlist)

# The top is included by the benches, so its own .subckt header is uncommented.
$(patsubst %,build/%.spice,$(TOP)): build/%.spice: xschem/%.sch $(patsubst %,xschem/%.sch,$(BLOCKS)) $(wildcard xschem/*.sym)
	$(netlist)
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.subckt $* /,/^\*\./ s/^\*+/+/' $@

sim: all
	signoff sim signoff/watrim.toml whole --corner tt

tcltest:
	tclsh tests/all.tcl

# every configuration runs even after a failure, and the open list is printed last
test: all tcltest
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
