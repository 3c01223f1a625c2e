// Output current of the watrim bias generator against temperature, supply, trim code and amplifier offset.
`include "constants.vams"
`include "disciplines.vams"

module watrim_model(vdd, vss, en, d0, d1, d2, d3, d4, d5, cmpmode, vos, iheld, src, snk, cmp, icore, vnet);
  inout vdd, vss, src, snk;
  input en, d0, d1, d2, d3, d4, d5, cmpmode, vos, iheld;
  output cmp, icore, vnet;
  electrical vdd, vss, en, d0, d1, d2, d3, d4, d5, cmpmode, vos, iheld, src, snk, cmp, icore, vnet;

  // CORE
  parameter real tnom_c = 27.0;              // temperature of the fitted values
  parameter real q2_units = 8.0;             // Q2 emitters for one of Q1
  parameter real emission = 1.0 from (0.5:2.0);  // dVBE = emission VT ln(q2_units)
  parameter real veb0 = 0.718 from (0.2:1.2);    // VEB of Q1 at tnom_c, at its own current
  parameter real veb_gap = 1.20 from (0.5:2.0);  // VEB extrapolated to 0 K
  parameter real veb_curvature = 3.0;        // XTI less the current's exponent, VT ln(T/T0) term
  parameter real r1_nom = 11.0e3 from (0:inf);   // R1 at tnom_c
  parameter real r2_nom = 143.0e3 from (0:inf);  // R2 = R2x1 + R2x2 at tnom_c
  parameter real r_tc1 = 0.0;                // resistor coefficients, per K and per K^2
  parameter real r_tc2 = 0.0;
  parameter real tap = 17.0/26.0 from (0:1); // R2x2 / R2, the amplifier sees k times each node

  // MISMATCH AHEAD OF THE AMPLIFIER
  parameter real mirror_error = 0.0;         // M2 over M1, less one
  parameter real tap_error = 0.0;            // tap ratio of the B divider over the A divider, less one
  parameter real copy_error = 0.0;           // output source over M2, less one

  // TRIM
  parameter real trim_step = 0.78e-3 from (0:inf);  // input-referred step at tnom_c with step_current on VG
  parameter real step_current = 10e-6 from (0:inf);
  parameter real trim_mid = 31.5;            // code where the steered units balance
  parameter real half_step_share = 0.5;      // extra unit outside compare mode, in steps
  parameter real cmp_resolution = 20e-6 from (0:inf);  // comparator input for a full swing

  // OUTPUTS
  parameter real copy_ratio = 1.0 from (0:inf);  // output source over M2
  parameter real sink_ratio = 1.0 from (0:inf);  // output sink over M2
  parameter real vdd_nom = 1.8;
  parameter real line_supply = 0.0;          // fractional output change per volt of supply
  parameter real line_output = 0.0;          // fractional output change per volt across the output
  parameter real headroom_nom = 1.0;         // voltage across an output where line_output is zero
  parameter real knee = 0.08 from (0:inf);   // output cascode's saturation voltage scale
  parameter real logic_swing = 0.05 from (0:inf);  // input threshold width of the code bits

  real temp_k, temp_0, vt, delta_t, r_scale, r1, r2;
  real veb1, dvbe;
  real supply, enable, code, cmp_on;
  real step, offset_net, offset_cmp, core;
  real headroom_src, headroom_snk, line, out_src, out_snk;

  analog begin
    // TEMPERATURE
    temp_k = $temperature;
    temp_0 = tnom_c + `P_CELSIUS0;
    vt = `P_K * temp_k / `P_Q;
    delta_t = temp_k - temp_0;

    // RESISTORS
    r_scale = 1.0 + r_tc1 * delta_t + r_tc2 * delta_t * delta_t;
    r1 = r1_nom * r_scale;
    r2 = r2_nom * r_scale;

    // JUNCTIONS
    veb1 = veb_gap - (veb_gap - veb0) * temp_k / temp_0 - veb_curvature * vt * ln(temp_k / temp_0);
    dvbe = emission * vt * ln(q2_units);

    // CODE AND MODES
    supply = V(vdd, vss);
    enable = 0.5 * (1.0 + tanh((V(en, vss) - supply / 2.0) / logic_swing));
    cmp_on = 0.5 * (1.0 + tanh((V(cmpmode, vss) - supply / 2.0) / logic_swing));
    code = 1.0 * 0.5 * (1.0 + tanh((V(d0, vss) - supply / 2.0) / logic_swing))
         + 2.0 * 0.5 * (1.0 + tanh((V(d1, vss) - supply / 2.0) / logic_swing))
         + 4.0 * 0.5 * (1.0 + tanh((V(d2, vss) - supply / 2.0) / logic_swing))
         + 8.0 * 0.5 * (1.0 + tanh((V(d3, vss) - supply / 2.0) / logic_swing))
         + 16.0 * 0.5 * (1.0 + tanh((V(d4, vss) - supply / 2.0) / logic_swing))
         + 32.0 * 0.5 * (1.0 + tanh((V(d5, vss) - supply / 2.0) / logic_swing));

    // OFFSET AT THE TAPS
    // The DAC's unit is a copy of the current held on VG (iheld, in uA), and the pair's gm goes
    // as 1/R of the PTAT tail, so the step scales with both. The loop holds INB - INA at the
    // amplifier's offset plus the trim; a tap ratio error shifts the B tap by its share of VEB.
    // The half-step unit is on in normal mode, so a zero offset nulls on code trim_mid - half_step_share,
    // and each comparison, with the unit off, sits half a step below the loop at its code.
    step = trim_step * (1e-6 * V(iheld, vss) / step_current) * r_scale;
    offset_net = V(vos, vss) + step * (code - trim_mid + half_step_share) - tap_error * tap * veb1;
    offset_cmp = V(vos, vss) + step * (code - trim_mid + half_step_share * (1.0 - cmp_on));

    // BRANCH CURRENT
    // I = (dVBE + Voff/k) / R1 + (VEB1 + Voff/k) / R2, through M2
    core = ((dvbe + offset_net / tap) / r1 + (veb1 + offset_net / tap) / r2) * (1.0 + mirror_error) * enable;

    // OUTPUTS
    headroom_src = V(vdd, src);
    headroom_snk = V(snk, vss);
    line = 1.0 + line_supply * (supply - vdd_nom);
    out_src = core * copy_ratio * (1.0 + copy_error) * line * (1.0 + line_output * (headroom_src - headroom_nom))
            * tanh(max(headroom_src, 0.0) / knee);
    out_snk = core * sink_ratio * (1.0 + copy_error) * line * (1.0 + line_output * (headroom_snk - headroom_nom))
            * tanh(max(headroom_snk, 0.0) / knee);
    I(vdd, src) <+ out_src;
    I(snk, vss) <+ out_snk;

    // COMPARATOR AND MONITORS
    // cmp is high while the code under trial lies below the loop's null.
    V(cmp, vss) <+ supply * 0.5 * (1.0 - tanh(offset_cmp / cmp_resolution));
    V(icore, vss) <+ 1e6 * core;
    V(vnet, vss) <+ 1e3 * offset_cmp;
  end
endmodule
