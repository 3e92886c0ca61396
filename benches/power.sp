niala-mdac power: supply current of the stage at the middle trim code
* The stage under test and its load (a copy on the inverted clock, its
* outputs loaded by 0.6 pF each) on separate supplies: power.idd_ma is the
* mean current of the stage's own supply, its 20 uA bias current included,
* over 4 periods of a 22.22 MHz sine of 0.7 V peak-to-peak differential
* (4 periods = 9 clock cycles, so the mean spans whole conversions), after
* 40 ns of start-up. Trim at the middle code 1000. The supplies ramp from
* zero (the stage's bootstrapped and latching nodes have no unique
* operating point), so the transient starts from rest (uic).
.include cells/mdac_stage.spice
Vdd vdd 0 PWL(0 0 2n {vdd})
Vddl vddl 0 PWL(0 0 2n {vdd})
Ib vdd ibias PWL(0 0 2n 20u)
Ibl vddl libias PWL(0 0 2n 20u)
Vclk clk 0 PULSE(0 {vdd} 0 50p 50p 9.95n 20n)
Vclkn clkn 0 PULSE({vdd} 0 0 50p 50p 9.95n 20n)
Vd vd 0 SIN(0 0.175 22.2222222Meg 40n)
Evp vinp vcm vd 0 1
Evn vinn vcm vd 0 -1
Vr vr 0 0.2
Erp vrefp vcm vr 0 1
Ern vrefn vcm vr 0 -1
Elrp lrefp lvcm vr 0 1
Elrn lrefn lvcm vr 0 -1
Vt3 t3 0 {vdd}
XDUT vinp vinn voutp voutn vrefp vrefn vcm ibias clk 0 0 0 t3 dh dl vdd 0 mdac_stage
XLD voutp voutn lop lon lrefp lrefn lvcm libias clkn 0 0 0 vddl ldh ldl vddl 0 mdac_stage
Clop lop 0 0.6p
Clon lon 0 0.6p
.tran 0.1n 220n uic
.control
save i(vdd) v(voutp) v(voutn)
run
meas tran iavg avg i(vdd) from=40n to=220n > /dev/null
let idd_ma = -iavg*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
