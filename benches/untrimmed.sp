* watrim untrimmed: loop closed at code 32, no clock, no calibration
.param tramp=10u clkon=0 tread=49u
.include chip_fixture.spice
.include ramp_loads.spice
.include outputs.meas
.meas tran inb_v find v(xdut.xana.inb) at={tread}
.meas tran ina_v find v(xdut.xana.ina) at={tread}
.meas tran offset_initial_mv param='1000*(inb_v-ina_v)'

.tran 100n 50u uic

.control
set num_threads=1
* Restores the analog trtol of 7, as the cal bench does.
set xtrtol=7
save i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsnk1) i(vsnk2) v(ready) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) xdut.xana.ina xdut.xana.inb
run
quit
.endc
.end
