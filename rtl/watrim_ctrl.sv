// Offset calibration sequencer with a 6-bit successive-approximation search.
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
    CLOSE   = 3'd5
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

  // SEQUENCER
  state_t     state;
  logic [2:0] count;      // clocks within a step
  logic [2:0] bit_index;  // bit under trial

  // Every output is a flop, so the analog switches never see a decode glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= WAIT;
      count     <= 3'd0;
      bit_index <= 3'd5;
      hold      <= 1'b0;
      tie       <= 1'b0;
      cmpmode   <= 1'b0;
      eq        <= 1'b0;
      trim      <= MID_CODE;
      ready     <= 1'b0;
    end else begin
      case (state)
        WAIT:
          if (!core_ok_s) begin
            count <= 3'd0;
          end else if (count == 3'd7) begin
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
            state     <= SEARCH;
            count     <= 3'd0;
            bit_index <= 3'd5;
            trim      <= MID_CODE;
            eq        <= 1'b1;
          end else begin
            count <= count + 3'd1;
          end

        // cmp is sampled with no synchroniser, because a metastable bit
        // resolves long before the next trial settles
        SEARCH: begin
          count <= count + 3'd1;
          if (count == 3'd0) eq <= 1'b0;
          if (count == 3'd3) begin
            count           <= 3'd0;
            trim[bit_index] <= cmp;
            if (bit_index == 3'd0) begin
              state   <= RESTORE;
              tie     <= 1'b0;
              cmpmode <= 1'b0;
            end else begin
              bit_index           <= bit_index - 3'd1;
              trim[bit_index - 1] <= 1'b1;
              eq                  <= 1'b1;
            end
          end
        end

        RESTORE: begin
          state <= CLOSE;
          hold  <= 1'b0;
          ready <= 1'b1;
        end

        default: ;  // close holds the code
      endcase
    end
  end

endmodule
