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

**Runs.** *CI7*: `bash .ci/run` on a clean clone of commit 837834a with
an empty HOME, 2026-12-23, 18:17 to 19:17 UTC on 8 cores (with two or
three other ngspice runs of block studies beside it): `make test` (75
passed), `make layout`, then the sign-off of every configuration:
crossings SIGNOFF OPEN, mdac SIGNOFF OPEN (every failing row pending; the
circuit fault caught), mdac_caps and ppfamp SIGNOFF PASS; exit 0, 3601 s
in all. Its nominal trims and job benches gave the same figures as *CI4*
(`bash .ci/run` on a clean clone of commit 60658fe, stopped once those
had finished), from which the plots were drawn. *MM1*, *MM2*, *MM40*:
`signoff sim signoff/mdac.toml trim --corner slow_cold --samples N` on
commits 1348766 (N = 8: 5 trims stopped without a small-signal operating
point), 79c1b7a (N = 8: all 8 trimmed, the small-signal decks started
from the transient's state) and 79c1b7a (N = 40: all 40 trimmed).
*DRAWN1*: `signoff run` of signoff/mdac_caps.toml and
signoff/ppfamp.toml on commit 68152ae (both SIGNOFF PASS, as in CI7).
*REVIEW2*: `make review` (`signoff sim signoff/mdac.toml BENCH --samples
0` for each bench that no row uses, at the five corners) on commit
97748ce; no cell has changed since. *TRIM5*: `signoff sim
signoff/mdac.toml trim --samples 0` at the five corners on commit 97748ce
(the same codes, gains and a0 as CI7). *CROSS1*: `signoff run
signoff/crossings.toml` on commit b1d93d0 (the same cells as CI7, which
gave the same verdict), with the blocks' five-corner references (Design
review table, crossing corners).

**The specification's rows** (worst corner; the limits are the locked
file's):

| row | limit | value | where | run | status |
|---|---|---|---|---|---|
| job | <= 1.0 LSB | 0.6439 | slow_hot | CI7 | met |
| job_typ | <= 1.0 LSB | 0.3363 | typ | CI7 | met |
| gain | 1.984 to 2.016 | 1.984792 | slow_hot (1.9848 to 1.9932) | CI7, TRIM5 | met |
| gain_mismatch | >= 0.975 | 1 (40 of 40; gain 1.9901 to 1.9956, codes 4 to 6) | slow_cold, 40 samples | CI7, MM40 | met |
| dc_gain | >= 501.2 V/V | 586.67 | slow_hot | CI7, TRIM5 | met |
| phase_margin | >= 60 deg | 94.75 | fast_hot | CI7, TRIM5 | met |
| no_latch | <= 0 | 0 | all | CI7, TRIM5 | met |
| settling | <= 8.0 ns | 8.111 | slow_hot | CI7 | not met: pending |
| settling_stretch | <= 6.5 ns | 8.111 | slow_hot | CI7 | not met (stretch) |
| supply_current | <= 1.2 mA | 1.1063 | typ | CI7, REVIEW2 (power) | met |
| comp_offset | <= 100 mV | 29.596 (3 sigma; samples -28.5 to +29.6) | typ, 40 samples | CI7 | met |
| sndr, model_gain, logic, flow | | not built | | | pending |

**Per corner** (job and trim from CI7, the same as CI4's; power from REVIEW2's power run,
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

**Bench times** (review F8 and R5; from the file times of CI7 on 8 cores,
each ngspice run on one core, with two or three other ngspice runs beside
it): a nominal trim (one transient of three codes, two or three
small-signal runs, the latch run and the loop gain) 7.1 to 9.1 minutes a
corner (3.5 minutes at typ alone, run SP_TYP: `signoff sim -j 1
signoff/mdac.toml trim --corner typ --samples 0` on commit f59fd93); a
mismatch sample's trim (no latch run or loop gain) 3.6 to 10.2 minutes,
median 5.8 (27 samples in one transient, 13 in two; each small-signal
deck about 3 s); the job bench (its own trim, then 24 conversions) 20.4 to
21.7 minutes a corner, most of it the 601 ns transient at 0.1 ns; power
4.0 minutes; the 40 offset samples 0.1 to 0.2 minutes each; the circuit
fault 210 s; the crossings configuration 185 s of spec. The whole
.ci/run took 60.0 minutes (CI7) against the 30 aimed at (pending,
ci_time); the previous landing's CI on the same design passed in 3946 s.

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
