* clkgen: two-phase non-overlapping clock with an early phase and a comparator
* strobe, built only from sg13g2_stdcell gates.
*
* ports: clk p1 p1b p1e p1eb p2 p2b pcmp vdd vss
*   clk high selects the sampling phase p1, clk low the amplification phase p2.
*
* Core: two cross-coupled NOR2, a1 (phase 1) and a2 (phase 2). Each takes the
* clock and the other phase's final output (with its full load) through a
* delay cell, so a phase starts only after the other has fallen at the pin:
* the non-overlap holds whatever the load does to the output edge. The late
* input (f1, f2) sits on the NOR's outer PMOS (pin A), the slower position.
* Early phase: p1e follows a1; p1 = p1e or p1e delayed (nand of the inverted
* signals), so p1 rises with p1e and falls a delay-cell time later.
* Pairs: a true output and its complement differ by one inversion; the path
* with one stage less gets the slower pre-driver, so their edges line up
* within 35 ps (typ).
* Delays (bench, five corners): non-overlap 0.25 to 0.61 ns, p1e lead 0.21 to
* 0.49 ns; every stdcell delay here spreads by 2.3 to 2.5 between fast_cold
* and slow_hot, so a 0.2 to 0.4 ns window (a factor 2) cannot be held by gate
* delays alone; the fast end is kept (bottom-plate sampling needs the lead).
* Drivers: inv_16 for the 150 fF of p1 and p1b, inv_8 for the 100 fF of p2
* and p2b, inv_4 for the 30 fF of p1e, p1eb and pcmp: every edge under 100 ps
* at typ. The loads alone take 590 fF x 1.2 V x 50 MHz = 35 uA.

.subckt clkgen clk p1 p1b p1e p1eb p2 p2b pcmp vdd vss

xckb  ckb clk vdd vss sg13g2_inv_1

* non-overlap core; f1, f2 are the final p1, p2 delayed (sd2: 0.18 ns typ,
* sd1: 0.10 ns typ; the p1 side already has two more gate stages than p2's)
xa1   a1 f2 ckb vdd vss sg13g2_nor2_1
xa2   a2 f1 clk vdd vss sg13g2_nor2_1
xf1   f1 p1 vdd vss sg13g2_dlygate4sd2_1
xf2   f2 p2 vdd vss sg13g2_dlygate4sd1_1

* p1e group: four stages from a1 to p1e (as to p1), three to p1eb and pcmp.
* e1n is an inv_1 and slow on purpose: it delays p1e (and p1) so p1e rises
* with p1; e1q, p1e's extra stage, is fast so p1eb and pcmp stay in step.
xe1   e1n a1 vdd vss sg13g2_inv_1
xe2   e1p e1n vdd vss sg13g2_inv_2
xe3   e1q e1p vdd vss sg13g2_inv_4
xe4   p1e e1q vdd vss sg13g2_inv_4
xe5   p1eb e1p vdd vss sg13g2_inv_4
xe6   pcmp e1p vdd vss sg13g2_inv_4

* p1 group: pp = nand(e1n, e1n delayed) = p1e or p1e delayed; the delay
* (dlygate4sd2 plus buf_1, about 0.24 ns typ) sets p1e's lead.
* p1 (two stages from pp) has a weak inv_2 pre-driver into the inv_16; p1b
* (three stages) has inv_2 then inv_4: both arrive together.
xd1   e1c e1n vdd vss sg13g2_dlygate4sd2_1
xd2   e1d e1c vdd vss sg13g2_buf_1
xl1   pp e1n e1d vdd vss sg13g2_nand2_2
xl2   l1 pp vdd vss sg13g2_inv_2
xo1   p1 l1 vdd vss sg13g2_inv_16
xl3   k1 pp vdd vss sg13g2_inv_2
xl4   m1 k1 vdd vss sg13g2_inv_4
xo2   p1b m1 vdd vss sg13g2_inv_16

* p2 group: a2 has p2's polarity. p2: inv_2, inv_8 (two stages);
* p2b: inv_2, inv_4, inv_8 (three stages, lighter pre-drivers).
xn2   n2 a2 vdd vss sg13g2_inv_2
xo3   p2 n2 vdd vss sg13g2_inv_8
xn3   q2 a2 vdd vss sg13g2_inv_2
xn4   r2 q2 vdd vss sg13g2_inv_4
xo4   p2b r2 vdd vss sg13g2_inv_8

.ends clkgen
