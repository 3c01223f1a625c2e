* watrim supply steps: calibration as in the idle bench, then VDD up and back down by 100 mV in 10 ns
.param tramp=10u clkon=1 vstep=0.1
.param tup={tramp+90u} tdown={tup+10u} tstop={tdown+10u}
.include chip_fixture.spice

* SUPPLY AND OUTPUT LOADS
* The loads hold their own levels through the steps.
vsup vdd 0 pwl(0 0 {tramp} {vdd} {tup} {vdd} {tup+10n} {vdd+vstep} {tdown} {vdd+vstep} {tdown+10n} {vdd})
vsrc1 src1 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsrc2 src2 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsrc3 src3 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsrc4 src4 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsnk1 snk1 0 pwl(0 0 {tramp} {vdd/2+0.1})
vsnk2 snk2 0 pwl(0 0 {tramp} {vdd/2+0.1})
* A 10 ns time step keeps the peak after each edge. At 50 ns the up step reads 2 points high.
.tran 10n {tstop} uic

.control
set num_threads=1
save i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsnk1) i(vsnk2) v(ready) v(vdd)
run

* STEP TIMES
* The up step is 20 us and the down step 10 us before the end of the run.
let tend = time[length(time) - 1]
let tdown = tend - 10u
let tup = tdown - 10u
let tready = tup - 1u
meas tran ready_v find v(ready) at=$&tready
meas tran vdd_v find v(vdd) at=$&tready

* WORST EXCURSION
* Each step is judged against the output's mean over the 2 us before it.
let before_up = (time ge tup - 2u) and (time lt tup)
let after_up = (time ge tup) and (time lt tdown)
let before_down = (time ge tdown - 2u) and (time lt tdown)
let after_down = time ge tdown
let up_pct = 0
let down_pct = 0
foreach load vsrc1 vsrc2 vsrc3 vsrc4 vsnk1 vsnk2
  let current = i($load)
  let level = mean(current * before_up) / mean(before_up)
  let excursion = 100 * vecmax(abs(current - level) * after_up) / abs(level)
  if excursion > up_pct
    let up_pct = excursion
  end
  let level = mean(current * before_down) / mean(before_down)
  let excursion = 100 * vecmax(abs(current - level) * after_down) / abs(level)
  if excursion > down_pct
    let down_pct = excursion
  end
end
let step_pct = up_pct
if down_pct > up_pct
  let step_pct = down_pct
end

* A run that has not calibrated before the steps prints no figure.
if ready_v > vdd_v / 2
  print up_pct down_pct step_pct
else
  echo "READY low before the steps"
  print up_pct down_pct
end
quit
.endc
.end
