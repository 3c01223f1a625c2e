* watrim calibration: fast ramp, EN, SAR search through the controller, loop settled
.param tramp=10u clkon=1 tread=99u
.include chip_fixture.spice
.include ramp_loads.spice
.include outputs.meas

* RESIDUAL OFFSET
* The closed loop holds INB - INA at minus the amplifier's remaining offset.
.meas tran inb_avg avg v(xdut.xana.inb) from=94u to=99u
.meas tran ina_avg avg v(xdut.xana.ina) from=94u to=99u
.meas tran offset_signed_mv param='1000*(inb_avg-ina_avg)'
.meas tran offset_residual_mv param='abs(offset_signed_mv)'

* VG OVER THE HOLD
* From the edge that opens the loop to the edge that closes it, so the opening's charge injection counts.
.meas tran vg_open find v(xdut.xana.vg) when v(xdut.hold_b)='vdd/2' fall=1 td={tramp+1u}
.meas tran vg_close find v(xdut.xana.vg) when v(xdut.hold_b)='vdd/2' rise=1 td={tramp+1u}
.meas tran vg_droop_mv param='1000*abs(vg_close-vg_open)'

.tran 100n 100u uic

.control
set num_threads=1
save i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsnk1) i(vsnk2) v(ready) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) xdut.xana.ina xdut.xana.inb xdut.hold_b xdut.xana.vg
run
quit
.endc
.end
