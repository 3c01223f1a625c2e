* watrim idle current: calibrated and settled, supply current less what the sources deliver
.param tramp=10u clkon=1
.include chip_fixture.spice
.include ramp_loads.spice
.tran 100n 91u uic

.control
set num_threads=1
save i(vsup) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) v(ready)
run
meas tran isup avg i(vsup) from=81u to=91u
meas tran i1 avg i(vsrc1) from=81u to=91u
meas tran i2 avg i(vsrc2) from=81u to=91u
meas tran i3 avg i(vsrc3) from=81u to=91u
meas tran i4 avg i(vsrc4) from=81u to=91u
meas tran ready_v find v(ready) at=90u
let idd_ua = 1e6 * (-isup - i1 - i2 - i3 - i4)
print idd_ua ready_v
quit
.endc
.end
