* Blocks of watrim_analog held in the closed loop at code 32, with the loop switch's far side on vgx
* The kit's tie cell gives HOLD_B, TIE_B, CMPMODE_B, EQ_B and D5 high.
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* BLOCKS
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

.nodeset v(xsu.x)={vdd} v(xsu.y)={vdd} v(vg)={vdd-1.28} v(vpt)={vdd-0.6} v(vcp)={vdd-1.0} v(ina)=0.47 v(inb)=0.47 v(a)=0.72
