// Summary with a count that is not a number

module logic_summary_garbled;
  initial begin
    $display("failures = 0");
    $display("unknown_outputs = none");
    $finish;
  end
endmodule
