* watrim bandgap loop gain, broken at VG by Tian's method, start-up attached
.include ../build/watrim_analog.spice
.param tramp=10u

* SUPPLY AND HELD LOGIC LEVELS
* The kit's tie cell gives the closed-loop state at code 32: HOLD_B, TIE_B, CMPMODE_B, EQ_B and D5 high.
vsup vdd 0 {vdd}
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* BLOCKS OF WATRIM_ANALOG WITH THE LOOP OPENED AT THE LOOP SWITCH
xcore vdd 0 hi vg vcp ina inb a bg_core
xptat vdd 0 hi vpt ptat_bias
xamp vdd 0 hi ainb ina aout vpt vg loada loadb lo hi lo hi err_amp
xdac vdd 0 vg vcp lo lo lo lo lo hi hi hi hi hi hi lo loada loadb lo trim_dac
xsu vdd 0 hi hi vg vpt a ina core_ok startup
xcal vdd 0 ina inb ainb hi lo hi lo aout vgx cmp cal_sw
xcas vdd 0 vg vcp vcn cas_bias
xbank vdd 0 vg vcp vcn src1 src2 src3 src4 snk1 snk2 bias_bank
cwvg vg 0 200f
cwvcp vcp 0 50f
cwaout aout 0 30f

* OUTPUT LOADS AT MID-COMPLIANCE
vsrc1 src1 0 {vdd/2-0.1}
vsrc2 src2 0 {vdd/2-0.1}
vsrc3 src3 0 {vdd/2-0.1}
vsrc4 src4 0 {vdd/2-0.1}
vsnk1 snk1 0 {vdd/2+0.1}
vsnk2 snk2 0 {vdd/2+0.1}

* TIAN PROBE
* vprobe carries the loop from the switch (vgx) to the gates (vg); iprobe injects at vgx.
vprobe vgx vg dc 0 ac 0
iprobe 0 vgx dc 0 ac 0
.nodeset v(xsu.x)={vdd} v(xsu.y)={vdd} v(vg)={vdd-1.28} v(vpt)={vdd-0.6} v(vcp)={vdd-1.0} v(ina)=0.47 v(inb)=0.47 v(a)=0.72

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
