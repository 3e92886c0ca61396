# ---------------------------------------------------------------------------
# trim/__main__.py: niala-mdac, the trim bench (python3 -m trim)
# ---------------------------------------------------------------------------
"""The trim bench: `python3 -m trim` through signoff (a command bench).

Runs the foreground trim (trim/procedure.py) at signoff's corner and
sample and prints, as `name = number` lines, the figures of the
specification's trim rows:
  code      the chosen trim code
  gain      interstage gain at the chosen code (two-point, end of p2)
  gain_ok   1 when gain lies inside the gain row of the locked limits file
  a0        open-loop DC gain at the chosen code: the smaller of the chord
            a0_chord (0 to 0.3 V of residue) and the small-signal gain
            a0_ss at the stage's operating point (residue near zero),
            both signed (review R1)
and, at a corner without mismatch only (the rows that judge them name no
samples; a mismatch sample judges gain_ok alone):
  gain_mid  gain at the middle code (1000), the trim register's reset value
  pm_deg    loop-gain phase margin at the chosen code (trim/smallsig.py)
  latch     1 when the closed loop at the chosen code did not return after
            a full-scale kick
As information: a0_chord, a0_ss, the estimate, the codes measured, the
transients and small-signal decks run; at a corner without mismatch also
f_unity_mhz, loop_gain_10k (signed), a0_10k (the loop-gain deck's open-loop
gain at 10 kHz, with the load), gain_ss (the small-signal interstage gain
2/(1 + 1/T) that the loop gain implies, Cs = Cf) and compression_pct (how
far the two-point gain lies below it, review F9). The measured table goes to trim_table.csv in
the run folder.

Exit status: non-zero when a simulation fails or a reading is broken.
When the trim itself fails (code 0 already invalid, or code 0 or 15
chosen: the range is exhausted), that is a measured outcome of the sample:
the reason goes to the log, gain_ok = 0 is printed, and nothing else.
"""

import os
import sys
import tomllib

from . import bench, procedure, smallsig
from .select import RangeExhausted, TrimError, dc_gain, gain

ROOT = bench.ROOT


def gain_bounds():
    """The gain row's bounds, read from the locked limits file."""
    with open(os.path.join(ROOT, "signoff", "mdac.limits.toml"), "rb") as f:
        limits = tomllib.load(f)
    rows = [s for s in limits.get("spec", []) if s.get("name") == "gain"]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise SystemExit("the locked limits file has no gain row with min and max")
    return rows[0]["min"], rows[0]["max"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run through signoff")
    lo, hi = gain_bounds()
    header, _ = bench.signoff_files()
    sample = bench.is_mismatch_sample(header)
    try:
        code, trim = procedure.run(folder, log=bench.log)
    except RangeExhausted as e:
        bench.log(f"trim failed: {e}")
        procedure.write_table(os.path.join(folder, "trim_table.csv"), e.trim)
        print("gain_ok = 0")
        return 0
    procedure.write_table(os.path.join(folder, "trim_table.csv"), trim)
    r = trim.results[code]
    m = r.measurement()
    g = gain(m)
    print(f"code = {code}")
    print(f"gain = {g:.6f}")
    print(f"gain_ok = {int(lo <= g <= hi)}")
    print(f"a0 = {dc_gain(m):.2f}")
    print(f"a0_chord = {r.a0:.2f}")
    print(f"a0_ss = {r.a0_ss:.2f}")
    print(f"estimate = {trim.estimate}")
    print(f"codes_measured = {len(trim.results)}")
    print(f"transients = {trim.rounds}")
    print(f"small_signal_runs = {trim.ss_runs}")
    print(f"small_signal_no_op = {trim.ss_no_op}")
    if sample:
        return 0
    # the latch run at the chosen code, with the middle code if it was not
    # measured
    codes = [code] + ([] if bench.MID_CODE in trim.results else [bench.MID_CODE])
    k, fp = procedure.transient(codes, folder, "latch", kick_code=code,
                                states=False)
    if fp != trim.fp:
        raise TrimError(f"latch run: the mismatch draw changed ({fp} against {trim.fp})")
    mid = trim.results.get(bench.MID_CODE) or k[bench.MID_CODE]
    # the loop gain at the operating point the trim judged (its transient)
    pm, fu, t_dc, a0_10k, fp_lg = smallsig.phase_margin(code, r.levels,
                                                        procedure.VIN_A, folder,
                                                        r.state)
    if fp_lg != trim.fp:
        raise TrimError(f"loop gain: the mismatch draw changed ({fp_lg} against {trim.fp})")
    # the small-signal interstage gain implied by the loop gain at 10 kHz
    # (Cs = Cf), against the two-point gain: compression (review F9)
    g_ss = 2 / (1 + 1 / t_dc)
    print(f"gain_mid = {gain(mid.measurement()):.6f}")
    print(f"pm_deg = {pm:.2f}")
    print(f"latch = {k[code].latch}")
    print(f"f_unity_mhz = {fu / 1e6:.1f}")
    print(f"loop_gain_10k = {t_dc:.1f}")
    print(f"a0_10k = {a0_10k:.2f}")
    print(f"gain_ss = {g_ss:.6f}")
    print(f"compression_pct = {100 * (g_ss - g) / g_ss:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, TrimError) as e:
        bench.log(f"trim bench failed: {e}")
        sys.exit(2)
