// Testbench that never finishes

module logic_hang;
  logic tick = 1'b0;

  always #1 tick = ~tick;
endmodule
