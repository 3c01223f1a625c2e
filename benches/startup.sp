* watrim start-up: all-zero state, supply ramp of tramp, EN tied to the supply, code 32 held
.include ../build/watrim_analog.spice
.param tramp=10u

* SUPPLY AND HELD LOGIC LEVELS
* The kit's tie cell follows the ramping supply, so EN rises with it; HOLD_B, TIE_B, CMPMODE_B,
* EQ_B and D5 are high as the controller leaves them while it waits.
vsup vdd 0 pwl(0 0 {tramp} {vdd})
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xana vdd 0 hi hi lo hi lo hi lo hi lo lo lo lo lo hi hi hi hi hi hi lo cmp core_ok
+ src1 src2 src3 src4 snk1 snk2 watrim_analog
vsrc1 src1 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsrc2 src2 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsrc3 src3 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsrc4 src4 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsnk1 snk1 0 pwl(0 0 {tramp} {vdd/2+0.1})
vsnk2 snk2 0 pwl(0 0 {tramp} {vdd/2+0.1})

* TIME STEP
* The kick devices' gates discharge with a slow tail, which the default chgtol of 1e-14 C does not
* follow once the step grows, so release_na would read low. With chgtol at 1e-16 C the step may
* grow to 100 ns after a short ramp and both figures match a run limited to 2.5 ns.
.option klu chgtol=1e-16
.tran {tramp/2000} {tramp+60u} 0 {max(tramp/2000, 100n)} uic

.control
set num_threads=1
save i(vsrc1) @m.xana.xsu.xmkah.msky130_fd_pr__pfet_01v8[id] @m.xana.xsu.xmkpt.msky130_fd_pr__nfet_01v8[id]
run

* START TIME
* From the end of the ramp to the last entry of the core's copy into 10% of its final value.
* The run ends 60 us after the ramp.
let ramp_end = time[length(time) - 1] - 60u
let tend = ramp_end + 59u
meas tran ifinal find i(vsrc1) at=$&tend
let threshold = 0.9 * ifinal
meas tran t_in when i(vsrc1)=$&threshold rise=last
let start_us = 1e6 * (t_in - ramp_end)
if start_us < 0
  let start_us = 0
end

* KICK CURRENTS LEFT AFTER RELEASE
meas tran ikick_ina find @m.xana.xsu.xmkah.msky130_fd_pr__pfet_01v8[id] at=$&tend
meas tran ikick_vpt find @m.xana.xsu.xmkpt.msky130_fd_pr__nfet_01v8[id] at=$&tend
let release_na = 1e9 * (abs(ikick_ina) + abs(ikick_vpt))
print start_us release_na
quit
.endc
.end
