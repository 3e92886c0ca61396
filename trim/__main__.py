"""The trim bench: `python3 -m trim` through signoff (a command bench).

Runs the foreground trim at signoff's corner and sample and prints, as
`name = number` lines, the figures of the specification's trim rows:
  code     the chosen trim code
  gain     interstage gain at the chosen code (two-point, end of p2)
  gain_ok  1 when gain lies inside the gain row of the locked limits file
  gain_mid gain at the middle code (1000)
  a0       signed open-loop gain chord at the chosen code, after the hold
  pm_deg   loop-gain phase margin at the chosen code (trim/loopgain.py)
  latch    1 when the closed loop at the chosen code did not return after
           a full-scale kick
and, as information, f_unity_mhz and the number of codes stepped. The
stepped table is written to trim_table.csv in the run folder.

Exit status: non-zero when a simulation fails or a reading is broken.
When the trim itself fails (code 0 already invalid, or code 0 or 15 chosen:
the range is exhausted), that is a measured outcome of the sample: the
reason goes to the log, gain_ok = 0 is printed, and nothing else.
"""

import os
import sys
import tomllib

from . import bench, loopgain, procedure
from .select import RangeExhausted, TrimError, gain

ROOT = bench.ROOT


def gain_bounds():
    """The gain row's bounds, read from the locked limits file."""
    with open(os.path.join(ROOT, "signoff", "mdac.limits.toml"), "rb") as f:
        limits = tomllib.load(f)
    rows = [s for s in limits.get("spec", []) if s.get("name") == "gain"]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise SystemExit("the locked limits file has no gain row with min and max")
    return rows[0]["min"], rows[0]["max"]


def log(msg):
    print(msg, file=sys.stderr)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run through signoff")
    lo, hi = gain_bounds()
    try:
        code, results, records = procedure.run(folder, log=log)
    except RangeExhausted as e:
        log(f"trim failed: {e}")
        procedure.write_table(os.path.join(folder, "trim_table.csv"),
                              getattr(e, "results", {}))
        print("gain_ok = 0")
        return 0
    procedure.write_table(os.path.join(folder, "trim_table.csv"), results)
    r = results[code]
    g = gain(r.measurement())
    k = procedure.latch_run(code, folder)
    if procedure.MID_CODE in results:
        mid = results[procedure.MID_CODE]
    else:
        mid = procedure.measure(procedure.MID_CODE, folder)
    g_mid = gain(mid.measurement())
    pm, fu, t_dc, ocm_ac = loopgain.phase_margin(code, k.vxp_dc, k.vxn_dc,
                                                 k.vcm_dc, k.boosted, folder,
                                                 k.ocm_dc)
    print(f"code = {code}")
    print(f"gain = {g:.6f}")
    print(f"gain_ok = {int(lo <= g <= hi)}")
    print(f"gain_mid = {g_mid:.6f}")
    print(f"a0 = {r.a0:.2f}")
    print(f"pm_deg = {pm:.2f}")
    print(f"latch = {k.latch}")
    print(f"f_unity_mhz = {fu / 1e6:.1f}")
    print(f"codes_stepped = {len(records)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, TrimError) as e:
        log(f"trim bench failed: {e}")
        sys.exit(2)
