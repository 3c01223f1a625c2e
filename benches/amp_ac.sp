* watrim error amplifier loop gain with a linear core model
.param cvg=20p rsw=3k beta=0.55

* SUPPLIES
vddc vddc 0 {vdd}
vdda vdda 0 {vdd}
vddp vddp 0 {vdd}
ven en 0 {vdd}

* CORE STAND-IN FOR THE DAC REFERENCE
bref vr 0 v = 1.0*(1 + 0.514e-3*(temper - 30))
xrref vr rm 0 sky130_fd_pr__res_high_po W=2 L=615 mult=1 m=1
vrm rm 0 0
fcore vgs 0 vrm 1
fcas vcp 0 vrm 0.1
xmc cd vgs vddc vddc sky130_fd_pr__pfet_01v8 L=8 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
xmcc vgs vcp cd vddc sky130_fd_pr__pfet_01v8_lvt L=0.5 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
xmcp vcp vcp vddc vddc sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* DEVICES UNDER TEST
xptat vddp 0 en vpt ptat_bias
xamp vdda 0 en inp inm out vpt vg loada loadb 0 vdda 0 vdda err_amp
xdac vddp 0 vgs vcp 0 0 0 0 0 vdda vdda vdda vdda vdda vdda 0 loada loadb trim_dac

* LOOP
* The loop switch and the mirror gates load OUT. The core is a gain from VG to INB - INA,
* broken for ac at INP (on INB) and closed for dc.
vmeas out outl 0
rsw outl vg {rsw}
* Shorted to ground for the second ac run, which reads gm2 as the output short-circuit current.
cshort outl 0 1e-18
cvg vg 0 {cvg}
bcm inm 0 v = 0.45 - 1.1e-3*(temper - 27)
bfb fb 0 v = v(inm) - {beta}*(v(vg) - v(vgs))
lbreak fb inp 1g
cbreak inp inj 1g
vinj inj 0 dc 0 ac 1

.nodeset v(vpt)={vdd-0.6} v(vgs)={vdd-1.3} v(vcp)={vdd-0.85}

.control
set num_threads=1
op
let amp_vout_v = v(out)
let amp_vloadb_v = v(loadb)
let amp_idd_ua = -1e6*i(vdda)
print amp_vout_v amp_vloadb_v amp_idd_ua
ac dec 40 100 1g
let loop = -v(fb)/v(inp)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac amp_dc_gain_db find loopdb at=100
meas ac amp_ugf_hz when loopdb=0
meas ac amp_phase_deg find loopph when loopdb=0
let amp_pm_deg = 180 + amp_phase_deg
print amp_dc_gain_db amp_ugf_hz amp_pm_deg
set ugf = $&amp_ugf_hz
let cload = @cvg[capacitance]
set cload = $&cload

* SECOND-STAGE TRANSCONDUCTANCE
alter cshort capacitance = 1
ac lin 1 1k 1k
let amp_gm2_us = -1e6*real(i(vmeas)/v(loadb))
let amp_p2_ratio = amp_gm2_us*1e-6/(2*pi*$cload*$ugf)
print amp_gm2_us amp_p2_ratio
.endc
.end
