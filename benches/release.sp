* watrim start-up release: VG forced slowly down and back up, core current at CORE_OK's edges
.include ../build/watrim_analog.spice

* SUPPLY, HELD LEVELS AND FORCED VG
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
vvg vg 0 pwl(0 1.3 5u 1.3 105u {vdd-1.5} 110u {vdd-1.5} 210u 1.3)
xcore vdd 0 hi vg vcp ina inb a bg_core
xptat vdd 0 hi vpt ptat_bias
xsu vdd 0 hi hi vg vpt a ina core_ok startup
xcas vdd 0 vg vcp vcn cas_bias

* CORE CURRENT COPY
* A mirror device and cascode like M1's, drain held at node A's level.
xcopy d vg vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058
xcas1 dd vcp d vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029
vmeas dd 0 0.7
.tran 100n 210u

.control
set num_threads=1
save i(vmeas) v(core_ok) v(half) v(ina) v(inb)
run
let iu = 1e6 * i(vmeas)
meas tran i_release find iu when v(core_ok)=v(half) rise=1
meas tran t_release when v(core_ok)=v(half) rise=1
meas tran i_reengage find iu when v(core_ok)=v(half) fall=1

* The taps balance at the nominal current, once the kick on INA has stopped.
meas tran i_nominal find iu when v(inb)=v(ina) rise=1 td=$&t_release
let release_pct = 100 * i_release / i_nominal
let reengage_pct = 100 * i_reengage / i_nominal
print i_nominal release_pct reengage_pct
quit
.endc
.end
