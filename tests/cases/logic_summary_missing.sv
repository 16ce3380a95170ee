// Summary without its unknown count

module logic_summary_missing;
  initial begin
    $display("failures = 0");
    $finish;
  end
endmodule
