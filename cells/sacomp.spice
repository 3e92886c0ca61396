* ---------------------------------------------------------------------------
* sacomp: StrongARM sub-ADC comparator of niala-mdac, threshold pair built in
* ---------------------------------------------------------------------------
*
* Ports: inp inn thp thn clk outp outn vdd vss
*   inp/inn    stage input
*   thp/thn    ladder taps; side a takes inp and thn, side b inn and thp, so
*              the decision flips at inp - inn = thp - thn
*   clk        strobe; low: reset (tail off, oa/ob at vdd, outp = outn = 0);
*              high: decide
*   outp/outn  outp high when inp - inn > thp - thn, else outn; the rails
*              differ only once decided (review F7)
*
* NMOS inputs: the only type that conducts over the whole 0.45 to 0.75 V
* vcm window at every corner. Reset switches on oa/ob only; the kick of the
* strobe on the taps is taken by the ladder's 1 pF. Derivations: Design
* review table, cell notes (sacomp). Matched devices are separate instances
* (no m), each with its own mismatch draw. Clock load about 14 fF; about
* 4 uA from vdd at 50 MHz.
* junctions: kit finger geometry, 0.34 um end and 0.38 um shared diffusion
.subckt sacomp inp inn thp thn clk outp outn vdd vss
* --- tail switch -----------------------------------------------------------
xmt  tail clk vss  vss sg13_lv_nmos w=8u   l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ tail under 30 mV 0.1 ns into the strobe
* --- input and threshold pairs ---------------------------------------------
xm1a xa   inp tail vss sg13_lv_nmos w=4u   l=0.5u  ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ L 0.5 um: lowest Vt, 3.9 uA/um at 0.45 V slow_cold
xm1b xa   thn tail vss sg13_lv_nmos w=4u   l=0.5u  ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ W*L 2 um2: sigma(Vt) 2.8 mV a device
xm2a xb   inn tail vss sg13_lv_nmos w=4u   l=0.5u  ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ both pairs: 3 sigma 27 mV, budget 40 mV
xm2b xb   thp tail vss sg13_lv_nmos w=4u   l=0.5u  ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ threshold twin of xm1a
* --- latch -----------------------------------------------------------------
xm3a oa   ob  xa   vss sg13_lv_nmos w=1u   l=0.3u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ L 0.3 um: tau 86 ps slow_cold (200 ps at 0.13 um)
xm3b ob   oa  xb   vss sg13_lv_nmos w=1u   l=0.3u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1 um keeps oa/ob light
xm4a oa   ob  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ lifts the losing node back to vdd
xm4b ob   oa  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ the same, side b
* --- reset -----------------------------------------------------------------
xr1a oa   clk vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ oa at 90 % of vdd within 1 ns, slow_cold
xr1b ob   clk vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ the same, ob
* --- output inverters: low while oa/ob are precharged ----------------------
xipn outp oa  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 10 fF load: 50 ps fast_cold, 125 ps slow_cold
xipp outp oa  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ about 2 fF on oa
xinn outn ob  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ the same, outn
xinp outn ob  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ the same, outn
.ends sacomp
