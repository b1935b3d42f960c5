// ============================================================================
// paucap_model.sv : real-number model of the analog core
// ============================================================================
// The charge balance at V_X, the input node of the chain, with every element
// that the logic switches as its own capacitance, measured by charge on the
// extracted arrays at one corner (benches/model.py writes the parameter file).
//
// While the switch is closed (az high) I1 holds V_X at its trip point V_M1.
// When it opens, the plate voltages of that instant are the reference, the
// switch leaves its injected charge q_inj on V_X, and the sampled reset noise
// v_rst stays on C_tot for the whole conversion. After that
//
//   C_tot (V_X - V_M1) = q_inj + vref * sum_i C_i (p_i - p_i,open) - Q_leak + C_tot v_rst
//
//   C_tot  = C_S + C_P + C_top   (C_top: every array's top plate, the chain's
//                                  input and the switch, as measured)
//   p_i    = 1 while element i's bottom plate is at vref, 0 at vss:
//            the sensor's driven plate (exc), the test unit (test), the
//            pedestal (ped), fine bits bf[5:0], coarse units by bc[3:0]
//   Q_leak = integral of i_leak(V_X) dt since the opening (gate and junction
//            current leaving V_X, from a table over V_X)
//
// The latch decides at each rising edge of lclk:
//
//   cmp = (V_X - V_M1 - v_os + n_dec) > 0
//
// v_os is the decision point of the whole chain referred to V_X with the
// switch open (V_M2 - V_M1 over I1's gain, and the later stages'), n_dec a
// decision noise. Both noise terms are estimates from ngspice .noise, since
// devices are silent in transient (benches/chain_noise.sp): v_rst is the
// switch's own noise held on 52 pF, scaled as sqrt(52 pF / C_tot); n_dec is
// the chain's own noise through the auto-zero (held when the switch opens,
// seen again at the decision), at the worse of the first and last trials.
// Each is drawn from a seeded Gaussian, and only while noise_on is set.
//
// I1's rail is held by a shunt regulator whose reference gates are sampled
// while bh is high and held while it is low, so V_M1 above is the trip point
// at the held bias only if the hold opened before the switch did:
//
//   bh = 0 at every opening of the switch (az falling)
//
// An opening with bh still high counts in bh_late, with an $error;
// tb/paucap_tb.sv counts it as a failure.
`timescale 1ns / 1ps

module paucap_model (
  input  logic       az,
  input  logic       bh,
  input  logic       exc,
  input  logic       test,
  input  logic       ped,
  input  logic [3:0] bc,
  input  logic [5:0] bf,
  input  logic       lclk,
  output logic       cmp
);

  localparam int NLEAK = 8;           // points of the leakage table
  localparam real C_NOISE = 52e-12;   // capacitance at which v_rst was estimated

  // ---- set by the bench
  real c_s = 8e-12;                   // sensor (F)
  real c_p = 8e-12;                   // parasitic from sense to ground (F)
  bit  noise_on = 1'b0;
  int  seed = 1;

  // ---- parameters, from load()
  real vref;                          // plate swing (V)
  real c_fine [6];                    // fine bits 0..5 (F)
  real c_ped;                         // pedestal (F)
  real c_unit [16];                   // coarse units: 0-7 bc[3], 8-11 bc[2], 12-13 bc[1],
                                      // 14 bc[0], 15 the test unit (F); the cells of
                                      // one bit switch together, so the block run
                                      // gives each its bit's charge over its count
  real c_top;                         // top-plate capacitance besides C_S and C_P (F)
  real vm1;                           // I1's trip point (V)
  real q_inj;                         // charge the opening switch leaves on V_X (C)
  real v_os;                          // decision point referred to V_X, minus V_M1 (V)
  real sigma_rst52;                   // sampled reset noise at 52 pF (V rms)
  real sigma_dec;                     // decision noise at V_X (V rms)
  real leak_v [NLEAK];                // leakage table: V_X (V), rising
  real leak_i [NLEAK];                //   current leaving V_X (A)
  bit  loaded = 1'b0;

  // ---- state of one conversion
  bit  open = 1'b0;
  int  bh_late = 0;                   // openings of the switch with bh not yet low
  real q_open;                        // plate charge term at the opening (C)
  real q_leak;                        // charge leaked since the opening (C)
  real v_rst;                         // sampled reset noise (V)
  real t_last;                        // time of the last leakage update (ns)
  real v_last;                        // V_X since that update (V)

  function automatic real c_tot();
    return c_s + c_p + c_top;
  endfunction

  // vref * sum_i C_i p_i : the plate term of the balance
  function automatic real q_plates();
    real q;
    q = c_s * exc + c_unit[15] * test + c_ped * ped;
    for (int k = 0; k < 6; k++) q += c_fine[k] * bf[k];
    for (int k = 0; k < 8; k++) q += c_unit[k] * bc[3];
    for (int k = 8; k < 12; k++) q += c_unit[k] * bc[2];
    for (int k = 12; k < 14; k++) q += c_unit[k] * bc[1];
    q += c_unit[14] * bc[0];
    return vref * q;
  endfunction

  // V_X from the balance
  function automatic real vx();
    if (!open) return vm1;
    return vm1 + (q_inj + q_plates() - q_open - q_leak) / c_tot() + v_rst;
  endfunction

  // current leaving V_X, interpolated in the table and held flat beyond it
  function automatic real i_leak(input real v);
    if (v <= leak_v[0]) return leak_i[0];
    for (int k = 1; k < NLEAK; k++)
      if (v <= leak_v[k])
        return leak_i[k-1] + (leak_i[k] - leak_i[k-1]) * (v - leak_v[k-1]) / (leak_v[k] - leak_v[k-1]);
    return leak_i[NLEAK-1];
  endfunction

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // leakage integrated at the V_X that held since the last event, then the
  // V_X that holds from now on
  function automatic void integrate_leak();
    if (open) q_leak += i_leak(v_last) * ($realtime - t_last) * 1e-9;
    t_last = $realtime;
    v_last = vx();
  endfunction

  // ---- the switch
  always @(az) begin
    if (!loaded) $fatal(1, "paucap_model: no parameters loaded");
    if (az) open = 1'b0;
    else begin
      if (bh !== 1'b0) begin
        bh_late++;
        $error("paucap_model: the switch opened at %0t with bh %b: the held bias was still sampling", $realtime, bh);
      end
      q_open = q_plates();
      q_leak = 0.0;
      t_last = $realtime;
      v_rst  = noise_on ? sigma_rst52 * $sqrt(C_NOISE / c_tot()) * gauss() : 0.0;
      open   = 1'b1;
      v_last = vx();
    end
  end

  // every plate edge: charge leaked at the old V_X first
  always @(exc, test, ped, bc, bf) integrate_leak();

  // ---- the decision
  always @(posedge lclk) begin
    real n_dec;
    integrate_leak();
    n_dec = noise_on ? sigma_dec * gauss() : 0.0;
    cmp <= (vx() - vm1 - v_os + n_dec) > 0.0;
  end

  initial cmp = 1'b0;

  // ---- parameters: one "name value" a line, '#' starts a comment line
  task automatic load(input string file);
    int fd, n, got;
    string line, name;
    real v;
    got = 0;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "paucap_model: cannot open %s", file);
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s %g", name, v);
      if (n != 2) $fatal(1, "paucap_model: unread line '%s'", line);
      got++;
      if      (name == "vref")        vref = v;
      else if (name == "c_ped")       c_ped = v;
      else if (name == "c_top")       c_top = v;
      else if (name == "vm1")         vm1 = v;
      else if (name == "q_inj")       q_inj = v;
      else if (name == "v_os")        v_os = v;
      else if (name == "sigma_rst52") sigma_rst52 = v;
      else if (name == "sigma_dec")   sigma_dec = v;
      else if (!set_indexed(name, v)) $fatal(1, "paucap_model: unknown parameter %s", name);
    end
    $fclose(fd);
    // 8 scalars, 6 fine bits, 16 coarse units, two leakage columns
    if (got != 8 + 6 + 16 + 2 * NLEAK)
      $fatal(1, "paucap_model: %0d parameters in %s, %0d expected", got, file, 8 + 6 + 16 + 2 * NLEAK);
    loaded = 1'b1;
  endtask

  function automatic bit set_indexed(input string name, input real v);
    int k;
    for (k = 0; k < 16; k++) begin
      if (k < 6 && name == $sformatf("c_fine%0d", k)) begin c_fine[k] = v; return 1; end
      if (name == $sformatf("c_unit%0d", k)) begin c_unit[k] = v; return 1; end
      if (k < NLEAK && name == $sformatf("leak_v%0d", k)) begin leak_v[k] = v; return 1; end
      if (k < NLEAK && name == $sformatf("leak_i%0d", k)) begin leak_i[k] = v; return 1; end
    end
    return 0;
  endfunction

endmodule
