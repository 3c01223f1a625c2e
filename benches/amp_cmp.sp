* watrim error amplifier as comparator: trip point against the loop, and decisions after eq
.param delta=0.2m code=32

* SUPPLIES
vddc vddc 0 {vdd}
vdda vdda 0 {vdd}
vddp vddp 0 {vdd}
ven en 0 {vdd}

* CORE STAND-IN
bref vr 0 v = 1.0*(1 + 0.514e-3*(temper - 30))
xrref vr rm 0 sky130_fd_pr__res_high_po W=2 L=615 mult=1 m=1
vrm rm 0 0
fcore vg 0 vrm 1
fcas vcp 0 vrm 0.1
xmc cd vg vddc vddc sky130_fd_pr__pfet_01v8 L=8 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
xmcc vg vcp cd vddc sky130_fd_pr__pfet_01v8_lvt L=0.5 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
xmcp vcp vcp vddc vddc sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
cvg vg 0 20p

* DEVICES UNDER TEST
xptat vddp 0 en vpt ptat_bias
xamp vdda 0 en inp inm out vpt vg loada loadb cmpmode cmpmode_b eq eq_b err_amp
xdac vddp 0 vg vcp d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b loada loadb trim_dac
cout out 0 30f

* CODE
bd0 d0 0 v = {vdd*(floor(code/1) - 2*floor(code/2))}
bd1 d1 0 v = {vdd*(floor(code/2) - 2*floor(code/4))}
bd2 d2 0 v = {vdd*(floor(code/4) - 2*floor(code/8))}
bd3 d3 0 v = {vdd*(floor(code/8) - 2*floor(code/16))}
bd4 d4 0 v = {vdd*(floor(code/16) - 2*floor(code/32))}
bd5 d5 0 v = {vdd*(floor(code/32) - 2*floor(code/64))}
bd0b d0_b 0 v = {vdd} - v(d0)
bd1b d1_b 0 v = {vdd} - v(d1)
bd2b d2_b 0 v = {vdd} - v(d2)
bd3b d3_b 0 v = {vdd} - v(d3)
bd4b d4_b 0 v = {vdd} - v(d4)
bd5b d5_b 0 v = {vdd} - v(d5)

* MODE LEVELS
* Compare mode starts at 1 us. Eq is high from 3 us to 4 us and the decision is read at 6 us.
* vforce holds compare mode for the operating points.
vforce force 0 0
vcmpw cmpw 0 pwl(0 0 1u 0 1.01u 1)
bcmp cmpmode 0 v = {vdd}*min(1, v(cmpw) + v(force))
bcmpb cmpmode_b 0 v = {vdd} - v(cmpmode)
veq eq 0 pwl(0 0 3u 0 3.01u {vdd} 4u {vdd} 4.01u 0)
beqb eq_b 0 v = {vdd} - v(eq)

* INPUTS
* With vservo at 1 the servo holds OUT at its target; at 0, INP sits at vtrip plus a step
* that first pushes the output the wrong way and then leaves delta across the trip point.
bcm inm 0 v = 0.45 - 1.1e-3*(temper - 27)
vservo servo 0 1
vtarget target 0 0
vtrip trip 0 0
vsign sign 0 1
vstep step 0 pwl(0 -1m 3u -1m 3.01u {delta})
binp inp 0 v = v(inm) + v(servo)*(-0.1*tanh(3000*(v(out) - v(target))))
+ + (1 - v(servo))*(v(trip) + v(sign)*v(step))

.nodeset v(vpt)={vdd-0.6} v(vg)={vdd-1.3} v(vcp)={vdd-0.85}

.control
set num_threads=1

* LOOP TRIP POINT
op
let loop_vg = v(vg)
alter vtarget dc = $&loop_vg
op
let loop_trip = 1000*(v(inp) - v(inm))
let cmp_loop_trip_mv = loop_trip
print cmp_loop_trip_mv
set loop_trip = $&loop_trip

* COMPARE-MODE TRIP POINT
let half = v(vdda)/2
alter vforce dc = 1
alter vtarget dc = $&half
op
let cmp_trip_mv = 1000*(v(inp) - v(inm))
let cmp_mode_shift_mv = cmp_trip_mv - $loop_trip
print cmp_trip_mv cmp_mode_shift_mv
let trip = cmp_trip_mv/1000
let half = v(vdda)/2
set half = $&half

* DECISIONS
* The read inverter is taken to switch at VDD/2.
alter vforce dc = 0
alter vservo dc = 0
alter vtrip dc = $&trip
tran 5n 6u
meas tran out_pos find v(out) at=6u
set out_pos = $&out_pos
alter vsign dc = -1
tran 5n 6u
meas tran out_neg find v(out) at=6u
let cmp_out_pos_v = $out_pos
let cmp_out_neg_v = out_neg
let cmp_margin_v = $out_pos - $half
if ($half - out_neg) < cmp_margin_v
  let cmp_margin_v = $half - out_neg
end
print cmp_out_pos_v cmp_out_neg_v cmp_margin_v
.endc
.end
