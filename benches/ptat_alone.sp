* ptat_bias alone: branch current over supply at the corner's temperature and over temperature at its supply
.param supply = {vdd}

* SUPPLY AND START KICK
* The cell has a zero-current state. Each run ramps the supply and then sinks 2 uA from VPT
* for 2 us, as the start-up's kick does, and reads only after the cell has settled from it.
* Reads at 49 us (corner's supply), 99 us (1.62 V) and 149 us (1.98 V).
vsup vdd 0 pwl(0 0 5u {supply} 50u {supply} 51u 1.62 100u 1.62 101u 1.98)
ikick vpt 0 pwl(0 0 8u 0 8.01u 2u 10u 2u 10.01u 0)
xdut vdd 0 vdd vpt ptat_bias
.tran 100n 150u

.control
set num_threads=1
save v(vdd) v(vpt) xdut.ng xdut.cp xdut.cn xdut.nad xdut.nbd @m.xdut.xma.msky130_fd_pr__pfet_01v8_lvt[id]

* SUPPLY AT THE CORNER'S TEMPERATURE
run
let ibranch = 1e6 * abs(@m.xdut.xma.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran i_corner_ua find ibranch at=49u
meas tran i_early_ua find ibranch at=30u
meas tran i_low_ua find ibranch at=99u
meas tran i_high_ua find ibranch at=149u

* Node voltages at the corner's supply: VPT a VSG below VDD, NG and CN up, NAD = NBD.
meas tran vpt_v find v(vpt) at=49u
meas tran ng_v find v(xdut.ng) at=49u
meas tran cp_v find v(xdut.cp) at=49u
meas tran cn_v find v(xdut.cn) at=49u
meas tran nad_v find v(xdut.nad) at=49u
meas tran nbd_v find v(xdut.nbd) at=49u
meas tran vpt_low_v find v(vpt) at=99u
meas tran ng_low_v find v(xdut.ng) at=99u
let settle_pct = 100 * abs(i_corner_ua - i_early_ua) / i_corner_ua
let ptat_line_pct = 100 * abs(i_high_ua - i_low_ua) / i_corner_ua
print i_corner_ua i_low_ua i_high_ua settle_pct vpt_v ng_v cp_v cn_v nad_v nbd_v vpt_low_v ng_low_v
print ptat_line_pct

* TEMPERATURE AT THE CORNER'S SUPPLY
option temp=-40
tran 100n 150u
let ibranch = 1e6 * abs(@m.xdut.xma.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran i_cold_ua find ibranch at=49u
meas tran vpt_cold_v find v(vpt) at=49u
meas tran ng_cold_v find v(xdut.ng) at=49u
print i_cold_ua vpt_cold_v ng_cold_v
* Each tran makes a new plot, so the cold reading is carried in a variable.
set cold = "$&i_cold_ua"

option temp=85
tran 100n 150u
let ibranch = 1e6 * abs(@m.xdut.xma.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran i_hot_ua find ibranch at=49u
meas tran vpt_hot_v find v(vpt) at=49u
meas tran ng_hot_v find v(xdut.ng) at=49u
print i_hot_ua vpt_hot_v ng_hot_v
let ptat_temp_ratio = i_hot_ua / $cold
print ptat_temp_ratio
quit
.endc
.end
