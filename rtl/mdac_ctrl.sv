// --------------------------------------------------------------------------
// mdac_ctrl: trim register and stage-code register of the MDAC stage
// --------------------------------------------------------------------------
// trim   4-bit trim code of the amplifier's divider; reset to 1000 (code 8,
//        the middle code), parallel load on the rising edge of trim_ld
// d      stage code d = dh + dl from the held decisions, taken on the falling
//        edge of p2: 00 = D -1, 01 = D 0, 10 = D +1; reset to 01 (D 0)
// rst_n  asynchronous, active low, on both registers

`timescale 1ns/1ps

module mdac_ctrl (
  input  wire        rst_n,     // asynchronous reset, active low
  input  wire        trim_ld,   // trim load strobe: the trim register's clock
  input  wire  [3:0] trim_in,   // trim code to load
  input  wire        p2,        // amplify phase: d taken on its fall
  input  wire        dh,        // held decision, vin above +Vref/4
  input  wire        dl,        // held decision, vin above -Vref/4
  output logic [3:0] trim,      // trim code to the divider
  output logic [1:0] d          // stage code, D = d - 1
);

  // ---- trim register ------------------------------------------------------
  always_ff @(posedge trim_ld or negedge rst_n)
    if (!rst_n) trim <= 4'b1000;  // middle code until the trim loads its own
    else        trim <= trim_in;

  // ---- stage-code register ------------------------------------------------
  // d = dh + dl, a half adder. The thermometer pair never gives dh 1 with
  // dl 0 (above +Vref/4 but not above -Vref/4); the sum maps that pair to
  // 01 (D 0), the middle band's code, which subtracts no reference.
  always_ff @(negedge p2 or negedge rst_n)
    if (!rst_n) d <= 2'b01;       // D 0 until the first p2 fall
    else        d <= {dh & dl, dh ^ dl};

endmodule
