* ---------------------------------------------------------------------------
* clkgen: non-overlapping phases, early phase and strobe of niala-mdac
* ---------------------------------------------------------------------------
*
* Ports: clk p1 p1b p1e p1eb p2 p2b pcmp vdd vss
*   clk        bench clock; high selects p1 (sample), low p2 (amplify)
*   p1/p1b     sampling phase and complement (150 fF each)
*   p1e/p1eb   early phase: falls before p1 (bottom-plate sampling), 30 fF
*   p2/p2b     amplification phase and complement (100 fF each)
*   pcmp       comparator strobe, rises a gate after p1's fall (30 fF): the
*              comparators' kickback on the input pins comes after the
*              top plates have let go (Design failures, item 41)
*
* sg13g2_stdcell gates only. Each phase starts only once the other has
* fallen at its pin (cross-coupled NOR2 fed back from the final outputs),
* whatever the load does to the edge. A true output and its complement
* line up within 35 ps (typ). Bench clkgen, five corners: non-overlap 0.25
* to 0.61 ns, p1e lead 0.21 to 0.49 ns; the fast end is kept (Design
* failures, item 26). Derivation: Design review table, cell notes (clkgen).
* The loads alone take 590 fF x 1.2 V x 50 MHz = 35 uA.
.subckt clkgen clk p1 p1b p1e p1eb p2 p2b pcmp vdd vss
* --- clock inverse ---------------------------------------------------------
xckb ckb  clk      vdd vss sg13g2_inv_1         $ p1's side of the core
* --- non-overlap core ------------------------------------------------------
xa1  a1   f2 ckb   vdd vss sg13g2_nor2_1        $ phase 1; late input f2 on pin A (outer PMOS)
xa2  a2   f1 clk   vdd vss sg13g2_nor2_1        $ phase 2; late input f1 on pin A
xf1  f1   p1       vdd vss sg13g2_dlygate4sd2_1 $ final p1 delayed 0.18 ns typ
xf2  f2   p2       vdd vss sg13g2_dlygate4sd1_1 $ final p2 delayed 0.10 ns typ: p1 has two more stages
* --- p1e group: four stages a1 to p1e, three to p1eb -----------------------
xe1  e1n  a1       vdd vss sg13g2_inv_1         $ slow on purpose: p1e rises with p1
xe2  e1p  e1n      vdd vss sg13g2_inv_2         $ p1eb's pre-driver
xe3  e1q  e1p      vdd vss sg13g2_inv_4         $ p1e's extra stage, fast: p1eb in step
xe4  p1e  e1q      vdd vss sg13g2_inv_4         $ drives 30 fF
xe5  p1eb e1p      vdd vss sg13g2_inv_4         $ drives 30 fF
* --- p1 group: pp = p1e or p1e delayed -------------------------------------
xd1  e1c  e1n      vdd vss sg13g2_dlygate4sd2_1 $ with xd2 about 0.24 ns typ: p1e's lead
xd2  e1d  e1c      vdd vss sg13g2_buf_1         $ the rest of the lead
xl1  pp   e1n e1d  vdd vss sg13g2_nand2_2       $ p1 rises with p1e, falls a delay later
xl2  l1   pp       vdd vss sg13g2_inv_2         $ weak pre-driver: p1 (two stages)
xo1  p1   l1       vdd vss sg13g2_inv_16        $ drives 150 fF
xl3  k1   pp       vdd vss sg13g2_inv_2         $ p1b (three stages)
xl4  m1   k1       vdd vss sg13g2_inv_4         $ arrives with p1
xo2  p1b  m1       vdd vss sg13g2_inv_16        $ drives 150 fF
* --- strobe: p1b's polarity, a buffer later --------------------------------
xs1  pm   m1       vdd vss sg13g2_buf_1         $ after the top-plate switches are off
xs2  pcmp pm       vdd vss sg13g2_inv_4         $ drives 30 fF
* --- p2 group: a2 has p2's polarity ----------------------------------------
xn2  n2   a2       vdd vss sg13g2_inv_2         $ p2 (two stages)
xo3  p2   n2       vdd vss sg13g2_inv_8         $ drives 100 fF
xn3  q2   a2       vdd vss sg13g2_inv_2         $ p2b (three stages), lighter pre-drivers
xn4  r2   q2       vdd vss sg13g2_inv_4         $ arrives with p2
xo4  p2b  r2       vdd vss sg13g2_inv_8         $ drives 100 fF
.ends clkgen
