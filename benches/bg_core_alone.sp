* bg_core alone, VG from an ideal amplifier that holds INB at INA
.param supply = {vdd}

Vdd vdd 0 {supply}
Ven en 0 {supply}
Vcp vcp 0 {supply - 1.0}

* A current above nominal lifts INB over INA, so VG must rise: positive gain on INB - INA.
* The amplifier's rest level sits near the working VG, which keeps the operating point
* away from the low-current state, where INB is below INA.
Vref ref 0 {supply - 1.45}
Eamp drive ref inb ina 1e4
Rg drive vg 1k
.nodeset v(vg)={supply - 1.45}

Xdut vdd 0 en vg vcp ina inb a bg_core

.control
set num_threads=1
op
let i_m1_ua = -i(vdd) / 2 * 1e6
let offset_uv = (v(inb) - v(ina)) * 1e6
let vg_v = v(vg)
let a_v = v(a)
print i_m1_ua offset_uv vg_v a_v
quit
.endc
.end
