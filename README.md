# niala-mdac

niala-mdac is the first stage of an 8-bit, 50 MS/s pipelined ADC on IHP
SG13G2: a 1.5-bit flip-around MDAC whose residue amplifier is a trimmed
partial positive feedback (PPF) amplifier, with bootstrapped sampling, a
StrongARM sub-ADC, a reference multiplexer decoded by sg13g2 standard
cells, a bias block and a foreground trim procedure in Python. Every block
is a hand-written SPICE subcircuit on sg13_lv MOS at 1.2 V (cells/).

It is an IP in progress: the whole stage works at transistor level and is
trimmed at each corner, with its core (the amplifier with its trim
resistors, and the capacitor pair) drawn in Magic from the kit's device
generators and simulated from its extraction. The real-number model, the
logic through OpenROAD and the datasheet are not built yet. What is open
stands in signoff/pending.

## Block diagram

```
            vrefp vrefn                       vcm (held common mode, output)
               |    |                          ^
               v    v                          |
 vinp --+--> [refladder] thp,thn --> [sacomp +0.1] --dh/dhb--+
        |                      \---> [sacomp -0.1] --dl/dlb--+--> [mdac_sw decode] --> dh, dl
        |                                                    |      (valid-gated, held)
        +--[bootsw x2]--> bsp, bfp --+                       v
 vinn --+--[bootsw x2]--> bsn, bfn --+--[mdac_caps]--vxp,vxn--[ppfamp]--voutn,voutp --> next stage
                                     |   Cs = Cf       |    ^   t3..t0     |
                                     +---[mdac_sw]-----+    |              |
                                     reference mux (p2),    +--vbn,vcn--[bias]<-- ibias (20 uA)
                                     top-plate reset (p1e),
                                     output short, vcm sample (p1)
 clk --> [clkgen] --> p1 p1b p1e p1eb p2 p2b pcmp
```

Residue: vres = 2*vin - D*(vrefp - vrefn), D = dh + dl - 1 in {-1, 0, +1}.
The top level, cells/mdac_stage.spice, is included by the benches.

## Commands

Run the stage (the whole two-stage bench at the typical corner: trim, then
the input levels through the stage):

    make stage          # = signoff sim signoff/mdac.toml job --corner typ

Test (the trim procedure's own tests):

    make test           # = python3 -m pytest -q tests

The project needs `signoff`, the project's sign-off tool (`signoff help`):
`make signoff` runs `signoff run` on every configuration in signoff/, and
.ci/run does the same after `make test`. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
stands in signoff/pending.

The drawn core (build products, never committed): `make layout` builds
build/layout/mdac_caps.gds and ppfamp.gds from layout/*.tcl (Magic, with
KLayout for one fix-up); .ci/run builds them before the sign-off.

Longer runs, recorded in the results below: `make review` (every bench
that no row uses, nominal at the five corners), then `make results` (the
tables) and `make plots` (docs/plots).

## Results

Every figure below is on the extracted core (mdac_caps and ppfamp from
their layouts, the other cells as schematics) unless it says otherwise.

**Runs.** *CI4*: `bash .ci/run` on a clean clone of commit 60658fe with an
empty HOME, 2026-12-23: `make test` (69 passed), `make layout`, the
sign-off of crossings (SIGNOFF OPEN, 119 s of spec), then the sign-off of
signoff/mdac.toml, stopped 29 minutes after the start, once its five nominal trims
and five job benches had finished, because its mismatch trims ran long
(Design failures, item 30g); the figures below are from those nominal
runs, which the later commits (the mismatch trims' handling of a missing
operating point, the pending list) do not touch. *CI6*: `bash .ci/run` on
a clean clone of commit 68152ae, started at 13:28 and still running when
this was written: its verdict is not recorded here. *DRAWN1*: `signoff
run` of signoff/mdac_caps.toml and signoff/ppfamp.toml on commit 68152ae
(both SIGNOFF PASS). *REVIEW2*: `make review` (`signoff sim
signoff/mdac.toml BENCH --samples 0` for each bench that no row uses, at
the five corners) on commit 97748ce, the same circuits and layout.
*TRIM5*: `signoff sim signoff/mdac.toml trim --samples 0` at the five
corners on commit 97748ce. *CROSS1*: `signoff run signoff/crossings.toml`
on commit b1d93d0 (the same amplifier and layout), with the blocks'
five-corner references (Design review table, crossing corners).

**The specification's rows** (worst corner; the limits are the locked
file's):

| row | limit | value | where | run | status |
|---|---|---|---|---|---|
| job | <= 1.0 LSB | 0.6439 | slow_hot | CI4 | met |
| job_typ | <= 1.0 LSB | 0.3363 | typ | CI4 | met |
| gain | 1.984 to 2.016 | 1.984792 | slow_hot (1.9848 to 1.9932) | CI4, TRIM5 | met |
| gain_mismatch | >= 0.975 | not judged | slow_cold, 40 samples | CI4 | pending: trims stop without a small-signal operating point |
| dc_gain | >= 501.2 V/V | 586.67 | slow_hot | CI4, TRIM5 | met |
| phase_margin | >= 60 deg | 94.75 | fast_hot | CI4, TRIM5 | met |
| no_latch | <= 0 | 0 | all | CI4, TRIM5 | met |
| settling | <= 8.0 ns | 8.111 | slow_hot | CI4 | not met: pending |
| settling_stretch | <= 6.5 ns | 8.111 | slow_hot | CI4 | not met (stretch) |
| supply_current | <= 1.2 mA | 1.10631 | typ | REVIEW2 (power) | met |
| comp_offset | <= 100 mV | not read | typ, 40 samples | none | CI4 stopped before it; -28.3 / +26.4 mV in CI2 (the same comparators and ladder, before the benches got their source impedances) |
| sndr, model_gain, logic, flow | | not built | | | pending |

**Per corner** (job and trim from CI4, power from REVIEW2's power run,
the rest from REVIEW2; written by docs/results_table.py):

| figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| job: reconstruction error (LSB of 8 bits) | 0.3363 | 0.6439 | 0.3766 | 0.2478 | 0.4676 |
| job: settling of the +-0.4 V steps (ns) | 6.884 | 8.111 | 6.433 | 5.343 | 7.084 |
| job: trim code chosen | 7 | 12 | 5 | 2 | 7 |
| trim: code chosen | 7 | 12 | 5 | 2 | 7 |
| trim: interstage gain at the code | 1.992201 | 1.984792 | 1.993180 | 1.993014 | 1.988114 |
| trim: gain at code 8 (reset value) | 1.995609 | 1.963181 | 1.998397 | 2.013667 | 1.993717 |
| trim: open-loop gain a0 (the smaller of the two below) | 966.64 | 586.67 | 1268.65 | 1106.87 | 632.87 |
| trim: a0, signed chord over 0 to 0.3 V of residue | 966.64 | 586.67 | 1268.65 | 1106.87 | 632.87 |
| trim: a0, signed small signal at the operating point | 4286.94 | 1477.93 | 4216.53 | 4241.51 | 1206.91 |
| trim: gain from the small-signal loop gain | 1.998412 | 1.994842 | 1.998359 | 1.998823 | 1.994073 |
| trim: compression, 1 - gain/gain_ss (%) | 0.3108 | 0.5038 | 0.2591 | 0.2906 | 0.2989 |
| trim: phase margin (deg) | 95.11 | 95.23 | 97.09 | 95.27 | 94.75 |
| trim: loop unity-gain frequency (MHz) | 205.6 | 180.1 | 247.9 | 240.3 | 179.3 |
| trim: latched after the kick (1 = yes) | 0 | 0 | 0 | 0 | 0 |
| trim: codes measured | 3 | 3 | 3 | 3 | 3 |
| trim: transients | 1 | 1 | 1 | 1 | 1 |
| power: VDD current (mA) | 1.10631 | not run | not run | not run | not run |
| offset: comparator offset, nominal (mV) | 0.75 | 0.75 | 0.75 | 0.75 | 0.25 |
| noise: input-referred, .noise estimate (uV rms) | 145.59 | 157.12 | 120.76 | 135.665 | 182.297 |
| gres: last code with g_res > 0 | 7 | 12 | 5 | 1 | 7 |
| gres: largest g_res step (uS) | 4.529 | 4.470 | 2.544 | 4.293 | 6.764 |
| gres: gm/500 (uS) | 11.976 | 9.829 | 13.083 | 15.037 | 11.069 |
| cgd: (Cgd - Cn)/Cf (%) | -0.00397784 | 0.0416175 | 0.00223038 | -0.0288847 | -0.000315517 |
| headroom: output common mode (V) | 0.5992 | 0.5185 | 0.4829 | 0.6830 | 0.7104 |
| headroom: NMOS margin at +-0.3 V a side (mV) | 69.8 | 42.7 | 57.2 | 80.9 | 57.9 |
| headroom: PMOS margin at +-0.3 V a side (mV) | 98.6 | 39.2 | 125.0 | 26.0 | -73.4 |
| sacomp_speed: decision at 1 mV (ns) | 0.38692 | 0.6358 | 0.78043 | 0.25506 | 0.28049 |
| bootsw: largest on-resistance (ohm) | 82.495 | 120.028 | 114.749 | 63.6542 | 75.3262 |
| bootsw: on-resistance flatness (%) | 7.18347 | 8.88218 | 15.9373 | 6.40545 | 9.42672 |
| clkgen: supply current (uA) | 66.7526 | 58.9317 | 59.1545 | 75.2167 | 76.4606 |

**Drawn cells** (DRAWN1): mdac_caps 3008.7 um2, DRC clean, LVS matched,
Cs/Cf ratio error 0.00041 % (p) and 0.0045 % (n) against 0.1 %, the
layout fault caught by LVS; ppfamp 11397 um2, DRC clean, LVS matched,
703 fF of extracted wiring, largest g_res step 0.455 of gm/500.

**Plots** (docs/plots): gres.png (g_res per trim code at the five corners,
REVIEW2), trim_typ.png (gain, chord and small-signal a0 per measured code
at typ, CI4), settle.png (the +-0.4 V steps at slow_hot against their
long-hold values, CI4), layout_mdac_caps.png and layout_ppfamp.png (the
drawn cells, layout_png.py from `make layout`).

**Bench times** (review F8 and R5; from the file times of CI4 on 8 cores,
each ngspice run on one core): a nominal trim (one transient of three codes, two or three small-signal runs, the latch run and the loop gain) 3.9 to 4.7 minutes a corner; a mismatch sample's trim (no latch run or loop gain) 0.1 to 18.7 minutes, median 9.5, the long ones those whose small-signal operating point fails (about 4 minutes an attempt); the job bench (its own trim, then 24 conversions) 8.4 to 9.2 minutes a corner; the crossings configuration 119 s of spec on 8 cores (CROSS1: 449 s on 2). The whole .ci/run is not yet timed on this design: CI4 was stopped 29 minutes after its start with most of its 40 mismatch trims unfinished, so it exceeds the 30 minutes aimed at (pending, ci_time).

## Files

| folder | what |
|---|---|
| cells/ | one hand-written subcircuit a file: bias, bootsw, refladder, sacomp, clkgen, mdac_sw, mdac_caps, ppfamp; mdac_stage (top, included by the benches) |
| layout/ | mdac_caps.tcl and ppfamp.tcl (Magic Tcl placing the kit's generators, common centroid with dummies), gds_fix.py (KLayout: the layers Magic leaves out of rhigh) |
| trim/ | the foreground trim procedure: select.py (the decision), procedure.py (stepping the codes), bench.py (the two-stage bench), prescan.py (the estimate from the amplifier alone), smallsig.py (small-signal gain and loop gain at the operating point), `python3 -m trim` (the trim bench) |
| benches/ | ngspice decks and command benches: job, power, offset, noise, gres, cgd, headroom, bias_vdd, metastable, sacomp_speed, bootsw, clkgen, mdac_caps_ratio, ppfamp_gres |
| signoff/ | mdac.toml (the stage), mdac_caps.toml and ppfamp.toml (the drawn cells, kind analog), crossings.toml (block benches at the crossing corners), mdac.limits.toml (locked copy of the specification's rows), pending (open items) |
| tests/ | test_select.py with synthetic gain-versus-code tables in tests/cases/; planted faults in tests/faults/ |
| docs/ | review.md (Design review table: findings, repairs, crossings, drawn core, cell notes), failures.md (Design failures), plots/ (PNG plots with their generators make_plots.py and layout_png.py), results_table.py (generator of the results tables) |
| doc/ | design_review.rst (the cases of the plan's second reading that held) |
