# ---------------------------------------------------------------------------
# job: niala-mdac, the whole stage doing its job (command bench)
# ---------------------------------------------------------------------------
"""job: the whole stage doing its job (a command bench, through signoff).

First the foreground trim at this corner and sample (trim/procedure.py),
then one transient of the two-stage bench at the chosen code with these
input levels, each converted once:
  16 levels evenly over -0.375 .. +0.375 V;
  the thresholds -0.1 and +0.1 V, and each +-1 mV (review F7);
  +-0.4 V, the ends of the input range, with p2 held 20 ns longer, so that
  the residue (+-0.4 V, from the output short: a 0.4 V differential step)
  can be compared with its long-hold value (review case on the settling
  step); each end three times, right after a level whose decision D is
  -1, 0 and +1, since the amplifier starts p2 with a memory of the
  conversion before (Design failures, item 42).
Each level's code D (the held stage code dh, dl) and residue at the end of
p2 rebuild the input as (vres + D*Vref)/2, as the back end would with an
ideal gain of 2; its error in LSB of 8 bits (0.8 V / 256) is the job row.

Prints: recon_err_lsb (worst level), t_settle_ns (worst of the six +-0.4 V
steps: from p2's rise until the residue stays within 1 mV, 0.25 % of
0.4 V, of its value at the end of the hold), code, and, as information,
the level with the worst error and each step's settling time
(ts_p04_dm1_ns: +0.4 V after D = -1, and so on). The per-level table goes to job_table.csv
in the run folder. Exit status non-zero when a simulation or the trim
fails.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from trim import bench, procedure  # noqa: E402
from trim.select import TrimError  # noqa: E402

LSB = 0.8 / 256
SETTLE_V = 1e-3
HOLD = 20e-9


def levels():
    lv = [round(x, 6) for x in np.linspace(-0.375, 0.375, 16)]
    lv += [-0.1, 0.1, -0.101, -0.099, 0.099, 0.101]
    # interleave so that successive residues differ widely
    lv = sorted(lv, key=lambda v: (round(abs(v) * 1000) % 7, v))
    return lv


# the +-0.4 V steps, each right after a level of the list whose decision
# is -1, 0 or +1 (75 mV or more from a threshold):
# (step, level before it, that level's decision)
STEPS = [(0.4, -0.175, -1), (0.4, -0.025, 0), (0.4, 0.175, 1),
         (-0.4, 0.275, 1), (-0.4, 0.025, 0), (-0.4, -0.275, -1)]


def schedule(code):
    """The job's schedule: the levels, each step after its level. Returns
    (Schedule, [(step conversion, conversion before it, its decision)])."""
    convs, steps = [], []
    for v in levels():
        c = bench.Conversion(v, code=code)
        convs.append(c)
        for vs, before, d in STEPS:
            if abs(v - before) < 1e-9:
                s = bench.Conversion(vs, hold=HOLD, code=code)
                convs.append(s)
                steps.append((s, c, d))
    if len(steps) != len(STEPS):
        raise bench.BenchError("job: a step's level before it is not in the list")
    return bench.Schedule(convs), steps


def step_name(step, d):
    return f"ts_{'p' if step.vin > 0 else 'm'}04_d{'m1' if d < 0 else ('p1' if d > 0 else '0')}_ns"


def settle_time(w, conv):
    """From p2's rise (v(xdut.p2) crossing vdd/2) to the last time the
    residue is more than SETTLE_V from its value at the end of the hold."""
    t_end = conv.t_hold
    final = w.vres(t_end)
    half = 0.5 * float(w.v["clk"].max())
    m = (w.t > conv.p2_start - 1e-9) & (w.t < t_end)
    t, p2 = w.t[m], w.v["xdut.p2"][m]
    rise = np.where((p2[:-1] < half) & (p2[1:] >= half))[0]
    if len(rise) != 1:
        raise bench.BenchError("job: p2 does not rise once in the held conversion")
    i = rise[0]
    t_rise = t[i] + (half - p2[i]) / (p2[i + 1] - p2[i]) * (t[i + 1] - t[i])
    err = np.abs(w.v["voutp"][m] - w.v["voutn"][m] - final)
    late = np.where((t > t_rise) & (err > SETTLE_V))[0]
    if len(late) == 0:
        return 0.0, final
    k = late[-1]
    if k + 1 >= len(t):
        raise bench.BenchError("job: the residue never settles within the hold")
    # interpolate the crossing of SETTLE_V after the last sample outside it
    t_cross = t[k] + (err[k] - SETTLE_V) / (err[k] - err[k + 1]) * (t[k + 1] - t[k])
    return t_cross - t_rise, final


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run through signoff")
    code, _ = procedure.run(os.path.join(folder, "trim"),
                            log=bench.log)
    sched, steps = schedule(code)
    bench.progress(f"job: trim code {code}; converting {len(sched.conversions)} input "
                   f"levels (mV): " + " ".join(f"{c.vin * 1e3:+.0f}" for c in sched.conversions))
    w, _, _ = bench.simulate(sched, os.path.join(folder, "job"), "job",
                             step=bench.STEP_FINE)
    rows, worst = [], (0.0, None)
    for c in sched.conversions:
        t_read = c.t_normal
        vres = w.vres(t_read)
        d = w.decision(t_read - 1e-9)
        rebuilt = (vres + d * bench.VREF) / 2
        err = (rebuilt - c.vin) / LSB
        rows.append((c.vin, d, vres, rebuilt, err))
        bench.progress(f"job: vin {c.vin * 1e3:+8.2f} mV  D {d:+d}  residue "
                       f"{vres * 1e3:+8.2f} mV  rebuilt {rebuilt * 1e3:+8.2f} mV  "
                       f"error {err:+.3f} LSB")
        if abs(err) > abs(worst[0]):
            worst = (err, c.vin)
    ts = {}
    for step, before, d_want in steps:
        d = w.decision(before.t_normal - 1e-9)
        if d != d_want:
            raise bench.BenchError(f"job: the level {before.vin:+.3f} V before a step "
                                   f"decided D = {d:+d}, not the history it stands for")
        ts[step_name(step, d)] = settle_time(w, step)[0]
    with open(os.path.join(folder, "job_table.csv"), "w") as f:
        f.write("vin,d,vres,rebuilt,err_lsb\n")
        for r in rows:
            f.write(",".join(f"{x:.6f}" if isinstance(x, float) else str(x) for x in r) + "\n")
    print(f"recon_err_lsb = {max(abs(r[4]) for r in rows):.4f}")
    print(f"t_settle_ns = {max(ts.values()) * 1e9:.3f}")
    print(f"code = {code}")
    print(f"worst_level_mv = {worst[1] * 1e3:.1f}")
    for name, t in ts.items():
        print(f"{name} = {t * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, TrimError) as e:
        print(f"job bench failed: {e}", file=sys.stderr)
        sys.exit(2)
