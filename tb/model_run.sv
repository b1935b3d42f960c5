// ============================================================================
// model_run.sv : the conversion logic around the real-number model
// ============================================================================
// Runs the unchanged paucap_ctrl on paucap_model for the model bench
// (benches/model.py). Plusargs:
//   +params=FILE      model parameters (required)
//   +out=FILE         results, one "name value ..." line each (required)
//   +cp=F +cs=F       C_P and the sensor for the trim (F)
//   +noise=0|1        noise on in the trim's conversions
//   +after_noise=0|1  noise on in the conversions after the trim (default: as +noise)
//   +seed=N           seed of the noise
//   +median=N         trim readings: the median of N conversions each (default 15)
//   +ramp_stop=F      after the trim, convert C_S = 0, step, 2 step ... up to F
//   +ramp_step=F
//   +points=N +cs0=F ... : after the trim, convert these C_S values
//   +parts=N          after the trim, trim N further parts, each with its own
//                     noise seed, once with medians and once with single readings
//   +weight=N +offset=N : use these in place of the trim's
`timescale 1ns / 1ps

module model_run;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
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

  always #500 clk = ~clk;   // 1 MHz

  int out;

  // one conversion in the given mode; start is taken in idle
  task automatic convert(input logic [1:0] m, output int result);
    @(negedge clk);
    mode  = m;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    do @(posedge clk); while (!done);
    #1 result = code;
  endtask

  // median of n readings in mode m
  task automatic reading(input logic [1:0] m, input int n, output int result);
    int r [64];
    int c, below;
    if (n < 1 || n > 64 || n % 2 == 0) $fatal(1, "model_run: a median of %0d readings", n);
    for (int k = 0; k < n; k++) begin
      convert(m, c);
      r[k] = c;
    end
    // the median is the reading with (n - 1) / 2 others below it and as many above
    result = r[0];
    for (int k = 0; k < n; k++) begin
      below = 0;
      for (int j = 0; j < n; j++) if (r[j] < r[k]) below++;
      if (below <= (n - 1) / 2) begin
        c = 0;
        for (int j = 0; j < n; j++) if (r[j] <= r[k]) c++;
        if (c > (n - 1) / 2) result = r[k];
      end
    end
  endtask

  // production trim: offset = zero reading, weight = test reading - zero reading
  task automatic trim(input int n, output int w, output int o);
    int z, t;
    reading(2'b01, n, z);
    reading(2'b10, n, t);
    o = z;
    w = t - z;
  endtask

  initial begin
    string params, outfile;
    real cs, cp, stop, step, v;
    int n_med, parts, points, w, o, c, w0, o0, wrong_med, wrong_one, force_w, force_o;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "model_run: +params is required");
    if (!$value$plusargs("out=%s", outfile)) $fatal(1, "model_run: +out is required");
    core.load(params);
    out = $fopen(outfile, "w");
    if (out == 0) $fatal(1, "model_run: cannot write %s", outfile);
    if (!$value$plusargs("cs=%g", cs)) cs = 8e-12;
    if (!$value$plusargs("cp=%g", cp)) cp = 8e-12;
    if (!$value$plusargs("seed=%d", core.seed)) core.seed = 1;
    if (!$value$plusargs("median=%d", n_med)) n_med = 15;
    core.noise_on = $test$plusargs("noise=1");
    core.c_s = cs;
    core.c_p = cp;

    #1200 rst_n = 1'b1;
    repeat (20) @(posedge clk);

    // trim, with the noise of the run
    trim(n_med, w, o);
    $fdisplay(out, "trim weight %0d offset %0d", w, o);
    if ($value$plusargs("weight=%d", force_w)) w = force_w;
    if ($value$plusargs("offset=%d", force_o)) o = force_o;
    weight = 7'(w);
    offset = 6'(o);
    if ($test$plusargs("after_noise=0")) core.noise_on = 1'b0;
    if ($test$plusargs("after_noise=1")) core.noise_on = 1'b1;

    if ($value$plusargs("ramp_stop=%g", stop)) begin
      if (!$value$plusargs("ramp_step=%g", step) || step <= 0.0)
        $fatal(1, "model_run: +ramp_step is required with +ramp_stop");
      for (int k = 0; k * step <= stop; k++) begin
        core.c_s = k * step;
        convert(2'b00, c);
        $fdisplay(out, "ramp %0d %0d", k, c);
      end
    end

    if ($value$plusargs("points=%d", points)) begin
      for (int k = 0; k < points; k++) begin
        if (!$value$plusargs($sformatf("cs%0d=%%g", k), v)) $fatal(1, "model_run: +cs%0d is missing", k);
        core.c_s = v;
        convert(2'b00, c);
        $fdisplay(out, "point %0d %g %0d", k, v, c);
      end
    end

    if ($value$plusargs("parts=%d", parts)) begin
      // the trim that the noise-free core gives is the right one
      core.c_s = cs;
      core.noise_on = 1'b0;
      trim(1, w0, o0);
      core.noise_on = 1'b1;
      wrong_med = 0;
      wrong_one = 0;
      for (int p = 1; p <= parts; p++) begin
        core.seed = 1000 + p;
        trim(n_med, w, o);
        if (w != w0 || o != o0) wrong_med++;
        trim(1, w, o);
        if (w != w0 || o != o0) wrong_one++;
      end
      $fdisplay(out, "parts %0d right_weight %0d right_offset %0d mistrimmed_median %0d mistrimmed_single %0d",
                parts, w0, o0, wrong_med, wrong_one);
    end

    $fdisplay(out, "end");
    $fclose(out);
    $finish;
  end

endmodule
