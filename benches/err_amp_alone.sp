* err_amp alone, INP servoed until OUT sits at the chip's VG level
.param supply = {vdd}

Vdd vdd 0 {supply}
Ven en 0 {supply}
Vpt vpt 0 {vpt_level}
Vinm inm 0 {inm_level}
Vvg vg 0 {vg_level}

* compensation switch closed, equaliser open
Vcmp cmpmode 0 0
Vcmpb cmpmode_b 0 {supply}
Veq eq 0 0
Veqb eq_b 0 {supply}

* OUT rises with INP, so the servo lowers INP while OUT is above VG. The servo is bounded to
* 0.1 V either way, because an unbounded one lets the operating point settle with OUT on a rail.
Bservo inp 0 v = v(inm) - 0.1*tanh(3000*(v(out) - v(vg)))
.nodeset v(out)={vg_level} v(inp)={inm_level}

Xdut vdd 0 en inp inm out vpt vg loada loadb cmpmode cmpmode_b eq eq_b err_amp

.control
set num_threads=1
op
let offset_mv = (v(inp) - v(inm)) * 1e3
let out_v = v(out)
let loada_v = v(loada)
let loadb_v = v(loadb)
print offset_mv out_v loada_v loadb_v
quit
.endc
.end
