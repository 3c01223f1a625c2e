// Offset calibration sequencer: a successive-approximation search of bits 5 to 1, then a 4-bit search below its result.
module watrim_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  input  logic       core_ok,
  output logic       hold,
  output logic       tie,
  output logic       cmpmode,
  output logic       eq,
  output logic [5:0] trim,
  output logic       ready
);

  typedef enum logic [2:0] {
    WAIT    = 3'd0,
    OPEN    = 3'd1,
    COMPARE = 3'd2,
    SEARCH  = 3'd3,
    RESTORE = 3'd4,
    SETTLE  = 3'd5,
    CLOSE   = 3'd6
  } state_t;

  localparam logic [5:0] MID_CODE = 6'd32;

  // RESET AND SYNCHRONISERS
  logic [1:0] reset_sync;
  logic [1:0] core_ok_sync;
  logic       rst_n;
  logic       core_ok_s;

  always_ff @(posedge clk or negedge en)
    if (!en) reset_sync <= 2'b00;
    else     reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) core_ok_sync <= 2'b00;
    else        core_ok_sync <= {core_ok_sync[0], core_ok};

  assign core_ok_s = core_ok_sync[1];

  // SECOND SEARCH WINDOW
  // The first search runs with VG held at the untrimmed core current, so its steps are off by the
  // offset's own share of that current, and it ends at or above the nearest code by up to 12
  // codes at the ends of the trim range. It therefore decides bits 5 to 1 only and leaves bit 0
  // clear. After 3 clocks with the loop closed on its code, the second runs at the corrected
  // current over the sixteen codes from 12 below the first result to 3 above.
  state_t     state;
  logic [2:0] count;      // clocks within a step
  logic [2:0] bit_index;  // bit under trial
  logic       fine;       // second search
  logic [5:0] base;       // lowest code of the second search
  logic [3:0] offset;     // second search code above base
  logic [5:0] window_low;

  logic [3:0] next_offset;
  logic [2:0] last_bit;

  assign window_low = (trim < 6'd12) ? 6'd0 : (trim > 6'd60) ? 6'd48 : trim - 6'd12;
  assign last_bit   = fine ? 3'd0 : 3'd1;

  always_comb begin
    next_offset = offset;
    next_offset[bit_index[1:0]] = cmp;
    if (bit_index != 3'd0) next_offset[bit_index[1:0] - 2'd1] = 1'b1;
  end

  // Every output is a flop, so the analog switches never see a decode glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= WAIT;
      count     <= 3'd0;
      bit_index <= 3'd5;
      fine      <= 1'b0;
      base      <= 6'd0;
      offset    <= 4'd0;
      hold      <= 1'b0;
      tie       <= 1'b0;
      cmpmode   <= 1'b0;
      eq        <= 1'b0;
      trim      <= MID_CODE;
      ready     <= 1'b0;
    end else begin
      case (state)
        // WAIT needs core_ok for 4 clocks; SETTLE keeps the loop closed on the first code
        // for 3 clocks, several loop time constants
        WAIT, SETTLE:
          if (state == WAIT && !core_ok_s) begin
            count <= 3'd0;
          end else if (count == ((state == WAIT) ? 3'd3 : 3'd2)) begin
            state <= OPEN;
            count <= 3'd0;
            hold  <= 1'b1;
          end else begin
            count <= count + 3'd1;
          end

        OPEN: begin
          state   <= COMPARE;
          tie     <= 1'b1;
          cmpmode <= 1'b1;
        end

        COMPARE:
          if (count == 3'd1) begin
            state <= SEARCH;
            count <= 3'd0;
            eq    <= 1'b1;
            if (fine) begin
              bit_index <= 3'd3;
              base      <= window_low;
              offset    <= 4'b1000;
              trim      <= window_low + 6'd8;
            end else begin
              bit_index <= 3'd5;
              trim      <= MID_CODE;
            end
          end else begin
            count <= count + 3'd1;
          end

        // cmp is sampled with no synchroniser, because a metastable bit
        // resolves long before the next trial settles. Each trial has one clock of eq with the
        // new bit and three of free run, and cmp is taken on the edge that ends the fourth.
        SEARCH: begin
          count <= count + 3'd1;
          if (count == 3'd0) eq <= 1'b0;
          if (count == 3'd3) begin
            count <= 3'd0;
            if (fine) begin
              offset <= next_offset;
              trim   <= base + {2'd0, next_offset};
            end else begin
              trim[bit_index] <= cmp;
              if (bit_index != last_bit) trim[bit_index - 1] <= 1'b1;
            end
            if (bit_index == last_bit) begin
              state   <= RESTORE;
              tie     <= 1'b0;
              cmpmode <= 1'b0;
            end else begin
              bit_index <= bit_index - 3'd1;
              eq        <= 1'b1;
            end
          end
        end

        RESTORE: begin
          hold  <= 1'b0;
          count <= 3'd0;
          if (fine) begin
            state <= CLOSE;
            ready <= 1'b1;
          end else begin
            state <= SETTLE;
            fine  <= 1'b1;
          end
        end

        default: ;  // close holds the code
      endcase
    end
  end

endmodule
