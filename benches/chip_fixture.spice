* EN and CLK drivers and the chip, shared by the transient benches
.include ../spice/watrim.spice
.include ../spice/watrim_logic.spice
.include ../build/watrim_analog.spice

* CONTROLS
* EN and CLK come through kit buffers, so their edges are the cells' own. The buffers have a
* supply of their own that ramps with the chip's, so their current is not the chip's.
vio vio 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 pwl(0 0 {tramp} 0 {tramp+2n} {vdd})
xenbuf ensrc 0 0 vio vio en sky130_fd_sc_hd__buf_2
vclk clksrc 0 pulse(0 {vdd*clkon} 0.5u 2n 2n 0.498u 1u)
xclkbuf clksrc 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* CHIP
xdut vdd 0 en clk src1 src2 src3 src4 snk1 snk2 ready t0 t1 t2 t3 t4 t5 watrim
