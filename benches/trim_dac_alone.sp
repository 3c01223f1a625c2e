* trim_dac alone: code steps of the differential output current, and the half-step unit taken off in compare mode

* SUPPLY AND BIAS
* VG and VCP keep their distance below VDD from the calibrated chip at tt (VG 0.542 V,
* VCP 0.970 V at 1.8 V). OUTA and OUTB sit at the corner's fold-node level.
vdd vdd 0 {vdd}
vvg vg 0 {vdd - 1.258}
vvcp vcp 0 {vdd - 0.830}
vouta outa 0 {vfold}
voutb outb 0 {vfold}
bcmp cmpmode 0 v = {vdd}*v(compare)
vcompare compare 0 0

* CODE
* A dc sweep of vcode over the integers steps the bits, so one run scans every code,
* first with CMPMODE low and then with it high.
vcode code 0 0
.include dac_code.spice

* DEVICE UNDER TEST
xdac vdd 0 vg vcp d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b outa outb cmpmode trim_dac

.control
set num_threads=1
dc vcode 0 63 1 vcompare 0 1 1

* FIGURES
* The differential current into the block moves by two units per code. Every step is
* compared with the mean step over the whole scan, in both modes. The half-step unit sinks
* from OUTA in normal mode only, so every code in compare mode must sit half a step below
* its normal-mode value.
let idiff_all = i(vouta) - i(voutb)
let idiff = idiff_all[0,63]
let idiff_cmp = idiff_all[64,127]
let steps = idiff[1,63] - idiff[0,62]
let steps_cmp = idiff_cmp[1,63] - idiff_cmp[0,62]
let mean_step = (idiff[63] - idiff[0])/63
let step_error_normal_pct = 100*vecmax(abs(steps/mean_step - 1))
let step_error_cmp_pct = 100*vecmax(abs(steps_cmp/mean_step - 1))
let half_step_error_pct = 100*vecmax(abs((idiff - idiff_cmp)/(mean_step/2) - 1))
let step_error_pct = step_error_normal_pct
if step_error_cmp_pct > step_error_pct
  let step_error_pct = step_error_cmp_pct
end
if half_step_error_pct > step_error_pct
  let step_error_pct = half_step_error_pct
end
let unit_na = 1e9*abs(mean_step)/2
* Normal-mode balance at code 31 in units, zero where the null lies on that code
let code31_units = idiff[31]/(mean_step/2)
let outa_code0_na = 1e9*i(vouta)[0]
let outa_code63_na = 1e9*i(vouta)[63]
print step_error_normal_pct step_error_cmp_pct half_step_error_pct step_error_pct unit_na code31_units
print outa_code0_na outa_code63_na
quit
.endc
.end
