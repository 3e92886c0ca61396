# niala-mdac

niala-mdac is the first stage of an 8-bit, 50 MS/s pipelined ADC on IHP
SG13G2: a 1.5-bit flip-around MDAC whose residue amplifier is a trimmed
partial positive feedback (PPF) amplifier, with bootstrapped sampling, a
StrongARM sub-ADC, a reference multiplexer decoded by sg13g2 standard
cells, a bias block and a foreground trim procedure in Python. Every block
is a hand-written SPICE subcircuit on sg13_lv MOS at 1.2 V (cells/); the
amplifier and the capacitor pair are drawn in Magic and simulated from
their extraction. What is open stands in signoff/pending.

The Datasheet (doc/) gives the pins, the operating conditions, every row
of the specification with its run, the curves and each bench's time.
Each figure names its run; the sign-offs behind them are runs CI8, CI9
and CI10, on the extracted core (Datasheet, section 14: Runs). The whole
.ci/run took 45.3 minutes on 8 cores and 284 CPU-minutes (run CI12)
against the 30 aimed at; on a 2-core machine that is over two hours, past
CI's 120-minute limit. It stays open in signoff/pending (ci_time).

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
the input levels through the stage; about 15 minutes on one core). Its log
is followed as it runs: the trim's estimate, each transient with its codes,
the codes as they are measured, then each input level's code, residue and
error:

    make stage          # signoff sim -j 1 signoff/mdac.toml job --corner typ

Test (the trim procedure, the model's measurements, the logic runner):

    make test           # = python3 -m pytest -q tests

The logic and its flow alone, and the model on a longer record:

    make logic          # Icarus: the bench around the model, the reset test
    make flow           # the kit's OpenROAD flow, OpenSTA at slow and fast
    make model-long     # 16384 points at each corner of the last sign-off run
    make trim-range     # the trim at the crossings of 1.08 and 1.32 V, -40 and 85 C

The project needs `signoff`, the project's sign-off tool (`signoff help`):
`make signoff` runs `signoff run` on every configuration in signoff/, and
.ci/run does the same after `make test`. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
stands in signoff/pending.

The drawn core (build products, never committed): `make layout` builds
build/layout/mdac_caps.gds and ppfamp.gds from layout/*.tcl (Magic, with
KLayout for one fix-up); .ci/run builds them before the sign-off.

Longer runs, recorded in the datasheet: `make review` (every bench that
no row uses, nominal at the five corners), then `make results` (the
datasheet's result tables) and `make plots` (doc/plots).

## Files

| folder | what |
|---|---|
| cells/ | one hand-written subcircuit a file: bias, bootsw, refladder, sacomp, clkgen, mdac_sw, mdac_caps, ppfamp; mdac_stage (top, included by the benches) |
| layout/ | mdac_caps.tcl and ppfamp.tcl (Magic Tcl placing the kit's generators, common centroid with dummies), gds_fix.py (KLayout: the layers Magic leaves out of rhigh) |
| trim/ | the foreground trim procedure: select.py (the decision), procedure.py (stepping the codes), bench.py (the two-stage bench), prescan.py (the estimate from the amplifier alone), smallsig.py (small-signal gain and loop gain at the operating point), `python3 -m trim` (the trim bench) |
| benches/ | ngspice decks and command benches: job, power, offset, noise, gres, cgd, headroom, bias_vdd, metastable, sacomp_speed, bootsw, clkgen, mdac_caps_ratio, ppfamp_gres |
| signoff/ | mdac.toml (the stage), mdac_caps.toml and ppfamp.toml (the drawn cells, kind analog), crossings.toml (block benches at the crossing corners), trim_crossings.toml (the trim with slow and typical MOS at 1.32 V, -40 C), mdac.limits.toml (locked copy of the specification's rows), pending (open items) |
| tests/ | test_select.py with synthetic gain-versus-code tables in tests/cases/, test_states.py (the reader of a transient's state), test_model.py (the model's measurements and short Icarus runs), test_logic.py (the logic runner and the reset test); planted faults in tests/faults/ |
| model/ | mdac_stage.sv (the real-number SystemVerilog model of the stage), tb_sine.sv (its sine bench), analysis.py (back end, error correction, SNDR, settling fit), blocks.py (the block runs at the corner), `python3 -m model` (the model bench), long.py (the long record) |
| rtl/ | mdac_ctrl.sv (the trim and stage-code registers), tb_mdac_ctrl.sv (the self-checking bench around the model), tb_reset.sv (the reset test), logic.py (the logic bench) |
| flow/ | run.sh (the logic through the kit's stock OpenROAD flow, then OpenSTA at slow and fast with a 5 % derate), config.mk, constraint.sdc and the flow's track and routing settings |
| doc/ | datasheet.md (Datasheet), design_review.rst (Design review table: findings, cases of the second reading, repairs, crossings, drawn core, cell notes), failures.md (Design failures), plots/ (PNG plots with their generators make_plots.py and layout_png.py), results_table.py (generator of the datasheet's result tables) |
