// Summary with known counts

module logic_counts;
  initial begin
    $display("FAIL at 0 ns: a failure line above the summary");
    $display("failures = 3");
    $display("unknown_outputs = 7");
    $finish;
  end
endmodule
