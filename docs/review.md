# Design review table of niala-mdac

The findings of the design review of the plan (F1 to F9), the cases of its
second reading (cases 1 to 4), the repairs asked of the stage on a real
netlist (items 1.0 to 1.7), the findings of the review of the second plan
(R1 to R5), the crossing corners and the drawn core, each with the run that
shows it and its result; the cell notes at the end give the derivations
behind the sizes of the cells. A run is a bench of a configuration in
signoff/: `signoff run` runs the benches that the rows use, at the rows'
corners; `make review` runs the others at the five corners (`signoff sim
signoff/mdac.toml BENCH --samples 0`). Every figure below is on the
extracted core (mdac_caps and ppfamp from their layouts, the other cells as
schematics) unless it says otherwise, and names its run (README, Results):

- CI4: `bash .ci/run` on a clean clone of commit 60658fe with an empty
  HOME, stopped 29 minutes after its start once the crossings sign-off,
  the five nominal trims and the five job benches had finished (its
  mismatch trims ran long: Design failures, item 30g); the later commits
  do not touch those nominal runs;
- CI7: `bash .ci/run` on a clean clone of commit 837834a with an empty
  HOME: every configuration signed (crossings and mdac SIGNOFF OPEN,
  mdac_caps and ppfamp SIGNOFF PASS), exit 0, 60.0 minutes on 8 cores
  with other ngspice runs beside it; its nominal trims and job benches
  gave CI4's figures;
- MM1, MM2, MM40: `signoff sim signoff/mdac.toml trim --corner slow_cold
  --samples N` before (MM1, N = 8) and after (MM2, N = 8; MM40, N = 40)
  the small-signal decks started from the transient's state;
- DRAWN1: `signoff run` of signoff/mdac_caps.toml and signoff/ppfamp.toml
  on commit 68152ae;
- REVIEW2: `make review` on the cells and benches of commit 97748ce (the
  benches that no row uses, at the five corners); the commits up to
  68152ae changed only the trim's small-signal decks, the pending list and
  the documents;
- TRIM5: `signoff sim signoff/mdac.toml trim --samples 0` at the five
  corners on the cells and trim of commit 97748ce (its chosen codes,
  gains and a0 are those of CI4's nominal trims);
- CROSS1: `signoff run signoff/crossings.toml` on the cells of commit
  b1d93d0 (the same amplifier and layout).

## Findings of the plan's review

| id | finding | run | result |
|---|---|---|---|
| F1 | input gate-drain capacitance acts as feedback capacitance | cgd: Cgd - Cn as a share of Cf, per corner | met: -0.029 % (fast_cold) to +0.042 % (slow_hot) against 0.1 % (REVIEW2). The pair is not cascoded (no headroom at 1.08 V); neutralising replicas of 40.4 um, sized on the extracted cell (Design failures, items 1, 7 and 8e) |
| F2 | trim range against the drift of the cancellation | gres: g_res at each of the 16 codes; trim: chosen code | met at the five corners: last code with g_res > 0 (amplifier alone) typ 7, slow_hot 12, slow_cold 5, fast_cold 1, fast_hot 7; largest step against gm/500: typ 4.53/11.98, slow_hot 4.47/9.83, slow_cold 2.54/13.08, fast_cold 4.29/15.04, fast_hot 6.76/11.07 uS (REVIEW2). The trim chose typ 7, slow_hot 12, slow_cold 5, fast_cold 2, fast_hot 7 (TRIM5): 2 or more codes from either end. Not met at two crossing corners (below; Design failures, item 8i) |
| F3 | divider pole leaves a slow tail | job: t_settle_ns at slow_hot | not met on the extracted core: 8.111 ns at slow_hot (code 12) against 8.0; typ 6.884, slow_cold 6.433, fast_cold 5.343, fast_hot 7.084 ns (CI4, job). The divider is compensated (Design failures, item 5) and the trim branches are rhigh (item 8b); the extraction's output capacitance slowed the loop (item 8g). Pending (mdac:spec:settling) with its three attempts |
| F4 | headroom and common mode at slow_cold | headroom: margins at +-0.3 V a side, vcm | output common mode typ 0.599, slow_hot 0.519, slow_cold 0.483, fast_cold 0.683, fast_hot 0.710 V: inside 0.45 to 0.75. NMOS margin at slow_cold 57.2 mV against 0.1 V: not met at +-0.3 V a side (pending, budget_headroom); PMOS 125.0 mV there, 26.0 at fast_cold and -73.4 mV at fast_hot, where vcm is highest (REVIEW2). The probes find the amplifier's devices by their terminals on labelled nets (review R3) |
| F5 | power bench counted the load stage | power: the load on its own supply | met: 1.106 mA at typ (REVIEW2, power) against 1.2, the load stage on its own supply; the bias diode at 4 um (mirror ratio 20) for the settling took it from 0.847 mA |
| F6 | open-loop gain at a wrong operating point | trim: a0, the smaller of the signed chord and the signed small signal at the operating point | a0 at the chosen code: typ 967, slow_hot 587, slow_cold 1269, fast_cold 1107, fast_hot 633 (TRIM5; all >= 501.2, the chord the smaller everywhere). The model part (model.gain_err_pct) waits for the model: pending |
| F7 | stale or late decision connects the wrong reference | metastable: a comparator left undecided through p2, then a late decision | met at the five corners (REVIEW2): with one or both comparators undecided through p2 every select line stays below 2.2 mV, the references deliver at most 0.03 fC and the Cs bottom plates move at most 0.10 mV; a decision in the middle of p2 raises sel0 0.13 to 0.29 ns later, with selp and selm below 2.2 mV |
| F8 | CI time | the whole .ci/run and each bench | not met: 60.0 minutes on 8 cores (CI7, other ngspice runs beside it) against 30; job benches 20.4 to 21.7 minutes each, mismatch trims median 5.8, nominal trims 7.1 to 9.1 under that load (README, bench times; pending, ci_time) |
| F9 | gain compression | trim: gain at the chosen code against gain_ss = 2/(1 + 1/T), T the small-signal loop gain at 10 kHz | compression 0.31 (typ), 0.50 (slow_hot), 0.26 (slow_cold), 0.29 (fast_cold), 0.30 % (fast_hot) against 0.15 % (TRIM5): not met, pending (review_f9_compression); its cause is gds near the triode edge of loads and pair at +-0.15 V a side (Design failures, item 8c). Gain at the middle code: typ 1.9956, slow_hot 1.9632, slow_cold 1.9984, fast_cold 2.0137, fast_hot 1.9937 |

## Cases of the second reading

| case | what | run | result |
|---|---|---|---|
| 1 | a0 read at the end of p2 can accept an over-cancelled code | trim: a0 after a 10 ns hold (40 ns when its sign is not settled), and the small signal at the operating point | fixed. A code is rejected when its chord or its small-signal a0 is not positive; at typ (TRIM5) code 8 reads chord +2114 and small signal -2879, and is rejected; code 7 is chosen |
| 2 | each trim code measured on a different mismatch draw | trim, mismatch samples | fixed. All codes of a trim in one transient, and the small-signal decks from the same netlist; each run prints one device's delvto (the bias diode, a cell that stays schematic: review R3) and the trim stops if it differs |
| 3 | the registered code can differ from the reference used | mdac_sw | fixed in the stage: mdac_sw takes both rails of each comparator (their difference is the valid signal) and holds each decision in a set-reset latch from one valid decision to the next; the stage's dh, dl are those held codes. Registering them on p2's fall belongs to mdac_ctrl, not built yet (pending) |
| 4 | the job bench never made a 0.4 V step | job: +-0.4 V inputs held 20 ns | fixed: t_settle_ns is read at the +-0.4 V levels against the residue after the hold |

## Repairs on a real netlist

| item | what | run | result |
|---|---|---|---|
| 1.0 | trim validity: the small-signal open-loop gain at the operating point | trim: a0_ss per measured code (trim_table.csv), a0 the smaller of chord and small signal | built: the small-signal deck holds the transient's levels and servoes the residue (trim/smallsig.py); chord and small-signal a0 at the chosen code: typ 967 / 4287, slow_hot 587 / 1478, slow_cold 1269 / 4216, fast_cold 1107 / 4242, fast_hot 633 / 1207 (TRIM5). The window tests in tests/cases/ put the first invalid code in each position |
| 1.1 | cascoded bias mirror | bias_vdd: each output current at vdd 1.08, 1.2, 1.32 V, the plain diode beside it | the cascoded branches move 0.68 / 1.36 / 0.74 / 2.51 % (NMOS mirror, tap sink, vcn, vcnc) over vdd at slow_cold and 0.58 / 1.06 / 0.61 / 1.69 % at fast_hot, against 15.0 / 17.6 / 16.2 / 16.6 % and 11.2 / 12.4 / 12.0 / 13.0 % in the plain block (REVIEW2). The pair's diode stays plain: at slow_cold and 1.08 V a cascode holding its drain at the amplifier's level needs its gate at 0.95 V, 129 mV below vdd (Design failures, item 11b) |
| 1.2 | junction areas from the finger geometry | every MOS of the cells | built: ad, as, pd, ps by the kit's own formulas (cell notes, junction areas); the drawn cells take theirs from the extraction |
| 1.3 | estimated wire loads | cells/mdac_stage.spice and the cells | built: a capacitance with its basis on every net between blocks; the drawn core drops its own (its extraction carries 703 fF of wiring in ppfamp, ppfamp.wiring_fF in DRAWN1's ppfamp sign-off) |
| 1.4 | bench sources with their impedances | every bench of the stage | built: input 25 ohm a side, references 10 ohm a side with 20 pF, clock 50 ohm with 50 ps edges (trim/bench.py, power, offset, metastable and the rest) |
| 1.5 | trim units as separate instances | ppfamp | built: 15 rhigh units, one instance each, drawn interleaved between the halves |
| 1.6 | F7 and F9 | metastable; trim compression_pct | F7 met, F9 not met (table above) |
| 1.7 | words and style | every cell, bench and document | the cells carry one ruled banner, grouped device lines with short reasons; derivations here and in Design failures |

## Findings of the review of the second plan

| id | finding | run | result |
|---|---|---|---|
| R1 | the chosen code can be over-cancelled at its own operating point | trim: signed small-signal a0 per code; dc_gain from the smaller | fixed (item 1.0): every chosen code has both a0 positive, and the rejected code above it a negative small signal (typ 8: -2879, slow_hot 13: -7357, slow_cold 6 and 7: negative, fast_cold 3: -4398, fast_hot 8: -8138; TRIM5); in mismatch samples likewise, every small-signal operating point found (CI7, MM40: 40 of 40 trimmed, codes 4 to 6) |
| R2 | the model's gain formula misses a term at the fast corners | model.gain_err_pct with each term of G | not built: the model is not built yet (pending, mdac:spec:model_gain) |
| R3 | the mismatch fingerprint probes a device in a drawn cell | the extracted runs themselves | fixed: the fingerprint is the bias diode's delvto (bias stays schematic), the headroom probes find devices by their terminals on labelled nets; every trim and job run of CI4 ran on the extracted core |
| R4 | the stage-code register has no reset | Icarus reset test | not built: the logic is not built yet (pending, mdac_ctrl) |
| R5 | CI does not fit 30 minutes | bench times; the whole CI | one transient a trim (all codes, the trim sources stepped during p1, one warm-up), an estimate from the amplifier alone and a window of three codes, no latch run or loop gain in mismatch samples; the small-signal decks start from the transient's state (3 s a deck, where a failed operating point cost about 4 minutes: Design failures, item 30h); a nominal trim 3.5 minutes at typ alone (was 7.5 to 10.8); the whole CI 60.0 minutes (CI7), over 30: pending (ci_time) |

## Crossing corners

Each block's shortest bench once at the four crossings of the
architecture (corners closed): process against supply and
temperature, and the MOS against the passives, off the diagonals of the
five corners. The configuration is signoff/crossings.toml (kind models,
the leaf cells as schematics, mdac_caps and ppfamp from their extracted
layouts). Its rows are the budgets of the architecture's block table that
each bench prints, and for the drawn cells the rows of their own
configurations; no bound is eased.

| corner | process | VDD | temp | res, cap | hbt |
|---|---|---|---|---|---|
| x_ss_cold | ss | 1.08 V | -40 C | typ | typ |
| x_ff_lowv_hot | ff | 1.08 V | 85 C | typ | typ |
| x_ss_bcs | ss | 1.08 V | 85 C | bcs | typ |
| x_ff_wcs | ff | 1.32 V | -40 C | wcs | typ |

x_ss_bcs takes slow_hot's supply and temperature, x_ff_wcs fast_cold's,
each with the passives flipped against the MOS.

**Run CROSS1.** `signoff run -j 2 signoff/crossings.toml` on the cells of
commit b1d93d0 (GDS from `make layout`): 449 s on two cores, SIGNOFF FAIL
before the pending rows below (7 of 12 rows met). The benches alone,
`signoff sim signoff/crossings.toml BENCH --samples 0 -j 2`: bias_vdd 1 s,
caps_ratio 1 s, ppfamp_gres 8 s, clkgen 29 s, bootsw 61 s, sacomp_speed
157 s, metastable 179 s. The five-corner figures are from `signoff sim`
of the same benches on the same cells (signoff/mdac.toml; ppfamp_gres and
caps_ratio from signoff/ppfamp.toml and signoff/mdac_caps.toml at typ,
slow_hot and fast_cold; ppfamp at slow_cold and fast_hot from the same
deck on the same extracted netlist, which gives the three configured
corners to the digit).

| block | row (figure) | budget | five corners | x_ss_cold | x_ff_lowv_hot | x_ss_bcs | x_ff_wcs |
|---|---|---|---|---|---|---|---|
| bias | bias_current (bias_vdd.idd_1v32_ua, uA) | <= 60 | 32.9 to 38.1 | 32.7 met | 38.3 met | 34.8 met | 36.8 met |
| bootsw | bootsw_ron (bootsw.ron_max_ohm) | <= 150 | 63.7 to 120.0 | 117.0 met | 98.6 met | 124.0 met | 62.4 met |
| bootsw | bootsw_flatness (bootsw.ron_flat_pct, %) | <= 10 | 6.4 to 15.9 (slow_cold) | 16.3 unmet | 12.3 unmet | 9.5 met | 6.8 met |
| sacomp | sacomp_decision (sacomp_speed.t_dec_ns) | <= 0.5 | 0.255 to 0.780 (slow_cold) | 0.777 unmet | 0.359 met | 0.636 unmet | 0.255 met |
| sacomp | sacomp_current (sacomp_speed.i_ua) | <= 20 | 3.75 to 5.97 | 3.75 met | 5.21 met | 4.24 met | 5.22 met |
| clkgen | clkgen_current (clkgen.idd_ua) | <= 40 | 58.9 to 76.5 | 59.2 unmet | 61.5 unmet | 58.9 unmet | 75.2 unmet |
| clkgen | clkgen_p1e_lead (clkgen.t_p1e_lead_ns) | 0.2 to 0.4 | 0.232 to 0.534 (slow_hot) | 0.519 unmet | 0.354 met | 0.534 unmet | 0.232 met |
| mdac_sw | mdac_sw_decode (metastable.d_sel_delay_ns) | <= 0.3 | 0.13 to 0.29 | 0.29 met | 0.20 met | 0.29 met | 0.13 met |
| ppfamp | ppfamp_gres_step (ppfamp_gres.step_ratio) | <= 1 | 0.195 to 0.610 | 0.206 met | 0.540 met | 0.537 met | 0.228 met |
| ppfamp | ppfamp_trim_range (ppfamp_gres.code_cancel) | 1 to 14 | 1 (fast_cold) to 12 (slow_hot) | 11 met | 11 met | 15 unmet | -1 unmet |
| mdac_caps | caps_ratio_p (caps_ratio.ratio_err_p_pct, %) | <= 0.1 | 0.00034 to 0.00041 | 0.00037 met | 0.00037 met | 0.00041 met | 0.00034 met |
| mdac_caps | caps_ratio_n (caps_ratio.ratio_err_n_pct, %) | <= 0.1 | 0.0037 to 0.0045 | 0.0041 met | 0.0041 met | 0.0045 met | 0.0037 met |

Beside the rows: the comparators' trip points (sacomp_speed, ladder
thresholds through the pin impedances, nominal 100 mV) lie at 97.8 to
106.5 mV at the crossings (97.8 to 105.0 at the five corners); the
amplifier's output common mode (ppfamp_gres.vocm, code 0) at 0.506 to
0.662 V, inside 0.45 to 0.75; p2 to selp (metastable.a_sel_delay_ns) 0.12
to 0.28 ns. clkgen has no passive, so x_ss_cold, x_ss_bcs and x_ff_wcs
repeat slow_cold, slow_hot and fast_cold to the picosecond.

**Unmet as at the five corners.** bootsw at x_ss_cold (the slow_cold
mechanism: Ron climbs 16 % from 0.25 to 0.55 V on the main switch's body
effect before mhelp conducts), sacomp at the two slow-MOS crossings,
clkgen's current everywhere and its p1e lead at the slow-MOS crossings:
the budgets that signoff/pending already lists.

**New at the crossings: ppfamp trim range.** x_ff_wcs is over-cancelled at
every code (g_res -34.7 uS at code 0, -81.3 at code 15) and x_ss_bcs
under-cancelled at every code (+78.8 at code 0, +12.1 at code 15); the
five corners cancel at codes 1 to 12. Cause: the five corners always pair
fast MOS with bcs passives and slow MOS with wcs, and the divider's drift
follows that pairing. Flipped, two terms part from the MOS (ppfamp_gres
deck, extracted netlist, ff, -40 C, 1.32 V, the two sheets set apart):

| rsil | rhigh | g_res code 0 | g_res code 15 |
|---|---|---|---|
| bcs (6.02) | bcs (1020) | +5.9 uS | -52.1 uS |
| wcs (7.98) | bcs | -8.7 | -81.3 |
| bcs | wcs (1700) | -15.4 | -52.1 |
| wcs | wcs | -34.7 | -81.3 |

- g_div = 2/(2RA + Rmid) of the rsil arms (XRAP, XRAN, XR2) falls 25 %
  from the bcs to the wcs sheet with nothing in the MOS to follow it:
  -29 uS at code 15 at ff, -40 C (-23 uS at ss, 85 C), where the trim
  branches are open and k is a ratio of rsil alone;
- the rhigh trim units (XRT*) against the rsil middle arm: at code 0 the
  wcs rhigh sheet (+67 % against +33 % for rsil) shunts Rmid less, so k
  rises: -21 uS at code 0.

The span at the crossings is about 27 steps of today's unit. No pair of
lengths closes it with 16 codes under gm/500 (scratch, extracted netlist
with the lengths changed): unit 26.2 um and middle arm 145 um leave
x_ff_wcs at -15.2 uS at code 0; unit 20 um closes both ends (codes 0 to
14) but its step is 1.13 (x_ss_bcs) to 1.35 (x_ff_lowv_hot) times gm/500.
The smallest mend found is a fifth trim bit: 16 more units of the present
kind across the middle arm through a switch of 16 one-micron fingers
(as the other bits are drawn; one 16 um finger made the bit weigh 19
units at x_ss_cold), the unit at 40 um and the middle arm at 145 um:
cancellation at codes 3 to 30 of 32 over the nine corners, largest step
0.81 of gm/500 (fast_hot). That margin is 3 codes at the bottom
(x_ff_wcs) and 1 at the top (x_ss_bcs) before mismatch. A fifth bit
changes the cell's ports, the layout, the trim procedure and its tests.

**New at the crossings: bootsw flatness at x_ff_lowv_hot.** Ron falls from
98.6 ohm at 0.45 V to 87.8 ohm at 0.95 V (12.3 %): mhelp's Vsg is the
input, whatever the supply, while msw's gate drive is 0.93 vdd, so at
fast MOS and 1.08 V the PMOS over-compensates the top of the range. Its
width trades this against the slow-MOS corners (scratch, Ron at eight
levels, nine corners):

| mhelp | x_ff_lowv_hot | fast_hot | x_ss_bcs | slow_hot | slow_cold | x_ss_cold |
|---|---|---|---|---|---|---|
| 6.5 um (drawn) | 12.3 % | 9.4 % | 9.5 % | 8.9 % | 15.9 % | 16.3 % |
| 6.0 um | 10.4 % | 8.1 % | 9.95 % | 9.2 % | 16.2 % | 16.6 % |
| 5.5 um | 8.5 % | 6.7 % | 10.4 % | 9.7 % | 16.5 % | 17.1 % |

No width holds x_ff_lowv_hot and x_ss_bcs together, and a wider msw
(12.5 um) flattens the fast corners (6.5 % at x_ff_lowv_hot) but takes
slow_cold to 17.6 %: no size change mends it. Over that corner's own
input range (vcm 0.57 V +-0.2 V) Ron varies 6.0 %; the bench reads the
whole 0.25 to 0.95 V at every corner, and the budget stands as read.

**Pending rows** (signoff/pending):

```
crossings:spec:bootsw_flatness  Ron flatness 16.3 % at x_ss_cold and 12.3 % at x_ff_lowv_hot against 10 % (run CROSS1): under-compensated at slow MOS cold as at slow_cold (budget_bootsw_flatness), mhelp over-compensating at 0.95 V at fast MOS, 1.08 V; no width of mhelp holds x_ff_lowv_hot and x_ss_bcs together
crossings:spec:sacomp_decision  decision at 1 mV overdrive 0.777 ns at x_ss_cold and 0.636 ns at x_ss_bcs against 0.5 ns (run CROSS1), as at slow_cold and slow_hot (budget_sacomp_decision)
crossings:spec:clkgen_current  clkgen draws 58.9 to 75.2 uA against 40 at the four crossings (run CROSS1), as at the five corners (budget_clkgen)
crossings:spec:clkgen_p1e_lead  p1e leads p1 by 0.519 ns at x_ss_cold and 0.534 ns at x_ss_bcs against 0.2 to 0.4 (run CROSS1), the same as slow_cold and slow_hot: gates alone, no passive sets it (budget_clkgen)
crossings:spec:ppfamp_trim_range  the 16 codes do not span the drift with the passives against the MOS: g_res -34.7 uS at code 0 at x_ff_wcs (over-cancelled at every code), +12.1 uS at code 15 at x_ss_bcs (under-cancelled at every code) (run CROSS1); no unit and middle-arm lengths hold both ends under gm/500; a fifth trim bit does (Design review table, crossing corners)
```

## Drawn core

| block | what | run | result |
|---|---|---|---|
| mdac_caps | Cs and Cf of each side from 16 equal cap_cmim units of 6.4 um on a common-centroid grid with a ring of dummies (layout/mdac_caps.tcl; docs/plots/layout_mdac_caps.png) | signoff run signoff/mdac_caps.toml (kind analog: DRC, LVS, extraction, the ratio rows at typ, slow_hot, fast_cold) | met (DRAWN1): DRC clean, LVS matched, Cs/Cf ratio error 0.00041 % (p) and 0.0045 % (n) against 0.1 %; 3008.7 um2, 88 fF of extracted wiring |
| ppfamp | pair, replicas and loads in two-finger units interdigitated between the halves with end dummies; divider segments and the 15 trim units interleaved between the halves (layout/ppfamp.tcl; docs/plots/layout_ppfamp.png) | signoff run signoff/ppfamp.toml (DRC, LVS, extraction, the row gres_step: largest g_res step over gm/500 on the extracted cell) | met (DRAWN1): DRC clean, LVS matched, largest g_res step 0.455 of gm/500 (at most 1); 11397 um2, 703 fF of extracted wiring |
| layout fault | one unit of the grid typed Cf where the plan has Cs (tests/faults/mdac_caps_grid_slip.patch) | the [[fault]] of signoff/mdac_caps.toml | caught (DRAWN1): LVS goes from pass to fail |
| circuit fault | the bias diode's width typed 1 um for 4 um (tests/faults/bias_diode_width.patch): the pair mirrors 80 times the bench current | the [[fault]] of signoff/mdac.toml, aimed at the power bench | caught (CI7): the patched stage's supply current 3.553 mA against 1.2, its sign-off run SIGNOFF FAIL, so the [[fault]] passes |
| extracted stage | every locked row on the extracted core | signoff run signoff/mdac.toml: mdac_caps and ppfamp by their [[cell]] layout keys, the other cells as schematics | met at their corners (CI7): job, job_typ, gain, gain_mismatch (40 of 40; MM40 the same), dc_gain, phase_margin, no_latch, supply_current (1.1063 mA), comp_offset (29.6 mV, 3 sigma); not met: settling 8.111 ns at slow_hot (pending) |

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
  within vdd apart from edge glitches (bench bootsw: vstress_max_v against
  a kit inverter's own, vstress_inv_v; at fast_hot 0.9 mV above it, 1.36848 against 1.36756 V, run BSW_FH: `signoff
  sim signoff/mdac.toml bootsw --corner fast_hot --samples 0` on commit
  0a7003a; the device is misp1, gate to its well). The three boosted NMOS (msw, min,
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

### ppfamp

- **Gain and cancellation.** Per half, g_res = gdsn + gdsp + g_div -
  gmp*k and A0 = gmn/g_res, with g_div = 2/(2RA + Rmid) the divider's
  load and k = Rmid/(2RA + Rmid) the share of the output swing at the
  far tap that drives the opposite load's gate (the partial positive
  feedback of "Design of a low power pipeline ADC with a partial positive
  feedback amplifier", chapter 5). The trim sets Rmid; the chosen code is
  the last whose g_res is still positive at the stage's operating point.
- **Input pair.** 80/0.4 um in 20 fingers, W/L 200: Vdsat 0.17 V at
  slow_hot, weak enough inversion that the output can swing +-0.15 V a
  side before the pair leaves saturation; 20 times the bias diode (4 um),
  about 0.4 to 0.5 mA a side. L = 0.4 um keeps Cgg small against Cs and Cf
  (the feedback factor) while gm/gds stays near 20 to 35.
- **Neutralisation.** Off replicas of 40.4 um in 8 fingers, gate on the
  opposite input, drain and source on the output: two overlaps cancel the
  pair's Cgd. Sized on the extracted cell, where Magic's one device a
  finger changes the fringe term (Design failures, item 8e); bench cgd.
- **Loads.** 160/0.4 um PMOS in 32 fingers, W/L 400: Vdsat 0.20 V at
  slow_hot; L = 0.4 um for less gds curvature near triode (compression,
  Design failures, item 8c).
- **Divider.** rsil at w = 0.5 um: outer arms RA 679 um (9.5 kohm typ),
  middle arm 138.7 um (1.93 kohm typ; k = 0.092 at code 15). rsil's
  +3100 ppm/K and its process spread move g_div as gmp moves, which holds
  the cancellation point within the range over the five corners (Design
  failures, item 2); the middle arm centres the range on the extracted
  core (item 8h).
- **Trim.** 15 rhigh units of 49.8 um (135 kohm typ) across the middle
  arm, in binary branches 1, 2, 4, 8, each closed while its bit is 0, so
  code 0 shunts most and gives the least positive feedback. rhigh for a
  fifth of rppd's area and stub time constant (item 8b); its step at the
  chosen code stays under gm/500 at the five corners (bench gres) with
  the compression counted (item 8c). The switches are transmission gates
  with widths in the branches' ratio, so their on-resistance is an equal
  share of each branch.
- **Compensation.** 8.6 um square cap_cmim across each outer arm keeps the
  tap's share of the swing flat within 2 % to 2.5 GHz at slow_hot (item 5).
- **Tap currents.** Each tap has a sink (0.8/2 um, cascoded 1.4/0.5 um on
  vcnc) that lifts the output common mode by I*RA, and a long PMOS from
  vdd gated by the ground-referred vcn, whose current grows with vdd and
  lowers the common mode at 1.32 V (item 6): vcm 0.48 to 0.71 V over the
  five corners (bench headroom).
- **Drawn.** Pair, replicas and loads in units of two fingers,
  interdigitated between the halves with end dummies; divider segments
  and trim units interleaved between the halves in the order 3 2 3 2 3 3
  1 0 1 3 3 2 3 2 3 (layout/ppfamp.tcl; docs/plots/layout_ppfamp.png).

### bias

- **Mirror.** The bench's 20 uA flows through XRS and XRO into the diode
  XMD (4/0.4 um, the pair's length, 1/20 of its width). XRO (0.5 kohm)
  sets vbn, the top plates' reset level, 10 mV above the diode's gate,
  which the top plates lose to charge injection at p2's start (Design
  failures, item 8f). XRF and XRFN filter the gate and vbn.
- **Cascodes.** Every branch that the bench current feeds is cascoded:
  the NMOS mirror XMM with XMMC (gate on ibias, drain held at 0.28 to
  0.35 V), the PMOS mirror XMPD/XMPM/XMPC with cascodes on vpc, so the
  currents move under 2.6 % over vdd 1.08 to 1.32 V (bench bias_vdd). The
  pair's diode stays plain (Design failures, item 11b).
- **vcn and vcnc.** vcn is a diode of the tap sinks' length (XMCN, 1/2 um;
  the sinks 0.8 times it); vcnc is Vgs + I*R (XMCC with XRCC, 47 kohm),
  which keeps the sinks' drains 0.24 V and more above ground (item 11c).
