* watrim tempco: trim search at 27 C with the loop closed, code held, temperature stepped
.include ../build/watrim_analog.spice

* SUPPLY AND HELD LOGIC LEVELS
* The kit's tie cell holds the closed-loop state; the trim bits come through kit buffers.
vsup vdd 0 pwl(0 0 10u {vdd})
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
ven ensrc 0 pwl(0 0 10u 0 10.002u {vdd})
xenbuf ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vd0 d0s 0 pwl(0 0 10u 0)
vd1 d1s 0 pwl(0 0 10u 0)
vd2 d2s 0 pwl(0 0 10u 0)
vd3 d3s 0 pwl(0 0 10u 0)
vd4 d4s 0 pwl(0 0 10u 0)
vd5 d5s 0 pwl(0 0 10u 0)
xb0 d0s 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xb1 d1s 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xb2 d2s 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xb3 d3s 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xb4 d4s 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xb5 d5s 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xi0 d0s 0 0 vdd vdd d0_b sky130_fd_sc_hd__inv_2
xi1 d1s 0 0 vdd vdd d1_b sky130_fd_sc_hd__inv_2
xi2 d2s 0 0 vdd vdd d2_b sky130_fd_sc_hd__inv_2
xi3 d3s 0 0 vdd vdd d3_b sky130_fd_sc_hd__inv_2
xi4 d4s 0 0 vdd vdd d4_b sky130_fd_sc_hd__inv_2
xi5 d5s 0 0 vdd vdd d5_b sky130_fd_sc_hd__inv_2
xana vdd 0 en hi lo hi lo hi lo hi d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b cmp core_ok
+ src1 src2 src3 src4 snk1 snk2 watrim_analog

* OUTPUT LOADS AT MID-COMPLIANCE
vsrc1 src1 0 pwl(0 0 10u {vdd/2-0.1})
vsrc2 src2 0 pwl(0 0 10u {vdd/2-0.1})
vsrc3 src3 0 pwl(0 0 10u {vdd/2-0.1})
vsrc4 src4 0 pwl(0 0 10u {vdd/2-0.1})
vsnk1 snk1 0 pwl(0 0 10u {vdd/2+0.1})
vsnk2 snk2 0 pwl(0 0 10u {vdd/2+0.1})

.control
set num_threads=1
save i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsnk1) i(vsnk2) v(vdd) xana.ina xana.inb d0 d1 d2 d3 d4 d5

* START-UP AT THE CORNER'S OWN TEMPERATURE
* Every point is a transient from power-up, so the start-up settles the loop as on the chip.
tran 100n 40u uic
let iout_code0_ua = 1e6 * i(vsrc1)[length(time) - 1]
let level = v(vdd)[length(time) - 1]
set high = $&level
print iout_code0_ua

* SAR SEARCH AT 27 C
* The closed loop holds INB - INA at the amplifier's remaining offset, whose sign says whether
* the trial code is above or below the null: INB above INA means the code is too high.
option temp=27
set code = 0
foreach bit 5 4 3 2 1 0
  alter vd$bit pwl = [ 0 0 10u $high ]
  tran 100n 40u uic
  let offset = v(xana.inb)[length(time) - 1] - v(xana.ina)[length(time) - 1]
  if offset > 0
    alter vd$bit pwl = [ 0 0 10u 0 ]
  end
end
tran 100n 40u uic
let last = length(time) - 1
let code = (v(d0)[last] + 2 * v(d1)[last] + 4 * v(d2)[last] + 8 * v(d3)[last] + 16 * v(d4)[last] + 32 * v(d5)[last]) / v(vdd)[last]
let offset_27c_mv = 1000 * (v(xana.inb)[last] - v(xana.ina)[last])
print code offset_27c_mv

* TEMPERATURE STEPS WITH THE CODE HELD
set points = ( -40 -30 -20 -10 0 10 20 27 35 45 55 65 75 85 )
setplot new
set table = $curplot
let temperature = vector(14)
let isrc1 = vector(14)
let isrc2 = vector(14)
let isrc3 = vector(14)
let isrc4 = vector(14)
let isnk1 = vector(14)
let isnk2 = vector(14)
let k = 0
foreach point $points
  option temp=$point
  tran 100n 40u uic
  set run = $curplot
  setplot $table
  let last = length({$run}.time) - 1
  let temperature[k] = $point
  let isrc1[k] = {$run}.i(vsrc1)[last]
  let isrc2[k] = {$run}.i(vsrc2)[last]
  let isrc3[k] = {$run}.i(vsrc3)[last]
  let isrc4[k] = {$run}.i(vsrc4)[last]
  let isnk1[k] = {$run}.i(vsnk1)[last]
  let isnk2[k] = {$run}.i(vsnk2)[last]
  let k = k + 1
end
setscale temperature
set wr_singlescale
set wr_vecnames
wrdata tempco.dat isrc1 isrc2 isrc3 isrc4 isnk1 isnk2
quit
.endc
.end
