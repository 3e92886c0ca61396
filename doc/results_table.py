# ---------------------------------------------------------------------------
# results_table: generator of the Datasheet's result tables
# ---------------------------------------------------------------------------
"""Generator of the result tables of the Datasheet (sections 4 to 9).

Reads signoff run folders and prints Markdown:
  1. the specification's rows as signoff judged them, from the first
     folder's spec/values.csv (build/signoff/mdac after `signoff run
     signoff/mdac.toml`), with the limits of the locked limits file;
  2. each bench's printed figures per corner (the nominal runs; signoff
     sums up the mismatch samples in the first table), from the first
     folder that holds the bench's log at that corner (`signoff run` runs
     only the benches that rows use, at the rows' corners; `make review`
     runs the others at every corner into build/signoff/mdac.sim.BENCH).
A bench not run at a corner shows "not run"; a log without the figure
shows "not printed". A missing values.csv stops the generator.

Usage: python3 doc/results_table.py SIGNOFF_RUN [SIM_RUN ...] > table.md
"""

import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# (bench, figure) in the order the Datasheet shows them, with a short label
FIGURES = [
    ("job", "recon_err_lsb", "job: reconstruction error (LSB of 8 bits)"),
    ("job", "t_settle_ns", "job: settling of the +-0.4 V steps (ns)"),
    ("job", "code", "job: trim code chosen"),
    ("trim", "code", "trim: code chosen"),
    ("trim", "gain", "trim: interstage gain at the code"),
    ("trim", "gain_mid", "trim: gain at code 8 (reset value)"),
    ("trim", "a0", "trim: open-loop gain a0 (the smaller of the two below)"),
    ("trim", "a0_chord", "trim: a0, signed chord over 0 to 0.3 V of residue"),
    ("trim", "a0_ss", "trim: a0, signed small signal at the operating point"),
    ("trim", "gain_ss", "trim: gain from the small-signal loop gain"),
    ("trim", "compression_pct", "trim: compression, 1 - gain/gain_ss (%)"),
    ("trim", "pm_deg", "trim: phase margin (deg)"),
    ("trim", "f_unity_mhz", "trim: loop unity-gain frequency (MHz)"),
    ("trim", "latch", "trim: latched after the kick (1 = yes)"),
    ("trim", "codes_measured", "trim: codes measured"),
    ("trim", "transients", "trim: transients"),
    ("model", "sndr_db", "model: SNDR, 4096 points near Nyquist (dB)"),
    ("model", "gain", "model: interstage gain"),
    ("model", "gain_tr", "model: transistors' interstage gain (its own trim)"),
    ("model", "gain_err_pct", "model: gain error against the transistors (%)"),
    ("model", "g_cap", "model: (Cs + Cf)/(Cf + Cgd - Cn)"),
    ("model", "beta", "model: feedback factor beta"),
    ("model", "loop_err", "model: 1/(A0*beta)"),
    ("model", "settle_factor", "model: exp(-t2/tau)"),
    ("model", "a0", "model: A0, the trim's chord at its code"),
    ("model", "tau_ns", "model: settling time constant (ns)"),
    ("model", "t2_ns", "model: time p2 leaves (ns)"),
    ("model", "cs_ff", "model: Cs, extracted (fF)"),
    ("model", "cf_ff", "model: Cf, extracted (fF)"),
    ("model", "cpar_ff", "model: other top-plate capacitance, extracted (fF)"),
    ("model", "cgdn_ff", "model: Cgd - Cn (fF)"),
    ("model", "cin_amp_ff", "model: amplifier input capacitance (fF)"),
    ("model", "vth_h_mv", "model: upper comparator threshold (mV)"),
    ("model", "vth_l_mv", "model: lower comparator threshold (mV)"),
    ("model", "ktc_uv", "model: kT/C noise, differential (uV rms)"),
    ("power", "idd_ma", "power: VDD current (mA)"),
    ("offset", "vos_mv", "offset: comparator offset, nominal (mV)"),
    ("noise", "vn_in_uv", "noise: input-referred, .noise estimate (uV rms)"),
    ("gres", "code_cancel", "gres: last code with g_res > 0"),
    ("gres", "step_max_us", "gres: largest g_res step (uS)"),
    ("gres", "gm500_us", "gres: gm/500 (uS)"),
    ("cgd", "cfb_pct", "cgd: (Cgd - Cn)/Cf (%)"),
    ("headroom", "vocm", "headroom: output common mode (V)"),
    ("headroom", "nmos_margin_mv", "headroom: NMOS margin at +-0.3 V a side (mV)"),
    ("headroom", "pmos_margin_mv", "headroom: PMOS margin at +-0.3 V a side (mV)"),
    ("sacomp_speed", "t_dec_ns", "sacomp_speed: decision at 1 mV (ns)"),
    ("bootsw", "ron_max_ohm", "bootsw: largest on-resistance (ohm)"),
    ("bootsw", "ron_flat_pct", "bootsw: on-resistance flatness (%)"),
    ("clkgen", "idd_ua", "clkgen: supply current (uA)"),
]


def log_figures(path):
    """The "name = number" lines of a bench log, as printed (strings)."""
    vals = {}
    for line in open(path, errors="replace"):
        m = FIGURE.match(line.strip())
        if m:
            vals[m.group(1)] = m.group(2)
    return vals


def bench_figures(runs, bench, corner):
    """Figures of the first log of BENCH at CORNER in RUNS; None if none."""
    for run in runs:
        folder = os.path.join(run, "spec", bench, corner)
        for name in ("command.log", "run.log"):
            path = os.path.join(folder, name)
            if os.path.exists(path):
                return log_figures(path)
    return None


def limits():
    with open(os.path.join(ROOT, "signoff", "mdac.limits.toml"), "rb") as f:
        spec = tomllib.load(f)["spec"]
    out = {}
    for row in spec:
        lim = []
        if "min" in row:
            lim.append(f">= {row['min']}")
        if "max" in row:
            lim.append(f"<= {row['max']}")
        out[row["name"]] = (" and ".join(lim), row.get("unit", ""))
    return out


def main(runs):
    path = os.path.join(runs[0], "spec", "values.csv")
    if not os.path.exists(path):
        raise SystemExit(f"results_table: {path} is missing (run signoff first)")
    lim = limits()
    print("| row | limit | value | unit | where |")
    print("|---|---|---|---|---|")
    for r in csv.DictReader(open(path)):
        limit, unit = lim.get(r["row"], ("", r["unit"]))
        print(f"| {r['row']} | {limit} | {r['value']} | {r['unit'] or unit} | {r['where']} |")
    print()
    print("| figure | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    cache = {}
    for bench, fig, label in FIGURES:
        cells = []
        for c in CORNERS:
            if (bench, c) not in cache:
                cache[(bench, c)] = bench_figures(runs, bench, c)
            vals = cache[(bench, c)]
            cells.append("not run" if vals is None else vals.get(fig, "not printed"))
        print(f"| {label} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    main(sys.argv[1:])
