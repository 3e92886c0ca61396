// ===========================================================================
// tb_step: one long p2 of the stage model, its residue at every step
// ===========================================================================
// vin = 0.05 V (D = 0) sampled at 10 ns; p2 from 10.25 ns to 40.25 ns.
// Writes "t vres" (s from p2's rise, V) each time vres moves, to +out=FILE,
// and prints vres_inf and the residue at p2's fall.

module tb_step;
  timeunit 1s; timeprecision 1fs;       // SI seconds, local to this module
  reg  p1 = 1'b1, p2 = 1'b0;
  real vin = 0.05;
  wire real vres;
  wire      dh, dl;
  integer   fd;
  string    out;
  realtime  t_rise;

  mdac_stage dut (.p1(p1), .p2(p2), .vin(vin), .vres(vres), .dh(dh), .dl(dl));

  always @(vres) if (p2) $fwrite(fd, "%.9e %.9e\n", $realtime - t_rise, vres);

  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_step: +out=FILE is required");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb_step: cannot write %s", out);
    #(10e-9)    p1 = 1'b0;
    #(0.25e-9)  t_rise = $realtime;  p2 = 1'b1;
    #(30e-9)    p2 = 1'b0;
    #(0.1e-9);
    $fclose(fd);
    $display("vres_inf = %.9e", dut.vres_inf);
    $display("vres_end = %.9e", vres);
    $finish(0);
  end
endmodule
