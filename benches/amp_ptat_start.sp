* watrim ptat_bias start-up from a short current kick, and power-down
.param tkick=20u ikick=1u tlen=3u

* SUPPLIES
vddp vddp 0 {vdd}
ven en 0 pwl(0 0 5u 0 5.01u {vdd} 60u {vdd} 60.01u 0)

* DEVICES UNDER TEST
* The amplifier is attached for the gate load that it puts on VPT.
vdda vdda 0 {vdd}
vcm cm 0 0.45
xptat vddp 0 en vpt ptat_bias
xamp vdda 0 en cm cm out vpt vdda loada loadb 0 vdda 0 vdda err_amp
cout out 0 1p

* KICK
* The start-up block sinks current out of VPT until the core conducts; here ikick for tlen.
ikick vpt 0 pwl(0 0 {tkick} 0 {tkick+10n} {ikick} {tkick+tlen} {ikick} {tkick+tlen+10n} 0)
cvpt vpt 0 20f

.control
set num_threads=1
tran 10n 80u
let idd = -i(vddp)
meas tran idle avg idd from=15u to=19u
meas tran on avg idd from=50u to=59u
meas tran off avg idd from=70u to=79u
let idda = -i(vdda)
meas tran amp_off avg idda from=70u to=79u
meas tran vpt_on avg v(vpt) from=50u to=59u
meas tran vpt_low min v(vpt) from=30u to=59u
meas tran vpt_high max v(vpt) from=30u to=59u
let ptat_idle_ua = 1e6*idle
let ptat_on_ua = 1e6*on
let ptat_off_na = 1e9*off
let amp_off_na = 1e9*amp_off
let ptat_vpt_on_v = vpt_on
let ptat_ripple_mv = 1000*(vpt_high - vpt_low)
print ptat_idle_ua ptat_on_ua ptat_off_na amp_off_na ptat_vpt_on_v ptat_ripple_mv
.endc
.end
