// --------------------------------------------------------------------------
// mdac_stage: real-number model of the 1.5-bit flip-around first stage
// --------------------------------------------------------------------------
// Gain error, comparator offset, kT/C noise and finite settling, one
// conversion at a time. p1 high samples, p2 high amplifies (non-overlapping,
// from the bench). vin and vres are differential volts; SI units throughout.
// Every parameter may come as a plusarg (+a0=966.6, +seed=3, ...), the
// module parameter being its default; a malformed plusarg stops the run.

// --- plusarg readers (shared with the model's benches) ----------------------
package mdac_args;

  // the plusarg +NAME=value as a finite real, or dflt when it is absent
  function automatic real real_arg(input string name, input real dflt);
    string s, rest;
    real   v;
    integer n;
    if (!$value$plusargs({name, "=%s"}, s)) return dflt;
    n = $sscanf(s, "%f%s", v, rest);
    if (n != 1 || !(v - v == 0.0))            // one field, not NaN or inf
      $fatal(1, "plusarg +%s=%s is not a finite number", name, s);
    return v;
  endfunction

  // the plusarg +NAME=value as an integer, or dflt when it is absent
  function automatic integer int_arg(input string name, input integer dflt);
    string s, rest;
    integer v, n;
    if (!$value$plusargs({name, "=%s"}, s)) return dflt;
    n = $sscanf(s, "%d%s", v, rest);
    if (n != 1) $fatal(1, "plusarg +%s=%s is not an integer", name, s);
    return v;
  endfunction

endpackage

module mdac_stage #(
  // defaults: the ideal stage at the typical corner's temperature; the
  // model's bench passes the measured values as plusargs
  parameter real    VREF   = 0.4,       // V, differential reference (bench)
  parameter real    CS     = 250e-15,   // F, sampling cap: extracted capacitor network
  parameter real    CF     = 250e-15,   // F, feedback cap: extracted capacitor network
  parameter real    CGDN   = 0.0,       // F, Cgd - Cn per side: gate-drain bench
  parameter real    CIN    = 0.0,       // F, rest of the input node: input-cap run
  parameter real    A0     = 1.0e9,     // V/V, open loop: the trim's signed chord
  parameter real    VTH_H  = 0.1,       // V, upper comparator with offset: comparator run
  parameter real    VTH_L  = -0.1,      // V, lower comparator with offset: comparator run
  parameter real    TAU    = 1.0e-12,   // s, one-pole settling: step response
  parameter real    TEMP_K = 300.15,    // K, 27 C (typ)
  parameter integer SEED   = 1          // kT/C draw
) (
  input  wire  p1,
  input  wire  p2,
  input  real  vin,
  output real  vres,
  output logic dh,
  output logic dl
);
  timeunit 1s; timeprecision 1fs;       // SI seconds, local to this module
  import mdac_args::*;

  // --- parameters -----------------------------------------------------------
  localparam real K_B    = 1.380649e-23;  // J/K
  localparam real T_STEP = 50e-12;        // s, waveform step in p2 (TAU/20 at 1 ns)
  localparam real N_TAU  = 25.0;          // steps end here: exp(-25) = 1.4e-11

  real    vref, cs, cf, cgdn, cin, a0, vth_h, vth_l, tau, temp_k;
  integer seed;

  // --- terms of the transfer (each printed by the benches) ------------------
  real g_cap;      // (Cs + Cf)/(Cf + Cgd - Cn): closed-loop gain of the caps alone
  real k_ref;      // Cs/(Cs + Cf): share of Vref on the residue, before gain
  real beta;       // (Cf + Cgd - Cn)/(Cs + Cf + Cin): feedback factor in p2
  real loop_err;   // 1/(A0*beta): finite open-loop gain
  real g;          // g_cap/(1 + loop_err): interstage gain
  real ktc_sigma;  // sqrt(2kT/(Cs + Cf)): kT/(Cs + Cf) a side, differential

  // --- state of one conversion ----------------------------------------------
  real    n_ktc;      // V, noise sampled with vin at p1's fall
  real    vs;         // V, sampled input
  integer d;          // stage decision -1, 0, +1
  real    vres_inf;   // V, residue after infinite time in p2
  realtime t_p2rise;  // s, start of the present p2

  initial begin
    vref   = real_arg("vref",   VREF);
    cs     = real_arg("cs",     CS);
    cf     = real_arg("cf",     CF);
    cgdn   = real_arg("cgdn",   CGDN);
    cin    = real_arg("cin",    CIN);
    a0     = real_arg("a0",     A0);
    vth_h  = real_arg("vth_h",  VTH_H);
    vth_l  = real_arg("vth_l",  VTH_L);
    tau    = real_arg("tau",    TAU);
    temp_k = real_arg("temp_k", TEMP_K);
    seed   = int_arg ("seed",   SEED);

    if (vref <= 0.0 || cs <= 0.0 || cf + cgdn <= 0.0 || cin < 0.0)
      $fatal(1, "mdac_stage: vref, cs and cf + cgdn must be positive, cin not negative");
    if (a0 <= 0.0)
      $fatal(1, "mdac_stage: a0 = %g; the trim takes only codes of positive gain", a0);
    if (tau <= 0.0 || temp_k < 0.0)
      $fatal(1, "mdac_stage: tau must be positive and temp_k not negative");
    if (vth_h <= vth_l)
      $fatal(1, "mdac_stage: vth_h = %g not above vth_l = %g", vth_h, vth_l);

    g_cap     = (cs + cf) / (cf + cgdn);
    k_ref     = cs / (cs + cf);
    beta      = (cf + cgdn) / (cs + cf + cin);
    loop_err  = 1.0 / (a0 * beta);
    g         = g_cap / (1.0 + loop_err);
    ktc_sigma = $sqrt(2.0 * K_B * temp_k / (cs + cf));

    vres = 0.0;
    dh   = 1'b0;                        // D = 0 until the first decision
    dl   = 1'b1;
  end

  // --- p1 falls: sample and decide ------------------------------------------
  always @(negedge p1) begin
    n_ktc    = ktc_sigma * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    vs       = vin + n_ktc;
    dh       = (vs > vth_h);            // thermometer pair: dh = 1 implies dl = 1
    dl       = (vs > vth_l);
    d        = dh + dl - 1;
    vres_inf = g * (vs - d * vref * k_ref);
  end

  // --- p1: outputs shorted --------------------------------------------------
  always @(posedge p1) vres = 0.0;

  // --- p2: one pole from 0 towards vres_inf ---------------------------------
  function automatic real settled(input realtime t);
    return vres_inf * (1.0 - $exp(-(t - t_p2rise) / tau));
  endfunction

  always @(posedge p2) begin
    t_p2rise = $realtime;
    // waveform, one step each T_STEP, until p2 falls or N_TAU time
    // constants have passed (then within exp(-N_TAU) of vres_inf)
    while (p2 && $realtime - t_p2rise < N_TAU * tau) begin
      vres = settled($realtime);
      #(T_STEP);
    end
    if (p2) vres = settled($realtime);
  end

  always @(negedge p2) vres = settled($realtime);   // exact at p2's fall, then held

endmodule
