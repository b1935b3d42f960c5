// ============================================================================
// paucap_tb.sv : self-checking bench of paucap_ctrl on the real-number model
// ============================================================================
// paucap_ctrl drives paucap_model, wired as in the model bench. Every code is
// checked against a code that the bench computes from the model's own charge
// balance, with the parameters that the model loaded (core.c_fine[k],
// core.c_unit[k], core.c_ped, core.vref, core.c_top, core.q_inj, core.v_os):
// the SAR of Paucap architecture, Operation, coarse 8, 4, 2, 1 units then fine
// 32 ... 1, a bit kept while the latch's input stays at or below its decision
// point (the DAC charge still below the sensor's plus the pedestal's);
// measure modes run the six fine trials alone. The code is then
//   00      clamp(coarse * weight + fine - offset, 0, 1023)
//   11      {coarse, fine}
//   01, 10  fine
// The control outputs are checked against the sequence of the same section:
// 4 reset clocks from the edge that takes start to the excitation step, 16
// after rst_n is released; the switch opening half a clock before the step
// with every plate in its reset state; 10 latch firings (6 in measure modes),
// each with the switch open and the mode's plates down; done one clock wide,
// 15 clocks after the start edge (11 in measure modes); 16 clocks a conversion
// with start held; code moving only with done; exc, test and ped returning
// with done, the DAC plates falling in three groups half a clock apart after
// it, the switch closing half a clock after the last, and closed for 2.5
// clocks between back-to-back conversions; every output in its reset state
// while rst_n is low. The chain's bias hold bh: high while rst_n is low and
// through the 16-clock reset after it; it rises at the instant the switch
// closes, falls at least half a clock before the switch opens and only after
// the switch has been closed for a clock, moves once each way a conversion
// (no pulse under half a clock), and the model counts no opening of the
// switch with bh high.
//
// Plusargs: +params=FILE (default model/nominal.params), +verbose (one line
// for each conversion of the convert task). The parameter file must hold no
// leakage: the bench predicts the static balance, and fails a file with
// leakage. Noise stays off.
// Prints one "FAIL ..." line for each failed check, then "conversions = N",
// "checks = N" and "failures = N".
`timescale 1ns / 1ps

module paucap_tb;

  localparam real T = 1000.0;          // clock period (ns)

  logic       clk = 1'b0;
  logic       rst_n;                   // driven low 1 ps into the run: a reset event
  logic       start = 1'b0;
  logic [1:0] mode = 2'b00;
  logic [6:0] weight = 7'd62;
  logic [5:0] offset = 6'd0;
  logic       cmp;
  logic       az, bh, exc, test, ped, lclk, done;
  logic [3:0] bc;
  logic [5:0] bf;
  logic [9:0] code;

  paucap_ctrl  ctrl (.*);
  paucap_model core (.az, .bh, .exc, .test, .ped, .bc, .bf, .lclk, .cmp);

  always #(T / 2) clk = ~clk;

  int  failures = 0;
  int  checks = 0;
  real u;                              // mean fine unit (F), for the stimuli
  bit  verbose = 1'b0;                 // +verbose: one line for each conversion

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $realtime, what);
    end
  endtask

  function automatic bit is_measure(input logic [1:0] m);
    return m == 2'b01 || m == 2'b10;
  endfunction

  // ---------------------------------------------------------------- prediction
  // vref * sum_i C_i p_i, summed as the model sums it
  function automatic real plates(input real cs, input logic e, input logic t, input logic p,
                                 input logic [3:0] c, input logic [5:0] f);
    real q;
    q = cs * e + core.c_unit[15] * t + core.c_ped * p;
    for (int k = 0; k < 6; k++) q += core.c_fine[k] * f[k];
    for (int k = 0; k < 8; k++) q += core.c_unit[k] * c[3];
    for (int k = 8; k < 12; k++) q += core.c_unit[k] * c[2];
    for (int k = 12; k < 14; k++) q += core.c_unit[k] * c[1];
    q += core.c_unit[14] * c[0];
    return core.vref * q;
  endfunction

  // latch decision of one trial: high while the DAC charge exceeds the
  // sensor's (or the test unit's) plus the pedestal's. The switch opened
  // with every plate in its reset state: exc, test, ped at vref, DAC at vss.
  function automatic bit decide(input real cs, input real cp, input logic [1:0] m,
                                input logic [3:0] c, input logic [5:0] f);
    real ctot, q_open, v;
    ctot   = cs + cp + core.c_top;
    q_open = plates(cs, 1'b1, 1'b1, 1'b1, 4'd0, 6'd0);
    v = core.vm1 + (core.q_inj + plates(cs, is_measure(m), m != 2'b10, 1'b0, c, f) - q_open) / ctot;
    return (v - core.vm1 - core.v_os) > 0.0;
  endfunction

  // the SAR, then the trim arithmetic of each mode
  task automatic predict(input real cs, input real cp, input logic [1:0] m,
                         input int w, input int o, output int e, output int c, output int f);
    int sum;
    c = 0;
    f = 0;
    if (!is_measure(m))
      for (int b = 3; b >= 0; b--)
        if (!decide(cs, cp, m, 4'(c | (1 << b)), 6'd0)) c |= 1 << b;
    for (int b = 5; b >= 0; b--)
      if (!decide(cs, cp, m, 4'(c), 6'(f | (1 << b)))) f |= 1 << b;
    case (m)
      2'b00: begin
        sum = c * w + f - o;
        e = sum < 0 ? 0 : sum > 1023 ? 1023 : sum;
      end
      2'b11:   e = c * 64 + f;
      default: e = f;
    endcase
  endtask

  // capacitance of the DAC at coarse code j: the boundaries of the coarse trials
  function automatic real coarse_cap(input int j);
    real q;
    q = 0.0;
    for (int k = 0; k < 8; k++) if (j & 8) q += core.c_unit[k];
    for (int k = 8; k < 12; k++) if (j & 4) q += core.c_unit[k];
    for (int k = 12; k < 14; k++) if (j & 2) q += core.c_unit[k];
    if (j & 1) q += core.c_unit[14];
    return q;
  endfunction

  // ---------------------------------------------------------------- monitors
  // what the running conversion should do, set before its start is taken
  logic [1:0] exp_mode = 2'b00;
  int         exp_coarse = 0;
  int         n_rst = 0;               // rst_n assertions so far
  int         n_fire = 0;              // latch firings since the switch opened
  int         n_done = 0;              // done pulses so far
  int         n_open = 0;              // openings of the switch so far
  int         edges = 0;               // rising clock edges since rst_n was released
  realtime    t_open = -1.0, t_step = -1.0, t_close = -1.0, t_done = -1.0;
  realtime    closed_for = -1.0;       // last closure of the switch while rst_n high
  int         step_edge = -1;          // edges since release at the excitation step
  bit         done_last = 1'b0;
  logic [9:0] code_last = '0;

  always @(negedge rst_n) n_rst++;
  always @(posedge clk) edges = rst_n ? edges + 1 : 0;   // every rst_n pulse holds a rising edge

  // the switch opens with every plate in its reset state
  always @(negedge az) if (rst_n === 1'b1) begin
    t_open = $realtime;
    n_fire = 0;
    n_open++;
    if (t_close >= 0.0) closed_for = t_open - t_close;
    check(exc && test && ped && bc == 4'd0 && bf == 6'd0,
          $sformatf("plates not in their reset state as the switch opened (exc %b test %b ped %b bc %b bf %b)",
                    exc, test, ped, bc, bf));
  end
  always @(posedge az) t_close = $realtime;

  // the chain's bias hold: it samples its reference while the switch is
  // closed and holds it through the conversion. It rises with the switch
  // closing, falls at least half a clock before the switch opens, and only
  // after the switch has been closed for a clock.
  realtime t_az_rise = -1.0;           // last rise of az, with rst_n high or not
  realtime t_bh_rise = -1.0, t_bh_fall = -1.0, t_bh_edge = -1.0;
  realtime bh_high_for = -1.0;         // last time bh was high between two openings
  int      n_bh_fall = 0;              // falls of bh while rst_n high

  always @(posedge az) t_az_rise = $realtime;
  always @(posedge bh) t_bh_rise = $realtime;

  always @(posedge az) if (rst_n === 1'b1) begin
    #1 check(bh === 1'b1 && t_bh_rise == t_az_rise,
             $sformatf("switch closed without bh rising with it (bh %b, rose at %0.1f ns)", bh, t_bh_rise));
  end
  always @(posedge bh) if (rst_n === 1'b1) begin
    #1 check(az === 1'b1 && t_az_rise == t_bh_rise,
             $sformatf("bh rose without the switch closing with it (az %b, closed at %0.1f ns)", az, t_az_rise));
  end
  always @(negedge bh) if (rst_n === 1'b1) begin
    t_bh_fall = $realtime;
    n_bh_fall++;
    bh_high_for = t_bh_fall - t_bh_rise;
    check(az === 1'b1 && t_bh_fall - t_az_rise >= T,
          $sformatf("bh fell %0.1f ns after the switch closed (az %b), expected at least a clock", t_bh_fall - t_az_rise, az));
  end
  // at every opening of the switch: bh fell half a clock before, or earlier, in this closure
  always @(negedge az) if (rst_n === 1'b1) begin
    check(bh === 1'b0 && t_bh_fall > t_az_rise && $realtime - t_bh_fall >= T / 2,
          $sformatf("switch opened %0.1f ns after bh fell (bh %b), expected at least half a clock", $realtime - t_bh_fall, bh));
  end
  // no pulse of bh under half a clock while rst_n is high
  always @(bh) begin
    if (rst_n === 1'b1 && t_bh_edge >= 0.0)
      check($realtime - t_bh_edge >= T / 2, $sformatf("bh moved %0.1f ns after its last edge", $realtime - t_bh_edge));
    t_bh_edge = $realtime;
  end
  // high through the 16-clock reset after rst_n: up to the edge that ends it
  always @(clk) if (rst_n === 1'b1 && edges < 16) begin
    #1 if (rst_n === 1'b1 && edges < 16) check(bh === 1'b1, $sformatf("bh low %0d clocks into the reset after rst_n", edges));
  end

  // the pedestal falls in every mode half a clock after the opening: the excitation step
  always @(negedge ped) if (rst_n === 1'b1) begin
    t_step = $realtime;
    step_edge = edges;
    check(t_step - t_open == T / 2,
          $sformatf("excitation step %0.1f ns after the switch opened, expected %0.1f", t_step - t_open, T / 2));
  end

  // every firing: switch open, the mode's plates down, no coarse plate in measure modes
  always @(posedge lclk) begin
    n_fire++;
    check(!az, "latch fired with the switch closed");
    check(exc == is_measure(exp_mode) && test == (exp_mode != 2'b10) && !ped,
          $sformatf("mode %b: exc %b test %b ped %b during a trial", exp_mode, exc, test, ped));
    if (is_measure(exp_mode)) check(bc == 4'd0, $sformatf("measure mode with coarse plates %b", bc));
  end

  // done one clock wide; code moves only with done (or to 0 with rst_n)
  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      if (done) n_done++;
      if (done && done_last) check(1'b0, "done high for more than one clock");
      if (code != code_last && !done) check(1'b0, $sformatf("code moved from %0d to %0d without done", code_last, code));
    end
    done_last = done;
    code_last = code;
  end

  // end of conversion: exc, test, ped return with done; coarse bit 3 falls half a
  // clock later, bits 2 and 1 a clock later, bit 0 and the fine bits 1.5 clocks
  // later, and the switch closes half a clock after that
  always @(posedge done) begin
    int r;
    logic [3:0] c;
    r = n_rst;
    c = 4'(exp_coarse);
    t_done = $realtime;
    #1;
    if (r == n_rst) check(exc && test && ped && bc == c && !az,
                          $sformatf("at done: exc %b test %b ped %b bc %b (expected %b) az %b", exc, test, ped, bc, c, az));
    #(T / 2);
    if (r == n_rst) check(bc == {1'b0, c[2:0]} && !az, $sformatf("half a clock after done: bc %b az %b", bc, az));
    #(T / 2);
    if (r == n_rst) check(bc == {3'b0, c[0]} && !az, $sformatf("a clock after done: bc %b az %b", bc, az));
    #(T / 2);
    if (r == n_rst) check(bc == 4'd0 && bf == 6'd0 && !az,
                          $sformatf("1.5 clocks after done: bc %b bf %b az %b", bc, bf, az));
    #(T / 2);
    if (r == n_rst) check(az, "switch still open 2 clocks after done");
  end

  // while rst_n is low every output sits in its reset state, at every clock edge
  task automatic check_reset_state(input string where);
    check(az && bh && exc && test && ped && bc == 4'd0 && bf == 6'd0 && !lclk && code == 10'd0 && !done,
          $sformatf("%s: az %b bh %b exc %b test %b ped %b bc %b bf %b lclk %b code %0d done %b",
                    where, az, bh, exc, test, ped, bc, bf, lclk, code, done));
  endtask
  always @(clk) if (rst_n === 1'b0) begin
    #1 if (rst_n === 1'b0) check_reset_state("rst_n low");
  end

  // ---------------------------------------------------------------- drivers
  // wait for done, at most n clocks; returns the edge count at which it came
  task automatic wait_done(input int n, output bit seen);
    seen = 1'b0;
    repeat (n) begin
      @(posedge clk);
      #1;
      if (done) begin
        seen = 1'b1;
        break;
      end
    end
  endtask

  // one conversion taken in idle; every code and every timing checked
  int conversions = 0;
  int clamped_low = 0, clamped_high = 0;

  task automatic convert(input logic [1:0] m, input real cs, input real cp, input string what);
    int e, c, f, fires, bh_falls;
    realtime t_take;
    bit seen;
    core.c_s = cs;
    core.c_p = cp;
    predict(cs, cp, m, weight, offset, e, c, f);
    exp_mode   = m;
    exp_coarse = c;
    @(negedge clk);
    mode  = m;
    start = 1'b1;
    @(posedge clk);
    t_take = $realtime;
    bh_falls = n_bh_fall;
    @(negedge clk);
    start = 1'b0;
    mode  = ~m;                        // a mode change after the start edge waits for the next
    wait_done(20, seen);
    conversions++;
    fires = n_fire;
    bh_falls = n_bh_fall - bh_falls;
    if (verbose) $display("conversion %s mode %b C_S %0.4f pF C_P %0.2f pF weight %0d offset %0d: code %0d expected %0d",
                          what, m, cs * 1e12, cp * 1e12, weight, offset, code, e);
    check(seen, $sformatf("%s: no done within 20 clocks", what));
    if (!seen) return;
    check(code == 10'(e), $sformatf("%s: mode %b C_S %0.4f pF C_P %0.1f pF weight %0d offset %0d: code %0d, expected %0d (coarse %0d fine %0d)",
                                    what, m, cs * 1e12, cp * 1e12, weight, offset, code, e, c, f));
    check(t_step - t_take == 4 * T, $sformatf("%s: excitation step %0.0f ns after the start edge, expected 4 clocks", what, t_step - t_take));
    check(t_done - t_take == (is_measure(m) ? 11 : 15) * T,
          $sformatf("%s: done %0.0f ns after the start edge in mode %b, expected %0d clocks",
                    what, t_done - t_take, m, is_measure(m) ? 11 : 15));
    check(fires == (is_measure(m) ? 6 : 10), $sformatf("%s: latch fired %0d times in mode %b", what, fires, m));
    check(bh_falls == 1 && t_bh_fall > t_take, $sformatf("%s: bh fell %0d times in the conversion, expected once", what, bh_falls));
    if (m == 2'b00 && c * int'(weight) + f - int'(offset) < 0) clamped_low++;
    if (m == 2'b00 && c * int'(weight) + f - int'(offset) > 1023) clamped_high++;
  endtask

  // nothing converts for n clocks: the switch does not open again, no done
  task automatic expect_quiet(input int n, input string what);
    int d, o;
    d = n_done;
    o = n_open;
    repeat (n) @(negedge clk);
    check(n_done == d && n_open == o && az, $sformatf("%s: a conversion ran", what));
  endtask

  // rst_n low at time t for `low` ns; outputs checked right after the fall
  task automatic pulse_rst(input realtime low);
    rst_n = 1'b0;
    #1 check_reset_state("right after rst_n fell");
    #(low - 1.0);
    rst_n = 1'b1;
  endtask

  // after rst_n is released: a start pulse at rising edge k after the release
  // (k = 1 is the first). The excitation steps at edge 17 (16 reset clocks)
  // when start came during the reset, at k + 4 when it came in idle.
  task automatic warm_start(input int k, input logic [1:0] m, input real cs, input real cp,
                            input string what);
    int e, c, f, want_edge;
    bit seen;
    core.c_s = cs;
    core.c_p = cp;
    predict(cs, cp, m, weight, offset, e, c, f);
    exp_mode = m;
    exp_coarse = c;
    step_edge = -1;
    // start rises in a low half clock after edge k - 1 and falls after edge k
    while (!(edges == k - 1 && clk === 1'b0)) begin
      if (edges > k - 1) $fatal(1, "paucap_tb: %s called after edge %0d", what, k);
      @(negedge clk);
    end
    mode  = m;
    start = 1'b1;
    @(posedge clk);
    @(negedge clk);
    check(edges == k, $sformatf("%s: start pulse at edge %0d, meant for %0d", what, edges, k));
    start = 1'b0;
    mode  = ~m;
    want_edge = (k <= 16) ? 17 : k + 4;
    wait_done(40, seen);
    conversions++;
    check(seen, $sformatf("%s: start at edge %0d after release gave no conversion", what, k));
    if (!seen) return;
    check(code == 10'(e), $sformatf("%s: start at edge %0d, mode %b C_S %0.4f pF: code %0d, expected %0d",
                                    what, k, m, cs * 1e12, code, e));
    check(step_edge == want_edge, $sformatf("%s: start at edge %0d: excitation step at edge %0d after release, expected %0d",
                                            what, k, step_edge, want_edge));
  endtask

  // ---------------------------------------------------------------- the run
  initial begin
    string params;
    real cs, cp, x;
    real cps [3];
    real dv [4];
    realtime bh_sample;
    int at [4];
    int z, t, c, f, seed, ws[6], os[6];
    bit seen;
    logic [1:0] m;

    if (!$value$plusargs("params=%s", params)) params = "model/nominal.params";
    core.load(params);
    verbose = $test$plusargs("verbose");
    core.noise_on = 1'b0;
    u = 0.0;
    for (int k = 0; k < 6; k++) u += core.c_fine[k];
    u = u / 63.0;
    for (int k = 0; k < 8; k++)
      check(core.leak_i[k] == 0.0, $sformatf("%s holds leakage (leak_i%0d), which the bench does not predict", params, k));
    cps[0] = 0.0;
    cps[1] = 8e-12;
    cps[2] = 16e-12;
    dv = '{-0.45, -0.05, 0.05, 0.45};
    at = '{1, 8, 16, 17};

    // ---- power-up: rst_n low from 1 ps, start during the 16-clock reset
    $timeformat(-9, 1, " ns", 0);
    #0.001 rst_n = 1'b0;
    #1 check_reset_state("rst_n low at power-up");
    #1198.999 rst_n = 1'b1;
    warm_start(3, 2'b00, 500.3 * u, 8e-12, "power-up");

    // ---- start taken during the reset after rst_n, at its first, middle and
    //      last edges, and in idle right after it; the mode of the first start holds
    for (int k = 0; k < 4; k++) begin
      repeat (3) @(posedge clk);
      #130 pulse_rst(2.2 * T);
      warm_start(at[k], 2'(k), (100.0 + 211.7 * k) * u, cps[k % 3], "start after rst_n");
    end
    // two starts during the reset: the first is taken with its mode
    repeat (3) @(posedge clk);
    #130 pulse_rst(1.6 * T);
    core.c_s = 300.2 * u;
    exp_mode = 2'b10;
    exp_coarse = 0;
    repeat (2) @(negedge clk);
    mode = 2'b10; start = 1'b1;
    @(negedge clk) start = 1'b0; mode = 2'b00;
    repeat (4) @(negedge clk);
    mode = 2'b00; start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait_done(40, seen);
    predict(300.2 * u, core.c_p, 2'b10, weight, offset, z, c, f);
    check(seen && code == 10'(z), $sformatf("two starts in the reset: code %0d, expected %0d of mode 10", code, z));
    expect_quiet(30, "after two starts in one reset");

    // ---- every mode over the range, at three C_P
    weight = 7'd62;
    offset = 6'd0;
    for (int k = 0; k <= 1000; k += 7) begin
      cs = (k + 0.3) * u;
      cp = cps[k % 3];
      convert(2'b00, cs, cp, "sweep");
      convert(2'b11, cs, cp, "sweep");
      if (k % 5 == 0) begin
        convert(2'b01, cs, cp, "sweep");
        convert(2'b10, cs, cp, "sweep");
      end
    end

    // ---- codes at each coarse boundary: the sensor plus pedestal a little
    //      below and above the DAC's coarse charge
    for (int j = 1; j < 16; j++)
      for (int d = 0; d < 4; d++) begin
        cs = coarse_cap(j) - core.c_ped + dv[d] * u;
        convert(2'b00, cs, cps[(j + d) % 3], "coarse boundary");
        convert(2'b11, cs, cps[(j + d + 1) % 3], "coarse boundary");
      end

    // ---- trim arithmetic: several weights and offsets, clamps at 0 and 1023
    ws = '{62, 61, 63, 68, 127, 0};
    os = '{0, 5, 63, 0, 0, 17};
    for (int i = 0; i < 6; i++) begin
      weight = 7'(ws[i]);
      offset = 6'(os[i]);
      for (int k = 0; k <= 1000; k += 37) convert(2'b00, (k + 0.2) * u, cps[k % 3], "trim arithmetic");
      convert(2'b00, 0.0, 0.0, "trim arithmetic");
      // top of the range, and one code either side of the top clamp at weight 68
      convert(2'b00, coarse_cap(15) - core.c_ped + 62.6 * u, 16e-12, "trim arithmetic");
      convert(2'b00, coarse_cap(15) + 2.6 * u, 8e-12, "trim arithmetic");
      convert(2'b00, coarse_cap(15) + 3.6 * u, 8e-12, "trim arithmetic");
      // fine code equal to the offset and one above
      convert(2'b00, (os[i] + 0.3) * u, 0.0, "trim arithmetic");
      convert(2'b00, (os[i] + 1.3) * u, 0.0, "trim arithmetic");
    end
    check(clamped_low > 0 && clamped_high > 0,
          $sformatf("clamps not reached (%0d below 0, %0d above 1023)", clamped_low, clamped_high));

    // ---- an offset in the core: the trim of model_run.sv, then codes with it
    begin
      real q_inj0, v_os0, c_test0;
      q_inj0 = core.q_inj;
      v_os0 = core.v_os;
      c_test0 = core.c_unit[15];
      // zero reading 1 at every C_P; test readings 62, 63, 61
      core.q_inj = -0.3 * u * core.vref;
      core.v_os = 0.8e-3;
      for (int i = 0; i < 3; i++) begin
        core.c_unit[15] = c_test0 + ((i == 0) ? -0.9 : (i == 1) ? -0.3 : -2.6) * u;
        cp = cps[i];
        cs = 8e-12;
        weight = 7'd62;
        offset = 6'd0;
        convert(2'b01, cs, cp, "offset core");
        z = code;
        convert(2'b10, cs, cp, "offset core");
        t = code;
        offset = 6'(z);
        weight = 7'(t - z);
        for (int k = 0; k <= 990; k += 55) convert(2'b00, (k + 0.4) * u, cp, "offset core");
        convert(2'b11, 500.4 * u, cp, "offset core");
      end
      core.q_inj = q_inj0;
      core.v_os = v_os0;
      core.c_unit[15] = c_test0;
    end

    // ---- random stimuli, fixed seed
    seed = 7;
    for (int k = 0; k < 200; k++) begin
      m = 2'($unsigned($random(seed)) % 4);
      weight = 7'($unsigned($random(seed)) % 128);
      offset = 6'($unsigned($random(seed)) % 64);
      x = ($unsigned($random(seed)) % 100000) / 100000.0;
      cp = 16e-12 * ($unsigned($random(seed)) % 101) / 100.0;
      convert(m, x * 1000.0 * u, cp, "random");
    end
    weight = 7'd62;
    offset = 6'd0;

    // ---- start held: back-to-back conversions, 16 clocks each, the switch
    //      closed 2.5 clocks between them, the mode of each start edge
    begin
      realtime t_prev;
      int e, n;
      core.c_s = 640.3 * u;
      core.c_p = 8e-12;
      predict(core.c_s, core.c_p, 2'b00, weight, offset, e, c, f);
      exp_mode = 2'b00;
      exp_coarse = c;
      @(negedge clk);
      mode = 2'b00;
      start = 1'b1;
      t_prev = -1.0;
      for (n = 0; n < 4; n++) begin
        wait_done(20, seen);
        check(seen && code == 10'(e), $sformatf("back-to-back %0d: code %0d, expected %0d", n, code, e));
        if (t_prev >= 0.0)
          check(t_done - t_prev == 16 * T, $sformatf("back-to-back: %0.0f ns between done pulses, expected 16 clocks", t_done - t_prev));
        if (n > 0) begin
          check(closed_for == 2.5 * T, $sformatf("back-to-back: switch closed %0.0f ns, expected 2.5 clocks", closed_for));
          check(bh_high_for >= T, $sformatf("back-to-back: bh high %0.0f ns, expected at least a clock", bh_high_for));
          bh_sample = bh_high_for;
        end
        t_prev = t_done;
      end
      @(negedge clk);                  // start falls before the edge after the last done
      start = 1'b0;
      expect_quiet(25, "after start fell");
    end

    // ---- a start during a conversion is ignored, at every clock of it from
    //      the start edge to the done edge (15 clocks, 11 in measure modes)
    for (int k = 1; k <= 26; k++) begin
      logic [1:0] mk;
      int n, d;
      mk = (k <= 15) ? 2'b11 : 2'b10;
      n = (k <= 15) ? k : k - 15;
      core.c_s = (150.3 + 31 * k) * u;
      predict(core.c_s, core.c_p, mk, weight, offset, z, c, f);
      exp_mode = mk;
      exp_coarse = c;
      @(negedge clk);
      mode = mk;
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      mode = ~mk;
      d = n_done;
      repeat (n - 1) @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      mode = mk;
      repeat (20) if (n_done == d) @(posedge clk);
      #1 seen = n_done == d + 1;
      check(seen && code == 10'(z), $sformatf("start %0d clocks into a conversion: code %0d, expected %0d of mode %b", n, code, z, mk));
      expect_quiet(20, $sformatf("start %0d clocks into a conversion of mode %b", n, mk));
    end

    // ---- rst_n aborts at every half clock of a conversion and just after:
    //      outputs back to reset at once, no conversion without a start, and
    //      the next conversion right
    for (int h = 0; h < 36; h++) begin
      m = 2'(h % 4);
      cs = (40.3 + 27.1 * h) * u;
      cp = cps[h % 3];
      core.c_s = cs;
      core.c_p = cp;
      exp_mode = m;
      predict(cs, cp, m, weight, offset, z, c, f);
      exp_coarse = c;
      @(negedge clk);
      mode = m;
      start = 1'b1;
      @(posedge clk);
      #(h * T / 2 + 130.0);
      start = 1'b0;
      pulse_rst((1.3 + (h % 3)) * T);
      if (h % 2) expect_quiet(28, $sformatf("rst_n %0d half clocks into a conversion, no start", h));
      warm_start((h % 2) ? 33 + (h % 3) : 2 + (h % 15), 2'((h + 1) % 4), (990.3 - 25.3 * h) * u, cps[(h + 1) % 3],
                 $sformatf("after rst_n %0d half clocks into a conversion", h));
      convert(m, cs, cp, $sformatf("second after rst_n %0d half clocks in", h));
    end

    // the model counts every opening of the switch with bh still high
    check(core.bh_late == 0, $sformatf("the model saw the switch open %0d times with bh high", core.bh_late));
    $display("bh_sample_clocks = %0.1f", bh_sample / T);
    $display("conversions = %0d", conversions);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung bench fails
  initial begin
    #2e8;
    $display("FAIL bench did not finish in 200 ms");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
