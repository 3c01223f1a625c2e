CTRL_RTL := rtl/watrim_ctrl.sv rtl/watrim_ctrl_cosim.sv

.PHONY: ctrl

ctrl: build/ctrl/watrim_ctrl.so

# vlnggen names the library after the first .v source, so with .sv sources it
# writes build/ctrl/.so, which is renamed here. --x-initial-edge lets EN low at
# time zero reset the model before the first clock, as the flops would.
build/ctrl/watrim_ctrl.so: $(CTRL_RTL)
	rm -rf build/ctrl
	mkdir -p build/ctrl
	cd build/ctrl && ngspice vlnggen -- --x-initial-edge --top-module watrim_ctrl_cosim \
	  $(addprefix ../../,$(CTRL_RTL)) < /dev/null > vlnggen.log 2>&1; \
	  test -f .so || { cat vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv build/ctrl/.so $@
