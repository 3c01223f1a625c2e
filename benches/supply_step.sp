* watrim supply steps and ripple: calibration as in the idle bench, VDD up and back down by 100 mV in 10 ns, then 20 mV of ripple at 100 kHz and at 1 MHz
.param tramp=10u clkon=1 vstep=0.1 vripple=0.02
.param tup={tramp+90u} tdown={tup+10u} tslow={tdown+10u} tfast={tslow+30u} tstop={tfast+5u}
.include chip_fixture.spice

* SUPPLY AND OUTPUT LOADS
* Each ripple burst starts and ends at a zero crossing, so the supply has no jump.
vsup vdc 0 pwl(0 0 {tramp} {vdd} {tup} {vdd} {tup+10n} {vdd+vstep} {tdown} {vdd+vstep} {tdown+10n} {vdd})
bripple vdd vdc v = {vripple} * (sin(6.283185307e5 * (time - {tslow})) * (time >= {tslow}) * (time < {tfast})
+ + sin(6.283185307e6 * (time - {tfast})) * (time >= {tfast}))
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
save i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsnk1) i(vsnk2) v(ready) v(vdd) xdut.xana.vg xdut.xana.vcp
run
set wr_singlescale
set wr_vecnames
wrdata step.dat v(vdd) i(vsrc1) i(vsnk1) xdut.xana.vg

* EVENT TIMES
* Counted back from the end: 5 us of 1 MHz, 30 us of 100 kHz, then each step 10 us apart.
let tend = time[length(time) - 1]
let tfast = tend - 5u
let tslow = tfast - 30u
let tdown = tslow - 10u
let tup = tdown - 10u
let tready = tup - 1u
meas tran ready_v find v(ready) at=$&tready
meas tran vdd_v find v(vdd) at=$&tready

* WORST STEP EXCURSION
* Each step is judged against the output's mean over the 2 us before it.
let before_up = (time ge tup - 2u) and (time lt tup)
let after_up = (time ge tup) and (time lt tdown)
let before_down = (time ge tdown - 2u) and (time lt tdown)
let after_down = (time ge tdown) and (time lt tslow)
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

* RIPPLE
* Half the peak-to-peak over whole cycles after the first, against the mean over the same cycles:
* the last 20 us of the 100 kHz burst and the last 3 us of the 1 MHz burst.
let slow_window = (time ge tfast - 20u) and (time lt tfast)
let fast_window = time ge tend - 3u
let ripple_100k_pct = 0
let ripple_1m_pct = 0
foreach load vsrc1 vsrc2 vsrc3 vsrc4 vsnk1 vsnk2
  let current = i($load)
  let level = mean(current * slow_window) / mean(slow_window)
  let swing = vecmax(current * slow_window - (1 - slow_window)) + vecmax(-current * slow_window - (1 - slow_window))
  let amplitude = 50 * swing / abs(level)
  if amplitude > ripple_100k_pct
    let ripple_100k_pct = amplitude
  end
  let level = mean(current * fast_window) / mean(fast_window)
  let swing = vecmax(current * fast_window - (1 - fast_window)) + vecmax(-current * fast_window - (1 - fast_window))
  let amplitude = 50 * swing / abs(level)
  if amplitude > ripple_1m_pct
    let ripple_1m_pct = amplitude
  end
end
let ripple_pct = ripple_100k_pct
if ripple_1m_pct > ripple_100k_pct
  let ripple_pct = ripple_1m_pct
end

* TRACKING OF VDD
* Ripple amplitude of VG and VCP as a share of the supply's own; 100% leaves VSG unmoved.
let supply = v(vdd)
let supply_slow = vecmax(supply * slow_window - (1 - slow_window) * 10) + vecmax(-supply * slow_window - (1 - slow_window) * 10)
let supply_fast = vecmax(supply * fast_window - (1 - fast_window) * 10) + vecmax(-supply * fast_window - (1 - fast_window) * 10)
let level = xdut.xana.vg
let vg_track_100k_pct = 100 * (vecmax(level * slow_window - (1 - slow_window) * 10) + vecmax(-level * slow_window - (1 - slow_window) * 10)) / supply_slow
let vg_track_1m_pct = 100 * (vecmax(level * fast_window - (1 - fast_window) * 10) + vecmax(-level * fast_window - (1 - fast_window) * 10)) / supply_fast
let level = xdut.xana.vcp
let vcp_track_100k_pct = 100 * (vecmax(level * slow_window - (1 - slow_window) * 10) + vecmax(-level * slow_window - (1 - slow_window) * 10)) / supply_slow
let vcp_track_1m_pct = 100 * (vecmax(level * fast_window - (1 - fast_window) * 10) + vecmax(-level * fast_window - (1 - fast_window) * 10)) / supply_fast

* A run that has not calibrated before the steps prints no figure.
if ready_v > vdd_v / 2
  print up_pct down_pct step_pct ripple_100k_pct ripple_1m_pct ripple_pct
  print vg_track_100k_pct vg_track_1m_pct vcp_track_100k_pct vcp_track_1m_pct
else
  echo "READY low before the steps"
  print up_pct down_pct
end
quit
.endc
.end
