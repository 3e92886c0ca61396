* ---------------------------------------------------------------------------
* bootsw: clocked bootstrapped sampling switch of niala-mdac, isolated input
* ---------------------------------------------------------------------------
*
* Ports: in out clk clkb vdd vss
*   in/out     the switched pair; `in` may be a weak node (a bias line, an
*              amplifier output): the cell draws from it only msw's channel
*              charge and the charge that lifts the bootstrap's parasitics
*              at turn-on, never a path to vss
*   clk/clkb   high = on (sampling phase p1), clkb its complement
*
* After Abo and Gray ("A 1.5-V, 10-bit, 14.3-MS/s CMOS pipeline
* analog-to-digital converter", IEEE JSSC 1999) and "Design of a low power
* pipeline ADC with a partial positive feedback amplifier" (chapter 5,
* bootstrapped switch), with the input follower min isolated from `in`
* whenever the bottom plate b is held at vss. Every terminal pair stays
* within vdd apart from edge glitches (bench bootsw: vstress_max_v against a
* kit inverter's own, vstress_inv_v). The edge sequences, the cost of the
* isolation and the stress analysis: Design review table, cell notes
* (bootsw).
*
* Nodes
*   t, b       top and bottom plate of the bootstrap capacitor xcb
*   g          gate of the main switch msw and of the input follower min
*   bi         min's source, joined to `in` only through the isolation
*              stacks (misn1/misn2, misp1/misp2)
*   xg         gate of the top switch mtop
* Logic
*   nb = nand(clk, n1d) drives mbot (b to vss); nbb = not(nb)
*   n1 = not(na), na a slow ramp after clk falls; n1d = n1 four inverters on
*   sn = nand(clk, nb); sp = nor(clkb, nbb) = clk and nb
* Bulks
*   NMOS on vss; mchg and mtop in an n-well tied to t, the highest node (vdd
*   while off, in + vgs while on); every other PMOS (mhelp, misp1, misp2
*   included) on vdd, its terminals within 0..vdd.
* junctions: kit finger geometry, 0.34 um end and 0.38 um shared diffusion
.subckt bootsw in out clk clkb vdd vss
* --- main switch -----------------------------------------------------------
xmsw    out g    in  vss sg13_lv_nmos w=10u  l=0.13u ng=4 ad=1.9p   as=2.65p   pd=11.52u ps=17.12u $ Ron 120 ohm at the worst corner with mhelp, budget 150
* --- input follower and its isolation --------------------------------------
xmin    b   g    bi  vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p   pd=2.68u  ps=2.68u  $ carries only b's charge
xmisn1  in  sn   isn vss sg13_lv_nmos w=3u   l=0.13u ng=1 ad=1.02p  as=1.02p   pd=6.68u  ps=6.68u  $ in-side half: open from the on edge until nb falls
xmisn2  isn clk  bi  vss sg13_lv_nmos w=3u   l=0.13u ng=1 ad=1.02p  as=1.02p   pd=6.68u  ps=6.68u  $ bi-side half: opens at the off edge, before mbot
xmisp1  in  sp   isp vdd sg13_lv_pmos w=3u   l=0.13u ng=1 ad=1.02p  as=1.02p   pd=6.68u  ps=6.68u  $ 3 um: b settles in 4 ns at 0.55 V, slow_cold
xmisp2  isp clkb bi  vdd sg13_lv_pmos w=3u   l=0.13u ng=1 ad=1.02p  as=1.02p   pd=6.68u  ps=6.68u  $ 2 um put Ron at 0.55 V up 3 %
xmbi    bi  nb   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p  pd=1.28u  ps=1.28u  $ bi to vss while nb is high; 1 to 2 fC a cycle from `in`
* --- sn = nand(clk, nb), clk next to the output ----------------------------
xmsnp1  sn  clk  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p   pd=2.68u  ps=2.68u  $ minimum logic
xmsnp2  sn  nb   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p   pd=2.68u  ps=2.68u  $ minimum logic
xmsnn1  sn  clk  snm vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p   pd=2.68u  ps=2.68u  $ clk at sn: its edge kicks sn (held), not snm
xmsnn2  snm nb   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p   pd=2.68u  ps=2.68u  $ minimum logic
* --- sp = nor(clkb, nbb), nbb on the outer PMOS ----------------------------
xmspp1  spm nbb  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p   pd=2.68u  ps=2.68u  $ nbb on the outer PMOS
xmspp2  sp  clkb spm vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p   pd=2.68u  ps=2.68u  $ clkb inner: kicks spm at vss (at vdd: 0.24 V over)
xmspn1  sp  clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p  pd=1.28u  ps=1.28u  $ minimum logic
xmspn2  sp  nbb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p   pd=1.68u  ps=1.68u  $ minimum logic
* --- sn, sp gate capacitors and nbb ----------------------------------------
xcsn    vss sn   vss vss sg13_lv_nmos w=1.2u l=0.6u  ng=1 ad=0.408p as=0.408p  pd=3.08u  ps=3.08u  $ 8 fF: sn within a kit inverter's overshoot
xcsp    vss sp   vss vss sg13_lv_nmos w=1.2u l=0.6u  ng=1 ad=0.408p as=0.408p  pd=3.08u  ps=3.08u  $ 8 fF: sp kicked 0.05 V past the rails without it
xmbbn   nbb nb   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p   pd=1.68u  ps=1.68u  $ nbb = not(nb)
xmbbp   nbb nb   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p   pd=2.68u  ps=2.68u  $ nbb = not(nb)
* --- bottom-plate reset, nb = nand(clk, n1d) -------------------------------
xmbot   b   nb   vss vss sg13_lv_nmos w=2u   l=0.13u ng=2 ad=0.38p  as=0.68p   pd=2.76u  ps=5.36u  $ b down in 0.1 ns; faster leaves g over vdd above b
xmnbp1  nb  clk  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p   pd=1.68u  ps=1.68u  $ nb rises one gate after the isolation opens
xmnbp2  nb  n1d  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p  pd=1.28u  ps=1.28u  $ minimum logic
xmnbn1  nb  n1d  nbm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p   pd=1.68u  ps=1.68u  $ nb falls only after n1d: b held while cb shares
xmnbn2  nbm clk  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p   pd=1.68u  ps=1.68u  $ minimum logic
* --- n1d: n1 four small inverters later ------------------------------------
xmd1n   n1x n1   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p  pd=1.28u  ps=1.28u  $ two stages more than before: b 0.07 V under vss
xmd1p   n1x n1   vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p  pd=1.28u  ps=1.28u  $ minimum
xmd3n   n1y n1x  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p  pd=1.28u  ps=1.28u  $ minimum
xmd3p   n1y n1x  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p  pd=1.28u  ps=1.28u  $ minimum
xmd4n   n1z n1y  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p  pd=1.28u  ps=1.28u  $ minimum
xmd4p   n1z n1y  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p   pd=1.68u  ps=1.68u  $ minimum, balanced
xmd2n   n1d n1z  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p   pd=2.68u  ps=2.68u  $ 1/2 um: nb's edges do not kick n1d past the rails
xmd2p   n1d n1z  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p   pd=4.68u  ps=4.68u  $ the same
* --- charger ---------------------------------------------------------------
xmchg   t   g    vdd t   sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p   pd=2.68u  ps=2.68u  $ refills cb's tens of fC within the off phase
* --- top switch ------------------------------------------------------------
xmtop   g   xg   t   t   sg13_lv_pmos w=3.5u l=0.13u ng=2 ad=0.665p as=1.19p   pd=4.26u  ps=8.36u  $ g follows t at the off edge (3 um: 6 mV over the yardstick)
* --- xg pull-up while off --------------------------------------------------
xmx     xg  n1   vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p   pd=3.68u  ps=3.68u  $ mtop opens fast, before mdis drains t
* --- kick ------------------------------------------------------------------
xmkick  xg  n1   b   vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p   pd=2.68u  ps=2.68u  $ xg to b = 0 at turn-on: mtop on with vgs = -vdd
xmkick2 xg  g    b   vss sg13_lv_nmos w=0.3u l=0.5u  ng=1 ad=0.102p as=0.102p  pd=1.28u  ps=1.28u  $ weak: holds xg = b where mkick fades
xcx     vss xg   vss vss sg13_lv_nmos w=0.6u l=0.6u  ng=1 ad=0.204p as=0.204p  pd=1.88u  ps=1.88u  $ 4 fF: damps n1's edge on xg
* --- gate discharge while off ----------------------------------------------
xmdis   g   vdd  n1  vss sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p   pd=4.68u  ps=4.68u  $ cascode, gate at vdd: vds = in while on
xmdan   na  clk  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p   pd=1.68u  ps=1.68u  $ na's fast fall
xmdap   na  clk  nam vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p   pd=1.68u  ps=1.68u  $ na's slow rise: two PMOS in series
xmdap2  nam vss  vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p  pd=1.48u  ps=1.48u  $ gate on vss: a resistor, no clock coupling
xmn1n   n1  na   vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p   pd=4.68u  ps=4.68u  $ with mdis empties g in 0.2 ns (typ)
xmn1p   n1  na   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p   pd=2.68u  ps=2.68u  $ n1 = not(na)
* --- parallel PMOS ---------------------------------------------------------
xmhelp  out clkb in  vdd sg13_lv_pmos w=6.5u l=0.13u ng=4 ad=1.235p as=1.7225p pd=8.02u  ps=11.87u $ flattens Ron above |Vtp|: slow_cold against fast_hot
* --- bootstrap capacitor ---------------------------------------------------
xcb     t   b    cap_cmim             w=14u  l=14u                                                 $ 294 fF, 17 times msw's gate: vgs 0.93 to 0.94 vdd
.ends bootsw
