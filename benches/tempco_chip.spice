* Chip for the tempco runs: the controller and the analog top, with the trim code that reaches the
* DAC taken from the controller (force=0) or from the parameter code (force=1). Both runs keep the
* same devices in the same order, so a seed draws the same mismatch in each.

* CONTROLS
vio vio 0 dc {vdd} pwl(0 0 {tramp} {vdd})
ven ensrc 0 dc {vdd} pwl(0 0 {tramp} 0 {tramp+2n} {vdd})
xenbuf ensrc 0 0 vio vio en sky130_fd_sc_hd__buf_2
vclk clksrc 0 pulse(0 {vdd*clkon} 0.5u 2n 2n 0.498u 1u)
xclkbuf clksrc 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* LOGIC
xlog vdd 0 en clk cmp core_ok hold hold_b tie tie_b cmpmode cmpmode_b eq eq_b
+ d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b ready watrim_logic

* CODE SELECT
bq0 q0 0 v = {force} > 0.5 ? {vdd}*(floor(({code} + 0.5)/1) - 2*floor(({code} + 0.5)/2)) : v(d0)
bq1 q1 0 v = {force} > 0.5 ? {vdd}*(floor(({code} + 0.5)/2) - 2*floor(({code} + 0.5)/4)) : v(d1)
bq2 q2 0 v = {force} > 0.5 ? {vdd}*(floor(({code} + 0.5)/4) - 2*floor(({code} + 0.5)/8)) : v(d2)
bq3 q3 0 v = {force} > 0.5 ? {vdd}*(floor(({code} + 0.5)/8) - 2*floor(({code} + 0.5)/16)) : v(d3)
bq4 q4 0 v = {force} > 0.5 ? {vdd}*(floor(({code} + 0.5)/16) - 2*floor(({code} + 0.5)/32)) : v(d4)
bq5 q5 0 v = {force} > 0.5 ? {vdd}*(floor(({code} + 0.5)/32) - 2*floor(({code} + 0.5)/64)) : v(d5)
bq0b q0_b 0 v = {force} > 0.5 ? {vdd} - v(q0) : v(d0_b)
bq1b q1_b 0 v = {force} > 0.5 ? {vdd} - v(q1) : v(d1_b)
bq2b q2_b 0 v = {force} > 0.5 ? {vdd} - v(q2) : v(d2_b)
bq3b q3_b 0 v = {force} > 0.5 ? {vdd} - v(q3) : v(d3_b)
bq4b q4_b 0 v = {force} > 0.5 ? {vdd} - v(q4) : v(d4_b)
bq5b q5_b 0 v = {force} > 0.5 ? {vdd} - v(q5) : v(d5_b)

* ANALOG TOP
xana vdd 0 en hold_b tie tie_b cmpmode cmpmode_b eq eq_b q0 q1 q2 q3 q4 q5 q0_b q1_b q2_b q3_b q4_b q5_b
+ cmp core_ok src1 src2 src3 src4 snk1 snk2 watrim_analog
