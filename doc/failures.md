# Design failures

Each design failure met while building niala-mdac: what failed, its cause,
its fix. Figures without a named bench come from scratch simulations of
the design as it stood when the item was met; the benches named are in
benches/ and run through `signoff sim signoff/mdac.toml BENCH --corner
CORNER`.

## Amplifier (ppfamp)

1. **Cascoded input pair has no headroom.** At 1.08 V with +-0.3 V a side,
   input device, cascode and PMOS load each need Vdsat plus 0.1 V: about
   1.2 V. *Cause:* the supply. *Fix:* no cascode; review F1 is met by
   neutralising replicas (XMN1, XMN2), and the 25:1 ratio the architecture
   wanted before cancellation is not reached (gm/gds of sg13_lv is 20 to 35
   at the lengths that keep Cgg small): the drift of the cancellation point is
   held instead by the divider's own drift (next item).
2. **Cancellation point drifting over corners with a 60 kohm divider.**
   k* = (gdsn + gdsp + g_div)/gmp spanned 0.061 to 0.080 over the five
   corners (10 steps of the allowed size). *Cause:* gmp rises about 15 % from
   hot to cold and from slow to fast while the output conductances do not.
   *Fix:* a lower divider (30 kohm): rsil's corners and its +3100 ppm/K move
   g_div the same way as gmp, so k* stays within 0.077 to 0.085 (4 steps).
3. **Trim by series segments shorted by NMOS switches: steps not binary.**
   At slow_cold bit 3 moved g_res less than bits 0 to 2 together (g_res rose
   from code 7 to 8). *Cause:* the switches sit at the tap level (0.45 V):
   with body effect their on-resistance was comparable to the 55 to 440 ohm
   segments and varied with corner and width. *Fix:* the trim shunts the
   middle arm with rppd branches of 159 kohm and copies (a gate's
   on-resistance is a few % of its branch), gates on 1 to 8 um widths.
4. **Tap selection through a switch tree in the PMOS gate path: the
   positive feedback 20 ns late.** The output showed 6 pF of apparent
   capacitance and a unity-gain frequency of 91 MHz. *Cause:* four NMOS in
   series (about 15 kohm each with body effect) before a 150 fF gate.
   *Fix:* gates on fixed taps; the trim moved to the middle arm (item 3).
5. **Uncompensated divider: a slow settling tail.** The tap's share of the
   swing fell from 0.085 at DC to 0.019 at 1 GHz; the residue settled in
   9.2 ns at slow_hot. *Cause:* about 450 fF at each tap: the PMOS gate and
   rsil's own area capacitance (1940 um2 at w = 1 um). *Fix:* the arms at
   w = 0.5 um and 65 fF across each outer arm, none across the middle: the
   share stays within 5 % to 1 GHz, and 5.7 ns at slow_hot with ideal
   sampling switches (review F3).
6. **Output common mode outside 0.45 to 0.75 V at the fast corners** (0.97 V
   at fast_hot with a fixed tap sink). *Cause:* the PMOS loads act as diodes
   for the common mode, so vcm = vdd - Vsg + lift, and vdd moves 0.24 V.
   *Fix:* besides the sink, a long PMOS from vdd to each tap gated by the
   ground-referred vcn: its current grows with vdd, and the net tap current
   reverses at 1.32 V (review F4).
7. **Over-neutralised input capacitance.** With replicas of half the pair's
   width, Cgd - Cn was -0.6 fF and the gain at a high a0 read 2.009.
   *Cause:* two overlap capacitances plus fringe of the replica exceed the
   saturated device's Cgd. *Fix:* 15.4 um; bench cgd: within 0.07 fF at every
   corner.
8. **Gain compression at slow_hot.** The a0 chord over a 0.4 V residue fell
   to about 215. *Cause:* output common mode 0.59 V: the PMOS load at the
   top of the swing came within 0.1 V of triode. *Fix:* a smaller tap sink
   (1.4/2 um), output common mode 0.58 V at slow_hot.

8b. **Settling 8.42 ns at slow_hot against 8.0: a tail of about 3 ns
   time constant** (job bench at slow_hot, code 11, in the sign-off run of
   the commit before this fix; attempt 1 of the settling row). *Cause:* an
   open trim branch (bit 1, its gate off at the tb end) is an RC stub on the
   tap ta: rppd's model puts its area and edge capacitance, about 15 fF a
   unit, at its far end, behind the branch's resistance (the m = 8 branch:
   21 kohm and 120 fF, 2.6 ns). The stubs load the tap at first and release
   it slowly, so k and the loop gain settle with them. Shown by a short
   +-0.4 V bench of the two-stage netlist at slow_hot, code 11 (scratch
   runs): 8.87 ns as drawn, 5.76 ns with the branches as ideal resistors,
   5.42 ns with the whole divider ideal. *Fix:* the branches in rhigh
   (1360 ohm/sq, 52 um a unit for about the same resistance: a fifth of
   the area and of the stub's time constant); the
   same short bench gave 6.40 ns with a 48 um unit (attempt 2), and the
   job bench at slow_hot with the 52 um unit 6.09 ns (run CI2). rhigh's
   corner spread (1020 to 1700 ohm/sq) and
   tempco (-2300 ppm/K) widen the step at fast_hot: the 48 um unit gave a
   largest step of 7.13 uS against gm/500 = 6.88 uS (bench gres, scratch
   copy of the cells), so the unit is 52 um: 6.61 uS (REVIEW1).


8c. **The chord below 501 at slow_hot once the small signal judges the
   code (review R1).** With the chosen code the last whose small-signal
   gain at the operating point is positive, the chord over 0 to 0.3 V of
   residue read 456 against the row's 501.2 (two-stage bench, schematic,
   slow_hot, code 10; small signal 1704). *Cause:* gds rises near the
   triode edge at +-0.15 V a side: the PMOS load at the top of the swing
   (vsd - Vdsat 0.15 V at slow_hot, gds 70 to 114 uS) and the NMOS at the
   bottom (0.19 V, 148 to 171 uS); in units of 1/a0 the compression
   1/chord - 1/a0_ss was 1.67e-3 and the trim step 1.30e-3, so a
   cancellation at the top of a step gives a chord of 1/(step +
   compression) = 337 (amplifier alone, inputs at the bias diode's gate,
   scratch). A longer PMOS alone (0.6 um) took 15 % off the compression:
   the margin to triode sets it. *Fix:* both devices in weaker inversion
   (pair 80/0.4, Vdsat 0.17 V; loads 160/0.4, 0.20 V at slow_hot), the
   output common mode lower (tap sinks 0.8 um), a shorter divider (RA
   679 um: more of g_div against the drift) and a finer trim (unit
   49.8 um, 0.77 of the step): compression 0.96e-3, step 0.87e-3 at
   slow_hot, the worst chord 546 (amplifier alone, scratch); in the
   two-stage bench the chords at the chosen codes read 708 to 1255 at the
   five corners (schematic). The interstage gain that the architecture's
   compression budget compares (review F9) stays 0.31 to 0.48 % below the
   small-signal one, against 0.15 %.
8d. **The trim step grows at the hot corners.** rhigh's -2300 ppm/K
   against rsil's +3100 ppm/K widen the step by 31 % at 85 C and add about
   2.5 codes to the drift over temperature (amplifier alone, scratch: with
   the branches in rsil the cancellation codes span 5 to 9 over the five
   corners, against 5 to 11 in rhigh). rsil units would be 10 mm long;
   rppd (+170 ppm/K) halves the effect but needs five times the length,
   and its stubs slowed the settling (item 8b). Not fixed: the range takes
   the drift (chosen codes 3 to 11 at the five corners, schematic).
8e. **Neutralisation lost in the re-size and again in the extraction.**
   With the replicas at the old 0.481 of the pair, Cgd - Cn read +0.62 fF
   (0.25 % of Cf; bench cgd, five corners, schematic); 38.8 um in 8
   fingers brought it to about 0 on the schematic. The extracted
   amplifier then read +1.43 fF (0.57 % of Cf, typ): Magic extracts one
   device a finger, and the kit's model divides the outer fringe
   capacitance by ng (cfrw = 2e-16/ng), so twenty 4 um devices have
   48.2 fF of gate-drain capacitance a side against 33.1 fF for one
   80 um device of 20 fingers, and a Cgg 30 fF larger. *Fix:* the
   replicas at 40.4 um (8 fingers of 5.05 um), which cancel Cgd - Cn on
   the extracted cell (-0.10 / -0.04 / -0.14 fF at typ, slow_hot,
   fast_cold) and read about -1.5 fF on the schematic: the sign-off
   simulates the extraction.
8f. **The pair sits 10 mV below the diode in p2.** The top-plate reset
   switch's charge and the charge redistribution at p2's start take the
   top plates 9.6 to 10.1 mV below their reset level at every corner
   (two-stage bench, five corners, schematic); with the wider pair in
   weaker inversion that is a quarter less current in p2 than the mirror
   ratio sets (gm 2.1 against 2.9 mS at typ, amplifier alone) and the
   cancellation 3 to 4 codes higher than the estimate at the diode's
   voltage. *Fix:* the top plates reset 10 mV above the diode's gate: vbn
   is taken 0.5 kohm up the bench current's path (XRO in the bias block;
   8.8 to 10.5 mV over the corners), so in p2 the pair sits at the
   diode's gate voltage.

8g. **Settling and gain lost at slow_hot once the core is extracted.** With
   the diode at 5.5 um (mirror ratio 14.5) the chosen code 11 read a gain
   of 1.9791 against the row's 1.984 (trim on the extracted core,
   slow_hot); its gain after a long hold was 1.9906, and the residue took
   about 9.1 ns to come within 0.75 mV. *Cause:* the extraction took the
   output capacitance from 347 to 526 fF a side (about 127 fF of wiring,
   61 fF of the replicas' junctions drawn as separate fingers) and the
   loop's unity-gain frequency down by 21 %. *Fix:* the bias diode at 4 um
   (ratio 20): 7.85 ns at code 11 (scratch, slow_hot, extracted core);
   the supply current at typ rose from 0.847 to 1.106 mA, against 1.2
   (bench power, typ, extracted core). At the
   chosen code 12 after the next item the gain reads 1.9848 (trim,
   slow_hot, run TRIM5), 1.9884 after a long hold (scratch): the settling
   costs 0.18 %, the chord a0 of 587 the rest.
8h. **Trim range off centre on the extracted core.** With the new mirror
   ratio the cancellation moved below code 0 at slow_cold and fast_cold
   (code 0 over-cancelled: small-signal a0 -20422 and -1512) while
   slow_hot cancelled at code 10 (trim on the extracted core). *Cause:*
   more pair current, and the extraction's per-finger devices. *Fix:* the
   middle arm 143.7 to 138.7 um, which adds a fixed share of g_div worth
   3 to 5 steps (more at the cold corners, where rhigh's step is
   smallest): chosen codes typ 7, slow_hot 12, slow_cold 5, fast_cold 2,
   fast_hot 7 (run TRIM5). Scratch runs with the arm scaled: 0.95 of
   143.7 um gave codes 4 to 14, 0.92 ran out of codes at slow_hot.
8i. **The trim range does not span the crossing corners** (open). With the
   passives against the MOS, x_ff_wcs is over-cancelled at every code
   (g_res -34.7 uS at code 0) and x_ss_bcs under-cancelled at every code
   (+12.1 uS at code 15; run CROSS1). *Cause:* the five corners pair fast
   MOS with bcs passives and slow MOS with wcs, and the divider's drift
   follows that pairing: rsil's g_div falls 25 % from bcs to wcs with
   nothing in the MOS to follow it (-29 uS at code 15), and the rhigh
   units against the rsil middle arm add -21 uS at code 0. About 27 steps
   in all; no unit and arm length closes it under gm/500 (unit 20 um:
   step 1.13 to 1.35 of gm/500). A fifth trim bit (16 more units, unit
   40 um, arm 145 um) does in a scratch run: codes 3 to 30 of 32, largest
   step 0.81 of gm/500. Pending (crossings:spec:ppfamp_trim_range).
8j. **No trim code with slow or typical MOS, a high supply and a low
   temperature** (open). The trim bench stops with code 0 already
   over-cancelled at ss, -40 C, wcs passives, 1.14 V (small-signal a0
   -10354), 1.2 V (chord a0 -1121.0) and 1.32 V (chord a0 -294.2, gain
   2.022127), at tt, -40 C, 1.32 V (chord a0 -1055.9), and at ss, 1.32
   V, 27 C (small-signal a0 -1847.2, chord +7337.9; run TRX27, where the
   gres bench of run GRES_X1 also gives g_res -3.62 uS at code 0); the
   other ten crossings of 1.08 and 1.32 V, -40 and 85 C with tt, ss and
   ff MOS find codes 2 to 14 and meet every trim row (runs TRANGE1 and
   TRC1). Where between these conditions the region ends has not been
   run. *Cause:* with no
   common-mode feedback the output common mode follows vdd (0.496 to
   0.649 V at ss, -40 C), and g_res at code 0 falls 35 to 43 uS from
   1.08 to 1.32 V at every MOS corner and temperature (run GRES_X1): the
   pair's gds falls about 20 uS as its Vds rises, the loads' gds 5 to 10
   uS, and gmp*k rises about 12 uS with the pair's current (operating
   points of the amplifier alone, schematic, scratch). The five corners
   hide it, since fast MOS (more g_res) sits at 1.32 V and slow MOS at
   1.08 V; the crossings add supply, temperature and process, about 100
   uS of drift at code 0 against 35 to 83 uS from code 0 to code 15. The
   step cannot grow: with the compression at slow_hot (1.0e-3 in 1/a0) a
   step of at most 0.48 of gm/500 keeps the chord above 501.2 wherever
   the cancellation falls, and the step there is already 0.45. Three
   attempts, each through the trim bench on a scratch copy at the twelve
   crossings and ss, -40 C, 1.2 V (schematic ppfamp, since none is
   drawn, its junction areas left as they were; the loop-gain deck reads
   no phase margin on the schematic amplifier, as on the unchanged one,
   run BASE_S):
   1. Tap sources that grow with vdd (XUA/XUB 24/6 um, sinks 2 um; run
      ATT1): the output common mode stays within 0.49 to 0.55 V over the
      supply (amplifier alone, scratch), and tt, -40 C, 1.32 V finds
      code 10 (gain 1.999996, chord 557.6). But ss, -40 C at 1.2 and
      1.32 V end at code 0 with no valid reading, five other crossings
      stop with no small-signal operating point, and the chord falls to
      290.7 at fast_cold, 350.9 at ff, -40 C, 1.08 V and 402.1 at
      slow_hot. The sources' turn-on level, vcn plus a PMOS Vsg, moves
      0.08 V with the MOS corner, which adds back as much process spread
      as the supply took away.
   2. Trim units in rppd (317 um, +2 % over temperature and 0.92 of
      rsil's corner spread, against rhigh's -25 % and 1.26; run ATT2):
      the spread of g_res at code 0 over the crossings halves (amplifier
      alone, scratch: 14.8 to 72.9 uS at 1.08 V becomes 25.1 to 54.5
      uS), but ss, -40 C, 1.32 V still finds no code (chord -551.9), ss,
      -40 C, 1.2 V ends at code 0, and fast_cold falls to code 0, where
      the locked rows need a code. Each unit has 6.4 times the area of
      an rhigh unit, and so of its stub capacitance, which cost settling
      before (item 8b).
   3. Both, with the middle arm at 142.4 um to centre them (run ATT3):
      over twenty conditions the amplifier alone (scratch, middle arm
      138.7 um) has g_res at code 0 down to 10.9 uS and at code 15 up to
      +7.1 uS, 3.8 uS apart, so no centre holds every condition inside
      codes 1 to 14. In the trim bench tt, -40 C, 1.32 V finds code 8,
      but ss, -40 C at 1.2 and 1.32 V end at code 0 with no valid
      reading, six other crossings stop with no small-signal operating
      point, and the chord falls to 437.4 at ff, -40 C, 1.08 V.
   With the tap sources ideal (a current of 90 uS/V times rsil's
   relative conductance above a fixed 1.08 V) and rppd units, the
   amplifier alone (scratch) holds code 0 above 25.1 uS and code 15
   below -1.6 uS at the twelve crossings; a turn-on level 0.04 V higher
   at ss and lower at ff leaves 10.4 uS of room, 0.08 V none. So the
   mend needs a ground-referred level near 1.08 V that holds within
   about 0.04 V over process and temperature, which MOS thresholds and
   resistors fed by the bench current do not give (each moves 0.04 to
   0.1 V); or a fifth trim bit (item 8i), which the specification's
   4-bit trim rules out. Pending (trim_crossings:spec:gain, dc_gain,
   phase_margin, no_latch); the Datasheet's operating conditions list
   where the trim finds no code.

## Switches and common mode (mdac_sw, bias)

9. **Transmission gates dead at mid-rail at slow_cold.** At 0.53 V, 1.08 V,
   -40 C a 4/8 um gate measured 15 kohm: the top plates were not reset and
   the outputs not shorted within p1; the gain read 1.69. *Cause:* both
   devices within 0.1 V of threshold (with body effect) at mid-rail. *Fix:*
   bootstrapped switches (bootsw) on every mid-rail net: top-plate reset,
   output short, Cf to output, vcm reference and vcm sample.
10. **Common-mode replica off by up to 134 mV** (fast_cold). *Cause:* the
    replica's tap currents are the small difference of two narrow devices,
    and its 272 kohm arm had to be rhigh (rsil would take 39000 squares).
    *Fix:* vcm is sampled from the amplifier's own shorted outputs in every
    p1 onto the hold capacitor in the bias block.
11. **Bootstrapped switch pulled its input down at turn-off.** In the stage
    the vcm hold capacitor dropped 70 mV and vbn about 50 mV at each
    turn-off. *Cause:* the bootstrap capacitor's bottom plate was grounded
    while the boosted gate still held the input follower and the main switch
    on. *Fix:* series isolation between `in` and the input follower, its
    halves next to the follower gated by the clocks themselves (open at the
    clock edge, before the bottom plate falls) and the halves next to `in`
    by nand/and of the clock and the bottom-plate reset (closed only after
    the reset is released at turn-on). Bench bootsw, weak 0.5 V node behind
    5 kohm and 0.7 pF: step at turn-off -44 to -51 mV before, -7 to -10 mV
    after; charge per cycle 49 to 58 fC before, 20 to 25 fC after; the
    node's DC shift -12 to -15 mV before, -5 to -6 mV after.
11b. **Pair diode not cascoded, no level shift.** A cascoded diode takes
    the lower device's gate from the top of the stack, so XMD's drain sits
    a cascode Vdsat below its own gate vbn; the pair's drain is at vcm, 57 /
    148 / 229 / 310 mV above vbn at slow_hot / typ / fast_cold / fast_hot
    and 37 mV below it only at slow_cold, so a cascoded diode moves the
    mismatch the wrong way (bench bias_vdd, run REVIEW2: with the cascode
    gate at vdd, XMD's drain 0.441 V against vbn 0.476 V at slow_cold,
    0.299 V against 0.321 V at fast_hot). *Cause:* holding the drain at
    the amplifier's level would need a cascode gate at vx + Vgs (0.95 V
    with a cascode four times XMD's width at slow_cold and 1.08 V:
    cdiode_vg_need_v), leaving 129 mV for the current source that makes
    it, and a level shift of vcm - vbn + Vdsat that spans about 0.07 V
    (slow_cold) to 0.5 V (fast_hot at 1.32 V): the spread follows vdd and
    the PMOS load's Vsg, not the NMOS, so a fixed shift only changes the
    mirror ratio, and a servo on vcm has no room for its input stage at
    slow_cold, 1.08 V (an NMOS pair needs vcm >= Vgs + Vdsat, about 0.65 V;
    a PMOS pair in deep weak inversion about 1.05 V) and would load vbn.
    *Fix:* XMD stays a plain diode; every other branch the bench current
    feeds is cascoded: over vdd 1.08 to 1.32 V those currents move 0.6 to
    2.5 % at slow_cold and fast_hot against 11 to 18 % in the plain block
    (bench bias_vdd, run REVIEW2).
11c. **Tap sink at its saturation edge with a provisional vcnc** (sink
    margin -1.8 to +12.6 mV at slow_cold). *Cause:* the 0.5/4 diode put the
    sink drain at 0.17 V against a Vdsat of 0.17 V. *Fix:* the Vgs + I*R
    generator (XMCC, XRCC); drains at 0.24 V (slow_cold), 0.29 V
    (slow_hot), 0.30 to 0.31 V (fast_hot).
11d. **XMM's cascode gate on vcnc had a zero-current state.** *Cause:*
    vcnc comes from the PMOS mirror that XMMC itself feeds. *Fix:* the gate
    is taken from the ibias pin, lifted by XRS.
11e. **vcnc = vbn + 20 uA * R alone: flat in temperature but wrong in
    process** (sink 10 mV into triode at fast_hot, 1.08 V; the cascode
    16 mV above saturation at slow_hot). *Fix:* a separate XMCC + XRCC
    generator. A long diode alone was too steep in temperature (sink margin
    7 mV at slow_cold); Vgs mixed with rppd I*R, flat in temperature,
    leaves 26 to 28 mV at slow_hot.
11f. **A wide single-finger PMOS drove a 4:1 mirror trial into triode.**
    *Cause:* at 32 um, ng = 1, |Vth| is 0.55 V against 0.40 V at 8 um.
    *Fix:* fingers of 4 um or less.
11g. **Cascoded vcn reference: no room at fast_hot.** It cannot keep both
    devices saturated there (Vgs 0.43 V against 0.27 + 0.19 V), and its
    ratio spread was wider (1.40 to 1.47 against 1.33 to 1.36 plain).
    *Fix:* XMCN stays a plain diode; its drain is fixed, so it has no
    supply dependence.
11h. **Metastable bench: charge in the undecided windows.** With a 0.4 ns
    non-overlap the vcm sample switch still conducted at the start of p2 at
    slow_cold, so 2.5 fC showed in the undecided windows. *Fix:* clkgen's
    slow-corner 0.6 ns non-overlap in the bench.
11i. **Two-stage transient stopped at 1.3 ns** ("timestep too small", node
    ibias). *Cause:* the bias currents ramped with the supplies, once the
    bias block had XRS in the bench current's path. *Fix:* the bench
    currents start at 1 ns and reach 20 uA at 3 ns, once the supplies are
    half way up.

## Sub-ADC (sacomp, refladder)

12. **PMOS input pair dead at vcm 0.75 V at slow_cold** (2 nA/um with 0.33 V
    of gate drive). *Fix:* NMOS inputs.
13. **NMOS inputs at L = 0.13 um starved at vcm 0.45 V, slow_cold**
    (0.16 uA/um). *Cause:* reverse short-channel effect raises the threshold.
    *Fix:* L = 0.5 um (3.9 uA/um).
14. **The kickback-reducing variant of the thesis stalls** ("Design of a low
    power pipeline ADC with a partial positive feedback amplifier",
    chapter 5, sub-ADC comparator): with the input drains cut off while the
    clock is low, the latch nodes dump their charge into the discharged
    drains at the strobe; 1 to 2 ns at 1 mV and wrong decisions. *Fix:* a
    conventional StrongARM, reset switches on the latch nodes only.
15. **Double-tail comparator: offset sigma 39 mV.** *Cause:* the first stage
    collapses in about 20 ps at vcm >= 0.6 V and gives no gain ahead of the
    second stage's mismatch. *Fix:* dropped.
16. **Ladder taps kicked by the strobe:** trip point moved -48 mV at typ.
    *Cause:* with weak-inversion pairs a common-mode difference between
    threshold and input shifts the trip by about twice that difference.
    *Fix:* 1 pF from each tap to vss (shift now -0.8 to -4 mV).
17. **A feedback NMOS meant to speed regeneration latched permanently**
    (30 uA). *Fix:* removed.
18. **Decision at 1 mV overdrive 0.785 ns at slow_cold against a 0.5 ns
    budget** (bench sacomp_speed). *Cause:* NMOS and PMOS thresholds add up to
    about vdd; the latch regenerates slowly near mid-rail. Not fixed: the
    decode waits for the decision (review F7), so a late decision delays the
    reference; the settling figure includes it.
18b. **A faster StrongARM within the budgets: 0.708 ns at slow_cold (a
    first cut, not in the cell).** Pairs 6/0.5 um in 4 fingers, tail 8.8
    um, latch NMOS 1.8/0.25 um and PMOS 2/0.13 um in 2 fingers (bench
    sacomp_speed, scratch): 0.780 to 0.708 ns at slow_cold, 0.636 to
    0.543 at slow_hot, 0.704 and 0.539 at x_ss_cold and x_ss_bcs; 4.9 to
    8.0 uA; offset 3 sigma 23.3 mV (40 samples, typ); the trim at typ
    1.992165 (code 7). *Cause of the rest:* near mid-rail both latch
    devices regenerate in weak inversion (90 to 100 ps a time constant)
    after an input gain of 15 to 20; a 20 um pair reaches 0.57 ns but
    its strobe kick on the 1 pF taps moves the trip point +24 mV. The cut
    moves it +9.2 mV at x_ff_wcs, 0.8 mV inside the bench's coarse ramp,
    so it waits for larger tap capacitors in refladder before it goes in.

41. **Interstage gain 0.24 % low from the comparators' kickback through
    the driver.** The two-point gain after the holds at a code of
    a0 = 8500 read 1.9949; with the input's 25 ohm left out, 1.9997 (typ,
    two-stage bench, code 8; the references' 10 ohm made no difference).
    *Cause:* the strobe rose with p1e's fall, while the top-plate reset
    switches were still turning off (0.17 to 0.40 ns); the comparators'
    kickback moved the input pins by 0.7 to 1 mV through the 25 ohm, in
    proportion to the input, and the top plates took part of it. *Fix:*
    the strobe from p1's fall, a buffer later (clkgen): 1.9997 with the
    driver's 25 ohm.

## Bootstrapped switch (bootsw) and clocks (clkgen)

19. **Discharge cascode over-stressed (1.57 V drain-source at typ).**
    *Cause:* gate discharged while still boosted. *Fix:* bottom plate pulled
    down first (which led to item 11).
20. **Bootstrap charge lost at turn-off** (11.7 uA, 11 mV hold error).
    *Fix:* pull-up on the top switch's gate right after the bottom plate falls.
21. **Bottom plate below vss (-0.33 V) at the on edge.** *Fix:* a NAND of the
    clock and a delayed copy keeps it grounded two gate delays longer.
22. **Internal nodes 0.2 to 0.3 V beyond the rails.** *Cause:* long delay
    devices coupling the clock edge. *Fix:* an always-on PMOS as resistor and
    a separate inverter delay chain.
23. **Ron flatness 16 % at slow_cold against 10 %.** *Cause:* with vgs <= vdd
    and the bulk at vss the NMOS alone climbs 11 % from 0.25 to 0.55 V.
    Partly fixed (a parallel PMOS, mhelp); the effect on the sample is a
    4.5 ps delay change (under 0.05 LSB at 25 MHz). Budget open.
24. **clkgen: 150 ps edge on p1.** *Fix:* a NAND with separate pre-drivers.
25. **clkgen draws 58 to 76 uA against 40.** *Cause:* 590 fF of phase load
    at 50 MHz takes 35 uA alone. Budget moved in the power split.
26. **clkgen's early-phase lead 0.49 to 0.50 ns at the slow corners against
    0.2 to 0.4.** *Cause:* gate delays spread 2.3 to 2.5 times across corners.
    Budget open.
26b. **The lead set by RC into matched gates: 0.244 to 0.354 ns at nine
    corners (a first cut, not in the cell).** p1 and p1e each a NAND of
    e1n and e1n through an rppd (23 and 7.3 kohm) into a 1 x 0.6 um NMOS
    gate capacitance, so the slow ramp's extra gate delay appears in both
    and cancels; cap_cmim instead spread the lead 1.7 times (wcs R with
    wcs C move the same way as slow gates), an RC into one gate gave 0.45
    to 0.86 ns. Bench clkgen, scratch: non-overlap and edges kept, pcmp
    still after p1's fall, 2.8 to 5.1 uA more; trim at typ code 7, gain
    1.991984. Not in the cell yet: its job run at slow_hot settled in
    8.627 ns against 8.111, and the cause was found outside the clkgen
    (item 42).
42. **The settling figure depends on the conversion before the step.** In
    the job bench's level list -0.100 V, exactly a threshold, comes just
    before the +0.4 V step; with the clkgen of item 26b it decided D = 0
    where the present clkgen decides D = -1. With that decision forced
    (scratch copy of the job bench at slow_hot, code 12) the +0.4 V step
    settled in 7.84 ns after D = -1 with the clkgen of item 26b and in
    8.57 ns after D = 0 with the present one; the -0.4 V step, after the
    same code in both, moved only 8.111 to 8.180 ns. *Cause:* between p1's fall and
    p2's rise the open-loop output drifts with the sign of the previous
    residue (-43 against +53 mV, with the same -9.6 mV on the top plates):
    p1's output short does not clear the amplifier. *Bench fixed, circuit
    not:* the job bench now converts each +-0.4 V step three times, right
    after a level whose decision is -1, 0 and +1, and the settling figure
    is the worst of the six: at slow_hot 7.931, 8.331 and 8.232 ns for
    +0.4 V, 7.857, 8.285 and 8.447 ns for -0.4 V (run JOB6), so the row
    reads 8.447 ns where one history read 8.111. The 0.6 ns between the
    best and the worst history is the lever left on the row: a short that
    also clears the amplifier's inner nodes, or one held until p2 starts
    (which must not race the next stage's sampling).

24b. **bootsw isolation as one transmission gate driven by logic:** g - n1
    reached 1.41 V at slow_cold (limit 1.22 V). *Cause:* the gate-discharge
    delay tied to the bottom-plate reset. *Fix:* isolation halves next to
    the follower gated by the clocks.
24c. **bootsw stack middle nodes floating:** kicked 0.25 to 0.3 V beyond the
    rails. *Fix:* the halves next to `in` conduct through the whole off
    phase; stack order in the gating NAND/NOR; 8 fF on their outputs.
24d. **bootsw gate lagging the top plate at turn-off** (6 mV over the
    inverter yardstick at fast_hot). *Fix:* top switch 3 -> 3.5 um.
24e. **bootsw bottom plate 0.07 V below vss at the on edge** once the input
    no longer held it up. *Fix:* delayed copy of the clock two inverters
    later.
24f. **bootsw junction values off the kit's formulas.** The hand-written
    perimeters of the multi-finger devices were short (xmsw pd 9.5 and ps
    13.4 um against 11.52 and 17.12; xmbot ps 4.72 against 5.36; xmtop ps
    7.72 against 8.36; xmhelp pd 7.0 and ps 9.9 against 8.02 and 11.87),
    three single-finger devices carried another width's values (xmdap,
    0.5 um, and xmdap2, 0.4 um, the 0.3 um device's 0.1 um2 and 1.28 um;
    xcx, 0.6 um, 1.8 um against 1.88 um), and the areas of the 0.3, 0.6,
    1.2, 3.5 and 6.5 um devices were rounded (0.1 against 0.102 um2, 0.2
    against 0.204, 0.41 against 0.408, 0.67 against 0.665, 1.24 and 1.72
    against 1.235 and 1.7225). *Cause:* counted by hand. *Fix:* every MOS
    of the cells takes the kit's own formulas (Design review table, cell
    notes: junction areas); bench bootsw at typ: i_ua 7.3786 to
    7.3838 uA, q_in_fc 22.560 to 22.564, ron_max_ohm 82.4957 to 82.4964.
24g. **Flatness with msw in an isolated p-well: met, but the gain moved
    (a first cut, not in the cell).** msw (9 um) in the kit's isolated
    p-well (nBuLay under an n-well ring on vdd), the well taken to bi by a
    0.5 um NMOS on g while on and held at vss by a 2 um NMOS on n1z while
    off, mhelp removed: flatness 1.9 to 5.4 % and Ron at most 121 ohm at
    the five corners and the four crossings (bench bootsw, scratch). Costs:
    the weak-input charge 22.6 to 31.9 fC and its step -8.2 to -13.4 mV at
    typ; in the whole stage the trim at typ kept code 7 but read gain
    1.990441 against 1.992201, chord a0 768 against 967 and small-signal
    a0 2245 against 4287. *Cause:* mdac_sw holds eight more bootsw (top-
    plate reset, short, vcm, Cf), and at the top-plate reset the well's
    fall as the switch opens couples into the top plates: p2 starts 4.4 mV
    lower and the amplifier's input common mode with it. Also: the kit's
    isolbox gives ngspice a false operating point (the well at -1.9 V
    through 1 kohm at typ; dinneredge_mod with dinrevh_mod in dpwdnw), so
    the cut carried the well junction as one diode from the kit's
    saturation and capacitance terms, which LVS of a drawn cell would not
    match. *Not taken:* the dc_gain row's margin at slow_hot (587 against
    501) does not bear a fifth less a0 unmeasured; next, the well only in
    the four sampling switches, the top-plate reset kept as it is.

## Benches and tools

27. **No operating point for the whole stage** (ngspice gmin and source
    stepping fail; nan). *Cause:* bootstrapped and latching nodes have no
    unique DC solution. *Fix:* the supplies ramp from zero and the transient
    starts from rest (uic); two conversions of warm-up.
28. **Noise figure read as the square root of an rms value.** *Cause:*
    ngspice's onoise_total is already volts rms. *Fix:* bench noise uses it
    as is (checked on an RC: sqrt(kT/C) = 64 uV at 1 pF).
29. **Driver sources hung on the vcm pin, with no source impedance.** In
    the power bench the input and references were E sources with their
    negative terminal on vcm, so the vcm hold node carried the driver's
    current: vcm averaged 0.575 V against 0.590 V with the same sources
    referred to ground, and the supply current read 0.8868 mA against
    0.8707 mA (scratch copies of bench power at typ). The block benches fed
    the stage's pins from ideal sources. *Fix:* the driver of the two-stage
    bench of the trim in every bench where a source stands for a pin of
    the stage: sources referred to ground that read v(vcm), the input
    through 25 ohm a side, the references through 10 ohm a side with 20 pF
    to ground at the pins, the clock through 50 ohm. At typ: power
    0.8709 mA (the impedances add 0.2 uA); offset's vos_mv -0.75 to
    +0.75 mV and sacomp_speed's trip points up by 1.3 mV (vcm 0.45 V) to
    5.0 mV (0.75 V): the strobe's kick on the input pins' 25 ohm, with no
    other load on them in these benches (the references' 10 ohm and 20 pF
    alone leave vos_mv at -0.75); bootsw, clkgen and metastable by
    fractions of their figures. With the pins' resistances the comparator
    benches needed reltol 1e-4: at 1e-3 offset stopped at fast_cold
    ("timestep too small", node rp, only with both the input and the
    reference resistances in) and sacomp_speed's 0.1 mV decisions at
    fast_hot, vcm 0.75 V, flipped back and forth (outn won again three
    strobes after the flip), which 1e-4 removes; the old benches at 1e-4
    read the same trip points as at 1e-3 within 0.1 mV.
30. **An explicit junction area changes the device's mismatch draw.** With
    the kit's mismatch models a MOS given ad, as, pd, ps takes another of
    the kit's draws than the same device at as = 0 (one branch of the
    kit's subcircuit each; scratch deck, seed 24, w = 4 um, ng = 2:
    delvto 4.19 mV at as = 0, 4.98 mV with the same values given), while
    every other instance keeps its own. *Cause:* the kit's subcircuit.
    Nominal figures do not move, but every mismatch sample of sacomp, bias
    and mdac_sw is a new draw. *Fix:* the mismatch figures are read again
    on the new draw: offset at typ, 40 samples, 3 sigma -29.16 / +27.51 mV
    with the junctions alone (-28.33 / +26.35 mV before), -28.50 /
    +29.60 mV with the driver impedances (reltol 1e-4), against the
    100 mV row.

30b. **A transient's step response is not the small-signal gain near
    cancellation.** A 10 mV reference step during the hold at zero
    residue read a local chord of +1924 (typ, code 7, 10 ns after the
    step) where the DC operating point at the same levels reads -3350;
    held 200 ns, the step's top plates settle to the DC point's slope.
    *Cause:* near cancellation the closed loop keeps a slow component of
    about 1/(A*beta) of a step (0.24 % of it here, tens of ns), and the
    top plates still drift by 5 uV after a 10 ns hold. *Fix:* the small
    signal from a DC deck of the same netlist at the transient's levels
    (trim/smallsig.py).
30c. **No DC operating point of the whole two-stage netlist.** After an
    `alter` of a trim source, ngspice's operating point failed (gmin and
    source stepping, then its transient operating point for 13 minutes)
    where the same deck converged for its first code; with the load stage
    in, the operating point at slow_cold did not converge within
    20 minutes; a servo gain K = 10 on the top plates failed where K = 1
    converged; nodesets helped at typ and made slow_cold fail. *Fix:* one
    deck a code, no alter; the small-signal deck without the load stage
    (it carries no DC current in p2, and it comes after the stage under
    test in the netlist, so the stage's draw stays: the delvto of seven
    of its devices read the same with and without it, typ, seed 1), K = 1,
    first without nodesets, then with them; the loop-gain deck takes the
    load stage's sampling input as 200 ohm and 0.52 pF a side.
30d. **The bias not settled after two warm-up cycles.** vcn came within
    1 mV of its final value 55 ns after the supplies (typ, slow_cold; the
    cell with the amplifier), so the first code of a trim met tap sinks 15
    to 50 % off. *Fix:* four warm-up cycles (80 ns).
30e. **The bias lines move within every cycle.** vcnc moved 14 mV and
    vcn 4 mV within p2, vbn dipped 12 mV at each reset and recovered with
    3.5 ns (typ); the DC operating point with its own bias then lay some mV
    of common mode from the transient, which near cancellation turned the
    small signal's sign (typ, code 10: +2940 at the trim's transient,
    -7776 at a later transient's levels). *Fix:* vbn's filter 5 to
    1 kohm; the small-signal and loop-gain decks hold the bias lines at
    the transient's levels (their common mode then within 2 mV of it) and
    take the levels of the trim's own transient.
30f. **A second operating point in one ngspice run did not converge.** The
    loop-gain deck's op converged in 11 s (source stepping) at fast_cold,
    code 2, on the extracted core, and the ac after it, which solves its
    own operating point from the first one's end state, failed gmin and
    source stepping and ran the transient operating point for over 10
    minutes. *Fix:* one analysis a deck (the op, then each ac, from the
    same netlist). Then slow_cold, code 6, failed its first operating point
    with the servo at K = 1; K = 0.3 converged at once and gave the same
    points within 5 uV of residue at the other corners' codes.
30g. **Most mismatch samples at slow_cold without a small-signal operating
    point.** In the first sign-off run on the extracted core 27 of the 33
    samples that had finished failed the trim: the operating point missed
    the transient's residue by 1.5 to 6 mV or did not converge. *Cause:*
    the servo was centred on the top plates' common mode only, so it held
    vx_d = 0 where the transient had vx_d = -Vos, the sample's offset, and
    left a residue error of Vos/K. *Fix:* the servo is centred on each top
    plate's transient level. Near cancellation some samples still find no
    operating point, or another one (both outputs near vdd), in either
    attempt (3 codes in 8 samples): such a code's small-signal gain is not
    shown positive, so it is rejected and the search goes on below it
    (small_signal_no_op counts them); the transient operating point, which
    only ever reached other points, is cut short. Not fixed: in the next
    sign-off run 10 of the first 14 samples met codes without an operating
    point, one sample at three codes in a row (7, 6, 5, down to a chord of
    1562), so the failure is not the near-singular point at cancellation;
    each failed attempt took about 4 minutes. One attempt a code now, and
    a trim stops at its second such code; the samples that stop leave the
    mismatch row unjudged (pending, mdac:spec:gain_mismatch).
30h. **The same samples: no operating point from ngspice's own start.**
    A copy of a failing deck (slow_cold, sample 3, code 6) failed gmin and
    source stepping with the servo, with a shunt of 1 Tohm on every node,
    and with the top plates and the outputs both held at the transient's
    levels: the amplifier was not the cause, the rest of the stage's DC
    problem was (switches, latches and boosted nodes). *Fix:* the trim
    transient writes every node of the stage under test at each reading
    and the small-signal decks start from it (.nodeset): that deck
    converged in 2 s at a residue 0.05 mV from the transient's; in a run
    of 8 samples at slow_cold (MM2) every code converged, about 3 s a
    deck, and all 8 trims chose a code (the same 8 had 5 trims stopped
    before, MM1).

## Drawn core (layout)

31. **mdac_caps: a Tcl proc named `port` replaced Magic's own command.**
    The script stopped with an error and wrote no GDS while Magic exited 0.
    *Fix:* the proc renamed; the build checks the script's end marker.
32. **mdac_caps: 40 unmatched nets in LVS.** *Cause:* the dummy units left
    floating. *Fix:* both plates of every dummy tied to the substrate.
33. **ppfamp: a proc named `units` replaced Magic's own command.** *Fix:*
    renamed.
34. **ppfamp: inverters of 0.3/0.5 um failed M1.d, M1.b, M2.b and V1.b.**
    *Cause:* the generator's vias on such small devices. *Fix:* no
    generator vias there; own Metal1 out to a Via1 0.45 um away.
35. **ppfamp: multi-finger trim gates failed M1.b.** *Cause:* separate gate
    pads a finger. *Fix:* joined gates (conn_gates 1). With joined gates
    the gate label is G, not G0, and Magic's goto on a missing label keeps
    the old box without a word: the script now stops on a missing label.
36. **ppfamp: M3.b and M4.b at a supply line.** *Cause:* the line drawn in
    two pieces. *Fix:* one line.
37. **ppfamp: LVS short of outp, outn and vss.** *Cause:* a dummy's tie
    wire sent to the wrong side. *Fix:* the tie is chosen by side.
38. **ppfamp: floating n-well under the trim gates.** *Fix:* the wells
    joined.
39. **ppfamp: wiring coupling in the first cut.** ta-tb 14.4 fF, tb-s3
    18.6 fF, and C(inp,outp) - C(inp,outn) = +0.48 fF, 0.19 % of Cf
    against the 0.1 % bound of Cgd - Cn (review F1). *Fix:* rerouted:
    2.8 fF, 9.8 fF and +0.03/+0.13 fF.
40. **`klayout -b` exits 0 when a script raises SystemExit,** so its exit
    status does not show a failed fix-up of the GDS. *Fix:* the fix-up
    script exits 1 itself.

## Logic (mdac_ctrl)

43. **The stock power grid did not fit a 40 um core** (PDN-0185 in the
    flow's floorplan: insufficient width for the TopMetal1 straps, offset
    13.6 um, total strap width 40 um). *Cause:* the platform's grid is drawn
    for larger blocks; six flip-flops need only about 340 um2. *Fix:* a 60 um
    core in a 100 um die (flow/config.mk); the routed design is clean.

## Model (model/)

44. **The model bench stopped before its model ran, twice.** At a corner
    without mismatch signoff sets SIGNOFF_SEED empty, and the bench read it
    as an integer; then the settling fit's time constant reached Icarus as
    `+tau=np.float64(1.29e-09)`, which the model's plusarg reader rejects
    ($fatal). *Cause:* the bench's inputs were not normalised. *Fix:* the
    kT/C draw takes seed 1 where the variable is empty; every real reaches
    Icarus as a plain float. Both stopped the run with a non-zero exit, as
    they should.

45. **A slower amplifier can push the trim off its range.** With the
    input pair's bias halved (scratch copy, bias diode XMD at 8 um), the
    cancellation at slow_hot lies past code 15: the trim chose code 15 at a
    gain of 1.9406 and the range was exhausted. The model bench first
    stopped there with no figure. *Cause:* a trim whose range is exhausted
    was treated as a broken measurement. *Fix:* the model takes the end
    code, the stage's best, and prints trim_exhausted = 1; in that copy it
    read SNDR 43.54 dB and a gain error of 0.2025 % against the transistors
    (signoff sim, model bench at slow_hot), so such a stage fails the sndr
    row with a figure rather than without one.

46. **A first planted model fault moved the wrong way.** The bias diode XMD
    left at the kit's minimum length (0.13 um for 0.4 um) was meant to lower
    the input pair's current; it raised it: gm 11.17 mS at typ against 5.99
    (bench gres in a scratch copy). *Cause:* the pair copies the diode's
    gate voltage: at 0.13 um the diode needs a higher gate voltage for its
    20 uA than at 0.4 um, and the 0.4 um pair turns that into more current,
    not less. *Fix:* the planted fault is the reference
    switches of D = +1 at a tenth of their width; at slow_hot the
    transistors' gain fell to 1.9314 against the model's 1.9881 (gain
    error 2.94 %; model bench in a scratch copy).

47. **The trim transient ran a fifth slower than it had to.**
    Scratch runs of the typ trim transient of run CI9 (codes 7 to 9, 261
    ns, one core each, four at once): 141 s as run; 138 s saving only the
    read vectors (no state, 155 MB against 561 MB); 111 s with KLU, on the
    same 2378 time points, every saved node within 0.6 nV of the sparse
    solver's; 99 s with trapezoidal integration, whose readings moved (gain
    of code 7 1.992078 against 1.992201, chord a0 959.6 against 966.6).
    *Cause:* the default sparse solver on the two-stage netlist. *Fix:* the
    transients solve with KLU; the DC and small-signal decks keep the
    default solver, since KLU's operating point failed there (typ, code 8).
    Trapezoidal integration is not taken: gear is what kept SG13G2's
    'timestep too small' away, and its readings differ. Under the CI's
    load (eight runs at once) the gain is smaller: CI10 with KLU against
    CI9 without, the same figures in every row, the 45 trims 172 against
    194 CPU-minutes, the model benches 14 against 17, the job benches 71
    against 70; the whole CI 45.4 against 50.2 minutes.
