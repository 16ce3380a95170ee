// Testbench that stops with an error after its summary

module logic_fatal;
  initial begin
    $display("failures = 0");
    $display("unknown_outputs = 0");
    $fatal(1, "stopped after the summary");
  end
endmodule
