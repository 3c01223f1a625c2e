* watrim supply sensitivity: loop closed on code 32, start-up attached, AC on VDD
.include ../build/watrim_analog.spice
.param tramp=10u

* SUPPLY AND HELD LOGIC LEVELS
* The kit's tie cell gives the closed-loop state at code 32: HOLD_B, TIE_B, CMPMODE_B, EQ_B and D5 high.
vsup vdd 0 dc {vdd} ac 1
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* BLOCKS OF WATRIM_ANALOG
xcore vdd 0 hi vg vcp ina inb a bg_core
xptat vdd 0 hi vpt ptat_bias
xamp vdd 0 hi ainb ina aout vpt vg loada loadb lo hi lo hi err_amp
xdac vdd 0 vg vcp lo lo lo lo lo hi hi hi hi hi hi lo loada loadb lo trim_dac
xsu vdd 0 hi hi vg vpt a ina core_ok startup
xcal vdd 0 ina inb ainb hi lo hi lo aout vg cmp cal_sw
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
.nodeset v(xsu.x)={vdd} v(xsu.y)={vdd} v(vg)={vdd-1.28} v(vpt)={vdd-0.6} v(vcp)={vdd-1.0} v(ina)=0.47 v(inb)=0.47 v(a)=0.72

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
