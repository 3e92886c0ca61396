# niala-mdac datasheet

1.5-bit first stage of an 8-bit, 50 MS/s pipelined ADC on IHP SG13G2.

Every figure below names the run that made it (section 14). Unless a table
says otherwise, a figure is on the extracted core: mdac_caps and ppfamp
from their layouts, the other cells as schematics.

## 1 Description

niala-mdac is the first stage of an 8-bit, 50 MS/s pipelined ADC on IHP
SG13G2: a 1.5-bit flip-around MDAC whose residue amplifier is a trimmed
partial positive feedback (PPF) amplifier, with bootstrapped sampling, a
StrongARM sub-ADC, a reference multiplexer decoded by sg13g2 standard
cells, a bias block and a foreground trim procedure in Python. Every block
is a hand-written SPICE subcircuit on sg13_lv MOS at 1.2 V.

The whole stage works at transistor level and is trimmed at each corner,
with its core (the amplifier with its trim resistors, and the capacitor
pair) drawn in Magic from the kit's device generators and simulated from
its extraction. The real-number model takes its terms from block runs at
each corner (section 11); the trim and stage-code registers go through
the kit's OpenROAD flow (section 12).

### Block diagram

The diagram shows the blocks of the stage and the nets between them.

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

## 2 Pins

The pins of the top level, mdac_stage, with their direction and level.

| pin | direction | what | level |
|---|---|---|---|
| vinp, vinn | input | differential input, sampled in p1 (clk high) | +-0.4 V differential full scale about vcm |
| voutp, voutn | output | residue 2*vin - D*(vrefp - vrefn), valid at the end of p2 (clk low); shorted while clk is high | about vcm; drives the input of a copy of the stage |
| vrefp, vrefn | input | reference, from the bench | 0.4 V differential about vcm |
| vcm | output | the stage's common mode: the amplifier's shorted outputs sampled in every p1; the driver builds input and references around it | 0.483 to 0.710 V over the five corners (section 16) |
| ibias | input | bias current from the bench | 20 uA into the pin |
| clk | input | clock; high selects p1 (sample), low p2 (amplify) | 50 MHz, 0 to vdd |
| t3, t2, t1, t0 | input | amplifier trim code, binary, t0 the LSB | static, vdd = 1 |
| dh, dl | output | stage code, held from one decision to the next: dh = vin above +0.1 V, dl = vin above -0.1 V, D = dh + dl - 1 | 0 to vdd |
| vdd | supply | supply | 1.08 to 1.32 V |
| vss | supply | ground and substrate | 0 V |

## 3 Operating conditions

The stage is specified at the five corners of the specification; every
row holds at all five unless it names fewer.

| corner | process | VDD | temperature | res, cap, hbt |
|---|---|---|---|---|
| typ | tt | 1.20 V | 27 C | typ |
| slow_hot | ss | 1.08 V | 85 C | wcs |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_cold | ff | 1.32 V | -40 C | bcs |
| fast_hot | ff | 1.32 V | 85 C | bcs |

The benches drive the stage as follows at every corner.

| condition | value |
|---|---|
| clock | 50 MHz, 50 % duty, 50 ps edges, through 50 ohm |
| bias current | 20 uA |
| reference | 0.4 V differential about vcm, 10 ohm a side with 20 pF at each pin |
| input | +-0.4 V differential full scale about vcm, 25 ohm a side |
| load | the input of a copy of the stage (two-stage bench) |
| mismatch | fixed seed, 40 samples where a row asks for them |

The trim does not find a code over the whole of these ranges. With slow
or typical MOS, a high supply and a low temperature, code 0 is already
over-cancelled: the trim stops with the range exhausted at its low end,
and the gain, open-loop gain, phase margin and latch rows have no figure
there. It fails at ss, -40 C from 1.14 V up, at ss, 1.32 V from -40 C to
at least 27 C, and at tt, -40 C, 1.32 V (runs TRANGE1, TRC1, GRES_X1 and
TRX27). Where between these conditions the region ends has not been run.
At the other crossings of 1.08 and 1.32 V, -40 and 85 C with tt, ss and
ff MOS (passives paired with the MOS as in the five corners) it finds a
code and every trim row is met (run TRANGE1). Each condition run, the
row at 27 C from run TRX27:

| MOS, passives | VDD (V) | temperature (C) | code | gain | a0 (V/V) | phase margin (deg) | latch |
|---|---|---|---|---|---|---|---|
| tt, typ | 1.08 | -40 | 10 | 1.992004 | 974.28 | 96.22 | 0 |
| tt, typ | 1.32 | -40 | none: code 0 over-cancelled (chord a0 -1055.9, gain 2.006258) | | | | |
| tt, typ | 1.08 | 85 | 13 | 1.985125 | 585.04 | 95.26 | 0 |
| tt, typ | 1.32 | 85 | 5 | 1.990043 | 747.29 | 94.33 | 0 |
| ss, wcs | 1.08 | -40 | 5 | 1.993180 | 1268.65 | 97.09 | 0 |
| ss, wcs | 1.14 | -40 | none: code 0 over-cancelled (small-signal a0 -10354, chord +2326) | | | | |
| ss, wcs | 1.20 | -40 | none: code 0 over-cancelled (chord a0 -1121.0, gain 2.005365) | | | | |
| ss, wcs | 1.32 | -40 | none: code 0 over-cancelled (chord a0 -294.2, gain 2.022127) | | | | |
| ss, wcs | 1.32 | 27 | none: code 0 over-cancelled (small-signal a0 -1847.2, chord +7337.9, gain 1.99888) | | | | |
| ss, wcs | 1.08 | 85 | 12 | 1.984792 | 586.67 | 95.23 | 0 |
| ss, wcs | 1.32 | 85 | 3 | 1.991548 | 860.16 | 93.79 | 0 |
| ff, bcs | 1.08 | -40 | 14 | 1.992024 | 981.47 | 95.90 | 0 |
| ff, bcs | 1.32 | -40 | 2 | 1.993014 | 1106.87 | 95.27 | 0 |
| ff, bcs | 1.08 | 85 | 14 | 1.986773 | 664.83 | 95.41 | 0 |
| ff, bcs | 1.32 | 85 | 7 | 1.988114 | 632.87 | 94.75 | 0 |

The cause is the supply: the amplifier has no common-mode feedback, so
its output common mode follows vdd (0.496 to 0.649 V from 1.08 to 1.32 V
with ss MOS at -40 C), and the cancellation moves by more than the 16
codes span there: the amplifier alone has g_res +12.5 uS at code 0 at
1.08 V and -28.3 uS at 1.32 V, against about 36 uS from code 0 to code
15 (run GRES_X1). The rows stay open in signoff/pending (Design
failures, item 8j).

## 4 Specification rows

Each row of the specification as the sign-off judges it: the limit, the
value at the worst corner, where it comes from (extracted core, schematic,
model, logic or flow) and the run that made it. CI8 and CI9 gave the same
figure for every row but the job bench's, whose steps CI9 takes after
three histories.

| row | limit | value | worst corner | source | run | status |
|---|---|---|---|---|---|---|
| job | <= 1.0 LSB | 0.6736 LSB (0.2629 to 0.6736) | slow_hot | extracted core | CI9 | met |
| job_typ | <= 1.0 LSB | 0.3381 LSB | typ | extracted core | CI9 | met |
| gain | 1.984 to 2.016 | 1.984792 (1.9848 to 1.9932 over the corners) | slow_hot | extracted core | CI8, CI9 | met |
| gain_mismatch | >= 0.975 (share of 40 samples) | 1 (40 of 40) | slow_cold, 40 samples | extracted core | CI8, CI9 | met |
| dc_gain | >= 501.2 V/V | 586.67 V/V | slow_hot | extracted core | CI8, CI9 | met |
| phase_margin | >= 60 deg | 94.75 deg | fast_hot | extracted core | CI8, CI9 | met |
| no_latch | <= 0 | 0 | all | extracted core | CI8, CI9 | met |
| settling | <= 8.0 ns | 8.447 ns (worst of six steps; 7.857 after the best history) | slow_hot | extracted core | CI9 | not met: pending |
| settling_stretch | <= 6.5 ns (stretch) | 8.447 ns | slow_hot | extracted core | CI9 | not met (stretch) |
| sndr | >= 46 dB | 48.647 dB (48.647 to 49.356) | slow_hot | model, its terms from block runs on the extracted core | CI8, CI9 | met |
| sndr_stretch | >= 48 dB (stretch) | 48.647 dB | slow_hot | model | CI8, CI9 | met |
| model_gain | <= 0.2 % | 0.0585 % (0.0230 to 0.0585) | fast_cold | model against the extracted core | CI8, CI9 | met |
| supply_current | <= 1.2 mA | 1.1063 mA | typ | extracted core | CI8, CI9 | met |
| comp_offset | <= 100 mV (3 sigma of 40 samples) | 29.596 mV (samples -28.5 to +29.6) | typ, 40 samples | schematic (sacomp and refladder; no drawn cell in the bench) | CI8, CI9 | met |
| logic_bench | <= 0 failures | 0 (536 checks) | typ (runs once) | logic: RTL around the model, Icarus | CI8, CI9 | met |
| logic_reset | <= 0 unknown outputs | 0 | typ (runs once) | logic: RTL, Icarus | CI8, CI9 | met |
| flow_drc | <= 0 violations | 0 | typ (runs once) | flow: routed mdac_ctrl | CI8, CI9 | met |
| flow_setup | >= 0 ns | 3.9015 ns (slow; fast 4.4116) | slow Liberty | flow: routed mdac_ctrl, OpenSTA | CI8, CI9 | met |
| flow_hold | >= 0 ns | 0.1021 ns (fast; slow 0.5050) | fast Liberty | flow: routed mdac_ctrl, OpenSTA | CI8, CI9 | met |
| flow_derate | >= 5 % | 5.00 % | both | flow: the derate OpenSTA applied | CI8, CI9 | met |

Settling is timed from p2's rise, which follows the clock's fall at the
pin by clkgen's delay and the non-overlap, to the last time the residue
is more than 1 mV from its value after a 20 ns longer hold.

The per-corner figures behind the transistor rows follow in sections 5
to 9; `make results` prints both tables from the run folders.

## 5 Trim codes per corner

The foreground trim picks, at each corner, the valid code whose gain is
nearest 2 (run CI8; TRIM5 and CI7 gave the same codes, gains and a0). The
chosen code holds the gain row only at the supply and temperature at
which it was picked, so the trim is run again whenever either changes.

| figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| trim code chosen | 7 | 12 | 5 | 2 | 7 |
| interstage gain at the chosen code | 1.992201 | 1.984792 | 1.993180 | 1.993014 | 1.988114 |
| codes measured | 3 | 3 | 3 | 3 | 3 |
| transients | 1 | 1 | 1 | 1 | 1 |

The gain at the middle code, code 8 (the trim register's reset value), as
the specification asks it printed (run CI8):

| figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gain at code 8 | 1.995609 | 1.963181 | 1.998397 | 2.013667 | 1.993717 |

With mismatch (40 fixed-seed samples at slow_cold, run CI8) the trim
chose codes 4 to 6, and every sample's gain lay at 1.9901 to 1.9956 (13
samples took a second transient).

## 6 Open-loop gain and phase margin

The open-loop gain a0 at the chosen code is the smaller of the signed
chord over 0 to 0.3 V of residue and the signed small signal at the
operating point; the phase margin is that of the loop at the chosen code
and the stage's feedback factor (run CI8).

| figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| a0, the smaller of the two below (V/V) | 966.64 | 586.67 | 1268.65 | 1106.87 | 632.87 |
| a0, signed chord (V/V) | 966.64 | 586.67 | 1268.65 | 1106.87 | 632.87 |
| a0, signed small signal (V/V) | 4286.94 | 1477.93 | 4216.53 | 4241.51 | 1206.91 |
| gain from the small-signal loop gain | 1.998412 | 1.994842 | 1.998359 | 1.998823 | 1.994073 |
| compression, 1 - gain/gain_ss (%) | 0.3108 | 0.5038 | 0.2591 | 0.2906 | 0.2989 |
| phase margin (deg) | 95.11 | 95.23 | 97.09 | 95.27 | 94.75 |
| loop unity-gain frequency (MHz) | 205.6 | 180.1 | 247.9 | 240.3 | 179.3 |
| latched after a full-scale kick (1 = yes) | 0 | 0 | 0 | 0 | 0 |

Over the five corners (same runs):

| figure | min | typ | max |
|---|---|---|---|
| a0 (V/V) | 586.67 (slow_hot) | 966.64 | 1268.65 (slow_cold) |
| phase margin (deg) | 94.75 (fast_hot) | 95.11 | 97.09 (slow_cold) |
| loop unity-gain frequency (MHz) | 179.3 (fast_hot) | 205.6 | 247.9 (slow_cold) |

## 7 Comparator offset

The comparator offset is reported untrimmed: the 1.5-bit redundancy
absorbs up to Vref/4 = 100 mV. Three sigma of 40 fixed-seed samples of one
sacomp fed by one refladder at typ (run CI8):

| figure | value | limit |
|---|---|---|
| offset, 3 sigma of 40 samples (mV) | 29.596 | <= 100 |
| offset, lowest and highest sample (mV) | -28.5, +29.6 | |

Without mismatch, the offset bench reads at each corner (run REVIEW2):

| figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| offset, nominal (mV) | 0.75 | 0.75 | 0.75 | 0.75 | 0.25 |

## 8 Noise

The figures below are .noise estimates, not transient noise: the amplifier
at the middle code in its p2 network, 1 kHz to 10 GHz, referred to the
stage input (divided by the gain 2). The sampled kT/C noise (about 130 uV
rms differential at 27 C) is not in them (run REVIEW2).

| figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| input-referred noise, .noise estimate (uV rms) | 145.59 | 157.12 | 120.76 | 135.665 | 182.297 |

## 9 Supply current

The mean VDD current of the whole stage clocked at 50 MS/s, its 20 uA
bias current included, the load stage on a supply of its own (run
CI8, power bench):

| figure | typ | limit |
|---|---|---|
| supply current (mA) | 1.10631 | <= 1.2 |

The power bench runs at typ only, as the row asks. The block benches
give the currents of three blocks over the five corners (run CROSS1, its
five-corner reference):

| block | figure | min | max |
|---|---|---|---|
| bias | current from vdd at 1.32 V, bench current included (uA) | 32.9 | 38.1 |
| sacomp | mean current of one comparator strobed at 50 MHz, largest of its measured strobes (uA) | 3.75 | 5.97 |
| clkgen | mean current on the stage's phase loads (uA) | 58.9 | 76.5 |

## 10 Area

The drawn cells and their area (runs DRAWN1 and CI8); the other cells are
schematics, with no drawn area yet.

| cell | area (um2) | DRC | LVS | further figures |
|---|---|---|---|---|
| mdac_caps | 3008.7 | clean | matched | Cs/Cf ratio error 0.00041 % (p) and 0.0045 % (n) against 0.1 %; 88 fF of extracted wiring |
| ppfamp | 11397 | clean | matched | largest g_res step 0.455 of gm/500 (at most 1); 703 fF of extracted wiring |
| bias, bootsw, refladder, sacomp, clkgen, mdac_sw | schematic | | | |

## 11 Real-number model

The model (model/mdac_stage.sv, Icarus) takes every term from block runs
at the same corner on the extracted core: the trim (its code, the signed
chord A0 there, the transistors' two-point gain), Cs, Cf and the top
plates' other capacitance from mdac_caps, Cgd - Cn and the amplifier's
input capacitance from ppfamp with its bias, the two comparator
thresholds (refladder and sacomp ramped as in the offset bench), and the
settling time constant of the chosen code's 0 to 0.3 V step within the
trim's own transient. Its gain is

    G = (Cs + Cf)/(Cf + Cgd - Cn) / (1 + 1/(A0*beta)) * (1 - exp(-t2/tau)),
    beta = (Cf + Cgd - Cn)/(Cs + Cf + Cin),

with Cin the amplifier's input (outputs held) plus the plates' parasitics,
and t2 the time from p2's rise to the next stage's sampling. Per side it
adds kT/(Cs + Cf) of sampled noise. The sine is 4096 points at bin 2047
(24.99 MHz at 50 MS/s), -0.5 dBFS, into an ideal 7-bit back end with the
1.5-bit error correction. Each term per corner (run CI8, bench model):

| figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| SNDR, 4096 points (dB) | 49.258 | 48.647 | 49.351 | 49.356 | 48.928 |
| model gain G | 1.992807 | 1.985433 | 1.993656 | 1.994180 | 1.988571 |
| transistors' gain (its own trim) | 1.992201 | 1.984792 | 1.993180 | 1.993014 | 1.988114 |
| gain error against the transistors (%) | 0.0304 | 0.0323 | 0.0239 | 0.0585 | 0.0230 |
| trim code | 7 | 12 | 5 | 2 | 7 |
| (Cs + Cf)/(Cf + Cgd - Cn) | 2.000068 | 1.999278 | 1.999944 | 2.000588 | 1.999987 |
| beta | 0.29929 | 0.31323 | 0.30917 | 0.28204 | 0.28610 |
| 1/(A0*beta) | 0.003457 | 0.005442 | 0.002550 | 0.003203 | 0.005523 |
| exp(-t2/tau) | 1.864e-4 | 1.521e-3 | 6.027e-4 | 9.978e-6 | 2.169e-4 |
| A0, signed chord (V/V) | 966.64 | 586.67 | 1268.65 | 1106.87 | 632.87 |
| tau (ns) | 1.0408 | 1.2878 | 1.1300 | 0.8060 | 1.0933 |
| t2 (ns) | 8.9377 | 8.3559 | 8.3778 | 9.2816 | 9.2229 |
| Cs, Cf (fF) | 251.90 | 276.54 | 276.41 | 227.27 | 227.37 |
| other top-plate capacitance (fF) | 23.94 | 23.94 | 23.94 | 23.94 | 23.94 |
| Cgd - Cn (fF) | -0.0091 | 0.0993 | 0.0072 | -0.0678 | 0.0004 |
| amplifier input capacitance (fF) | 313.88 | 306.16 | 317.30 | 327.10 | 316.04 |
| thresholds (mV) | +-100.651 | +-100.660 | +-100.659 | +-100.639 | +-100.141 |
| kT/C noise, differential (uV rms) | 128.26 | 133.72 | 107.91 | 119.01 | 147.47 |

Over the five corners:

| figure | min | typ | max |
|---|---|---|---|
| SNDR, 4096 points (dB) | 48.647 (slow_hot) | 49.258 | 49.356 (fast_cold) |
| gain error against the transistors (%) | 0.0230 (fast_hot) | 0.0304 | 0.0585 (fast_cold) |

On 16384 points of the same sine and terms (run LONG8, `make model-long`),
the SNDR reads 49.274 (typ), 48.670 (slow_hot), 49.324 (slow_cold), 49.343
(fast_cold) and 48.951 dB (fast_hot). An ideal 8-bit converter gives 49.4
dB at -0.5 dBFS. Full linearity (a ramp histogram) is not run.

## 12 Logic and flow

The logic (rtl/mdac_ctrl.sv) holds the 4-bit trim register, reset to
1000 and loaded in parallel on a strobe, and the stage-code register,
d = dh + dl taken on p2's fall and reset to 01. Its figures (run CI8):

| figure | limit | value | what |
|---|---|---|---|
| logic.failures | 0 | 0 | 536 checks of the bench around the model: ramp, near-Nyquist sine, inputs 10 mV either side of each threshold, trim reset and six loads, a reset inside p2 |
| logic.reset_unknowns | 0 | 0 | x or z output bits after reset, six instants, every other input x or toggling |
| flow.route_violations | 0 | 0 | the detailed router's final count |
| flow.setup_slack_ns | >= 0 | 3.9015 (slow), 4.4116 (fast) | p2 at 50 MHz, trim_ld at 1 MHz |
| flow.hold_slack_ns | >= 0 | 0.5050 (slow), 0.1021 (fast) | |
| flow.derate_pct | >= 5 | 5.00 | read back from OpenSTA's own constraints |

The flow is the kit's stock OpenROAD flow (CORNERS = slow fast) on a
60 um core in a 100 um die; OpenSTA then times the routed netlist with its
parasitics at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty, one at a time. The whole script takes about 55 s.

## 13 Curves

The plots below are drawn by doc/plots/make_plots.py (`make plots`) from
the run folders, and the layout pictures by doc/plots/layout_png.py from
the GDS of `make layout`.

Residual output conductance of the amplifier alone per trim code at the
five corners, against gm/500 (run REVIEW2, bench gres):

![g_res per trim code](plots/gres.png)

Interstage gain against trim code at the five corners: the codes each
trim stepped, the chosen code starred (run CI8, bench trim). A code
nearer 2 above the chosen one is over-cancelled (its open-loop gain is
negative) and rejected:

![gain against trim code](plots/gain_codes.png)

Gain, signed chord a0 and signed small-signal a0 per measured code at typ
(run CI8, bench trim):

![trim at typ](plots/trim_typ.png)

The residue's approach to its long-hold value after the +0.4 V and
-0.4 V steps at slow_hot, each after a decision of -1, 0 and +1 (run CI9,
bench job):

![settling at slow_hot](plots/settle.png)

The model's output spectrum at typ: 4096 points of the -0.5 dBFS sine at
24.99 MHz through the stage model, the ideal 7-bit back end and the error
correction (run CI8, bench model):

![model spectrum at typ](plots/spectrum.png)

The drawn capacitor pair, 16 units on a common-centroid grid in a ring of
dummies:

![mdac_caps layout](plots/layout_mdac_caps.png)

The drawn amplifier, pair, replicas and loads interdigitated between the
halves, divider and trim units interleaved:

![ppfamp layout](plots/layout_ppfamp.png)

## 14 Runs

The runs that made the figures above, with their command and commit.

- CI12: `bash .ci/run` on a clean clone of commit 5936308 with an empty
  HOME, on 8 cores with nothing else running: `make test` (122 passed),
  `make layout`, then every configuration: crossings (7 of 12 rows),
  mdac (17 of 18 rows, settling pending; 1859 s of rows, the three
  faults caught in 511 s) and trim_crossings (0 of 4 rows, 155 s)
  SIGNOFF OPEN, mdac_caps and ppfamp SIGNOFF PASS; exit 0, 45 min 18 s
  in all, 281.5 CPU-minutes of user and 3.0 of system time.
- CI11: `bash .ci/run` on a clean clone of commit 920c6d9 with an empty
  HOME, on 8 cores with nothing else running: `make test` (122 passed),
  `make layout`, then every configuration: crossings, mdac (17 of 18
  rows, settling pending at 8.447 ns; the three faults caught) and
  trim_crossings (0 of 4 rows, pending) SIGNOFF OPEN, mdac_caps and
  ppfamp SIGNOFF PASS; every row of mdac at CI10's figure; exit 0,
  2778 s in all.
- TRC1: `signoff run -j 2 signoff/trim_crossings.toml` on commit
  9e1ec1a (cells as in CI10): 0 of 4 rows, the trim at both corners
  stopping with code 0 over-cancelled; 222 s.
- TRANGE1: the two `signoff sim` commands of `make trim-range` on the
  cells of commit 9e1ec1a, the second started by hand once the first
  had stopped the target (the target now runs both before it fails):
  the trim bench at the twelve crossings and at ss, -40 C, 1.14 and
  1.2 V; ten of fourteen find a code.
- GRES_X1: `signoff sim -j 8 signoff/mdac.toml gres --corner
  typ,slow_cold,fast_cold --at vdd=1.08,1.2,1.32 --at temp=-40,27,85
  --samples 0` on the cells of commit 9e1ec1a (extracted amplifier).
- TRX27: `signoff sim signoff/mdac.toml trim --corner slow_cold --at
  vdd=1.32 --at temp=27 --samples 0` on commit bbd82f7 (cells as in
  CI11), after `make layout`: the trim stops with code 0 over-cancelled
  (code 0 gain 1.99888, chord a0 +7337.9, small-signal a0 -1847.2; code
  1 chord a0 -3091.3); 128.5 s.
- ATT1, ATT2, ATT3: the three attempts of Design failures, item 8j, each
  a scratch copy of commit 9e1ec1a with cells/ppfamp.spice changed as
  that item says: `signoff sim -j 8 --schematic signoff/mdac.toml trim
  --corner typ,slow_cold,fast_cold --at vdd=1.08,1.32 --at
  temp=-40,85 --samples 0`, and at slow_cold with `--at vdd=1.2`.
- BASE_S: the same command on the unchanged cells at typ and slow_hot:
  the trim picks a code, and the loop-gain deck reads T at 10 kHz of
  -349.1 and -362.7 on the schematic amplifier, so no phase margin.

- CI8: `bash .ci/run` on a clean clone of commit 1dec987 with an empty
  HOME, on 8 cores with nothing else running: `make test` (117 passed),
  `make layout`, then the sign-off of every configuration: crossings
  SIGNOFF OPEN, mdac SIGNOFF OPEN (17 of 18 rows met; settling pending;
  the three faults caught), mdac_caps and ppfamp SIGNOFF PASS; exit 0,
  3060 s in all. Its trims and job benches gave CI7's figures.
- CI10: `bash .ci/run` on a clean clone of commit ecc65fd (the transients
  solved with KLU) with an empty HOME, on 8 cores with nothing else
  running: `make test` (122 passed), `make layout`, then the sign-off of
  every configuration with CI9's verdicts, every row's figure identical to
  CI9's (spec/values.csv), the three faults caught; exit 0, 2726 s in all.
- CI9: `bash .ci/run` on a clean clone of commit 7165b48 (the job bench
  with six step histories) with an empty HOME, on 8 cores with nothing
  else running: `make test` (117 passed), `make layout`, then the
  sign-off of every configuration: crossings SIGNOFF OPEN, mdac SIGNOFF
  OPEN (17 of 18 rows met; settling pending at 8.447 ns; the three faults
  caught), mdac_caps and ppfamp SIGNOFF PASS; exit 0, 3012 s in all. Every
  row but the job bench's gave CI8's figure.
- JOB6: `signoff sim -j 1 signoff/mdac.toml job --corner slow_hot
  --samples 0` on the files of commit 7165b48 (8.447 ns, as CI9).
- STAGE1: `make stage` on the files of commit 7165b48, beside JOB6: the
  log followed live, exit 0 (0.3381 LSB, 6.819 ns at typ, as CI9).
- LONG8: `make model-long` (`python3 -m model.long` on CI8's run folder,
  16384 points a corner) on commit 1dec987.
- CI7: `bash .ci/run` on a clean clone of commit 837834a with an empty
  HOME, on 8 cores with two or three other ngspice runs beside it: exit 0,
  3601 s; the same trims and job figures as CI8.
- CI4: `bash .ci/run` on a clean clone of commit 60658fe with an empty
  HOME, stopped once the crossings sign-off, the five nominal trims and
  the five job benches had finished.
- MM1, MM2, MM40: `signoff sim signoff/mdac.toml trim --corner slow_cold
  --samples N` on commits 1348766 (MM1, N = 8: 5 trims stopped without a
  small-signal operating point), 79c1b7a (MM2, N = 8: all 8 trimmed, the
  small-signal decks started from the transient's state) and 79c1b7a
  (MM40, N = 40: all 40 trimmed).
- DRAWN1: `signoff run` of signoff/mdac_caps.toml and signoff/ppfamp.toml
  on commit 68152ae (both SIGNOFF PASS, as in CI7 and CI8).
- REVIEW2: `make review` (`signoff sim signoff/mdac.toml BENCH --samples
  0` for each bench that no row uses, at the five corners) on commit
  97748ce; no device has changed since.
- TRIM5: `signoff sim signoff/mdac.toml trim --samples 0` at the five
  corners on commit 97748ce (the same codes, gains and a0 as CI8).
- CROSS1: `signoff run -j 2 signoff/crossings.toml` on commit b1d93d0
  (the same cells as CI8, which gave the same verdict), with the blocks'
  five-corner references from `signoff sim` of the same benches on the
  same cells.
- SP_TYP: `signoff sim -j 1 signoff/mdac.toml trim --corner typ --samples
  0` on commit f59fd93.

## 15 Bench times

The time each bench takes, from the file times of CI10 on 8 cores (each
ngspice run on one core, nothing else running), unless the run column
says otherwise.

| bench | time | run |
|---|---|---|
| nominal trim (one transient of three codes, two or three small-signal runs, the latch run and the loop gain) | 4.5 to 5.4 minutes a corner | CI10 |
| nominal trim at typ, alone | 3.5 minutes | SP_TYP |
| trim of a mismatch sample (no latch run or loop gain) | 2.3 to 6.5 minutes, median 3.5 (27 samples in one transient, 13 in two; each small-signal deck about 3 s) | CI10 |
| job (its own trim, then 28 conversions) | 13.7 to 14.9 minutes a corner, most of it the 761 ns transient at 0.1 ns | CI10 |
| job at typ (`make stage`, one other ngspice run beside it) | trim 3.3 minutes, then the transient 11.1 minutes | STAGE1 |
| model (its own trim, the block runs, 4096 points in Icarus) | 2.8 to 3.1 minutes a corner (block runs about 15 s, Icarus about 5 s) | CI10 |
| power | 3.3 minutes | CI10 |
| offset | 0.1 minutes a sample, 40 samples | CI10 |
| logic | 1 s | CI10 |
| flow | 57 s | CI10 |
| the three faults | 492 s (the model fault reruns the model bench at five corners) | CI10 |
| crossings configuration | 168 s of spec | CI10 |
| trim_crossings configuration (two trims) | 138 s of spec | CI11 |
| the whole .ci/run | 45.3 minutes, 284 CPU-minutes (CI12), 46.3 (CI11), 45.4 (CI10, before trim_crossings), 50.2 (CI9, the sparse solver), against the 30 aimed at (pending, ci_time) | CI12, CI11, CI10, CI9 |

The sign-off of signoff/mdac.toml spends 2039 s on its rows and 492 s on
its faults (CI10; 2214 s and 604 s in CI9 with the sparse solver). Of
the CPU time of its rows, the 45 trims take 172 minutes, the five job
benches 71 and the five model benches 14: about 270 CPU-minutes in all,
so on 2 cores the run would take over two hours.

The crossings configuration alone, on two cores (run CROSS1), took 449 s;
its benches alone with `signoff sim signoff/crossings.toml BENCH
--samples 0 -j 2`: bias_vdd 1 s, caps_ratio 1 s, ppfamp_gres 8 s, clkgen
29 s, bootsw 61 s, sacomp_speed 157 s, metastable 179 s.

## 16 Block figures per corner

The block benches that no row uses, at the five corners (run REVIEW2);
the Design review table gives their findings and budgets.

| figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gres: last code with g_res > 0 | 7 | 12 | 5 | 1 | 7 |
| gres: largest g_res step (uS) | 4.529 | 4.470 | 2.544 | 4.293 | 6.764 |
| gres: gm/500 (uS) | 11.976 | 9.829 | 13.083 | 15.037 | 11.069 |
| cgd: (Cgd - Cn)/Cf (%) | -0.00397784 | 0.0416175 | 0.00223038 | -0.0288847 | -0.000315517 |
| headroom: output common mode, vcm (V) | 0.5992 | 0.5185 | 0.4829 | 0.6830 | 0.7104 |
| headroom: NMOS margin at +-0.3 V a side (mV) | 69.8 | 42.7 | 57.2 | 80.9 | 57.9 |
| headroom: PMOS margin at +-0.3 V a side (mV) | 98.6 | 39.2 | 125.0 | 26.0 | -73.4 |
| sacomp_speed: decision at 1 mV (ns) | 0.38692 | 0.6358 | 0.78043 | 0.25506 | 0.28049 |
| bootsw: largest on-resistance (ohm) | 82.495 | 120.028 | 114.749 | 63.6542 | 75.3262 |
| bootsw: on-resistance flatness (%) | 7.18347 | 8.88218 | 15.9373 | 6.40545 | 9.42672 |
| clkgen: supply current (uA) | 66.7526 | 58.9317 | 59.1545 | 75.2167 | 76.4606 |

The job bench's own figures per corner (run CI9). Each +-0.4 V step is
converted three times, right after a level whose decision D is -1, 0 and
+1; the settling figure is the worst of the six:

| figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| job: reconstruction error (LSB of 8 bits) | 0.3381 | 0.6736 | 0.3822 | 0.2629 | 0.4693 |
| job: settling, worst of the six steps (ns) | 6.819 | 8.447 | 6.717 | 5.259 | 7.070 |
| +0.4 V after D = -1 (ns) | 6.487 | 7.931 | 6.409 | 5.101 | 6.740 |
| +0.4 V after D = 0 (ns) | 6.712 | 8.331 | 6.664 | 5.227 | 6.926 |
| +0.4 V after D = +1 (ns) | 6.681 | 8.232 | 6.611 | 5.230 | 6.871 |
| -0.4 V after D = -1 (ns) | 6.468 | 7.857 | 6.220 | 5.030 | 6.771 |
| -0.4 V after D = 0 (ns) | 6.731 | 8.285 | 6.576 | 5.208 | 6.987 |
| -0.4 V after D = +1 (ns) | 6.819 | 8.447 | 6.717 | 5.259 | 7.070 |
| job: trim code chosen | 7 | 12 | 5 | 2 | 7 |
