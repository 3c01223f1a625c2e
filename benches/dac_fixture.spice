* Amplifier, trim DAC and PTAT bias with the servo that holds OUT at VG, shared by the DAC transfer and drift benches
* SUPPLIES
vddc vddc 0 {vdd}
vdda vdda 0 {vdd}
vddp vddp 0 {vdd}
vddd vddd 0 {vdd}
ven en 0 {vdd}

* CORE STAND-IN
* The reference is 1 V over a res_high_po, so it follows the resistor corner as the core does.
* The source voltage cancels the resistor's first-order coefficient, because the real core is flat.
bref vr 0 v = 1.0*(1 + 0.514e-3*(temper - 30))
xrref vr rm 0 sky130_fd_pr__res_high_po W=2 L=615 mult=1 m=1
vrm rm 0 0
fcore vg 0 vrm 1
fcas vcp 0 vrm 0.1
xmc cd vg vddc vddc sky130_fd_pr__pfet_01v8 L=8 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
xmcc vg vcp cd vddc sky130_fd_pr__pfet_01v8_lvt L=0.5 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
xmcp vcp vcp vddc vddc sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* DEVICES UNDER TEST
xptat vddp 0 en vpt ptat_bias
xamp vdda 0 en inp inm out vpt vg loada loadb cmpmode cmpmode_b eq eq_b err_amp
xdac vddd 0 vg vcp d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b loada loadb cmpmode trim_dac

* MODE LEVELS
vcmp cmpmode 0 0
vcmpb cmpmode_b 0 {vdd}
veq eq 0 0
veqb eq_b 0 {vdd}

* CODE
* A dc sweep of vcode over the integers steps the bits, so one run scans every code.
vcode code 0 0
.include dac_code.spice

* SERVO
* INM sits at the tap voltage of the corner; INP is driven until OUT equals VG.
bcm inm 0 v = 0.45 - 1.1e-3*(temper - 27)
bsrv inp 0 v = v(inm) - 0.1*tanh(3000*(v(out) - v(vg)))

.nodeset v(vpt)={vdd-0.6} v(vg)={vdd-1.3} v(vcp)={vdd-0.85}

