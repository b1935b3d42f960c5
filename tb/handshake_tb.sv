// ============================================================================
// handshake_tb.sv : start, mode and reset sequencing of paucap_ctrl
// ============================================================================
`timescale 1ns / 1ps

module handshake_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [1:0] mode = 2'b00;
  logic [6:0] weight = 7'd62;
  logic [5:0] offset = 6'd0;
  logic       cmp = 1'b0;
  logic       az, bh, exc, test, ped, lclk, done;
  logic [3:0] bc;
  logic [5:0] bf;
  logic [9:0] code;

  int failures = 0;
  real sensor = 500.3;   // fine units
  real tester = 62.2;

  paucap_ctrl dut (.*);

  always #500 clk = ~clk;

  // charge-balance comparator: high while the DAC charge exceeds the sensor's
  always @(posedge lclk) begin
    real dac;
    dac = 62.0 * bc + bf;
    cmp = dac > (exc ? 0.0 : sensor) + (test ? 0.0 : tester) + (ped ? 0.0 : 0.5);
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  task automatic wait_done(input int clocks, output bit seen);
    seen = 1'b0;
    repeat (clocks) begin
      @(posedge clk);
      #1;
      if (done) begin
        seen = 1'b1;
        break;
      end
    end
  endtask

  // clocks of switch closure before each opening
  int closed = 0;
  int shortest_reset = 1000;
  int first_reset = -1;
  always @(negedge clk) begin
    if (!rst_n) closed = 0;
    else if (az) closed++;
    else if (closed > 0) begin
      if (first_reset < 0) first_reset = closed;
      else if (closed < shortest_reset) shortest_reset = closed;
      closed = 0;
    end
  end

  // trials of one conversion
  int fired = 0;
  always @(posedge lclk) fired++;

  initial begin
    bit seen;

    // start during the reset that follows rst_n is remembered
    #1200 rst_n = 1'b1;
    @(posedge clk); #1 start = 1'b1;
    @(posedge clk); #1 start = 1'b0;
    wait_done(40, seen);
    check(seen, "start during the reset after rst_n was lost");
    check(code == 10'd500, $sformatf("convert code %0d, expected 500", code));
    check(first_reset >= 16, $sformatf("reset after rst_n lasted %0d clocks", first_reset));

    // one-clock start pulse; mode latched at start, later changes ignored
    fired = 0;
    @(posedge clk); #1 mode = 2'b10; start = 1'b1;
    @(posedge clk); #1 start = 1'b0; mode = 2'b00;
    wait_done(40, seen);
    check(seen, "one-clock start pulse gave no conversion");
    check(code == 10'd62, $sformatf("test-mode code %0d, expected 62", code));
    check(fired == 6, $sformatf("measure mode fired the latch %0d times, expected 6", fired));

    // start during a conversion is ignored
    fired = 0;
    @(posedge clk); #1 mode = 2'b00; start = 1'b1;
    @(posedge clk); #1 start = 1'b0;
    repeat (6) @(posedge clk);
    #1 start = 1'b1;
    @(posedge clk); #1 start = 1'b0;
    wait_done(40, seen);
    check(seen && fired == 10, $sformatf("convert fired %0d times", fired));
    fired = 0;
    repeat (20) @(posedge clk);
    check(fired == 0 && az, "a start during the conversion began another one");
    check(shortest_reset >= 4, $sformatf("a reset lasted only %0d clocks", shortest_reset));

    // above full scale clamps, below zero clamps
    sensor = 992.0;
    weight = 7'd127;
    @(posedge clk); #1 start = 1'b1;
    @(posedge clk); #1 start = 1'b0;
    wait_done(40, seen);
    check(code == 10'd1023, $sformatf("code %0d above full scale, expected 1023", code));
    sensor = 3.0;
    weight = 7'd62;
    offset = 6'd10;
    @(posedge clk); #1 start = 1'b1;
    @(posedge clk); #1 start = 1'b0;
    wait_done(40, seen);
    check(code == 10'd0, $sformatf("code %0d below zero, expected 0", code));

    // only rst_n aborts
    offset = 6'd0;
    @(posedge clk); #1 start = 1'b1;
    @(posedge clk); #1 start = 1'b0;
    repeat (8) @(posedge clk);
    #1 rst_n = 1'b0;
    #1 check(az && bh && exc && test && ped && bc == 0 && bf == 0, "rst_n left the plates or bh out of reset");
    #2000 rst_n = 1'b1;
    wait_done(40, seen);
    check(!seen, "a conversion finished after rst_n aborted it without a start");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
