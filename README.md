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

All figures are on the schematics (no layout is drawn yet).

**Runs.** *CI2*: `bash .ci/run` on a clean clone of commit 272973e with an
empty HOME, 2026-12-22; it ran `make test` (47 passed) and `signoff run
signoff/mdac.toml` (64.5 minutes on 8 cores, spec check 3870 s), which
ended SIGNOFF OPEN: everything that failed is on the pending list (the
model, logic and flow rows, not built yet). *REVIEW1*: `signoff sim
signoff/mdac.toml BENCH --samples 0` for each bench of `make review`, on
the cells and benches of the same commit: the benches that no row uses
(signoff run leaves them out) and the nominal runs of power and offset.

The first table is signoff's judgement of the specification's rows in CI2
(spec/values.csv: each row's value where it was measured; comp_offset
gives both three-sigma ends of 40 samples). The second gives each bench's
figures per corner: job, trim, power and offset at typ from CI2, the rest
from REVIEW1. "not run": the specification names typ for the supply
current, so power runs at typ only. Both tables were written by
docs/results_table.py (`make results`) from those run folders.

| row | limit | value | unit | where |
|---|---|---|---|---|
| job | <= 1.0 | 0.3327 | LSB | typ |
| job | <= 1.0 | 0.4435 | LSB | slow_hot |
| job | <= 1.0 | 0.2761 | LSB | slow_cold |
| job | <= 1.0 | 0.2084 | LSB | fast_cold |
| job | <= 1.0 | 0.3822 | LSB | fast_hot |
| gain | >= 1.984 and <= 2.016 | 1.994581 |  | typ |
| gain | >= 1.984 and <= 2.016 | 1.994871 |  | slow_hot |
| gain | >= 1.984 and <= 2.016 | 1.996529 |  | slow_cold |
| gain | >= 1.984 and <= 2.016 | 1.996728 |  | fast_cold |
| gain | >= 1.984 and <= 2.016 | 1.991977 |  | fast_hot |
| gain_mismatch | >= 0.975 | 1.0 |  | slow_cold, mean of 40 samples |
| dc_gain | >= 501.2 | 978.04 | V/V | typ |
| dc_gain | >= 501.2 | 963.0 | V/V | slow_hot |
| dc_gain | >= 501.2 | 1230.55 | V/V | slow_cold |
| dc_gain | >= 501.2 | 3469.83 | V/V | fast_cold |
| dc_gain | >= 501.2 | 735.06 | V/V | fast_hot |
| phase_margin | >= 60 | 93.76 | deg | typ |
| phase_margin | >= 60 | 96.06 | deg | slow_hot |
| phase_margin | >= 60 | 100.54 | deg | slow_cold |
| phase_margin | >= 60 | 93.05 | deg | fast_cold |
| phase_margin | >= 60 | 92.21 | deg | fast_hot |
| no_latch | <= 0 | 0.0 |  | typ |
| no_latch | <= 0 | 0.0 |  | slow_hot |
| no_latch | <= 0 | 0.0 |  | slow_cold |
| no_latch | <= 0 | 0.0 |  | fast_cold |
| no_latch | <= 0 | 0.0 |  | fast_hot |
| settling | <= 8.0 | 6.088 | ns | slow_hot |
| settling_stretch | <= 6.5 | 6.088 | ns | slow_hot |
| supply_current | <= 1.2 | 0.867642 | mA | typ |
| comp_offset | <= 100 | -28.32510617790924 | mV | typ, 3sigma of 40 samples |
| comp_offset | <= 100 | 26.35010617790924 | mV | typ, 3sigma of 40 samples |

| figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| job: reconstruction error (LSB of 8 bits) | 0.3327 | 0.4435 | 0.2761 | 0.2084 | 0.3822 |
| job: settling of the +-0.4 V steps (ns) | 5.328 | 6.088 | 5.232 | 4.864 | 5.845 |
| job: trim code chosen | 7 | 11 | 7 | 6 | 8 |
| trim: code chosen | 7 | 11 | 7 | 6 | 8 |
| trim: interstage gain at the code | 1.994581 | 1.994871 | 1.996529 | 1.996728 | 1.991977 |
| trim: gain at code 8 (reset value) | 1.999656 | 1.976894 | 2.000546 | 2.004594 | 1.991977 |
| trim: open-loop gain a0 (signed chord) | 978.04 | 963.00 | 1230.55 | 3469.83 | 735.06 |
| trim: phase margin (deg) | 93.76 | 96.06 | 100.54 | 93.05 | 92.21 |
| trim: loop unity-gain frequency (MHz) | 209.6 | 178.7 | 252.4 | 248.6 | 184.4 |
| trim: latched after the kick (1 = yes) | 0 | 0 | 0 | 0 | 0 |
| trim: codes stepped | 9 | 13 | 9 | 8 | 10 |
| power: VDD current (mA) | 0.867642 | not run | not run | not run | not run |
| offset: comparator offset, nominal (mV) | -0.75 | -0.25 | -0.75 | -1.25 | -0.75 |
| noise: input-referred, .noise estimate (uV rms) | 164.591 | 184.986 | 139.176 | 144.647 | 196.377 |
| gres: last code with g_res > 0 | 6 | 10 | 6 | 3 | 7 |
| gres: largest g_res step (uS) | 4.519 | 4.705 | 3.200 | 4.210 | 6.605 |
| gres: gm/500 (uS) | 7.707 | 6.391 | 8.712 | 9.492 | 6.879 |
| cgd: (Cgd - Cn)/Cf (%) | -0.016045 | 0.0149194 | -0.00534919 | -0.0282644 | -0.0176323 |
| headroom: output common mode (V) | 0.6215 | 0.5504 | 0.4954 | 0.6844 | 0.7317 |
| headroom: NMOS margin at +-0.3 V a side (mV) | 139.0 | 39.9 | 42.0 | 231.0 | 222.2 |
| headroom: PMOS margin at +-0.3 V a side (mV) | 65.6 | -4.3 | 100.7 | 77.6 | -16.2 |
| sacomp_speed: decision at 1 mV (ns) | 0.38676 | 0.63652 | 0.78535 | 0.2562 | 0.2793 |
| bootsw: largest on-resistance (ohm) | 82.4957 | 120.026 | 114.684 | 63.6566 | 75.3285 |
| bootsw: on-resistance flatness (%) | 7.19891 | 8.89856 | 15.8962 | 6.38165 | 9.40438 |
| clkgen: supply current (uA) | 66.0899 | 58.3369 | 58.5495 | 74.4945 | 75.8542 |

**Headroom at slow_cold** (bench headroom in REVIEW1; outputs at +-0.3 V a
side, margin = Vds - Vdsat of the worst device of each stack; the
architecture's budget is 0.1 V): NMOS stack (input pair XM1/XM2, tap
sinks XTA/XTB) 42.0 mV, not met; PMOS stack (loads XMP1/XMP2, tap sources
XUA/XUB) 100.7 mV, met; output common mode 0.495 V (inside 0.45 to
0.75 V). Open as budget_headroom in signoff/pending.

**Plots** (docs/plots, drawn by make_plots.py from CI2 and REVIEW1):
gres.png (g_res per trim code at the five corners), trim_typ.png (gain and
signed a0 per stepped code at typ: code 8 is over-cancelled and rejected),
settle.png (the +-0.4 V steps at slow_hot against their long-hold values).

**Bench times** (review F8; from the file times of CI2, each ngspice run on
one core with eight running at once): one trim code, a transient of the
two-stage netlist of 101 ns, 32 to 50 s; a trim bench 7.5 to 10.8 minutes
a corner (8 to 13 codes); the job bench's transient (24 conversions, 561
ns) 269 to 294 s, the whole job bench with its own trim 12 to 14 minutes.
The 40 mismatch trims at slow_cold take most of CI's 64.5 minutes.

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
