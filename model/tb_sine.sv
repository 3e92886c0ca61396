// --------------------------------------------------------------------------
// tb_sine: coherent near-Nyquist sine through the stage model
// --------------------------------------------------------------------------
// One conversion a clock period: p1 (sample), a non-overlap, p2 (amplify),
// a non-overlap. Writes one line a conversion to +out=FILE:
//   k  vin  dh  dl  vres
// (vin at p1's fall, vres at p2's fall) and prints the model's terms as
// "name = value" lines. The stage's own plusargs (+a0=..., see mdac_stage)
// pass through to it; +vref also sets the full scale here.

module tb_sine;
  timeunit 1s; timeprecision 1fs;       // SI seconds, local to this module
  import mdac_args::*;

  // --- parameters -----------------------------------------------------------
  integer n, m, fd, k;
  real    vref, amp_dbfs, amp, fs, t_clk, t_p2, t_nov, t_p1;
  string  out;

  // --- sources --------------------------------------------------------------
  reg  p1 = 1'b0, p2 = 1'b0;
  real vin = 0.0;

  // --- DUT ------------------------------------------------------------------
  wire real vres;
  wire      dh, dl;

  mdac_stage dut (.p1(p1), .p2(p2), .vin(vin), .vres(vres), .dh(dh), .dl(dl));

  // --- helpers --------------------------------------------------------------
  function automatic integer gcd(input integer a, input integer b);
    integer r;
    while (b != 0) begin r = a % b; a = b; b = r; end
    return a;
  endfunction

  // largest odd bin below n/2 that is coprime with n: near Nyquist, every
  // sample at its own phase
  function automatic integer near_nyquist(input integer n);
    integer b;
    for (b = (n - 1) / 2; b > 0; b = b - 1)
      if (b % 2 == 1 && 2 * b < n && gcd(b, n) == 1) return b;
    return 0;
  endfunction

  // --- control --------------------------------------------------------------
  initial begin
    n        = int_arg ("n",        4096);
    m        = int_arg ("m",        near_nyquist(n));
    vref     = real_arg("vref",     0.4);      // full scale +-vref differential
    amp_dbfs = real_arg("amp_dbfs", -0.5);
    fs       = real_arg("fs",       50e6);
    t_p2     = real_arg("t_p2",     9.0e-9);   // settling time the stage is given
    t_nov    = real_arg("t_nov",    0.25e-9);
    if (!$value$plusargs("out=%s", out) || out == "")
      $fatal(1, "tb_sine: +out=FILE is required");

    if (n < 16 || m < 1 || 2 * m >= n || m % 2 != 1 || gcd(m, n) != 1)
      $fatal(1, "tb_sine: bin m = %0d not odd, below n/2 and coprime with n = %0d",
             m, n);
    if (amp_dbfs > 0.0 || fs <= 0.0 || t_p2 <= 0.0 || t_nov <= 0.0)
      $fatal(1, "tb_sine: amp_dbfs above 0, or fs, t_p2, t_nov not positive");
    amp   = vref * 10.0 ** (amp_dbfs / 20.0);
    t_clk = 1.0 / fs;
    t_p1  = t_clk - t_p2 - 2.0 * t_nov;
    if (t_p1 <= 0.0)
      $fatal(1, "tb_sine: t_p2 + 2 t_nov leave no p1 in a period of %g s", t_clk);

    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb_sine: cannot write %s", out);
    $fwrite(fd, "# k vin dh dl vres (n = %0d, m = %0d)\n", n, m);

    for (k = 0; k < n; k = k + 1) begin
      // the stage reads vin only at p1's fall: the sine's value there
      vin = amp * $sin(2.0 * 3.14159265358979323846 *
                       ((1.0 * ((longint'(m) * k) % n)) + m * t_p1 / t_clk) / n);
      p1 = 1'b1;  #(t_p1);
      p1 = 1'b0;  #(t_nov);
      p2 = 1'b1;  #(t_p2);
      p2 = 1'b0;  #(t_nov / 2.0);           // vres held since p2's fall
      $fwrite(fd, "%0d %.9e %0d %0d %.9e\n", k, vin, dh, dl, vres);
      #(t_nov / 2.0);
    end
    $fclose(fd);

    // --- probes: the model's terms and the bench's settings -----------------
    $display("n = %0d", n);
    $display("m = %0d", m);
    $display("amp_v = %.9g", amp);
    $display("fs_hz = %.9g", fs);
    $display("t_p2_ns = %.6g", t_p2 * 1e9);
    $display("vref = %.9g", dut.vref);
    $display("g_cap = %.9g", dut.g_cap);
    $display("beta = %.9g", dut.beta);
    $display("loop_err = %.9g", dut.loop_err);
    $display("g = %.9g", dut.g);
    $display("settle_factor = %.9g", $exp(-t_p2 / dut.tau));
    $display("g_eff = %.9g", dut.g * (1.0 - $exp(-t_p2 / dut.tau)));
    $display("k_ref = %.9g", dut.k_ref);
    $display("ktc_sigma_uv = %.9g", dut.ktc_sigma * 1e6);
    $display("vth_h = %.9g", dut.vth_h);
    $display("vth_l = %.9g", dut.vth_l);
    $finish(0);
  end
endmodule
