* ---------------------------------------------------------------------------
* refladder: sub-ADC threshold ladder of niala-mdac, 1.5R : 1R : 1.5R of rppd
* ---------------------------------------------------------------------------
*
* Ports: vrefp vrefn thp thn vss
*   vrefp/vrefn  the stage's reference pins; the ladder's current (about
*                20 uA at Vref = 0.4 V) comes from them, not from vdd
*   thp/thn      taps, thp - thn = Vref/4 (0.1 V) about the reference's
*                common mode; 4.7 kohm source resistance each
*   vss          substrate, tap capacitors
*
* Eight equal units (3 : 2 : 3): the ratio rests on matched segments and
* holds over res corners and temperature. The 1 pF on each tap holds the
* strobe's kick to a few mV and recovers with tau = 4.7 ns, e^-2 within the
* 10 ns reset (Design review table, cell notes: refladder).
.subckt refladder vrefp vrefn thp thn vss
* --- 1.5R: vrefp to thp ----------------------------------------------------
xr1 vrefp n1    vss rppd     w=1u    l=9.5u  $ unit 2.5 kohm typ: 260 ohm/sq, 9.4 sq and heads
xr2 n1    n2    vss rppd     w=1u    l=9.5u  $ w 1 um: small width share of the ratio error
xr3 n2    thp   vss rppd     w=1u    l=9.5u  $ unit
* --- 1R: between the taps, thp - thn = 2/8 of Vref -------------------------
xr4 thp   n3    vss rppd     w=1u    l=9.5u  $ unit
xr5 n3    thn   vss rppd     w=1u    l=9.5u  $ unit
* --- 1.5R: thn to vrefn ----------------------------------------------------
xr6 thn   n4    vss rppd     w=1u    l=9.5u  $ unit
xr7 n4    n5    vss rppd     w=1u    l=9.5u  $ unit
xr8 n5    vrefn vss rppd     w=1u    l=9.5u  $ unit
* --- tap decoupling --------------------------------------------------------
xct thp   vss       cap_cmim w=25.8u l=25.8u $ 1.0 pF (1.5 fF/um2): takes the strobe's kick
xcb thn   vss       cap_cmim w=25.8u l=25.8u $ the same, thn
.ends refladder
