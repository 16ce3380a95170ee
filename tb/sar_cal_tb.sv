// Trim logic testbench

`timescale 1ns / 1ps

// Analog loop model
// The DAC current is counted in half steps (2 x code), so that targets half a
// step from a code's current are exact. The comparator latch powers up unknown
// and goes unknown when its clock gate is.
module trim_loop_model (
  input  logic              clk,
  input  logic [4:0]        code,
  input  logic              sense_en,
  input  logic signed [7:0] target,
  output logic              cmp
);

  logic signed [7:0] current;

  assign current = {2'b00, code, 1'b0};

  // decide on the falling edge and hold
  always @(negedge clk)
    if (sense_en === 1'b1)
      cmp <= current > target;
    else if (sense_en !== 1'b0)
      cmp <= 1'bx;

endmodule

module sar_cal_tb;

  localparam time        PERIOD      = 1000;
  localparam logic [4:0] RESET_CODE  = 5'b10000;
  localparam int         HOLD_CYCLES = 3;

  // Stop a hung run after this many clock cycles, well above the 2892 of a full run
  localparam int CYCLE_LIMIT = 4000;

  // Edges are counted from en rising between two clock edges, so edge 1 is the
  // first that samples en high. Edges 1 and 2 fill the synchroniser, edge 3
  // turns the sense path on for three settle cycles, edges 6 to 10 set the
  // five trial codes, edge 11 takes the last decision and turns the sense path
  // off, and done rises on edge 12, exactly eleven cycles after edge 1.
  localparam int SENSE_ON_EDGE  = 3;
  localparam int FIRST_TRIAL    = 6;
  localparam int SENSE_OFF_EDGE = 11;
  localparam int DONE_EDGE      = 12;

  int failures        = 0;
  int unknown_outputs = 0;
  bit reset_test_over = 1'b0;

  logic clk = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  // search under test
  logic              en;
  logic signed [7:0] target;
  logic              cmp;
  logic [4:0]        code;
  logic              sense_en;
  logic              done;

  sar_cal dut (
    .clk      (clk),
    .en       (en),
    .cmp      (cmp),
    .code     (code),
    .sense_en (sense_en),
    .done     (done)
  );

  trim_loop_model loop (
    .clk      (clk),
    .code     (code),
    .sense_en (sense_en),
    .target   (target),
    .cmp      (cmp)
  );

  // reset test, a second copy from power-up
  logic              reset_en;
  logic signed [7:0] reset_target;
  logic              reset_cmp;
  logic [4:0]        reset_code;
  logic              reset_sense_en;
  logic              reset_done;

  sar_cal reset_dut (
    .clk      (clk),
    .en       (reset_en),
    .cmp      (reset_cmp),
    .code     (reset_code),
    .sense_en (reset_sense_en),
    .done     (reset_done)
  );

  trim_loop_model reset_loop (
    .clk      (clk),
    .code     (reset_code),
    .sense_en (reset_sense_en),
    .target   (reset_target),
    .cmp      (reset_cmp)
  );

  // Expected outputs

  // largest code whose current is not above the target, 0 below code 0
  function automatic logic [4:0] final_code(input int target_half_steps);
    logic [4:0] best = 5'd0;
    for (int candidate = 0; candidate < 32; candidate++)
      if (2 * candidate <= target_half_steps)
        best = candidate[4:0];
    return best;
  endfunction

  // code after a rising edge: the decided bits, the trial bit set, the rest clear
  function automatic logic [4:0] trial_code(input int edge_count, input logic [4:0] answer);
    int trial_bit;
    if (edge_count < FIRST_TRIAL)
      return RESET_CODE;
    if (edge_count >= SENSE_OFF_EDGE)
      return answer;
    trial_bit = 4 - (edge_count - FIRST_TRIAL);
    return (answer & ~((5'd1 << (trial_bit + 1)) - 5'd1)) | (5'd1 << trial_bit);
  endfunction

  // Checks

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0d ns: %s", $time, message);
  endtask

  task automatic expect_outputs(input string moment, input logic [4:0] want_code,
                                input logic want_sense, input logic want_done);
    if (code !== want_code)
      fail($sformatf("%s, target %0d: code %b, expected %b", moment, target, code, want_code));
    if (sense_en !== want_sense)
      fail($sformatf("%s, target %0d: sense_en %b, expected %b", moment, target, sense_en, want_sense));
    if (done !== want_done)
      fail($sformatf("%s, target %0d: done %b, expected %b", moment, target, done, want_done));
  endtask

  task automatic expect_reset(input string moment);
    expect_outputs(moment, RESET_CODE, 1'b0, 1'b0);
  endtask

  // hold en low and check the reset values at every edge
  task automatic hold_reset(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #1 expect_reset("en low, after a rising edge");
      @(negedge clk);
      #1 expect_reset("en low, after a falling edge");
    end
  endtask

  // Raise en enable_delay after a rising edge, check the outputs after each
  // rising edge up to last_edge, then drop en disable_delay after the last
  // rising edge checked, or after the one before en rose when none is.
  task automatic search(input int search_target, input time enable_delay,
                        input int last_edge, input time disable_delay);
    logic [4:0] answer;
    time        last_rise;
    answer = final_code(search_target);
    target = search_target;

    @(posedge clk);
    last_rise = $time;
    #(enable_delay) en = 1'b1;
    #1 expect_reset("en just risen");

    for (int edge_count = 1; edge_count <= last_edge; edge_count++) begin
      @(posedge clk);
      last_rise = $time;
      #1 expect_outputs($sformatf("rising edge %0d after en", edge_count),
                        trial_code(edge_count, answer),
                        edge_count >= SENSE_ON_EDGE && edge_count < SENSE_OFF_EDGE,
                        edge_count >= DONE_EDGE);
    end

    #(last_rise + disable_delay - $time) en = 1'b0;
    #1 expect_reset($sformatf("en fallen after rising edge %0d", last_edge));
  endtask

  // Count unknown output bits of the reset copy
  task automatic count_unknown(input string moment);
    int count;
    count = 0;
    foreach (reset_code[index])
      if ($isunknown(reset_code[index]))
        count++;
    if ($isunknown(reset_sense_en))
      count++;
    if ($isunknown(reset_done))
      count++;
    if (count > 0) begin
      unknown_outputs += count;
      $display("UNKNOWN at %0d ns: %s: code %b, sense_en %b, done %b",
               $time, moment, reset_code, reset_sense_en, reset_done);
    end
  endtask

  task automatic count_unknown_cycles(input int cycles, input string moment);
    repeat (cycles) begin
      @(posedge clk);
      #1 count_unknown({moment, ", after a rising edge"});
      @(negedge clk);
      #1 count_unknown({moment, ", after a falling edge"});
    end
  endtask

  // Reset test
  // en is driven low 1 ns after power-up rather than at time zero, so that its
  // falling edge cannot be lost in the race between starting processes.
  initial begin : reset_test
    $display("reset test from power-up");
    reset_target = 8'sd33;
    #1 reset_en = 1'b0;
    #1 count_unknown("en low from power-up");
    count_unknown_cycles(4, "en low from power-up");

    // search once, then reset again
    @(posedge clk);
    #(PERIOD / 4) reset_en = 1'b1;
    count_unknown_cycles(DONE_EDGE + HOLD_CYCLES, "searching");
    if (reset_code !== final_code(reset_target) || reset_done !== 1'b1)
      fail($sformatf("reset test, target %0d: code %b and done %b after the search",
                     reset_target, reset_code, reset_done));
    #(PERIOD / 4) reset_en = 1'b0;
    #1 count_unknown("en just fallen");
    count_unknown_cycles(3, "en low after a search");
    reset_test_over = 1'b1;
  end

  // Cycle limit
  initial begin : cycle_limit
    repeat (CYCLE_LIMIT) @(posedge clk);
    $display("HANG at %0d ns: the testbench did not finish within %0d clock cycles", $time, CYCLE_LIMIT);
    $finish;
  end

  // Searches
  initial begin : searches
    target = 8'sd0;
    #1 en = 1'b0;
    hold_reset(2);

    // every target, half a step either side of each code and on it
    $display("searching every target twice, with en raised before and after a falling edge");
    for (int search_target = -2; search_target <= 64; search_target++) begin
      search(search_target, PERIOD / 4, DONE_EDGE + HOLD_CYCLES, PERIOD / 4);
      hold_reset(1);
      search(search_target, 3 * PERIOD / 4, DONE_EDGE + HOLD_CYCLES, PERIOD / 4);
      hold_reset(1);
    end

    // en falling during a search, then a fresh search
    $display("dropping en after each edge of a search");
    for (int abort_edge = 0; abort_edge < DONE_EDGE; abort_edge++)
      for (int phase = 1; phase <= 3; phase += 2) begin
        search(2 * ((11 * abort_edge + 21) % 32) + 1, PERIOD / 8, abort_edge, phase * PERIOD / 4);
        hold_reset(2);
        search(2 * ((13 * abort_edge + 10) % 32), PERIOD / 4, DONE_EDGE + HOLD_CYCLES, PERIOD / 4);
        hold_reset(1);
      end

    wait (reset_test_over);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
