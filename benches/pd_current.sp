* watrim power-down current: supply ramp with EN held low, supply current read from a transient
.param tramp=10u thold=100u
.include ../spice/watrim.spice
.include ../spice/watrim_logic.spice
.include ../build/watrim_analog.spice

* CONTROLS
* EN stays low and CLK is stopped. Both come through kit buffers on a supply of their own.
vio vio 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 0
xenbuf ensrc 0 0 vio vio en sky130_fd_sc_hd__buf_2
vclk clksrc 0 0
xclkbuf clksrc 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* CHIP
xdut vdd 0 en clk src1 src2 src3 src4 snk1 snk2 ready t0 t1 t2 t3 t4 t5 watrim
.include ramp_loads.spice

* A floating node keeps the level that the ramp coupled into it for a millisecond or more,
* so the current is read soon after the ramp, over the last tenth of the hold.
.tran {tramp/100} {tramp+thold} uic
.meas tran isup avg i(vsup) from={tramp+0.9*thold} to={tramp+thold}
.meas tran pd_ua param='-1e6*isup'

.control
set num_threads=1
save i(vsup)
run
quit
.endc
.end
