* watrim bandgap loop gain, broken at VG by Tian's method, start-up attached
.include ../build/watrim_analog.spice
.param tramp=10u

* SUPPLY
vsup vdd 0 {vdd}
.include loop_blocks.spice

* TIAN PROBE
* vprobe carries the loop from the switch (vgx) to the gates (vg); iprobe injects at vgx.
vprobe vgx vg dc 0 ac 0
iprobe 0 vgx dc 0 ac 0

.control
set num_threads=1
op
print v(vg) v(ina) v(inb) i(vsrc1) v(xsu.x) v(xsu.y) v(vpt) v(aout) v(loada) v(loadb) v(vcp) v(core_ok)
alter vprobe acmag = 1
ac dec 20 100 100meg
let vx1 = v(vgx)
let ix1 = i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 100 100meg
let vx2 = v(vgx)
let ix2 = i(vprobe)
let tden = 2 * (ac1.ix1 * vx2 - ac1.vx1 * ix2) + ac1.vx1 + ix2
let loop = -1 / (1 - 1 / tden)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loopdb loopph
meas ac dc_gain_db find loopdb at=100
meas ac ugf_hz when loopdb=0
meas ac phase_at_ugf find loopph when loopdb=0
* The margin is the distance from -180 degrees, taken in (-180, 180].
let pm_deg = 180 + phase_at_ugf
while pm_deg gt 180
  let pm_deg = pm_deg - 360
end
while pm_deg le -180
  let pm_deg = pm_deg + 360
end
* Under 40 dB of loop gain at 100 Hz the operating point is not the loop's own: no margin is printed.
if dc_gain_db lt 40
  print dc_gain_db ugf_hz
  echo stab: loop gain at 100 Hz under 40 dB, the operating point is not the loop's own
else
  print dc_gain_db ugf_hz pm_deg
end
.endc
.end
