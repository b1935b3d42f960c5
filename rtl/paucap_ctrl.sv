// ============================================================================
// paucap_ctrl.sv : SAR sequencing, modes and trim arithmetic
// ============================================================================
// At 1 MHz the logic's energy is the clock's: a register takes about 55 fJ a
// clock at its clock pin whether its data move or not. So every group of
// registers takes the clock through an integrated clock gate (the kit's
// sg13g2_lgcp_1) only on the edges where one of them may change; a gate costs
// about a third of a register a clock, so a group is a few registers that
// change on the same edges. The step counter runs only through the reset and
// arm clocks: the trials are tracked by the SAR itself, whose lowest bit set
// is the bit under trial. The arithmetic reads a copy of the bits taken once a
// conversion. Outputs that follow from other registers (done, exc, test, ped,
// bh) are decoded from them, from registers that never move together.
`timescale 1ns / 1ps

module paucap_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [1:0] mode,
  input  logic [6:0] weight,
  input  logic [5:0] offset,
  input  logic       cmp,
  output logic       az,
  output logic       bh,   // chain's bias hold: high while its reference is sampled; rises with
                           // az, falls at the edge that begins reset step 2 (1.5 clocks before
                           // az falls), or at that of arm when the long reset leads to it
  output logic       exc,
  output logic       test,
  output logic       ped,
  output logic [3:0] bc,
  output logic [5:0] bf,
  output logic       lclk,
  output logic [9:0] code,
  output logic       done
);

  // modes
  localparam logic [1:0] MODE_CONVERT = 2'b00;
  localparam logic [1:0] MODE_ZERO    = 2'b01;
  localparam logic [1:0] MODE_TEST    = 2'b10;
  localparam logic [1:0] MODE_RAW     = 2'b11;

  // A conversion, from the edge that takes start:
  //   step 0-2  reset (3 clocks: the switch is closed for 2.5 clocks between conversions)
  //   step 3    arm: the switch opens at the falling edge
  //   step 4    excitation step and first trial, which settles a whole clock
  //   step 5    the trials, one a clock, each decided at the edge that ends
  //             it: coarse bit 3 first, down to fine bit 0; the measure modes
  //             try the six fine bits alone. The last trial is the one of bit 0.
  // The step stays at 5 through the trials and returns to 0 with the last, so
  // idle holds it at 0. After rst_n the 16 clocks of the long reset count it
  // from 0 to 15 with warm high; start seen in them leads straight to arm, and
  // otherwise the step returns to 0.
  localparam logic [3:0] STEP_ARM   = 4'd3;
  localparam logic [3:0] STEP_TRIAL = 4'd5;
  localparam logic [3:0] STEP_WARM  = 4'd15;

  // clock groups
  localparam int G_SEQ  = 0;  // step[2:0], az_late, msb_on: reset, arm, first, last clocks
  localparam int G_CTL  = 1;  // busy, mid_on, low_on: four clocks a conversion
  localparam int G_CODE = 2;  // the code, once a conversion, and warm, pending, mode, step[3]
  localparam int G_HI   = 3;  // coarse SAR bits
  localparam int G_MID  = 4;  // fine bits 5-3
  localparam int G_LO   = 5;  // fine bits 2-0
  localparam int G_HELD = 6;  // held: the SAR bits for the arithmetic
  localparam int NG     = 7;

  logic [2:0]  step_lo;      // step[2:0]
  logic        step_hi;      // step[3]: only the long reset counts past 7
  wire  [3:0]  step = {step_hi, step_lo};
  logic        busy;         // a conversion runs: reset, arm, trials
  logic        warm;         // the long reset after rst_n
  logic        pending;      // start seen in the long reset
  logic [1:0]  mode_held;
  wire  [9:0]  sar;          // {coarse[3:0], fine[5:0]}
  logic [9:1]  held;         // SAR bits 9-1 as the last trial starts
  logic        msb_on;       // coarse bit 3 may be up: from the switch opening to its fall
  logic        mid_on;       // coarse bits 2 and 1, half a clock later each way
  logic        low_on;       // coarse bit 0 and the fine bits, half a clock after that
  logic        az_late;      // the switch closes half a clock after the last plates fall

  wire measure = (mode_held == MODE_ZERO) || (mode_held == MODE_TEST);

  // phases
  wire idle     = !warm && !busy;
  wire go       = idle && start;                     // start taken in idle
  wire warm_end = warm && (step == STEP_WARM);
  wire warm_arm = warm_end && (pending || start);
  wire fire     = busy && (step == STEP_TRIAL);      // trials: the latch fires in their low half
  wire setup    = busy && !fire;                     // reset, arm and first clocks
  wire clear    = setup && (step == 4'd0);           // the SAR clears in the first reset clock
  wire arm      = setup && (step == STEP_ARM);
  wire last     = fire && sar[0];                    // the trial of bit 0
  wire advance  = fire && !sar[0];                   // a trial that is not the last

  // SAR bit of the first trial: coarse bit 3, or fine bit 5 in the measure modes
  wire [9:0] arm_bit = measure ? 10'b00_0010_0000 : 10'b10_0000_0000;

  // In a trial the bits below the one under trial are 0: it is the lowest bit set.
  wire [9:0] cur = sar & ~(sar - 1'b1);
  wire [9:0] nxt = {1'b0, cur[9:1]};

  // code of a finished conversion
  function automatic logic [9:0] result(input logic [9:0] bits, input logic [1:0] m,
                                        input logic [6:0] w, input logic [5:0] o);
    logic signed [13:0] sum;
    sum = $signed({10'b0, bits[9:6]}) * $signed({7'b0, w}) + $signed({8'b0, bits[5:0]})
          - $signed({8'b0, o});
    case (m)
      MODE_CONVERT: result = (sum < 0) ? 10'd0 : (sum > 14'sd1023) ? 10'd1023 : sum[9:0];
      MODE_RAW:     result = bits;
      default:      result = {4'b0, bits[5:0]};
    endcase
  endfunction

  // trial decision: cmp high means V_X above the trip point, so the DAC charge is too large
  wire [9:0] kept = cmp ? (sar & ~cur) : sar;

  // The arithmetic reads held, taken as the trial of bit 1 is decided, so it
  // does not follow every trial: it moves once a conversion, in the bits that
  // differ from the conversion before. The last trial decides bit 0 from cmp,
  // which the arithmetic sees only in that clock.
  wire [9:0] bits = {held, last & ~cmp};

  // ---- next state ----
  logic [3:0] step_d;
  logic [9:0] sar_d;
  wire        msb_d = busy && (step >= STEP_ARM);     // arm, first and trials

  always_comb begin
    if (warm_arm)                                  step_d = STEP_ARM;
    else if (last || warm_end)                     step_d = '0;
    else if ((warm && !warm_end) || setup)         step_d = step + 1'b1;
    else                                           step_d = step;

    if (clear)        sar_d = '0;
    else if (arm)     sar_d = arm_bit;
    else if (advance) sar_d = kept | nxt;
    else              sar_d = sar;
  end

  // ---- clock gates ----
  // A gate's enable is sampled at the rising edge that it lets through: it is
  // high in the clock before each edge on which one of its registers may change.
  // msb_on and low_on take the falling edge of a gated clock: that of G_SEQ
  // follows every edge that moves msb_d, that of G_CTL every edge that moves mid_on.
  logic [NG-1:0] gate_en;
  wire  [NG-1:0] gclk;
  logic [9:0]    sar_touch;          // SAR bits that the coming edge may change

  always_comb begin
    sar_touch = '0;
    if (clear)        sar_touch = sar;       // the bits set need clearing
    else if (arm)     sar_touch = arm_bit;
    else if (advance) sar_touch = cur | nxt;
  end

  // Every gate is open while rst_n is low: a clock edge in reset reaches every
  // register, as it would with no gates.
  assign gate_en[G_SEQ]  = !rst_n || warm || setup || last || (low_on != az_late);
  assign gate_en[G_CTL]  = !rst_n || go || warm_arm || last || (msb_on != mid_on);
  assign gate_en[G_CODE] = !rst_n || last || warm || (go && (mode != mode_held)) || (arm && pending);
  assign gate_en[G_HI]   = !rst_n || (|sar_touch[9:6]);
  assign gate_en[G_MID]  = !rst_n || (|sar_touch[5:3]);
  assign gate_en[G_LO]   = !rst_n || (|sar_touch[2:0]);
  assign gate_en[G_HELD] = !rst_n || (fire && sar[1] && !sar[0]);

  // The clock's root: one buffer drives the seven gates and the latch clock,
  // eight loads, Liberty's fanout limit. The flow builds no tree on it.
  wire ck;
`ifdef SYNTHESIS
  sg13g2_buf_1 clk_root (.A(clk), .X(ck));
`else
  assign ck = clk;
`endif

  for (genvar g = 0; g < NG; g++) begin : cg
    wire en = gate_en[g];
`ifdef SYNTHESIS
    sg13g2_lgcp_1 icg (.CLK(ck), .GATE(en), .GCLK(gclk[g]));
`else
    // the cell's function: the enable latch is open while its clock is low
    logic q;
    always_latch if (!ck) q = en;
    assign gclk[g] = ck & q;
`endif
  end

  // ---- registers ----
  always_ff @(posedge gclk[G_SEQ] or negedge rst_n)
    if (!rst_n) begin
      step_lo <= '0;
      az_late <= 1'b0;
    end else begin
      step_lo <= step_d[2:0];
      az_late <= low_on;
    end

  always_ff @(posedge gclk[G_CTL] or negedge rst_n)
    if (!rst_n) begin
      busy   <= 1'b0;
      mid_on <= 1'b0;
    end else begin
      mid_on <= msb_on;
      if (go || warm_arm) busy <= 1'b1;
      if (last)           busy <= 1'b0;
    end

  always_ff @(posedge gclk[G_CODE] or negedge rst_n)
    if (!rst_n) begin
      code      <= '0;
      warm      <= 1'b1;
      pending   <= 1'b0;
      mode_held <= MODE_CONVERT;
      step_hi   <= 1'b0;
    end else begin
      if (last) code <= result(bits, mode_held, weight, offset);
      step_hi <= step_d[3];
      // start in the long reset is remembered until arm
      if (warm && start && !pending) pending <= 1'b1;
      if ((warm && start && !pending) || go) mode_held <= mode;
      if (warm_end) warm <= 1'b0;
      if (arm) pending <= 1'b0;
    end

  logic [3:0] sar_hi;
  logic [2:0] sar_mid, sar_lo;
  assign sar = {sar_hi, sar_mid, sar_lo};

  always_ff @(posedge gclk[G_HI] or negedge rst_n)
    if (!rst_n) sar_hi <= '0;
    else        sar_hi <= sar_d[9:6];

  always_ff @(posedge gclk[G_MID] or negedge rst_n)
    if (!rst_n) sar_mid <= '0;
    else        sar_mid <= sar_d[5:3];

  always_ff @(posedge gclk[G_LO] or negedge rst_n)
    if (!rst_n) sar_lo <= '0;
    else        sar_lo <= sar_d[2:0];

  // loads with the decision of bit 1, as the SAR does
  always_ff @(posedge gclk[G_HELD] or negedge rst_n)
    if (!rst_n) held <= '0;
    else        held <= sar_d[9:1];

  // The switch opens half a clock before the excitation step. At the end the
  // excitation, pedestal and test plates return at the clock edge that updates
  // the code, so V_X rises while it floats. The DAC plates then fall in three
  // groups half a clock apart, and the switch closes half a clock after the
  // last. The sensor's series resistance delays its charge, so a plate edge
  // first moves V_X as if the sensor were absent: one falling edge of the whole
  // DAC took V_X below 0 V at fast with a 14 pF sensor and no C_P.
  always_ff @(negedge gclk[G_SEQ] or negedge rst_n)
    if (!rst_n) msb_on <= 1'b0;
    else        msb_on <= msb_d;

  always_ff @(negedge gclk[G_CTL] or negedge rst_n)
    if (!rst_n) low_on <= 1'b0;
    else        low_on <= mid_on;

  // The chain's bias hold samples its reference while bh is high and holds it
  // through the conversion: bh is the switch's closure less the clocks from
  // reset step 2 on. The step decode holds step[1] and not step[0]: the edge
  // from step 1 to 2 moves both, and a decode of step 3 (arm) would pass it.
  // Where bh rises, az_late falls with step[2:1] at 00 or busy low; where it
  // falls, step[1] rises alone (or, leaving the long reset for arm, busy rises
  // with step[1] high). From arm on msb_on or az_late holds it low, so the
  // later moves of the step do not reach it. Every term is a register that
  // rst_n clears, so bh rises at once with rst_n low. Between back-to-back
  // conversions bh is high for one clock of the switch's 2.5.
  assign bh   = ~(msb_on | az_late | (busy & (step_hi | step_lo[2] | step_lo[1])));

  // Decoded outputs, free of glitches. The plates are down from the excitation
  // step to the last edge, while busy is high and step is 4 or 5 (01 in
  // step[2:1]). Each edge moves busy, step[2] and !step[1] one way only, and
  // they all fall at the last edge; where busy rises, step[1] stays high
  // (after the long reset) or the step stays 0 (idle). mode_held moves only
  // while ped is high. done is the clock after the last: mid_on is still high,
  // busy already low; at its end mid_on falls, and busy rises only with it.
  assign ped  = !(busy && step[2] && !step[1]);
  assign exc  = ped || measure;
  assign test = ped || (mode_held != MODE_TEST);
  assign done = mid_on && !busy;

  // gated latch clock: fire, decoded from registers of the rising edge, moves
  // only while clk is high
  assign lclk = fire & ~ck;
  assign az   = ~(msb_on | az_late);
  assign bc   = sar[9:6] & {msb_on, mid_on, mid_on, low_on};
  assign bf   = sar[5:0] & {6{low_on}};

endmodule
