* mdac_stage: niala-mdac, the 1.5-bit first stage of an 8-bit 50 MS/s
* pipelined ADC (top level; included by the benches, not listed as a cell)
*
* Ports: vinp vinn voutp voutn vrefp vrefn vcm ibias clk t0 t1 t2 t3 dh dl vdd vss
*   vinp/vinn: differential input, +-0.4 V about vcm.
*   voutp/voutn: residue vres = 2*vin - D*(vrefp - vrefn), valid at the end of
*     p2 (clk low); the outputs are shorted while clk is high.
*   vrefp/vrefn: 0.4 V differential reference about vcm, from the bench.
*   vcm: the stage's common mode (bias replica), an output; the driver builds
*     the input and the references around it.
*   ibias: 20 uA bench current; clk: 50 MHz, high = sample (p1).
*   t3..t0: amplifier trim code (binary, t0 LSB, vdd = 1).
*   dh, dl: stage code, held from one decision to the next: dh = vin above
*     +0.1 V, dl = vin above -0.1 V, D = dh + dl - 1.
.subckt mdac_stage vinp vinn voutp voutn vrefp vrefn vcm ibias clk t0 t1 t2 t3
+ dh dl vdd vss
XBIAS ibias vbn vcn vcm vdd vss bias
XCLK clk p1 p1b p1e p1eb p2 p2b pcmp vdd vss clkgen
XLAD vrefp vrefn thp thn vss refladder
* sub-ADC: +0.1 V comparator (thresholds thp/thn) and -0.1 V (swapped)
XCH vinp vinn thp thn pcmp dhr dhb vdd vss sacomp
XCL vinp vinn thn thp pcmp dlr dlb vdd vss sacomp
* bootstrapped sampling switches onto the four bottom plates in p1
XBSP vinp bsp p1 p1b vdd vss bootsw
XBFP vinp bfp p1 p1b vdd vss bootsw
XBSN vinn bsn p1 p1b vdd vss bootsw
XBFN vinn bfn p1 p1b vdd vss bootsw
XCAP vxp vxn bsp bsn bfp bfn mdac_caps
XSW vxp vxn bsp bsn bfp bfn voutp voutn vrefp vrefn vcm vbn
+ dhr dhb dlr dlb dh dl p1 p1b p1e p1eb p2 p2b vdd vss mdac_sw
* residue amplifier: vxp drives the amplifier's outn, which is the stage's
* voutp (the p-side Cf closes its loop there)
XAMP vxp vxn voutn voutp vcn t0 t1 t2 t3 vdd vss ppfamp
.ends mdac_stage
