niala-mdac power: supply current of the stage at the middle trim code
* ---------------------------------------------------------------------------
* power: mean supply current of the stage in the two-stage bench
* ---------------------------------------------------------------------------
* The stage under test and its load (a copy on the inverted clock, its
* outputs loaded by 0.6 pF each) on separate supplies (review F5).
* power.idd_ma is the mean current of the stage's own supply, its 20 uA
* bias current included, over 4 periods of a 22.22 MHz sine of 0.7 V
* peak-to-peak differential (4 periods = 9 clock cycles, so the mean spans
* whole conversions), after 40 ns of start-up. Trim at the middle code 1000
* in both stages.
* Driver as in the two-stage bench of the trim: input through 25 ohm a side,
* references through 10 ohm a side with 20 pF to ground at the stage's
* pins, clock through 50 ohm with 50 ps edges; input and references built
* about each stage's own vcm pin by sources referred to ground that read
* v(vcm) and draw nothing from it.
* The supplies ramp from zero (the stage's bootstrapped and latching nodes
* have no unique operating point), so the transient starts from rest
* (uic); the bias currents follow from 1 ns to 3 ns, once the supplies are
* half way up.

* --- includes --------------------------------------------------------------
.include cells/mdac_stage.spice

* --- sources: supplies and bias currents -----------------------------------
Vdd   vdd    0 PWL(0 0 2n {vdd})
Vddl  vddl   0 PWL(0 0 2n {vdd})
Ib    vdd    ibias  PWL(0 0 1n 0 3n 20u)
Ibl   vddl   libias PWL(0 0 1n 0 3n 20u)

* --- sources: clock, input, references -------------------------------------
Vclk  clk_s  0 PULSE(0 {vdd} 0 50p 50p 9.95n 20n)
Vclkn clkn_s 0 PULSE({vdd} 0 0 50p 50p 9.95n 20n)
Vd    vd     0 SIN(0 0.175 22.2222222Meg 40n)
Bvp   vinp_s  0 V = v(vcm) + v(vd)
Bvn   vinn_s  0 V = v(vcm) - v(vd)
Brp   vrefp_s 0 V = v(vcm) + 0.2
Brn   vrefn_s 0 V = v(vcm) - 0.2
Blrp  lrefp_s 0 V = v(lvcm) + 0.2
Blrn  lrefn_s 0 V = v(lvcm) - 0.2

* --- sources: trim, the middle code 1000 in both stages --------------------
Vt0   t0     0 0
Vt1   t1     0 0
Vt2   t2     0 0
Vt3   t3     0 {vdd}
Vlt0  lt0    0 0
Vlt1  lt1    0 0
Vlt2  lt2    0 0
Vlt3  lt3    0 {vdd}

* --- sources: driver impedances --------------------------------------------
Rinp  vinp_s  vinp  25               $ input, each side
Rinn  vinn_s  vinn  25
Rrp   vrefp_s vrefp 10               $ references, each side
Rrn   vrefn_s vrefn 10
Crp   vrefp   0     20p              $ decoupling at the stage's pins
Crn   vrefn   0     20p
Rlrp  lrefp_s lrefp 10               $ the load stage's references
Rlrn  lrefn_s lrefn 10
Clrp  lrefp   0     20p
Clrn  lrefn   0     20p
Rclk  clk_s   clk   50               $ clock
Rclkn clkn_s  clkn  50

* --- DUT: stage under test and its load ------------------------------------
XDUT  vinp  vinn  voutp voutn vrefp vrefn vcm  ibias  clk  t0  t1  t2  t3  dh  dl  vdd  0 mdac_stage
XLD   voutp voutn lop   lon   lrefp lrefn lvcm libias clkn lt0 lt1 lt2 lt3 ldh ldl vddl 0 mdac_stage
Clop  lop   0 0.6p                   $ the load stage's own load, a side
Clon  lon   0 0.6p

* --- control ---------------------------------------------------------------
.tran 0.1n 220n uic
.control
save i(vdd) v(voutp) v(voutn)
run
meas tran iavg avg i(vdd) from=40n to=220n > /dev/null
let idd_ma = -iavg*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
