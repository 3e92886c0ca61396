# niala-mdac

niala-mdac is the first stage of an 8-bit, 50 MS/s pipelined ADC on IHP
SG13G2: a 1.5-bit flip-around MDAC whose residue amplifier is a trimmed
partial positive feedback (PPF) amplifier, with bootstrapped sampling, a
StrongARM sub-ADC, a reference multiplexer decoded by sg13g2 standard
cells, a bias block and a foreground trim procedure in Python. Every block
is a hand-written SPICE subcircuit on sg13_lv MOS at 1.2 V (cells/).

It is an IP in progress: the whole stage works at transistor level and is
trimmed at each corner; the real-number model, the logic through OpenROAD,
the drawn core and the datasheet come with later issues. What is open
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

## Results

RESULTS

## Files

| folder | what |
|---|---|
| cells/ | one hand-written subcircuit a file: bias, bootsw, refladder, sacomp, clkgen, mdac_sw, mdac_caps, ppfamp; mdac_stage (top, included by the benches) |
| trim/ | the foreground trim procedure: select.py (the decision), procedure.py (stepping the codes), bench.py (the two-stage bench), loopgain.py (phase margin), `python3 -m trim` (the trim bench) |
| benches/ | ngspice decks and command benches: job, power, offset, noise, gres, cgd, headroom, sacomp_speed, bootsw, clkgen |
| signoff/ | mdac.toml (configuration), mdac.limits.toml (locked copy of the specification's rows), pending (open items) |
| tests/ | test_select.py with synthetic gain-versus-code tables in tests/cases/ |
| docs/ | review.md (the design review's findings and their runs), failures.md (design failures) |
