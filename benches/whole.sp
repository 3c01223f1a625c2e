* watrim whole circuit: supply ramp, EN at its end, 1 MHz clock, calibration through the controller
.param tramp=10u clkon=1 tread={tramp+190u}
.include chip_fixture.spice
.include ramp_loads.spice
.include outputs.meas

* VG OVER THE HOLD
* From the edge that opens the loop to the edge that closes it, so the opening's charge injection counts.
* The value at each edge depends on where the time steps fall, so this bench keeps the XSPICE trtol of 1.
.meas tran vg_open find v(xdut.xana.vg) when v(xdut.hold_b)='vdd/2' fall=1 td={tramp+1u}
.meas tran vg_close find v(xdut.xana.vg) when v(xdut.hold_b)='vdd/2' rise=1 td={tramp+1u}
.meas tran vg_droop_mv param='1000*abs(vg_close-vg_open)'

.tran 100n {tramp+191u} uic

.control
set num_threads=1
save i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsnk1) i(vsnk2) v(en) v(ready) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) xdut.hold_b xdut.xana.vg
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(en) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsnk1) i(vsnk2)
wrdata wave.dat v(en) v(ready) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vsrc1)
quit
.endc
.end
