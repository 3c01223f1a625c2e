* watrim amplifier offset drift with the trim held: code nulled at 27 C, offset read at -40 C and 85 C
.include dac_fixture.spice

.control
set num_threads=1

* CODE AT 27 C
option temp=27
dc vcode 0 63 1
let offset = 1000*(v(inp) - v(inm))
let distance = abs(offset)
let held = 0
let best = distance[0]
let k = 1
while k < 64
  if distance[k] < best
    let best = distance[k]
    let held = k
  end
  let k = k + 1
end
let held_offset_mv = offset[held]
alter vcode dc = $&held

* HELD CODE OVER TEMPERATURE
* Each op makes its own plot, so the figures are read back by plot name at the end.
option temp=-40
op
option temp=85
op
option temp=27
op
let held_code = dc1.held
let held_offset_mv = dc1.held_offset_mv
let cold_mv = 1000*(op1.v(inp) - op1.v(inm))
let hot_mv = 1000*(op2.v(inp) - op2.v(inm))
let room_mv = 1000*(op3.v(inp) - op3.v(inm))
let cold_servo = 1000*abs(op1.v(out) - op1.v(vg))
let hot_servo = 1000*abs(op2.v(out) - op2.v(vg))
let drift_mv = hot_mv - cold_mv
let drift_abs_mv = abs(drift_mv)
print held_code held_offset_mv room_mv cold_mv hot_mv drift_mv drift_abs_mv cold_servo hot_servo
.endc
.end
