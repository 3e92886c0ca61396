* ---------------------------------------------------------------------------
* mdac_stage: niala-mdac, 1.5-bit first stage of an 8-bit 50 MS/s pipeline
* ---------------------------------------------------------------------------
* Top level; included by the benches, not listed as a cell.
*
* Ports: vinp vinn voutp voutn vrefp vrefn vcm ibias clk t0 t1 t2 t3 dh dl vdd vss
*   vinp/vinn    differential input, +-0.4 V about vcm
*   voutp/voutn  residue 2*vin - D*(vrefp - vrefn), valid at the end of p2
*                (clk low); shorted while clk is high
*   vrefp/vrefn  0.4 V differential reference about vcm, from the bench
*   vcm          the stage's common mode (sampled amplifier output), an
*                output; the driver builds input and references around it
*   ibias        20 uA bench current; clk: 50 MHz, high = sample (p1)
*   t3..t0       amplifier trim code (binary, t0 LSB, vdd = 1)
*   dh, dl       stage code, held from one decision to the next:
*                dh = vin above +0.1 V, dl = vin above -0.1 V, D = dh + dl - 1
.subckt mdac_stage vinp vinn voutp voutn vrefp vrefn vcm ibias clk t0 t1 t2 t3
+ dh dl vdd vss
* --- bias, clocks, thresholds ----------------------------------------------
XBIAS ibias vbn vcn vcnc vcm vdd vss bias
XCLK  clk p1 p1b p1e p1eb p2 p2b pcmp vdd vss clkgen
XLAD  vrefp vrefn thp thn vss refladder
* --- sub-ADC: +0.1 V comparator (thp/thn), -0.1 V (swapped) ----------------
XCH   vinp vinn thp thn pcmp dhr dhb vdd vss sacomp
XCL   vinp vinn thn thp pcmp dlr dlb vdd vss sacomp
* --- sampling: bootstrapped switches onto the four bottom plates in p1 -----
XBSP  vinp bsp p1 p1b vdd vss bootsw
XBFP  vinp bfp p1 p1b vdd vss bootsw
XBSN  vinn bsn p1 p1b vdd vss bootsw
XBFN  vinn bfn p1 p1b vdd vss bootsw
* --- MDAC: capacitors, switches, reference multiplexer ---------------------
XCAP  vxp vxn bsp bsn bfp bfn mdac_caps
XSW   vxp vxn bsp bsn bfp bfn voutp voutn vrefp vrefn vcm vbn
+     dhr dhb dlr dlb dh dl p1 p1b p1e p1eb p2 p2b vdd vss mdac_sw
* --- residue amplifier -----------------------------------------------------
* vxp drives the amplifier's outn, the stage's voutp (the p-side Cf closes
* its loop there); the 0 V probes between the top plates and the gates are
* where the loop-gain analysis breaks the loop
Vlgp  ap vxp 0
Vlgn  an vxn 0
XAMP  ap an voutn voutp vcn vcnc t0 t1 t2 t3 vdd vss ppfamp
* --- wire loads between blocks ---------------------------------------------
* estimates, length times 0.1 fF/um on Metal2 to Metal4; the drawn blocks
* (mdac_caps, ppfamp) carry their own wiring in their extraction
Cwxp  vxp   vss 6f      $ top plate, caps to amplifier and reset switch, 60 um
Cwxn  vxn   vss 6f      $ the same, n side
Cwop  voutp vss 20f     $ output to Cf switch, short, vcm sample, next stage: 200 um
Cwon  voutn vss 20f     $ the same, n side
Cwbsp bsp   vss 8f      $ Cs bottom plate, sampling switch to multiplexer: 80 um
Cwbsn bsn   vss 8f      $ the same, n side
Cwbfp bfp   vss 8f      $ Cf bottom plate, sampling switch to Cf switch: 80 um
Cwbfn bfn   vss 8f      $ the same, n side
Cwip  vinp  vss 10f     $ input pin to four sampling switches and two comparators: 100 um
Cwin  vinn  vss 10f     $ the same, n side
Cwrp  vrefp vss 15f     $ reference pin to ladder and multiplexer: 150 um
Cwrn  vrefn vss 15f     $ the same, n side
Cwthp thp   vss 5f      $ ladder to both comparators: 50 um
Cwthn thn   vss 5f      $ the same
Cwp1  p1    vss 30f     $ clock to eight bootstrapped switches: 300 um
Cwp1b p1b   vss 30f     $ its complement
Cwp1e p1e   vss 10f     $ clock to the top-plate reset: 100 um
Cwp1eb p1eb vss 10f     $ its complement
Cwp2  p2    vss 20f     $ clock to the Cf switches and the decode: 200 um
Cwp2b p2b   vss 20f     $ its complement
Cwcmp pcmp  vss 10f     $ strobe to both comparators: 100 um
Cwdh  dhr   vss 5f      $ comparator rails to the decode: 50 um each
Cwdhb dhb   vss 5f
Cwdl  dlr   vss 5f
Cwdlb dlb   vss 5f
Cwcm  vcm   vss 10f     $ bias to vcm sample and D = 0 switches: 100 um
Cwbn  vbn   vss 10f     $ bias to the top-plate reset: 100 um
Cwcn  vcn   vss 5f      $ bias to the amplifier: 50 um
Cwcc  vcnc  vss 5f      $ the same
.ends mdac_stage
