# Design review table of niala-mdac

The findings of the design review of the plan (F1 to F9) and the cases of
its second reading (issue 4, cases 1 to 4), each with the run that shows it
and its result. A run is a bench of signoff/mdac.toml: `signoff run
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
| F1 | input gate-drain capacitance acts as feedback capacitance | cgd: Cgd - Cn as a share of Cf, per corner | met: -0.028 % (fast_cold) to +0.015 % (slow_hot), budget 0.1 %. The pair is not cascoded (no headroom at 1.08 V); neutralising replicas, tuned to 15.4 um (docs/failures.md, items 1 and 7) |
| F2 | trim range against the drift of the cancellation | gres: g_res at each of the 16 codes, per corner; trim: chosen code per corner | met at the five corners: last code with g_res > 0 (small signal) typ 6, slow_hot 10, slow_cold 6, fast_cold 3, fast_hot 7; largest step against gm/500: typ 4.52/7.71, slow_hot 4.71/6.39, slow_cold 3.20/8.71, fast_cold 4.21/9.49, fast_hot 6.61/6.88 uS (plot docs/plots/gres.png). The trim (large-signal chord) chose typ 7, slow_hot 11, slow_cold 7, fast_cold 6, fast_hot 8: 4 or more codes from either end. Chosen code per mismatch sample: in the sample logs of trim at slow_cold |
| F3 | divider pole leaves a slow tail | job: t_settle_ns at slow_hot, against the residue after a 20 ns hold | met: 6.09 ns at slow_hot against 8.0 (typ 5.33, slow_cold 5.23, fast_cold 4.86, fast_hot 5.85; plot docs/plots/settle.png). The divider is compensated (its tap share flat within 5 % to 1 GHz in a scratch run of an earlier session, docs/failures.md item 5, not in CI2); the tail that missed the row in the previous sign-off run (8.42 ns) came from the open trim branches, RC stubs on the taps, and went with rhigh branches (docs/failures.md, item 8b) |
| F4 | headroom and common mode at slow_cold | headroom: margins at +-0.3 V a side, vcm | vcm (amplifier output common mode) typ 0.622, slow_hot 0.550, slow_cold 0.495, fast_cold 0.684, fast_hot 0.732 V: inside 0.45 to 0.75. Margins at slow_cold: NMOS 42 mV, PMOS 101 mV against 0.1 V on the NMOS: not met at +-0.3 V a side (it is at the +-0.2 V of the residue range). Pending (budget_headroom). Mid-rail switches are bootstrapped |
| F5 | power bench counted the load stage | power: the load on its own supply | met: 0.868 mA at typ (CI2) against 1.2, the load stage on its own supply |
| F6 | open-loop gain at a wrong operating point | trim: a0 as the signed chord from the trim transient | a0 at the chosen code: typ 978, slow_hot 963, slow_cold 1231, fast_cold 3470, fast_hot 735 (all >= 501.2). The model part (model.gain_err_pct) waits for the model: pending |
| F7 | stale or late decision connects the wrong reference | job: levels at +-0.1 V and +-0.1 V +- 1 mV; mdac_sw decode | the decode selects only from products of decided rails (a pair that differs), so an undecided comparator leaves the Cs bottom plates floating. The job's threshold levels rebuild within the job row. The metastable-input run is not built yet: pending (review_f7_metastable) |
| F8 | CI time | trim and job bench times | one code of the trim is one transient of the two-stage netlist, 101 ns simulated, 32 to 50 s on one core in CI2 (eight runs at once); a trim bench 7.5 to 10.8 minutes a corner, the job bench 12 to 14 (README, bench times). CI2 took 64.5 minutes on 8 cores, over the 30 aimed at, most of it the 40 mismatch trims at slow_cold |
| F9 | gain compression | trim: gain_mid and gain at the chosen code | gain at the middle code: typ 1.9997, slow_hot 1.9769, slow_cold 2.0005, fast_cold 2.0046, fast_hot 1.9920 (over-cancelled where above the chosen code). The two-point against small-signal comparison is not printed yet: pending (review_f9_compression) |

## Cases of the second reading (issue 4)

| case | what | run | result |
|---|---|---|---|
| 1 | a0 read at the end of p2 can accept an over-cancelled code | trim: a0 after a 10 ns hold (40 ns when its sign is not settled) | fixed. At typ (run CI2), code 8, over-cancelled, reads a0 = -12288 after the 40 ns retry hold (its sign was not settled after 10 ns) with a gain of 1.99966, nearer 2 than code 7's 1.99458, and is rejected; code 7 is chosen |
| 2 | each trim code measured on a different mismatch draw | trim, mismatch samples | fixed. The codes are set by DC sources in otherwise identical decks with the same seed; the trim reads one input device's delvto at every code and stops if it changes |
| 3 | the registered code can differ from the reference used | mdac_sw | fixed in the stage: mdac_sw takes both rails of each comparator (their difference is the valid signal) and holds each decision in a set-reset latch from one valid decision to the next; the stage's dh, dl are those held codes. Registering them on p2's fall belongs to mdac_ctrl, not built yet (pending) |
| 4 | the job bench never made a 0.4 V step | job: +-0.4 V inputs held 20 ns | fixed: t_settle_ns is read at the +-0.4 V levels against the residue after the hold (results above) |
