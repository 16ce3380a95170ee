// Testbench that waits for a search that never ends

`timescale 1ns / 1ps

module logic_hang;

  localparam int CYCLE_LIMIT = 50;

  int  failures        = 0;
  int  unknown_outputs = 0;
  logic clk  = 1'b0;
  logic done = 1'b0;

  always #500 clk = ~clk;

  // stop the run as hung after a fixed count of cycles
  initial begin : cycle_limit
    repeat (CYCLE_LIMIT) @(posedge clk);
    $display("HANG at %0d ns: the testbench did not finish within %0d clock cycles", $time, CYCLE_LIMIT);
    $finish;
  end

  // wait for done, which nothing raises
  initial begin : searches
    wait (done);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
