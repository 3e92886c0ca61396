# Design review table of niala-mdac

The findings of the design review of the plan (F1 to F9) and the cases of
its second reading (cases 1 to 4), each with the run that shows it and its
result; the cell notes at the end give the derivations behind the sizes of
the schematic cells. A run is a bench of signoff/mdac.toml: `signoff run
signoff/mdac.toml` runs the benches that the specification's rows use, at
the rows' corners; `make review` runs the others at the five corners
(`signoff sim signoff/mdac.toml BENCH --samples 0`). The
figures below were read from the logs of the runs that the README's
results name: CI2 (`signoff run signoff/mdac.toml` from `.ci/run` on a
clean clone of commit 272973e: trim, job, power, offset) and REVIEW1
(`signoff sim` of the other benches at the five corners, same cells and
benches), on the schematics (no layout yet).

## Findings of the plan's review

| id | finding | run | result |
|---|---|---|---|
| F1 | input gate-drain capacitance acts as feedback capacitance | cgd: Cgd - Cn as a share of Cf, per corner | met: -0.028 % (fast_cold) to +0.015 % (slow_hot), budget 0.1 %. The pair is not cascoded (no headroom at 1.08 V); neutralising replicas, tuned to 15.4 um (Design failures, items 1 and 7) |
| F2 | trim range against the drift of the cancellation | gres: g_res at each of the 16 codes, per corner; trim: chosen code per corner | met at the five corners: last code with g_res > 0 (small signal) typ 6, slow_hot 10, slow_cold 6, fast_cold 3, fast_hot 7; largest step against gm/500: typ 4.52/7.71, slow_hot 4.71/6.39, slow_cold 3.20/8.71, fast_cold 4.21/9.49, fast_hot 6.61/6.88 uS (plot docs/plots/gres.png). The trim (large-signal chord) chose typ 7, slow_hot 11, slow_cold 7, fast_cold 6, fast_hot 8: 4 or more codes from either end. Chosen code per mismatch sample: in the sample logs of trim at slow_cold |
| F3 | divider pole leaves a slow tail | job: t_settle_ns at slow_hot, against the residue after a 20 ns hold | met: 6.09 ns at slow_hot against 8.0 (typ 5.33, slow_cold 5.23, fast_cold 4.86, fast_hot 5.85; plot docs/plots/settle.png). The divider is compensated (its tap share flat within 5 % to 1 GHz in a scratch run outside CI2: Design failures, item 5); the tail that missed the row in the previous sign-off run (8.42 ns) came from the open trim branches, RC stubs on the taps, and went with rhigh branches (Design failures, item 8b) |
| F4 | headroom and common mode at slow_cold | headroom: margins at +-0.3 V a side, vcm | vcm (amplifier output common mode) typ 0.622, slow_hot 0.550, slow_cold 0.495, fast_cold 0.684, fast_hot 0.732 V: inside 0.45 to 0.75. Margins at slow_cold: NMOS 42 mV, PMOS 101 mV against 0.1 V on the NMOS: not met at +-0.3 V a side (it is at the +-0.2 V of the residue range). Pending (budget_headroom). Mid-rail switches are bootstrapped |
| F5 | power bench counted the load stage | power: the load on its own supply | met: 0.868 mA at typ (CI2) against 1.2, the load stage on its own supply |
| F6 | open-loop gain at a wrong operating point | trim: a0 as the signed chord from the trim transient | a0 at the chosen code: typ 978, slow_hot 963, slow_cold 1231, fast_cold 3470, fast_hot 735 (all >= 501.2). The model part (model.gain_err_pct) waits for the model: pending |
| F7 | stale or late decision connects the wrong reference | job: levels at +-0.1 V and +-0.1 V +- 1 mV; mdac_sw decode | the decode selects only from products of decided rails (a pair that differs), so an undecided comparator leaves the Cs bottom plates floating. The job's threshold levels rebuild within the job row. The metastable-input run is not built yet: pending (review_f7_metastable) |
| F8 | CI time | trim and job bench times | one code of the trim is one transient of the two-stage netlist, 101 ns simulated, 32 to 50 s on one core in CI2 (eight runs at once); a trim bench 7.5 to 10.8 minutes a corner, the job bench 12 to 14 (README, bench times). CI2 took 64.5 minutes on 8 cores, over the 30 aimed at, most of it the 40 mismatch trims at slow_cold |
| F9 | gain compression | trim: gain_mid and gain at the chosen code | gain at the middle code: typ 1.9997, slow_hot 1.9769, slow_cold 2.0005, fast_cold 2.0046, fast_hot 1.9920 (over-cancelled where above the chosen code). The two-point against small-signal comparison is not printed yet: pending (review_f9_compression) |

## Cases of the second reading

| case | what | run | result |
|---|---|---|---|
| 1 | a0 read at the end of p2 can accept an over-cancelled code | trim: a0 after a 10 ns hold (40 ns when its sign is not settled) | fixed. At typ (run CI2), code 8, over-cancelled, reads a0 = -12288 after the 40 ns retry hold (its sign was not settled after 10 ns) with a gain of 1.99966, nearer 2 than code 7's 1.99458, and is rejected; code 7 is chosen |
| 2 | each trim code measured on a different mismatch draw | trim, mismatch samples | fixed. The codes are set by DC sources in otherwise identical decks with the same seed; the trim reads one device's delvto (the bias diode, a cell that stays schematic: review R3) at every code and stops if it changes |
| 3 | the registered code can differ from the reference used | mdac_sw | fixed in the stage: mdac_sw takes both rails of each comparator (their difference is the valid signal) and holds each decision in a set-reset latch from one valid decision to the next; the stage's dh, dl are those held codes. Registering them on p2's fall belongs to mdac_ctrl, not built yet (pending) |
| 4 | the job bench never made a 0.4 V step | job: +-0.4 V inputs held 20 ns | fixed: t_settle_ns is read at the +-0.4 V levels against the residue after the hold (results above) |

## Cell notes

The reasons behind the sizes of the schematic cells, too long for a comment
beside a device. Each cell's own comments name the figure; the derivation
is here.

### Junction areas

Each MOS of the schematic cells carries ad, as, pd, ps by the kit's own
formulas (sg13g2_moslv_mod.lib, the as = 0 branch of sg13_lv_nmos and
sg13_lv_pmos), with the finger width wf = w/ng, 0.34 um end and 0.38 um
shared diffusion:

- odd ng: as = ad = wf*(0.34 + (ng-1)/2*0.38) um,
  ps = pd = 2*(wf*(ng+1)/2 + 0.34 + (ng-1)/2*0.38) um;
- even ng (the source takes both ends): as = wf*(0.68 + (ng-2)/2*0.38) um,
  ad = wf*0.38*ng/2 um, ps = 2*(wf*(ng+2)/2 + 0.68 + (ng-2)/2*0.38) um,
  pd = (wf + 0.38)*ng um.

Given explicitly, the kit takes the values as they are (totals, no
adjustment for ng), so the nominal figures are those of the kit's own
defaults. With the mismatch models a device given them takes another of
the kit's draws than with as = 0 (Design failures, item 30).

### sacomp

- **Input type.** At ss, 1.08 V, -40 C an NMOS (L = 0.5 um) carries
  3.9 uA/um at Vgs = 0.45 V and 58 uA/um at 0.75 V; a PMOS input at
  vcm = 0.75 V (Vsg = 0.33 V) carries 2 nA/um. Only NMOS covers the whole
  0.45 to 0.75 V common-mode window at every corner (Design failures,
  items 12 and 13).
- **Input length.** L = 0.5 um has the lowest NMOS threshold (reverse
  short-channel effect): 3.9 uA/um at 0.45 V, slow_cold, against
  0.16 uA/um at 0.13 um. W*L = 2 um2 gives sigma(Vt) = 2.8 mV a device,
  about 8 mV for the two pairs: 3 sigma 27 mV against the 40 mV budget.
- **Tail.** 8 um in 4 fingers pulls the tail (floating up to about
  vcm - Vt in reset) below 30 mV within 0.1 ns of the strobe, so the
  weak-inversion inputs keep their full Vgs at vcm = 0.45 V.
- **Latch.** NMOS at L = 0.3 um for a low threshold: latch tau 86 ps at
  slow_cold against 200 ps at 0.13 um; 1 um keeps oa/ob light. PMOS at
  minimum length, 1 um: lifts the losing node back to vdd.
- **Reset.** 0.5 um brings oa/ob back to 90 % of vdd within 1 ns at
  slow_cold, well inside the 10 ns reset.
- **Output inverters.** Low while oa/ob are precharged; 0.5/1 um drive the
  10 fF load (50 ps at fast_cold, 125 ps at slow_cold, where the winning
  node falls slowly) and add only about 2 fF to each latch node.
- **Kickback.** The reset switches sit on oa/ob only, so the input drains
  xa/xb rest at vdd - Vt (charged through the latch NMOS) and swing less
  than from vdd. The strobe still pulls charge from the threshold gates
  (channel forming as the tail falls); the ladder's 1 pF tap capacitors
  take it, holding the trip point within a few mV of thp - thn. The
  variant of "Design of a low power pipeline ADC with a partial positive
  feedback amplifier" (chapter 5, sub-ADC comparator), with the input
  drains cut off while clk is low, stalls at 1.08 V (Design failures,
  item 14) and is not used.

### refladder

- **Ladder.** vrefp - 1.5R - thp - 1R - thn - 1.5R - vrefn, eight equal
  rppd units (3 : 2 : 3), so thp - thn = Vref/4 (0.1 V for Vref = 0.4 V),
  centred on the reference's common mode. Only the current (about 20 uA
  at Vref = 0.4 V) moves with the sheet. Unit: rppd w = 1 um, l = 9.5 um,
  2.5 kohm typ (260 ohm/sq x 9.4 sq plus heads); w = 1 um keeps the
  width-variation share of the ratio error small.
- **Tap capacitors.** Tap source resistance 7.5k || 12.5k = 4.7 kohm. The
  strobe of the two comparators pulls charge from their threshold gates
  (channel forming, tail swing), which on a bare 4.7 kohm tap moves the
  taps' common mode by tens of mV against the low-impedance signal inputs
  and, through the weak-inversion pair, moves the trip point by up to 2x
  that (Design failures, item 16). 1 pF a tap (25.8 x 25.8 um cap_cmim,
  1.5 fF/um2) keeps that error to a few mV and recovers with tau = 4.7 ns,
  e^-2 within the 10 ns reset.

### clkgen

- **Core.** Two cross-coupled NOR2, a1 (phase 1) and a2 (phase 2). Each
  takes the clock and the other phase's final output (with its full load)
  through a delay cell, so a phase starts only after the other has fallen
  at the pin: the non-overlap holds whatever the load does to the output
  edge. The late input (f1, f2) sits on the NOR's outer PMOS (pin A), the
  slower position. f1 is dlygate4sd2 (0.18 ns typ), f2 dlygate4sd1
  (0.10 ns typ): the p1 side already has two more gate stages than p2's.
- **Early phase.** p1e follows a1 through four stages (as p1 does), p1eb
  and pcmp through three. e1n is an inv_1 and slow on purpose: it delays
  p1e (and p1) so that p1e rises with p1; e1q, p1e's extra stage, is fast
  so that p1eb and pcmp stay in step. p1 = p1e or p1e delayed
  (pp = nand(e1n, e1n delayed)), so p1 rises with p1e and falls a
  delay-cell time later; the delay (dlygate4sd2 plus buf_1, about 0.24 ns
  typ) sets p1e's lead.
- **Pairs.** A true output and its complement differ by one inversion; the
  path with one stage less gets the slower pre-driver, so their edges line
  up within 35 ps (typ): p1 (two stages from pp) has a weak inv_2
  pre-driver into the inv_16, p1b (three stages) inv_2 then inv_4; p2 has
  inv_2, inv_8, p2b inv_2, inv_4, inv_8.
- **Drivers.** inv_16 for the 150 fF of p1 and p1b, inv_8 for the 100 fF
  of p2 and p2b, inv_4 for the 30 fF of p1e, p1eb and pcmp: every edge
  under 100 ps at typ. The loads alone take 590 fF x 1.2 V x 50 MHz =
  35 uA.
- **Delays over corners** (bench clkgen, five corners): non-overlap 0.25 to
  0.61 ns, p1e lead 0.21 to 0.49 ns. Every stdcell delay here spreads by
  2.3 to 2.5 between fast_cold and slow_hot, so a 0.2 to 0.4 ns window (a
  factor 2) cannot be held by gate delays alone; the fast end is kept,
  since bottom-plate sampling needs the lead (Design failures, item 26).

### bootsw

- **Off edge (clk falls).**
  0: misn2 (gate clk) and misp2 (gate clkb) open: bi, and through min b,
  are cut from `in` at the clock edge itself. The in-side halves misn1 and
  misp1 stay closed through the off phase (sn high, sp low), so the stacks'
  middle nodes sit at `in` instead of floating.
  1: nb rises (one gate): mbot pulls b to vss. t and g (mtop still on)
  follow b down by `in`, so g = vgs above vss; min still conducts but only
  empties bi into b. `in` and `out` see msw's gate fall by `in` (channel
  charge, as at any turn-off) and no path to vss.
  2: n1 falls after b (na's slow rise): mx lifts xg to vdd (t = vgs < vdd,
  so mtop opens) and mdis empties g from vgs, never from in + vgs.
- **On edge (clk rises).**
  0: misn2 and misp2 close; one gate later sn falls and sp rises and open
  the in-side halves until nb has fallen (for that gate delay `in` reaches
  bi, held at vss by mbi; g is still 0 and min open, so this costs only
  bi's few fF and mbi's current, 1 to 2 fC).
  1: n1 rises: mkick pulls xg to b = 0, mtop joins t to g (cb shares its
  charge with g) and mdis lifts g toward vdd - vt.
  2: four inverters later nb falls: mbot and mbi let go; nbb rises, sn
  rises and sp falls: the stacks join bi to `in`; min lifts b to `in`, and
  t = g = in + vgs, vgs = vdd*cb/(cb + cpar), whatever `in` is.
- **Cost of the isolation** (bench bootsw, five corners): charge from a
  0.5 V node behind 5 kohm 20 to 25 fC a cycle (the earlier cell, whose
  follower sat on `in` while b was pulled: 49 to 58 fC) and a step of -7 to
  -10 mV on its 0.7 pF at turn-off (earlier: -44 to -51 mV); 6 to 9 uA at
  50 MHz (Design failures, item 11).
- **Stress.** Every drain-source, gate-source and gate-drain voltage stays
  within vdd apart from edge glitches (bench bootsw: vstress_max_v, below a
  kit inverter's own, vstress_inv_v). The three boosted NMOS (msw, min,
  mkick2) see gate-to-bulk in + vgs while on; their inverted channel
  screens the oxide, which sees gate-to-channel = vgs <= vdd (bench:
  vgb_boost_v).
- **Why b is pulled before g is emptied.** Emptying g from in + vgs while
  t stays at in + vgs puts up to in + vgs (2.2 V) across mtop or across the
  discharge path; a cascode with its gate at vdd (Abo and Gray's M7) only
  holds its source at vdd - vt, so it would still see in + vt - 0.06 vdd,
  1.4 V at slow_cold with in = 0.95 V. Isolating min instead keeps the
  order that bounds every pair by vdd (Design failures, item 19).
- **Bulks.** Every NMOS on vss (substrate). mchg and mtop share an n-well
  tied to t, the highest node (vdd while off, in + vgs while on), so none
  of their junctions forward-biases when t rises above vdd. All other PMOS
  (mhelp, misp1, misp2 included) have their well on vdd: their terminals
  stay within 0..vdd.
- **Main switch.** W/L = 10/0.13 (4 fingers of 2.5 um): Ron about 100 ohm
  at in = 0.25 V and 0.94 vdd at slow_cold, 120 ohm at the worst corner and
  level with mhelp, against 150. Gate capacitance while on 17 fF.
- **Input follower.** min joins cb's bottom plate to bi (= in while on)
  and carries only b's charge (cb bottom plate and junctions), so it is
  small.
- **Isolation stacks.** Two series stacks in parallel (a transmission gate
  in two halves). The bi-side halves are on the clocks themselves, so they
  open at the off edge before mbot can pull b; the in-side halves on sn
  (nand(clk, nb)) and sp (clk and nb), open from the on edge until nb has
  fallen, so `in` is never joined to b while mbot holds it. 3 um each: at
  slow_cold mid-rail (0.55 V) both devices are near threshold and b must
  still settle within the first 4 ns of the phase (2 um each put Ron at
  0.55 V up 3 %).
- **mbi.** bi to vss while nb is high: bi would otherwise float in the off
  phase and be kicked below vss by g's and clk's falling edges (clkb - bi
  above vdd). Minimum size: at the on edge it sinks `in` for the one gate
  delay before sn and sp open the in-side halves (1 to 2 fC a cycle).
- **sn and sp gates.** sn = nand(clk, nb) with clk next to the output, so
  that clk's edge kicks sn (held by the PMOS) rather than the floating
  middle node. sp = nor(clkb, nbb) with nbb on the outer PMOS: clkb's rise
  then kicks a node that sits at vss, not one at vdd (which went 0.24 V
  above vdd). 8 fF gate capacitors on sn and sp: the isolation devices'
  channels and the clock edges otherwise kick them 0.05 V beyond the rails
  (more than a kit inverter's own overshoot).
- **Bottom-plate reset.** b to vss while off (vds = in while on). 2 um: b
  falls within 0.1 ns at the off edge; faster would leave g (which follows
  b only through mtop) more than vdd above b. Gate nb = nand(clk, n1d): nb
  rises with clk's fall (0.5 um pull-up, one gate after the isolation has
  opened) but falls only after n1 has risen and four inverters more, so b
  is held at 0 while cb first shares its charge with g at the on edge and
  the kick of xg has settled, instead of floating below vss.
- **n1d.** n1 four small inverters later (two more than the earlier cell:
  at fast corners b dipped 0.07 V below vss when nb fell while xg was still
  being pulled down, Design failures, item 24e). The last one drives
  1/2 um so that nb's edges do not kick n1d beyond the rails.
- **Charger.** mchg, vdd to t while g = 0; off while on since g = t >= vdd
  (well on t). It refills only the charge cb lost to g (tens of fC) within
  the 10 ns off phase.
- **Top switch.** mtop, t to g while on (well on t). W = 3.5 um so that g
  follows t closely when b is pulled down at the off edge: with b no longer
  fed from `in` through min it falls faster than before, and at 3 um g
  lagged enough to put g - b 6 mV above the kit inverter's overshoot at
  fast_hot (Design failures, item 24d).
- **xg pull-up.** mx, vdd to xg (gate n1) while off. It closes only after
  n1's delayed fall, when b and t are already down, so mtop opens with
  t = vgs < vdd and cb keeps its charge. 1.5 um: mtop must open fast, since
  until it does mdis drains t (and cb) as well as g, which slowed the
  turn-off and pushed b below vss. While on it is off (vgs = 0) and its
  drain xg = b = in stays below vdd.
- **Kick.** mkick (gate n1) pulls xg to b (= 0 at the start of on), so
  mtop turns on with vgs = -vdd; mkick2 (gate g, weak) keeps xg = b where
  mkick fades (in above vdd - vt). Then vgs(mtop) = b - t = -vgs of the
  switch. xcx, a 4 fF gate capacitor, damps the kick that n1's edge
  couples into xg.
- **Gate discharge.** g is emptied while off through the cascode mdis
  (gate at vdd). Its source n1 is vdd while on, so vds(mdis) = g - vdd =
  in; at the off edge n1 falls only after mbot has pulled b (and with it t
  and g) down by in, so g - n1 stays within vdd. The delay is na's slow
  rise: a pull-up of two PMOS in series, one (0.4 um) with its gate on vss
  (a resistor, no clock coupling). mdis and mn1n (2 um each) then empty g
  within 0.2 ns (typ): the switch is off 0.17 to 0.40 ns after clk falls
  (bench bootsw: t_off_ns).
- **Parallel PMOS.** mhelp beside the main switch (gate clkb: on while
  on). It conducts where the NMOS body effect raises Ron (in above |vtp|),
  which flattens Ron over the input range; 6.5 um balances slow_cold
  (under-compensated, the NMOS alone climbs 15 % from 0.25 to 0.55 V before
  any PMOS conducts) against fast_hot (over-compensated at 0.95 V)
  (Design failures, item 23).
- **Bootstrap capacitor.** cmim 14 x 14 um = 294 fF, top plate (PLUS) on t,
  bottom on b. cb is 17 times the main switch's 17 fF gate: with the other
  g and t parasitics (about 20 fF in all, less what mdis brings from vdd)
  vgs is 0.93 to 0.94 vdd. Ron's body-effect climb is what limits its
  flatness, and every % of vgs counts at slow_cold; 216 fF gave 0.91 vdd
  and 1 % more Ron spread, 384 fF only 1 % less spread for 30 % more area
  and harder edges.

### mdac_sw

- **Phases.** In p1e the top plates vxp/vxn are reset to vbn (the
  amplifier's input bias), in p1 the amplifier outputs are shorted (zero
  differential residue before amplification); the bootstrapped switches of
  the stage (not in this cell) track the input onto both bottom plates. In
  p2 the Cf bottom plates go to the outputs (the p-side Cf, on vxp, to
  voutp, the output that vxp drives) and the Cs bottom plates to the
  reference that D = dh + dl - 1 selects.
- **Switch types.** The nets these switches pass lie anywhere in 0.25 to
  1.05 V at every corner (vcm 0.45 to 0.75 V, references and outputs
  +-0.3 V about it). At slow_cold a transmission gate at 0.5 V has both
  devices near threshold (15 kohm for 4/8 um in a scratch sweep), so the
  top plates were not reset and the outputs not shorted within p1 (Design
  failures, item 9; review F4): every switch on a mid-rail net is a bootsw.
  The charge a bootsw leaves on opening does not depend on vx (constant
  vgs), so the top-plate reset leaves only a common-mode step. vrefp and
  vrefn lie 0.2 V above and below vcm, where one device of a gate conducts
  well: 8/16 um transmission gates, under 1 kohm at every corner. D = 0
  takes vcm, mid-rail: bootstrapped, clocked by the decoded select.
- **Output short and vcm sample.** The short holds the open-loop amplifier
  at zero differential output even at over-cancelled trim codes (g_res down
  to -0.05 mS). The shorted outputs are the amplifier's own common mode
  (top plates at vbn), sampled onto vcm's hold capacitor (in the bias
  block) in every p1.
- **Held stage code.** A NOR set-reset latch per comparator, set by its
  high rail and reset by its low rail, holds while the comparator resets
  (both rails low; both high never occurs), so no enable races the data.
