* watrim error amplifier in compare mode: decision time from the eq release with 0.2 mV either side of the trip point

* SUPPLY AND HELD LEVELS
* Compare mode as the controller holds it through a search: HOLD_B low, TIE and CMPMODE high.
vsup vdd 0 {vdd}
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* VG AND VCP
* A flat reference current over a res_high_po sets VG through a replica of the core's cascoded
* mirror. The replica is cut off from VG by a loop-sized switch 1 us into the run, so that VG
* is held on its gates from then on, as HOLD leaves it in the chip.
bref vr 0 v = 1.0*(1 + 0.514e-3*(temper - 30))
xrref vr rm 0 sky130_fd_pr__res_high_po W=2 L=615 mult=1 m=1
vrm rm 0 0
fcore vgref 0 vrm 1
fcas vcp 0 vrm 0.1
xmc cd vgref vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
xmcc vgref vcp cd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
xmcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vset set_source 0 pwl(0 0 1u 0 1.002u {vdd})
xsetinv set_source 0 0 vdd vdd set_b sky130_fd_sc_hd__inv_2
xmset vgref set_b vg 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* BLOCKS
* The core gives the amplifier its inputs at the tap level and impedance of the corner, with
* its mirror gates on the held VG. The stimulus sits between the tie switch and INP.
xcore vdd 0 hi vg vcp ina inb a bg_core
xptat vdd 0 hi vpt ptat_bias
xamp vdd 0 hi inp ina aout vpt vg loada loadb hi lo equal equal_b err_amp
xdac vdd 0 vg vcp lo lo lo lo lo hi hi hi hi hi hi lo loada loadb hi trim_dac
xcal vdd 0 ina inb ainb lo hi lo hi aout vg cmp cal_sw
xcmpload cmp 0 0 vdd vdd cmp_buffered sky130_fd_sc_hd__buf_2
cwvg vg 0 200f
cwvcp vcp 0 50f
cwaout aout 0 30f

* STIMULUS
* In the operating point a bounded servo sets the input difference at which OUT sits at VG,
* with the replica still on VG (OUT rises with INP). That difference is then held through the
* transient, and vstep gives each trial as a search would: 2 us at 5 mV on the far side to rail
* OUT, then the trial's 0.2 mV, which the eq clock meets at its start. Trial 1 lies above the
* trip point, trial 2 below.
.param vpre=5m vtrial=0.2m
vservo servo_on 0 1
vheld held 0 0
btrip trip ainb v = v(servo_on)*0.03*tanh(3000*(v(vg) - v(aout))) + v(held)
vstep inp trip pwl(0 0 1.5u 0 1.51u {-vpre} 3.5u {-vpre} 3.51u {vtrial} 10.5u {vtrial} 10.51u {vpre}
+ 12.5u {vpre} 12.51u {-vtrial})
* The applied input, for the decision table
bstim stim 0 v = v(inp) - v(trip)
veq eq_source 0 pwl(0 0 3.5u 0 3.502u {vdd} 4.5u {vdd} 4.502u 0 12.5u 0 12.502u {vdd} 13.5u {vdd} 13.502u 0)
xeqbuf eq_source 0 0 vdd vdd equal sky130_fd_sc_hd__buf_2
xeqinv eq_source 0 0 vdd vdd equal_b sky130_fd_sc_hd__inv_2

.nodeset v(vpt)={vdd-0.6} v(vg)={vdd-1.3} v(vgref)={vdd-1.3} v(vcp)={vdd-0.85} v(ina)=0.47 v(inb)=0.47 v(a)=0.72

.control
set num_threads=1

* TRIP POINT
op
let trip = v(trip) - v(ainb)
let trip_mv = 1000 * trip
let servo_error_mv = 1000 * (v(aout) - v(vg))
print trip_mv servo_error_mv
if abs(servo_error_mv) gt 1
  echo "decide: the servo leaves OUT off VG"
  quit 1
end
alter vservo dc = 0
alter vheld dc = $&trip

* TRIALS
save aout vg equal stim
tran 20n 19.5u
set wr_singlescale
set wr_vecnames
wrdata decide.dat v(equal) v(stim) v(aout) v(vg)
quit
.endc
.end
