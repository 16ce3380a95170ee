// Testbench that does not compile

module logic_syntax_error;
  initial begin
    $display("failures = 0")
    $display("unknown_outputs = 0");
  end
endmodule
