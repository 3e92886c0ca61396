// --------------------------------------------------------------------------
// tb_mdac_ctrl: self-checking bench of the stage logic around the stage model
// --------------------------------------------------------------------------
// mdac_stage (real-number model) decides on p1's fall; mdac_ctrl takes its
// held decisions on p2's fall. The bench computes its own expectation from
// vin and prints failures = N, with a line for each failure.

`timescale 1ns/1ps

module tb_mdac_ctrl;

  // ---- parameters ----------------------------------------------------------
  localparam real T_CONV  = 20.0;   // ns, 50 MS/s
  localparam real T_NOV   = 0.25;   // ns, non-overlap of p1 and p2
  localparam real T_P2    = 9.0;    // ns, p2 width (the settling time left)
  localparam real VREF    = 0.4;    // V, differential reference
  localparam real VTH     = 0.1;    // V, comparator thresholds +-Vref/4
  localparam real GUARD   = 0.010;  // V, inputs kept this far from a threshold
  localparam real VRES_TOL = 0.020; // V, residue against 2 vin - D Vref
  localparam int  N_RAMP  = 81;     // ramp points over -0.4 .. +0.4 V
  localparam int  N_SINE  = 64;     // sine points, 29 cycles: near Nyquist
  localparam int  M_SINE  = 29;
  // checks: reset 4, loads 6*2, ramp 81*3, sine 64*3, guard band 8*3,
  // pairs 4, mid-run reset 3 + 4 + 2 + 16*3; any other count is a failure
  localparam int  N_CHECKS = 536;

  // ---- signals -------------------------------------------------------------
  logic       p1, p2, rst_n, trim_ld;
  logic [3:0] trim_in, trim;
  logic [1:0] d;
  logic       m_dh, m_dl;           // the model's held decisions
  logic       f_on, f_dh, f_dl;     // the bench's own pair, in place of the model's
  wire        dh = f_on ? f_dh : m_dh;
  wire        dl = f_on ? f_dl : m_dl;
  real        vin, vres;

  real        t_list[2]    = '{-VTH, VTH};                 // thresholds
  logic [3:0] codes[6]     = '{4'b0000, 4'b1111, 4'b0101, 4'b1010, 4'b1000, 4'b0011};
  logic [1:0] pairs[4]     = '{2'b00, 2'b01, 2'b11, 2'b10};   // dh dl
  logic [1:0] pair_code[4] = '{2'b00, 2'b01, 2'b10, 2'b01};   // 10 maps to D 0

  int failures = 0;
  int checks   = 0;
  int conv     = 0;

  // ---- DUT -----------------------------------------------------------------
  mdac_stage stage (.p1(p1), .p2(p2), .vin(vin), .vres(vres), .dh(m_dh), .dl(m_dl));

  mdac_ctrl dut (.rst_n(rst_n), .trim_ld(trim_ld), .trim_in(trim_in),
                 .p2(p2), .dh(dh), .dl(dl), .trim(trim), .d(d));

  // ---- checks --------------------------------------------------------------
  task automatic check_bits(input string what, input logic [3:0] got,
                            input logic [3:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %0t, conversion %0d: %s reads %b, expected %b",
               $realtime, conv, what, got, want);
    end
  endtask

  // expected stage code of an input: d = dh + dl, thresholds +-Vref/4
  function automatic logic [1:0] code_of(input real v);
    return (v > VTH) + (v > -VTH);
  endfunction

  // ---- one conversion ------------------------------------------------------
  // p1 high samples v, p2 high amplifies; d must keep the last code through
  // p2 and take this one at p2's fall; vres must match the code.
  logic [1:0] d_prev = 2'b01;

  task automatic convert(input real v);
    logic [1:0] want;
    real        vexp;
    conv++;
    want = code_of(v);
    vin  = v;
    #(T_NOV) p1 = 1;
    #(T_CONV/2 - 2*T_NOV) p1 = 0;
    #(T_NOV) p2 = 1;
    #(T_P2 / 2);
    check_bits("d in p2 (last code)", {2'b00, d}, {2'b00, d_prev});
    #(T_P2 / 2) p2 = 0;
    #(0.1);
    check_bits("d after p2 fall", {2'b00, d}, {2'b00, want});
    vexp = 2.0 * v - (real'(want) - 1.0) * VREF;
    checks++;
    if (vres > vexp + VRES_TOL || vres < vexp - VRES_TOL
        || vres > VREF + VRES_TOL || vres < -VREF - VRES_TOL) begin
      failures++;
      $display("FAIL %0t, conversion %0d: vres %.4f V with d %b, expected %.4f V (vin %.4f V)",
               $realtime, conv, vres, d, vexp, v);
    end
    d_prev = want;
    #(T_CONV - T_CONV/2 - T_P2 - 0.1);
  endtask

  // an input moved at least GUARD away from either threshold
  function automatic real guarded(input real v);
    real t;
    foreach (t_list[i]) begin
      t = t_list[i];
      if (v > t - GUARD && v < t + GUARD) v = (v < t) ? t - GUARD : t + GUARD;
    end
    return v;
  endfunction

  // ---- trim load -----------------------------------------------------------
  task automatic load_trim(input logic [3:0] code);
    trim_in = code;
    #(5.0) trim_ld = 1;
    #(0.1) check_bits("trim after load", trim, code);
    #(4.9) trim_ld = 0;
    trim_in = ~code;                         // no strobe: trim must hold
    #(5.0) check_bits("trim held without strobe", trim, code);
  endtask

  // ---- stimulus ------------------------------------------------------------
  initial begin
    $timeformat(-9, 2, " ns", 0);
    p1 = 0; p2 = 0; trim_ld = 0; trim_in = 4'b0000;
    f_on = 0; f_dh = 0; f_dl = 0;
    vin = 0.0; rst_n = 1;

    // reset at start: values while held and after release, before p2 falls
    #(1.0) rst_n = 0;
    #(1.0) check_bits("trim in reset", trim, 4'b1000);
    check_bits("d in reset", {2'b00, d}, 4'b0001);
    #(1.0) rst_n = 1;
    #(1.0) check_bits("trim after reset", trim, 4'b1000);
    check_bits("d after reset", {2'b00, d}, 4'b0001);

    // parallel load of several codes; the last is not the reset value
    foreach (codes[i]) load_trim(codes[i]);

    // ramp over the full scale
    for (int i = 0; i < N_RAMP; i++)
      convert(guarded(-VREF + 2.0 * VREF * i / (N_RAMP - 1)));

    // near-Nyquist sine, 0.39 V peak
    for (int i = 0; i < N_SINE; i++)
      convert(guarded(0.39 * $sin(2.0 * 3.14159265358979 * M_SINE * i / N_SINE)));

    // inputs just outside the guard band on both sides of both thresholds
    foreach (t_list[i]) begin
      convert(t_list[i] - GUARD); convert(t_list[i] + GUARD);
      convert(t_list[i] + GUARD); convert(t_list[i] - GUARD);
    end

    // all four decision pairs from the bench, the impossible 10 too
    f_on = 1;
    foreach (pairs[i]) begin
      conv++;
      {f_dh, f_dl} = pairs[i];
      #(T_CONV/2) p2 = 1;
      #(T_P2) p2 = 0;
      #(0.1) check_bits($sformatf("d of pair dh dl %b", pairs[i]), {2'b00, d}, {2'b00, pair_code[i]});
      #(T_CONV/2 - T_P2 - 0.1);
    end
    f_on = 0;
    d_prev = d;

    // reset in the middle of a run: in p2 of a +1 conversion
    convert(0.3);
    conv++;
    vin = 0.3;
    #(T_NOV) p1 = 1; #(T_CONV/2 - 2*T_NOV) p1 = 0; #(T_NOV) p2 = 1;
    #(2.0) rst_n = 0;
    #(0.1) check_bits("d in reset mid-run", {2'b00, d}, 4'b0001);
    check_bits("trim in reset mid-run", trim, 4'b1000);
    #(2.0) rst_n = 1;
    #(T_P2 - 4.1) p2 = 0;
    #(0.1) check_bits("d at the first p2 fall after reset", {2'b00, d}, 4'b0010);
    check_bits("trim after reset mid-run", trim, 4'b1000);
    #(T_CONV/2 - T_P2 - 0.1 - T_NOV);
    d_prev = 2'b10;
    load_trim(4'b0110);
    for (int i = 0; i < 16; i++) convert(guarded(-0.35 + 0.05 * i));

    if (checks != N_CHECKS) begin
      failures++;
      $display("FAIL %0d checks ran, not %0d", checks, N_CHECKS);
    end
    $display("checks run: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
