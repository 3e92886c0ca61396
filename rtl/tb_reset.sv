// --------------------------------------------------------------------------
// tb_reset: reset test of the stage logic
// --------------------------------------------------------------------------
// rst_n is asserted while every other input is x or toggling, then released
// before p2's first fall. Every output bit (trim[3:0], d[1:0]) that reads x
// or z is counted, at three instants in reset and three after it; prints
// reset_unknowns = N.

`timescale 1ns/1ps

module tb_reset;

  // ---- parameters ----------------------------------------------------------
  localparam int N_INSTANTS = 6;    // instants at which the outputs are read
  localparam int SEED       = 7;    // toggling pattern in reset

  // ---- signals -------------------------------------------------------------
  logic       rst_n, trim_ld, p2, dh, dl;
  logic [3:0] trim_in, trim;
  logic [1:0] d;

  int unknowns = 0;
  int instants = 0;
  int seed     = SEED;

  // ---- DUT -----------------------------------------------------------------
  mdac_ctrl dut (.rst_n(rst_n), .trim_ld(trim_ld), .trim_in(trim_in),
                 .p2(p2), .dh(dh), .dl(dl), .trim(trim), .d(d));

  // ---- probe: count x or z output bits ---------------------------------------
  task automatic probe(input string when);
    logic [5:0] q;
    q = {trim, d};
    instants++;
    for (int i = 0; i < 6; i++)
      if (q[i] !== 1'b0 && q[i] !== 1'b1) begin
        unknowns++;
        $display("UNKNOWN %0t, %s: trim %b d %b", $realtime, when, trim, d);
      end
  endtask

  // a random 0, 1 or x
  function automatic logic rx();
    int r;
    r = $urandom(seed) % 3;
    seed++;
    return (r == 0) ? 1'b0 : (r == 1) ? 1'b1 : 1'bx;
  endfunction

  // ---- stimulus ------------------------------------------------------------
  initial begin
    $timeformat(-9, 2, " ns", 0);
    {rst_n, trim_ld, p2, dh, dl} = 'x;
    trim_in = 'x;
    #(1.0) rst_n = 0;

    // in reset: clocks, data and strobe toggle through 0, 1 and x
    for (int i = 0; i < 40; i++) begin
      #(0.5) {trim_ld, p2, dh, dl} = {rx(), rx(), rx(), rx()};
      trim_in = {rx(), rx(), rx(), rx()};
      if (i == 5 || i == 20 || i == 39) probe("in reset");
    end

    // release with p2 high and the strobe low; data stay unknown
    {trim_ld, p2} = 2'b01;
    {dh, dl} = 'x;
    trim_in = 'x;
    #(1.0) rst_n = 1;
    #(0.1) probe("just after release");
    #(2.0) probe("after release");
    #(2.0) probe("just before p2's first fall");
    #(0.1) p2 = 0;

    if (instants != N_INSTANTS) begin
      unknowns++;
      $display("UNKNOWN %0d instants read, not %0d", instants, N_INSTANTS);
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
