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

* CODE STEPS AFTER READY
* Until tstep the DAC sees the controller's code. From then on it sees the found code plus
* vstep (-2, -1, +1, +2 for 5 us each) with the loop closed, so the code that the closed loop
* would choose can be compared with the one that the search found.
.param tstep=91u
vstep step 0 pwl(0 0 {tstep} 0 {tstep+10n} -2 {tstep+5u} -2 {tstep+5u+10n} -1 {tstep+10u} -1
+ {tstep+10u+10n} 1 {tstep+15u} 1 {tstep+15u+10n} 2)
vforce_on force 0 pwl(0 0 {tstep} 0 {tstep+10n} 1)
bfound found 0 v = (v(d0) > {vdd/2}) + 2*(v(d1) > {vdd/2}) + 4*(v(d2) > {vdd/2}) + 8*(v(d3) > {vdd/2})
+ + 16*(v(d4) > {vdd/2}) + 32*(v(d5) > {vdd/2})
btarget target 0 v = max(0, min(63, v(found) + floor(v(step) + 0.5)))
bq0 q0 0 v = v(force) > 0.5 ? {vdd}*(floor((v(target) + 0.5)/1) - 2*floor((v(target) + 0.5)/2)) : v(d0)
bq1 q1 0 v = v(force) > 0.5 ? {vdd}*(floor((v(target) + 0.5)/2) - 2*floor((v(target) + 0.5)/4)) : v(d1)
bq2 q2 0 v = v(force) > 0.5 ? {vdd}*(floor((v(target) + 0.5)/4) - 2*floor((v(target) + 0.5)/8)) : v(d2)
bq3 q3 0 v = v(force) > 0.5 ? {vdd}*(floor((v(target) + 0.5)/8) - 2*floor((v(target) + 0.5)/16)) : v(d3)
bq4 q4 0 v = v(force) > 0.5 ? {vdd}*(floor((v(target) + 0.5)/16) - 2*floor((v(target) + 0.5)/32)) : v(d4)
bq5 q5 0 v = v(force) > 0.5 ? {vdd}*(floor((v(target) + 0.5)/32) - 2*floor((v(target) + 0.5)/64)) : v(d5)
bq0b q0_b 0 v = v(force) > 0.5 ? {vdd} - v(q0) : v(d0_b)
bq1b q1_b 0 v = v(force) > 0.5 ? {vdd} - v(q1) : v(d1_b)
bq2b q2_b 0 v = v(force) > 0.5 ? {vdd} - v(q2) : v(d2_b)
bq3b q3_b 0 v = v(force) > 0.5 ? {vdd} - v(q3) : v(d3_b)
bq4b q4_b 0 v = v(force) > 0.5 ? {vdd} - v(q4) : v(d4_b)
bq5b q5_b 0 v = v(force) > 0.5 ? {vdd} - v(q5) : v(d5_b)

* ANALOG BLOCKS
xcore vdd 0 en vg vcp ina inb a bg_core
xptat vdd 0 en vpt ptat_bias
vforce inp ainb {vos}
xamp vdd 0 en inp ina aout vpt vg loada loadb cmpmode cmpmode_b eq eq_b err_amp
xdac vdd 0 vg vcp q0 q1 q2 q3 q4 q5 q0_b q1_b q2_b q3_b q4_b q5_b loada loadb cmpmode trim_dac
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
.tran 100n 111u uic

* RESIDUAL, CODE AND READY
.meas tran inb_avg avg v(inb) from=85u to=90u
.meas tran ina_avg avg v(ina) from=85u to=90u
.meas tran forced_signed_mv param='1000*(inb_avg-ina_avg)'
.meas tran forced_residual_mv param='abs(forced_signed_mv)'
.meas tran isrc1 find i(vsrc1) at=90u
.meas tran isrc1_ua param='1e6*isrc1'
.meas tran ready_v find v(ready) at=90u
.meas tran ready_ok param='ready_v > vdd/2 ? 1 : 0'
.meas tran d0v find v(d0) at=90u
.meas tran d1v find v(d1) at=90u
.meas tran d2v find v(d2) at=90u
.meas tran d3v find v(d3) at=90u
.meas tran d4v find v(d4) at=90u
.meas tran d5v find v(d5) at=90u
.meas tran forced_code param='(d0v > vdd/2 ? 1 : 0) + (d1v > vdd/2 ? 2 : 0) + (d2v > vdd/2 ? 4 : 0) + (d3v > vdd/2 ? 8 : 0) + (d4v > vdd/2 ? 16 : 0) + (d5v > vdd/2 ? 32 : 0)'

* CLOSED-LOOP BEST CODE
bdiff offset_mv 0 v = 1000*(v(inb) - v(ina))
.meas tran step_m2_mv avg v(offset_mv) from={tstep+3u} to={tstep+5u}
.meas tran step_m1_mv avg v(offset_mv) from={tstep+8u} to={tstep+10u}
.meas tran step_p1_mv avg v(offset_mv) from={tstep+13u} to={tstep+15u}
.meas tran step_p2_mv avg v(offset_mv) from={tstep+18u} to={tstep+20u}
.meas tran step_near_mv param='min(abs(step_m1_mv), abs(step_p1_mv))'
.meas tran step_far_mv param='min(abs(step_m2_mv), abs(step_p2_mv))'
.meas tran code_error_steps param='forced_residual_mv <= min(step_near_mv, step_far_mv) ? 0 : (step_near_mv <= step_far_mv ? 1 : 2)'

.control
set num_threads=1
* Restores the analog trtol of 7, as the cal bench does.
set xtrtol=7
save v(inb) v(ina) i(vsrc1) v(ready) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(offset_mv)
run
quit
.endc
.end
