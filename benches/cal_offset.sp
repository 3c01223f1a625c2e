* watrim calibration with a forced amplifier offset: the analog top wired block by block, with vos in series with the amplifier's non-inverting input
.include ../spice/watrim_logic.spice
.include ../build/watrim_analog.spice
.param tramp=10u clkon=1 vos=0

* CONTROLS AND LOGIC
vio vio 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 pwl(0 0 {tramp} 0 {tramp+2n} {vdd})
xenbuf ensrc 0 0 vio vio en sky130_fd_sc_hd__buf_2
vclk clksrc 0 pulse(0 {vdd*clkon} 0.5u 2n 2n 0.498u 1u)
xclkbuf clksrc 0 0 vio vio clk sky130_fd_sc_hd__buf_2
xlog vdd 0 en clk cmp core_ok hold hold_b tie tie_b cmpmode cmpmode_b eq eq_b
+ d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b ready watrim_logic

* ANALOG BLOCKS
xcore vdd 0 en vg vcp ina inb a bg_core
xptat vdd 0 en vpt ptat_bias
vforce inp ainb {vos}
xamp vdd 0 en inp ina aout vpt vg loada loadb cmpmode cmpmode_b eq eq_b err_amp
xdac vdd 0 vg vcp d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b loada loadb trim_dac
xsu vdd 0 en hold_b vg vpt a ina core_ok startup
xcal vdd 0 ina inb ainb hold_b tie tie_b cmpmode aout vg cmp cal_sw
xcas vdd 0 vg vcp vcn cas_bias
xbank vdd 0 vg vcp vcn src1 src2 src3 src4 snk1 snk2 bias_bank
cwvg vg 0 200f
cwvcp vcp 0 50f
cwaout aout 0 30f

* SUPPLY AND LOADS
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vsrc1 src1 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsrc2 src2 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsrc3 src3 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsrc4 src4 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsnk1 snk1 0 pwl(0 0 {tramp} {vdd/2+0.1})
vsnk2 snk2 0 pwl(0 0 {tramp} {vdd/2+0.1})
.tran 100n 100u uic

* RESIDUAL, CODE AND READY
.meas tran inb_avg avg v(inb) from=94u to=99u
.meas tran ina_avg avg v(ina) from=94u to=99u
.meas tran forced_residual_mv param='abs(1000*(inb_avg-ina_avg))'
.meas tran isrc1 find i(vsrc1) at=99u
.meas tran isrc1_ua param='1e6*isrc1'
.meas tran ready_v find v(ready) at=99u
.meas tran ready_ok param='ready_v > vdd/2 ? 1 : 0'
.meas tran d0v find v(d0) at=99u
.meas tran d1v find v(d1) at=99u
.meas tran d2v find v(d2) at=99u
.meas tran d3v find v(d3) at=99u
.meas tran d4v find v(d4) at=99u
.meas tran d5v find v(d5) at=99u
.meas tran forced_code param='(d0v > vdd/2 ? 1 : 0) + (d1v > vdd/2 ? 2 : 0) + (d2v > vdd/2 ? 4 : 0) + (d3v > vdd/2 ? 8 : 0) + (d4v > vdd/2 ? 16 : 0) + (d5v > vdd/2 ? 32 : 0)'

.control
set num_threads=1
save v(inb) v(ina) i(vsrc1) v(ready) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
run
quit
.endc
.end
