// Summary in the other order

module logic_counts_reversed;
  initial begin
    $display("unknown_outputs = 9");
    $display("failures = 2");
    $finish;
  end
endmodule
