// Reset test of the calibration controller: EN low with the clock running, then EN high.
module ctrl_reset;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       cmp = 1'b0;
  logic       core_ok = 1'b0;
  logic       hold, tie, cmpmode, eq, ready;
  logic [5:0] trim;

  watrim_ctrl ctrl (.*);

  always #500 clk = ~clk;

  // One line an output, for benches/ctrl_reset.tcl
  task automatic show(input string point);
    $display("%s hold %b", point, hold);
    $display("%s tie %b", point, tie);
    $display("%s cmpmode %b", point, cmpmode);
    $display("%s eq %b", point, eq);
    $display("%s trim %b", point, trim);
    $display("%s ready %b", point, ready);
  endtask

  // Inputs change away from the rising edge
  initial begin
    repeat (4) @(posedge clk);
    #100 show("reset");
    #150 en = 1'b1;
    core_ok = 1'b1;
    repeat (12) begin
      @(posedge clk);
      #250 cmp = ~cmp;
    end
    show("enabled");
    $display("done");
    $finish;
  end

endmodule
