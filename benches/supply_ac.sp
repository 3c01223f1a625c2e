* watrim supply sensitivity: loop closed on code 32, start-up attached, AC on VDD
.include ../build/watrim_analog.spice
.param tramp=10u

* SUPPLY
vsup vdd 0 dc {vdd} ac 1
.include loop_blocks.spice
vloop vgx vg 0

.control
set num_threads=1
op
print v(vg) v(ina) v(inb) i(vsrc1) i(vsnk1) v(vpt) v(aout) v(vcp) v(core_ok)
let isrc_dc = abs(i(vsrc1))
let isnk_dc = abs(i(vsnk1))
ac dec 10 100 10meg

* SENSITIVITY
* Output current change per volt of supply, as a share of the output's own current.
let src_pct_per_v = 100 * abs(i(vsrc1)) / op1.isrc_dc
let snk_pct_per_v = 100 * abs(i(vsnk1)) / op1.isnk_dc
let vg_track_pct = 100 * abs(v(vg))
set wr_singlescale
set wr_vecnames
wrdata supply_ac.dat src_pct_per_v snk_pct_per_v vg_track_pct
meas ac src_100_pct_per_v find src_pct_per_v at=100
meas ac src_1meg_pct_per_v find src_pct_per_v at=1meg
meas ac src_max_pct_per_v max src_pct_per_v
meas ac snk_max_pct_per_v max snk_pct_per_v
quit
.endc
.end
