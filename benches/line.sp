* watrim line and compliance: code 32 held (no clock), supply and output voltages stepped
.param tramp=10u clkon=0
.include chip_fixture.spice

* SUPPLY AND LOAD STEPS
* After 50 us at the corner's supply and mid-compliance, each supply level is held for 30 us,
* the first 15 us with every output at the low end of its range and the next 15 us at the high end.
.param t0=50u tw=15u te=1u v1=1.62 v2=1.8 v3=1.98
vsup vdd 0 pwl(0 0 {tramp} {vdd} {t0} {vdd} {t0+te} {v1} {t0+2*tw} {v1} {t0+2*tw+te} {v2} {t0+4*tw} {v2} {t0+4*tw+te} {v3})
vsrcs srcv 0 pwl(0 0 {tramp} {vdd/2-0.1} {t0} {vdd/2-0.1} {t0+te} 0.3 {t0+tw} 0.3 {t0+tw+te} {v1-0.5} {t0+2*tw} {v1-0.5}
+ {t0+2*tw+te} 0.3 {t0+3*tw} 0.3 {t0+3*tw+te} {v2-0.5} {t0+4*tw} {v2-0.5} {t0+4*tw+te} 0.3 {t0+5*tw} 0.3 {t0+5*tw+te} {v3-0.5})
vsnks snkv 0 pwl(0 0 {tramp} {vdd/2+0.1} {t0} {vdd/2+0.1} {t0+te} 0.5 {t0+tw} 0.5 {t0+tw+te} {v1-0.3} {t0+2*tw} {v1-0.3}
+ {t0+2*tw+te} 0.5 {t0+3*tw} 0.5 {t0+3*tw+te} {v2-0.3} {t0+4*tw} {v2-0.3} {t0+4*tw+te} 0.5 {t0+5*tw} 0.5 {t0+5*tw+te} {v3-0.3})
vsrc1 src1 srcv 0
vsrc2 src2 srcv 0
vsrc3 src3 srcv 0
vsrc4 src4 srcv 0
vsnk1 snk1 snkv 0
vsnk2 snk2 snkv 0
.tran 100n {t0+6*tw} uic

.control
set num_threads=1
save v(srcv) v(snkv) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsnk1) i(vsnk2) v(vdd) xdut.xana.vcp xdut.xana.xcore.da xdut.xana.xcore.db xdut.xana.xbank.a1 xdut.xana.xbank.a2 xdut.xana.xbank.a3 xdut.xana.xbank.a4 xdut.xana.xbank.aref
run
set wr_singlescale
set wr_vecnames
wrdata line.dat v(vdd) v(srcv) v(snkv) i(vsrc1) i(vsnk1)
let vsd_da = v(vdd) - v(xdut.xana.xcore.da)
let vsd_db = v(vdd) - v(xdut.xana.xcore.db)
let vsd_a1 = v(vdd) - v(xdut.xana.xbank.a1)
let vsd_a2 = v(vdd) - v(xdut.xana.xbank.a2)
let vsd_a3 = v(vdd) - v(xdut.xana.xbank.a3)
let vsd_a4 = v(vdd) - v(xdut.xana.xbank.a4)
let vsd_ar = v(vdd) - v(xdut.xana.xbank.aref)
let iout = vector(6)
let ref = vector(6)
let move = 0
let vsd_min_v = 10
let vcp_v = 0
foreach window 0 1 2 3 4 5 6
  if $window = 0
    let at = 50u - 0.5u
  else
    let at = 50u + $window * 15u - 0.5u
  end
  meas tran o1 find i(vsrc1) at=$&at
  meas tran o2 find i(vsrc2) at=$&at
  meas tran o3 find i(vsrc3) at=$&at
  meas tran o4 find i(vsrc4) at=$&at
  meas tran o5 find i(vsnk1) at=$&at
  meas tran o6 find i(vsnk2) at=$&at
  let iout[0] = o1
  let iout[1] = o2
  let iout[2] = o3
  let iout[3] = o4
  let iout[4] = -o5
  let iout[5] = -o6
  if $window = 0
    let ref = iout
  else
    let step = vecmax(abs(iout - ref) / ref)
    if step > move
      let move = step
    end
  end
  meas tran s1 find vsd_da at=$&at
  meas tran s2 find vsd_db at=$&at
  meas tran s3 find vsd_a1 at=$&at
  meas tran s4 find vsd_a2 at=$&at
  meas tran s5 find vsd_a3 at=$&at
  meas tran s6 find vsd_a4 at=$&at
  meas tran s7 find vsd_ar at=$&at
  let vsd = vector(7)
  let vsd[0] = s1
  let vsd[1] = s2
  let vsd[2] = s3
  let vsd[3] = s4
  let vsd[4] = s5
  let vsd[5] = s6
  let vsd[6] = s7
  if vecmin(vsd) < vsd_min_v
    let vsd_min_v = vecmin(vsd)
  end
  if $window = 1
    meas tran vcp_low find v(xdut.xana.vcp) at=$&at
    let vcp_v = vcp_low
  end
end
let iout_move_pct = 100 * move
print iout_move_pct vsd_min_v vcp_v
quit
.endc
.end
