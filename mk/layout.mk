LAYOUT_BLOCKS := $(filter-out contacts,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
MAGIC         := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: $(patsubst %,build/layout/%.gds,$(LAYOUT_BLOCKS))

# Each script writes its cell, the generated device subcells and the GDS into the current folder.
build/layout/%.gds: layout/%.tcl layout/contacts.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -f $@ || { tail -20 build/layout/$*.log; echo "$< wrote no $@"; exit 1; }
