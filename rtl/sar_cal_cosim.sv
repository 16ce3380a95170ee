// Trim logic for co-simulation

`timescale 1ns / 1ps

// Pack the ports into one input and one output vector because some
// co-simulation front ends reorder separate ports
module sar_cal_cosim (
  input  logic [2:0] in_bits,   // {cmp, en, clk}
  output logic [6:0] out_bits   // {done, sense_en, code[4:0]}
);

  sar_cal calibration (
    .clk      (in_bits[0]),
    .en       (in_bits[1]),
    .cmp      (in_bits[2]),
    .code     (out_bits[4:0]),
    .sense_en (out_bits[5]),
    .done     (out_bits[6])
  );

endmodule
