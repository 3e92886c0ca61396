* bootsw: clocked bootstrapped sampling switch (after Abo and Gray, "A 1.5-V,
* 10-bit, 14.3-MS/s CMOS pipeline analog-to-digital converter", IEEE JSSC 1999;
* "Design of a low power pipeline ADC with a partial positive feedback
* amplifier", chapter 5, bootstrapped switch), with its input follower
* isolated from `in` whenever the bottom plate b is held at vss.
*
* ports: in out clk clkb vdd vss
*   clk high = switch on (sampling phase p1), clkb = its complement.
*   `in` may be a weak node (a bias line, an amplifier output): the cell draws
*   from it only the main switch's channel charge and the charge that lifts
*   the bootstrap's parasitics to `in` at turn-on, never a path to vss.
*
* Nodes: t, b = top and bottom plate of the bootstrap capacitor cb; g = gate
*   of the main switch msw and of the input follower min; bi = min's source,
*   joined to `in` only through the isolation stacks (misn1/misn2 and
*   misp1/misp2); xg = gate of the top switch mtop.
* Logic: nb = nand(clk, n1d) drives mbot (b to vss); n1 = not(na), na a slow
*   ramp after clk falls; n1d = n1 four inverters later; nbb = not(nb);
*   sn = nand(clk, nb); sp = nor(clkb, nbb) = clk and nb.
*
* off edge (clk falls):
*   0    misn2 (gate clk) and misp2 (gate clkb) open: bi, and through min b,
*        are cut from `in` at the clock edge itself. The in-side halves
*        misn1 and misp1 stay closed through the off phase (sn high, sp low),
*        so the stacks' middle nodes sit at `in` instead of floating.
*   1    nb rises (one gate): mbot pulls b to vss. t and g (mtop still on)
*        follow b down by `in`, so g = vgs above vss; min still conducts but
*        only empties bi into b. `in` and `out` see msw's gate fall by `in`
*        (channel charge, as at any turn-off) and no path to vss.
*   2    n1 falls after b (na's slow rise): mx lifts xg to vdd (t = vgs <
*        vdd, so mtop opens) and mdis empties g from vgs, never from in + vgs.
* on edge (clk rises):
*   0    misn2 and misp2 close; one gate later sn falls and sp rises and
*        open the in-side halves until nb has fallen (for that gate delay
*        `in` reaches bi, held at vss by mbi; g is still 0 and min open, so
*        this costs only bi's few fF and mbi's current, 1 to 2 fC).
*   1    n1 rises: mkick pulls xg to b = 0, mtop joins t to g (cb shares its
*        charge with g) and mdis lifts g toward vdd - vt.
*   2    four inverters later nb falls: mbot and mbi let go; nbb rises, sn
*        rises and sp falls: the stacks join bi to `in`; min lifts b to `in`,
*        and t = g = in + vgs, vgs = vdd*cb/(cb + cpar), whatever `in` is.
* Cost of the isolation (bench, five corners): charge from a 0.5 V node
* behind 5 kohm 20 to 25 fC a cycle (earlier cell, whose follower sat on `in`
* while b was pulled: 49 to 58 fC) and a step of -7 to -10 mV on its 0.7 pF
* at turn-off (earlier: -44 to -51 mV); 6 to 9 uA at 50 MHz.
*
* Every drain-source, gate-source and gate-drain voltage stays within vdd
* apart from edge glitches (bench: vstress_max_v, below a kit inverter's own,
* vstress_inv_v). The three boosted NMOS (msw, min, mkick2) see gate-to-bulk
* in + vgs while on; their inverted channel screens the oxide, which sees
* gate-to-channel = vgs <= vdd (bench: vgb_boost_v).
* Why b is still pulled before g is emptied: emptying g from in + vgs while
* t stays at in + vgs puts up to in + vgs (2.2 V) across mtop or across the
* discharge path; a cascode with its gate at vdd (Abo and Gray's M7) only
* holds its source at vdd - vt, so it would still see in + vt - 0.06 vdd,
* 1.4 V at slow_cold with in = 0.95 V. Isolating min instead keeps the order
* that bounds every pair by vdd.
*
* Bulks: every NMOS to vss (substrate). mchg and mtop share an n-well tied to
*   t, the highest node (vdd while off, in + vgs while on), so none of their
*   junctions forward-biases when t rises above vdd. All other PMOS (mhelp,
*   misp1, misp2 included) have their well on vdd: their terminals stay
*   within 0..vdd.
*
* Junction areas: 0.34 um end diffusion, 0.38 um shared between fingers.

.subckt bootsw in out clk clkb vdd vss

* main switch: W/L = 10/0.13 (4 fingers of 2.5 um): Ron about 100 ohm at
* in = 0.25 V and 0.94 vdd at slow_cold, 120 ohm at the worst corner and level
* with mhelp, against 150. Gate capacitance while on 17 fF.
xmsw   out g in vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9e-12 as=2.65e-12 pd=9.5e-6 ps=13.4e-6

* input follower of the bootstrap: joins cb's bottom plate to bi (= in while
* on). Carries only b's charge (cb bottom plate and junctions), so small.
xmin   b g bi vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6

* isolation of the follower, two series stacks in parallel (a transmission
* gate in two halves). bi-side halves on the clocks themselves, so they open
* at the off edge before mbot can pull b; in-side halves on sn (nand(clk, nb))
* and sp (clk and nb), open from the on edge until nb has fallen, so `in` is
* never joined to b while mbot holds it. 3 um each: at slow_cold mid-rail
* (0.55 V) both devices are near threshold and b must still settle within
* the first 4 ns of the phase (2 um each put Ron at 0.55 V up 3 %).
xmisn1 in sn isn vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-6 ps=6.68e-6
xmisn2 isn clk bi vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-6 ps=6.68e-6
xmisp1 in sp isp vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-6 ps=6.68e-6
xmisp2 isp clkb bi vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-6 ps=6.68e-6
* bi to vss while nb is high: bi would otherwise float in the off phase and be
* kicked below vss by g's and clk's falling edges (clkb - bi above vdd).
* Minimum size: at the on edge it sinks `in` for the one gate delay before sn
* and sp open the in-side halves (1 to 2 fC a cycle).
xmbi   bi nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1e-12 as=0.1e-12 pd=1.28e-6 ps=1.28e-6
* sn = nand(clk, nb), clk next to the output so that clk's edge kicks sn
* (held by the PMOS) rather than the floating middle node.
xmsnp1 sn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
xmsnp2 sn nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
xmsnn1 sn clk snm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
xmsnn2 snm nb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
* sp = nor(clkb, nbb), nbb on the outer PMOS: clkb's rise then kicks a node
* that sits at vss, not one at vdd (which went 0.24 V above vdd).
xmspp1 spm nbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
xmspp2 sp clkb spm vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
xmspn1 sp clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1e-12 as=0.1e-12 pd=1.28e-6 ps=1.28e-6
xmspn2 sp nbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
* 8 fF gate capacitors on sn and sp: the isolation devices' channels and the
* clock edges otherwise kick them 0.05 V beyond the rails (more than a kit
* inverter's own overshoot).
xcsn   vss sn vss vss sg13_lv_nmos w=1.2u l=0.6u ng=1 ad=0.41e-12 as=0.41e-12 pd=3.08e-6 ps=3.08e-6
xcsp   vss sp vss vss sg13_lv_nmos w=1.2u l=0.6u ng=1 ad=0.41e-12 as=0.41e-12 pd=3.08e-6 ps=3.08e-6
xmbbn  nbb nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
xmbbp  nbb nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6

* bottom-plate reset: b to vss while off (vds = in while on). 2 um: b falls
* within 0.1 ns at the off edge; faster would leave g (which follows b only
* through mtop) more than vdd above b. Gate nb = nand(clk, n1d): nb rises
* with clk's fall (0.5 um pull-up, one gate after the isolation has opened)
* but falls only after n1 has risen and four inverters more, so b is held at
* 0 while cb first shares its charge with g at the on edge and the kick of
* xg has settled, instead of floating below vss.
xmbot  b nb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38e-12 as=0.68e-12 pd=2.76e-6 ps=4.72e-6
xmnbp1 nb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
xmnbp2 nb n1d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1e-12 as=0.1e-12 pd=1.28e-6 ps=1.28e-6
xmnbn1 nb n1d nbm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
xmnbn2 nbm clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
* n1d = n1 four small inverters later (two more than the earlier cell: at
* fast corners b dipped 0.07 V below vss when nb fell while xg was still
* being pulled down). The last one drives 1/2 um so that nb's edges do not
* kick n1d beyond the rails.
xmd1n  n1x n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1e-12 as=0.1e-12 pd=1.28e-6 ps=1.28e-6
xmd1p  n1x n1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1e-12 as=0.1e-12 pd=1.28e-6 ps=1.28e-6
xmd3n  n1y n1x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1e-12 as=0.1e-12 pd=1.28e-6 ps=1.28e-6
xmd3p  n1y n1x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1e-12 as=0.1e-12 pd=1.28e-6 ps=1.28e-6
xmd4n  n1z n1y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1e-12 as=0.1e-12 pd=1.28e-6 ps=1.28e-6
xmd4p  n1z n1y vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
xmd2n  n1d n1z vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
xmd2p  n1d n1z vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6

* charger: vdd to t while g = 0; off while on since g = t >= vdd (well on t).
* Refills only the charge cb lost to g (tens of fC) within the 10 ns off phase.
xmchg  t g vdd t sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6

* top switch: t to g while on (well on t). W = 3.5 um so that g follows t
* closely when b is pulled down at the off edge: with b no longer fed from
* `in` through min it falls faster than before, and at 3 um g lagged enough
* to put g - b 6 mV above the kit inverter's overshoot at fast_hot.
xmtop  g xg t t sg13_lv_pmos w=3.5u l=0.13u ng=2 ad=0.67e-12 as=1.19e-12 pd=4.26e-6 ps=7.72e-6

* xg pull-up while off: vdd to xg (gate n1). It closes only after n1's
* delayed fall, when b and t are already down, so mtop opens with t = vgs <
* vdd and cb keeps its charge. 1.5 um: mtop must open fast, since until it
* does mdis drains t (and cb) as well as g, which slowed the turn-off and
* pushed b below vss. While on it is off (vgs = 0) and its drain xg = b = in
* stays below vdd.
xmx    xg n1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51e-12 as=0.51e-12 pd=3.68e-6 ps=3.68e-6

* kick: mkick (gate n1) pulls xg to b (= 0 at the start of on), so mtop turns
* on with vgs = -vdd; mkick2 (gate g, weak) keeps xg = b where mkick fades
* (in above vdd - vt). Then vgs(mtop) = b - t = -vgs of the switch. xcx, a
* 4 fF gate capacitor, damps the kick that n1's edge couples into xg.
xmkick  xg n1 b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
xmkick2 xg g b vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.1e-12 as=0.1e-12 pd=1.28e-6 ps=1.28e-6
xcx    vss xg vss vss sg13_lv_nmos w=0.6u l=0.6u ng=1 ad=0.2e-12 as=0.2e-12 pd=1.8e-6 ps=1.8e-6

* discharge of g while off, through the cascode mdis (gate at vdd). Its
* source n1 is vdd while on, so vds(mdis) = g - vdd = in; at the off edge n1
* falls only after mbot has pulled b (and with it t and g) down by in, so
* g - n1 stays within vdd. The delay is na's slow rise: a pull-up of two
* PMOS in series, one (0.4 um) with its gate on vss (a resistor, no clock
* coupling). mdis and mn1n (2 um each) then empty g within 0.2 ns (typ): the
* switch is off 0.17 to 0.40 ns after clk falls (bench: t_off_ns).
xmdis  g vdd n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
xmdan  na clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6
xmdap  na clk nam vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.1e-12 as=0.1e-12 pd=1.28e-6 ps=1.28e-6
xmdap2 nam vss vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.1e-12 as=0.1e-12 pd=1.28e-6 ps=1.28e-6
xmn1n  n1 na vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
xmn1p  n1 na vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6

* helper PMOS beside the main switch (gate clkb: on while on). It conducts
* where the NMOS body effect raises Ron (in above |vtp|), which flattens Ron
* over the input range; 6.5 um balances slow_cold (under-compensated, the
* NMOS alone climbs 15 % from 0.25 to 0.55 V before any PMOS conducts) against
* fast_hot (over-compensated at 0.95 V).
xmhelp out clkb in vdd sg13_lv_pmos w=6.5u l=0.13u ng=4 ad=1.24e-12 as=1.72e-12 pd=7.0e-6 ps=9.9e-6

* bootstrap capacitor: cmim 14 x 14 um = 294 fF, top plate (PLUS) on t, bottom
* on b. cb is 17 times the main switch's 17 fF gate: with the other g and t
* parasitics (about 20 fF in all, less what mdis brings from vdd) vgs is
* 0.93 to 0.94 vdd. Ron's body-effect climb is what limits its flatness, and
* every % of vgs counts at slow_cold; 216 fF gave 0.91 vdd and 1 % more Ron
* spread, 384 fF only 1 % less spread for 30 % more area and harder edges.
xcb    t b cap_cmim w=14u l=14u

.ends bootsw
