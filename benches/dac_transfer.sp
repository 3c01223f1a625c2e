* watrim trim DAC transfer, input-referred offset against code
.include dac_fixture.spice

.control
set num_threads=1

* CODE SCAN
dc vcode 0 63 1
let dac_iptat_ua = -1e6*i(vddp)[32]
let dac_iamp_ua = -1e6*i(vdda)[32]
let dac_idac_ua = -1e6*i(vddd)[32]
let offset = 1000*(v(inp) - v(inm))
let servo = 1000*abs(v(out) - v(vg))

* FIGURES
* Spans are magnitudes from code 31, where the steered units and the half-step unit balance.
* dac_set_bit_sign is +1 when a set bit raises the trip point of INP - INM.
let mid = offset[31]
let direction = 1
if offset[63] < offset[0]
  let direction = -1
end
let dac_span_neg_mv = abs(offset[0] - mid)
let dac_span_pos_mv = abs(offset[63] - mid)
let steps = direction*(offset[1,63] - offset[0,62])
let dac_step_max_mv = vecmax(steps)
let dac_step_min_mv = vecmin(steps)
let dac_servo_err_mv = vecmax(servo)
let dac_set_bit_sign = direction
* A dead bias or a railed servo leaves the offsets meaningless, so the figures are set to fail.
if (dac_servo_err_mv > 5) | (dac_iptat_ua < 0.2)
  let dac_span_neg_mv = 0
  let dac_span_pos_mv = 0
  let dac_step_max_mv = 1000
  let dac_step_min_mv = -1000
end
print offset
let dac_span_mv = dac_span_neg_mv
if dac_span_pos_mv < dac_span_mv
  let dac_span_mv = dac_span_pos_mv
end
print dac_span_mv dac_span_neg_mv dac_span_pos_mv dac_step_max_mv dac_step_min_mv
print dac_servo_err_mv dac_set_bit_sign dac_iptat_ua dac_iamp_ua dac_idac_ua
.endc
.end
