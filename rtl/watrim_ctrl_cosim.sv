// One-vector wrapper of watrim_ctrl for ngspice d_cosim through Verilator.
module watrim_ctrl_cosim (
  input  logic [3:0]  in,   // {core_ok, cmp, en, clk}
  output logic [10:0] out   // {ready, trim[5:0], eq, cmpmode, tie, hold}
);

  watrim_ctrl ctrl (
    .clk     (in[0]),
    .en      (in[1]),
    .cmp     (in[2]),
    .core_ok (in[3]),
    .hold    (out[0]),
    .tie     (out[1]),
    .cmpmode (out[2]),
    .eq      (out[3]),
    .trim    (out[9:4]),
    .ready   (out[10])
  );

endmodule
