// ============================================================================
// cosim_probe.v : three-bit pass-through for the d_cosim reuse case
// ============================================================================
`timescale 1ns/1ps
module cosim_probe (input [2:0] din, output [2:0] dout);
  assign dout[0] = din[0];
  assign dout[1] = ~din[1];
  assign dout[2] = din[2];
endmodule
