// ============================================================================
// paucap_cosim.sv : paucap_ctrl with one input and one output vector
// ============================================================================
`timescale 1ns / 1ps

module paucap_cosim (
  input  logic [18:0] din,
  output logic [26:0] dout
);

  // din:  0 clk, 1 rst_n, 2 start, 4:3 mode, 11:5 weight, 17:12 offset, 18 cmp
  // dout: 0 az_n, 1 exc_n, 2 test_n, 3 ped_n, 7:4 bc, 13:8 bf, 14 lclk, 24:15 code, 25 done,
  //       26 bh_n
  // d_cosim holds every output low until the first time step, so the plate
  // controls and the chain's bias hold leave inverted: all-low is then the
  // reset state at the operating point, and the bench inverts them back.
  logic az, bh, exc, test, ped;

  assign dout[0]  = ~az;
  assign dout[1]  = ~exc;
  assign dout[2]  = ~test;
  assign dout[3]  = ~ped;
  assign dout[26] = ~bh;

  paucap_ctrl ctrl (
    .clk    (din[0]),
    .rst_n  (din[1]),
    .start  (din[2]),
    .mode   (din[4:3]),
    .weight (din[11:5]),
    .offset (din[17:12]),
    .cmp    (din[18]),
    .az     (az),
    .bh     (bh),
    .exc    (exc),
    .test   (test),
    .ped    (ped),
    .bc     (dout[7:4]),
    .bf     (dout[13:8]),
    .lclk   (dout[14]),
    .code   (dout[24:15]),
    .done   (dout[25])
  );

endmodule
