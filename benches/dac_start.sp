* trim_dac start: gate line NG after the bias lines come up, then over code steps and mode changes

* SUPPLY AND BIAS
* VG and VCP step at 2 us from VDD to their levels in the calibrated chip at the corner
* (vg_drop and vcp_drop below VDD). OUTA and OUTB sit at the corner's fold-node level.
vdd vdd 0 {vdd}
vvg vg 0 pwl(0 {vdd} 2u {vdd} 3u {vdd - vg_drop})
vvcp vcp 0 pwl(0 {vdd} 2u {vdd} 3u {vdd - vcp_drop})
vouta outa 0 {vfold}
voutb outb 0 {vfold}

* CODES AND MODE
* A search-like sequence from 12 us, every 4 us, with CMPMODE low from 40 to 44 us.
vcm cmpmode 0 pwl(0 0 11u 0 11.01u {vdd} 40u {vdd} 40.01u 0 44u 0 44.01u {vdd})
vcode code 0 pwl(0 32 12u 32 12.01u 16 16u 16 16.01u 24 20u 24 20.01u 20 24u 20 24.01u 22
+ 28u 22 28.01u 21 32u 21 32.01u 8 36u 8 36.01u 40 40u 40 40.01u 21)
.include dac_code.spice

* DEVICE UNDER TEST
xdac vdd 0 vg vcp d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b outa outb cmpmode trim_dac

.control
set num_threads=1
save v(vdd) v(xdac.ng) v(xdac.nd) v(xdac.rc) v(xdac.fb)
tran 10n 60u 0 20n

* FIGURES
* Settling is counted from the end of the VG step to the last time NG is 1 mV from its final value.
meas tran ng_final_v find v(xdac.ng) at=59.9u
let ng_error = abs(v(xdac.ng) - ng_final_v)
meas tran ng_last_off when ng_error=1m cross=last
let ng_settle_us = 1e6*(ng_last_off - 3u)
meas tran ng_max max v(xdac.ng) from=20u to=60u
meas tran ng_min min v(xdac.ng) from=20u to=60u
let ng_swing_mv = 1000*(ng_max - ng_min)
print ng_final_v ng_settle_us ng_swing_mv

* HEADROOM
* Drops across the reference copy, its cascode, the follower and its bias copy once settled.
let mr_vsd = v(vdd) - v(xdac.rc)
let mrc_vsd = v(xdac.rc) - v(xdac.nd)
let mf_vds = v(vdd) - v(xdac.ng)
let mfp_vsd = v(vdd) - v(xdac.fb)
meas tran mr_vsd_v find mr_vsd at=59.9u
meas tran mrc_vsd_v find mrc_vsd at=59.9u
meas tran mf_vds_v find mf_vds at=59.9u
meas tran mfp_vsd_v find mfp_vsd at=59.9u
meas tran nd_v find v(xdac.nd) at=59.9u
quit
.endc
.end
