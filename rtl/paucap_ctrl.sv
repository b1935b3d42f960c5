// ============================================================================
// paucap_ctrl.sv : SAR sequencing, modes and trim arithmetic
// ============================================================================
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

  // reset lengths in clocks
  localparam int LONG_RESET  = 16;
  localparam int SHORT_RESET = 3;  // the switch is closed for 2.5 clocks between conversions

  typedef enum logic [2:0] {
    WARM,    // reset after rst_n, start remembered
    IDLE,    // reset state, waiting for start
    RESET,   // reset clocks of one conversion
    ARM,     // switch opens at the falling edge
    TRIAL    // one SAR trial per clock
  } state_t;

  state_t      state;
  logic [4:0]  count;
  logic        pending;
  logic [1:0]  mode_held;
  logic [3:0]  trial;        // index of the trial being decided
  logic [9:0]  sar;          // {coarse[3:0], fine[5:0]}
  logic        first;        // first trial: one more clock of settling
  logic        fire;         // latch fires in the low half of this clock
  logic        msb_on;       // coarse bit 3 may be up: from the switch opening to its fall
  logic        mid_on;       // coarse bits 2 and 1, half a clock later each way
  logic        low_on;       // coarse bit 0 and the fine bits, half a clock after that
  logic        az_late;      // the switch closes half a clock after the last plates fall

  wire measure = (mode_held == MODE_ZERO) || (mode_held == MODE_TEST);
  wire [3:0] last_trial = measure ? 4'd5 : 4'd9;

  // bit position of trial t: coarse MSB first in convert and raw modes
  function automatic logic [9:0] trial_bit(input logic [3:0] t, input logic meas);
    trial_bit = meas ? (10'b00_0010_0000 >> t) : (10'b10_0000_0000 >> t);
  endfunction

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
  wire [9:0] kept = cmp ? (sar & ~trial_bit(trial, measure)) : sar;

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= WARM;
      count     <= 5'(LONG_RESET - 1);
      pending   <= 1'b0;
      mode_held <= MODE_CONVERT;
      trial     <= '0;
      sar       <= '0;
      first     <= 1'b0;
      fire      <= 1'b0;
      exc       <= 1'b1;
      test      <= 1'b1;
      ped       <= 1'b1;
      code      <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      fire <= 1'b0;
      case (state)
        WARM: begin
          if (start && !pending) begin
            pending   <= 1'b1;
            mode_held <= mode;
          end
          if (count != 0) count <= count - 1'b1;
          else if (pending || start) state <= ARM;
          else state <= IDLE;
        end

        IDLE: begin
          if (start) begin
            pending   <= 1'b1;
            mode_held <= mode;
            count     <= 5'(SHORT_RESET - 1);
            state     <= RESET;
          end
        end

        RESET: begin
          sar <= '0;
          if (count != 0) count <= count - 1'b1;
          else state <= ARM;
        end

        // excitation step and first trial, half a clock after the switch opened
        ARM: begin
          pending <= 1'b0;
          trial   <= '0;
          first   <= 1'b1;
          sar     <= trial_bit(4'd0, measure);
          exc     <= measure;
          test    <= (mode_held != MODE_TEST);
          ped     <= 1'b0;
          state   <= TRIAL;
        end

        // the first trial settles a whole clock, the others half a clock
        TRIAL: begin
          if (first) begin
            first <= 1'b0;
            fire  <= 1'b1;
          end else if (trial == last_trial) begin
            code  <= result(kept, mode_held, weight, offset);
            done  <= 1'b1;
            exc   <= 1'b1;
            test  <= 1'b1;
            ped   <= 1'b1;
            state <= IDLE;
          end else begin
            sar   <= kept | trial_bit(trial + 1'b1, measure);
            trial <= trial + 1'b1;
            fire  <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // The switch opens half a clock before the excitation step. At the end the
  // excitation, pedestal and test plates return at the clock edge that updates
  // the code, so V_X rises while it floats. The DAC plates then fall in three
  // groups half a clock apart, and the switch closes half a clock after the
  // last. The sensor's series resistance delays its charge, so a plate edge
  // first moves V_X as if the sensor were absent: one falling edge of the whole
  // DAC took V_X below 0 V at fast with a 14 pF sensor and no C_P.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      msb_on <= 1'b0;
      low_on <= 1'b0;
    end else begin
      msb_on <= (state == ARM) || (state == TRIAL);
      low_on <= mid_on;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mid_on  <= 1'b0;
      az_late <= 1'b0;
    end else begin
      mid_on  <= msb_on;
      az_late <= low_on;
    end
  end

  // gated latch clock: fire changes only while clk is high
  assign lclk = fire & ~clk;
  assign az   = ~(msb_on | az_late);
  assign bc   = sar[9:6] & {msb_on, mid_on, mid_on, low_on};
  assign bf   = sar[5:0] & {6{low_on}};

endmodule
