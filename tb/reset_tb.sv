// ============================================================================
// reset_tb.sv : paucap_ctrl from an unknown state
// ============================================================================
// Every input starts unknown (X in Icarus; random under Verilator with
// --x-initial unique --x-assign unique and +verilator+rand+reset+2, which also
// makes each X that the bench assigns random). The clock starts at 250 ns.
// rst_n falls at 1.3 us while the hub's outputs (start, mode, weight, offset)
// are still unknown; they are defined at 6.3 us, rst_n rises at 8.1 us, and
// five conversions run: mode 00 started during the 16-clock reset, 01 and 10
// started in idle, two of 11 back to back. rst_n then falls again in the
// middle of a conversion, the hub's outputs go unknown again for four clocks
// while it is low, and conversions in 11 and 00 follow its release. cmp, the
// latch's SR output, is unknown until the first firing after power-up and
// after the second fall of rst_n. The stimulus keeps a fixed schedule of
// clocks, so every run takes the same 374 samples.
//
// The switch and the plates sit on the outputs, so every output must be known
// as soon as rst_n is low. The outputs (az bh exc test ped bc bf lclk code
// done, 27 bits) are sampled 1 ps after rst_n first falls, then 1 ns after every
// clock edge, rising and falling, to the end of the run; the sample count
// includes every sample while rst_n is low. Each sample is one check.
//
// Icarus's X is optimistic in if and case, so the same bench also runs under
// the two-state Verilator from random initial states: +trace=FILE writes each
// sample's bits, one line a sample, and prints no figure. A run with
// +ref0=FILE, +ref1=FILE ... reads those traces beside its own samples. A bit of a sample counts once in
// x_outputs if it is unknown (X or Z) or if any trace gives it another value:
// then it depends on the state before reset. A trace of another length stops
// the run. Prints "x_outputs = N", "checks = N" and "random_runs = N".
`timescale 1ns / 1ps

module reset_tb;

  localparam real T = 1000.0;          // clock period (ns)

  // every input starts unknown
  logic       clk;
  logic       rst_n;
  logic       start;
  logic [1:0] mode;
  logic [6:0] weight;
  logic [5:0] offset;
  logic       cmp;
  logic       az, bh, exc, test, ped, lclk, done;
  logic [3:0] bc;
  logic [5:0] bf;
  logic [9:0] code;

  paucap_ctrl dut (.*);

  wire [26:0] outs = {az, bh, exc, test, ped, bc, bf, lclk, code, done};

  int  x_outputs = 0;
  int  checks = 0;
  int  dones = 0;
  int  trace = 0;
  int  refs [8];
  int  nref = 0;
  bit  sampling = 1'b0;

  // clock from 250 ns: falling edges at 250 + k us, rising at 750 + k us
  initial begin
    #250 clk = 1'b0;
    forever #(T / 2) clk = ~clk;
  end

  // charge-balance comparator in fine units: high while the DAC exceeds the sensor
  real sensor = 500.3;
  always @(posedge lclk) cmp = (62.0 * bc + bf) > (exc ? 0.0 : sensor) + (test ? 0.0 : 62.2) + 0.5;

  task automatic sample();
    logic [26:0] other, differ;
    checks++;
    differ = '0;
    for (int r = 0; r < nref; r++) begin
      if ($fscanf(refs[r], "%b\n", other) != 1) $fatal(1, "reset_tb: trace %0d ends before sample %0d", r, checks);
      for (int k = 0; k < 27; k++) if (other[k] !== outs[k]) differ[k] = 1'b1;
    end
    for (int k = 0; k < 27; k++) if ($isunknown(outs[k]) || differ[k]) x_outputs++;
    if (trace != 0) $fdisplay(trace, "%b", outs);
  endtask

  always @(posedge clk or negedge clk) if (sampling) begin
    #1 sample();
  end
  always @(posedge done) dones++;

  // one start pulse over a rising edge, in the given mode
  task automatic start_pulse(input logic [1:0] m);
    @(negedge clk);
    mode = m;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // the stimulus runs on a fixed schedule of clocks, whatever the outputs do,
  // so that every run takes the same samples
  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #2;
  endtask

  initial begin
    string file;
    if ($value$plusargs("trace=%s", file)) begin
      trace = $fopen(file, "w");
      if (trace == 0) $fatal(1, "reset_tb: cannot write %s", file);
    end
    while (nref < 8 && $value$plusargs($sformatf("ref%0d=%%s", nref), file)) begin
      refs[nref] = $fopen(file, "r");
      if (refs[nref] == 0) $fatal(1, "reset_tb: cannot read %s", file);
      nref++;
    end

    // rst_n falls with the hub's outputs still unknown
    #1300 rst_n = 1'b0;
    #0.001 sampling = 1'b1;
    sample();
    #5000 start = 1'b0;
    mode = 2'b00;
    weight = 7'd62;
    offset = 6'd0;
    #1799.999 rst_n = 1'b1;

    // a start during the reset after rst_n, then every other mode
    clocks(4);
    start_pulse(2'b00);
    clocks(30);
    start_pulse(2'b01);
    clocks(16);
    start_pulse(2'b10);
    clocks(16);
    // back to back: start held over the rising edges of two conversions
    @(negedge clk);
    mode = 2'b11;
    start = 1'b1;
    clocks(17);
    start = 1'b0;
    clocks(20);

    // rst_n falls in the middle of a conversion; the hub's outputs go
    // unknown while it is low, and cmp is unknown until the next firing
    start_pulse(2'b00);
    clocks(9);
    #128 rst_n = 1'b0;
    start = 1'bx;
    mode = 2'bxx;
    weight = 7'bx;
    offset = 6'bx;
    cmp = 1'bx;
    clocks(4);
    #198 start = 1'b0;
    mode = 2'b00;
    weight = 7'd61;
    offset = 6'd3;
    clocks(2);
    #298 rst_n = 1'b1;
    clocks(20);
    start_pulse(2'b11);
    clocks(16);
    start_pulse(2'b00);
    clocks(20);

    // the run that counts must have held its seven conversions, or it proved nothing
    if (trace == 0 && dones != 7) begin
      $display("reset_tb: %0d conversions finished, 7 expected", dones);
      if (x_outputs == 0) $fatal(1, "reset_tb: the run proved nothing");
    end
    for (int r = 0; r < nref; r++) begin
      logic [26:0] other;
      if ($fscanf(refs[r], "%b\n", other) == 1) $fatal(1, "reset_tb: trace %0d is longer than this run", r);
    end
    if (trace != 0) begin
      $fclose(trace);
      $display("trace of %0d samples written", checks);
    end else begin
      $display("x_outputs = %0d", x_outputs);
      $display("checks = %0d", checks);
      $display("random_runs = %0d", nref);
    end
    $finish;
  end

endmodule
