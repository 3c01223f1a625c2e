* watrim calibration: fast ramp, EN, SAR search through the controller, loop settled
.param tramp=10u clkon=1 tread=90u
.include chip_fixture.spice
.include ramp_loads.spice
.include outputs.meas

* RESIDUAL OFFSET
* The closed loop holds INB - INA at minus the amplifier's remaining offset.
.meas tran inb_avg avg v(xdut.xana.inb) from=85u to=90u
.meas tran ina_avg avg v(xdut.xana.ina) from=85u to=90u
.meas tran offset_signed_mv param='1000*(inb_avg-ina_avg)'
.meas tran offset_residual_mv param='abs(offset_signed_mv)'

.tran 100n 91u uic

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the XSPICE controller. At 7 the settled figures read here
* agree within 0.01% and the run takes less than half the time, so the default is restored.
set xtrtol=7
save i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsnk1) i(vsnk2) v(ready) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) xdut.xana.ina xdut.xana.inb
run
quit
.endc
.end
