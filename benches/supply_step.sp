* watrim supply steps, ripple and dip: calibration as in the idle bench, VDD up and back down by 100 mV in 10 ns, 20 mV of ripple at 100 kHz and at 1 MHz, then a dip to 1.2 V
.param tramp=10u clkon=1 vstep=0.1 vripple=0.02 vdip=1.2
.param tup={tramp+90u} tdown={tup+10u} tslow={tdown+10u} tfast={tslow+30u} tdip={tfast+5u} treturn={tdip+7u} tstop={treturn+12u}
.include chip_fixture.spice

* SUPPLY AND OUTPUT LOADS
* Each ripple burst starts and ends at a zero crossing, so the supply has no jump.
vsup vdc 0 pwl(0 0 {tramp} {vdd} {tup} {vdd} {tup+10n} {vdd+vstep} {tdown} {vdd+vstep} {tdown+10n} {vdd}
+ {tdip} {vdd} {tdip+1u} {vdip} {treturn-1u} {vdip} {treturn} {vdd})
bripple vdd vdc v = {vripple} * (sin(6.283185307e5 * (time - {tslow})) * (time >= {tslow}) * (time < {tfast})
+ + sin(6.283185307e6 * (time - {tfast})) * (time >= {tfast}) * (time < {tdip}))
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
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
run
set wr_singlescale
set wr_vecnames
wrdata step.dat v(vdd) i(vsrc1) i(vsnk1) xdut.xana.vg

* EVENT TIMES
* Counted back from the end: 12 us after the dip, the dip's 7 us, 5 us of 1 MHz, 30 us of
* 100 kHz, then each step 10 us apart.
let tend = time[length(time) - 1]
let treturn = tend - 12u
let tdip = treturn - 7u
let tfast = tdip - 5u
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
* the last 20 us of each burst at 100 kHz and the last 3 us at 1 MHz.
let slow_window = (time ge tfast - 20u) and (time lt tfast)
let fast_window = (time ge tdip - 3u) and (time lt tdip)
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

* SUPPLY DIP
* Each output is judged against its mean over the 2 us before the dip, two whole cycles of the
* 1 MHz ripple. Recovery runs from VDD's return to the last point outside 1% of that level.
let before_dip = (time ge tdip - 2u) and (time lt tdip)
let after_dip = time ge tdip
let supply_dip_overshoot_pct = -100
let dip_last_out = treturn
foreach load vsrc1 vsrc2 vsrc3 vsrc4 vsnk1 vsnk2
  let current = i($load)
  let level = mean(current * before_dip) / mean(before_dip)
  let ratio = current / level
  let overshoot = 100 * (vecmax(ratio * after_dip) - 1)
  if overshoot > supply_dip_overshoot_pct
    let supply_dip_overshoot_pct = overshoot
  end
  let outside = after_dip * (abs(ratio - 1) gt 0.01)
  let last_out = vecmax(time * outside)
  if last_out > dip_last_out
    let dip_last_out = last_out
  end
end
let supply_dip_recover_us = 1e6 * (dip_last_out - treturn)
let vg_dip_min = vecmin(xdut.xana.vg * after_dip + 10 * (1 - after_dip))
let vsg_dip_max = vecmax((supply - xdut.xana.vg) * after_dip)
let vsg_before_dip = mean((supply - xdut.xana.vg) * before_dip) / mean(before_dip)

* TRIM CODE ACROSS THE DIP
let tcode_before = tdip - 1u
let tcode_after = tend - 0.1u
let code_before = 0
let code_after = 0
let weight = 1
foreach bit v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
  meas tran bit_before find $bit at=$&tcode_before
  meas tran bit_after find $bit at=$&tcode_after
  if bit_before > vdd_v / 2
    let code_before = code_before + weight
  end
  if bit_after > vdd_v / 2
    let code_after = code_after + weight
  end
  let weight = 2 * weight
end
let dip_code_same = 0
if code_after eq code_before
  let dip_code_same = 1
end

* A run that has not calibrated before the steps prints no figure.
if ready_v > vdd_v / 2
  print up_pct down_pct step_pct ripple_100k_pct ripple_1m_pct ripple_pct
  print vg_track_100k_pct vg_track_1m_pct vcp_track_100k_pct vcp_track_1m_pct
  print supply_dip_overshoot_pct supply_dip_recover_us code_before code_after dip_code_same
  print vg_dip_min vsg_before_dip vsg_dip_max
else
  echo "READY low before the steps"
  print up_pct down_pct
end
quit
.endc
.end
