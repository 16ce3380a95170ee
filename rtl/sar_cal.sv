// Bias trim search

module sar_cal (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       sense_en,
  output logic       done
);

  typedef enum logic [2:0] {IDLE, SETTLE, TRIAL, RELEASE, HOLD} state_t;

  localparam logic [4:0] START_CODE = 5'b10000;

  // Wait three cycles from sense_en rising to the first trial, because the
  // reference sink's turn-on kick on iref decays with about 0.3 us.
  localparam int SETTLE_CYCLES = 3;

  logic [1:0] enable_sync;
  logic       run;
  state_t     state;
  logic [2:0] bit_index;
  logic [1:0] settle_count;

  // Reset synchroniser, asynchronous assert from en and synchronous release
  always_ff @(posedge clk or negedge en)
    if (!en)
      enable_sync <= 2'b00;
    else
      enable_sync <= {enable_sync[0], 1'b1};

  assign run = enable_sync[1];

  // Search state machine
  // cmp is read without a synchroniser because the comparator latch changes it
  // only at the falling edge, half a period before this edge samples it.
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      state        <= IDLE;
      code         <= START_CODE;
      bit_index    <= 3'd4;
      settle_count <= 2'(SETTLE_CYCLES - 1);
      sense_en     <= 1'b0;
      done         <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          sense_en <= 1'b1;
          state    <= SETTLE;
        end

        SETTLE: begin
          if (settle_count == 2'd0) begin
            code[bit_index] <= 1'b1;
            state           <= TRIAL;
          end else
            settle_count <= settle_count - 2'd1;
        end

        TRIAL: begin
          if (cmp)
            code[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            sense_en <= 1'b0;
            state    <= RELEASE;
          end else begin
            code[bit_index - 3'd1] <= 1'b1;
            bit_index              <= bit_index - 3'd1;
          end
        end

        // Hold done back one cycle, so that the bias loop has settled
        // from the sense path turning off before done is counted.
        RELEASE: begin
          done  <= 1'b1;
          state <= HOLD;
        end

        HOLD: ;
      endcase
    end

endmodule
