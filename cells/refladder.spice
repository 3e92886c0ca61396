* refladder: sub-ADC threshold ladder of the niala-mdac first stage.
* vrefp - 1.5R - thp - 1R - thn - 1.5R - vrefn, so thp - thn = Vref/4
* (0.1 V for Vref = 0.4 V), centred on the reference's common mode.
* Eight equal rppd units (3 : 2 : 3): the ratio rests on matched segments
* and holds over res corners and temperature; only the current (about
* 20 uA at Vref = 0.4 V) moves with the sheet. The current comes from
* vrefp/vrefn (the bench reference), not from vdd.
* Tap source resistance 7.5k || 12.5k = 4.7 kohm. Each tap carries a
* 1 pF cap_cmim to vss: the strobe of the two comparators pulls charge from
* their threshold gates (channel forming, tail swing), which on a bare
* 4.7 kohm tap moves the taps' common mode by tens of mV against the
* low-impedance signal inputs and, through the weak-inversion pair, moves
* the trip point by up to 2x that. 1 pF keeps that error to a few mV and
* recovers with tau = 4.7 ns, i.e. e^-2 in the 10 ns reset.
.subckt refladder vrefp vrefn thp thn vss
* unit: rppd w=1u l=9.5u = 2.5 kohm typ (260 ohm/sq x 9.4 sq + heads);
* w=1u keeps the width-variation share of the ratio error small.
* 3 units (1.5R) from vrefp to thp
xr1 vrefp n1    vss rppd w=1u l=9.5u
xr2 n1    n2    vss rppd w=1u l=9.5u
xr3 n2    thp   vss rppd w=1u l=9.5u
* 2 units (1R) between the taps: thp - thn = 2/8 of Vref
xr4 thp   n3    vss rppd w=1u l=9.5u
xr5 n3    thn   vss rppd w=1u l=9.5u
* 3 units (1.5R) from thn to vrefn
xr6 thn   n4    vss rppd w=1u l=9.5u
xr7 n4    n5    vss rppd w=1u l=9.5u
xr8 n5    vrefn vss rppd w=1u l=9.5u
* tap decoupling: 25.8 um x 25.8 um cap_cmim = 1.0 pF each (1.5 fF/um2)
xct thp vss cap_cmim w=25.8u l=25.8u
xcb thn vss cap_cmim w=25.8u l=25.8u
.ends refladder
