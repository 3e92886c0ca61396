# ---------------------------------------------------------------------------
# model/long.py: niala-mdac, the model's long record at each corner
# ---------------------------------------------------------------------------
"""The real-number model on a longer record than the model bench's (make
model-long): for each corner of a sign-off run folder, the terms that the
model bench took from that corner's block runs (model_params.json in the
bench's run folder) on N points (default 16384) of the same coherent
near-Nyquist sine, ideal 7-bit back end and error correction.

Usage: python3 -m model.long RUN_FOLDER [N]   (RUN_FOLDER: build/signoff/mdac)

Prints one line a corner (sndr_db at N points against the bench's 4096)
and exits non-zero when a corner's terms are missing or a run fails.
"""

import glob
import json
import os
import sys

from model import analysis


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    run, n = argv[1], int(argv[2]) if len(argv) == 3 else 16384
    found = sorted(glob.glob(os.path.join(run, "spec", "model", "*", "model_params.json")))
    if not found:
        raise SystemExit(f"no model_params.json under {run}/spec/model: run the model bench first")
    print(f"{'corner':<10} {'sndr_db':>8} {'n':>6} {'gain':>9}")
    for path in found:
        corner = os.path.basename(os.path.dirname(path))
        with open(path) as f:
            p = json.load(f)
        res = analysis.run_sine(p["params"], os.path.join("build", "model_long", corner),
                                n=n, t_p2=p["t_p2"])
        print(f"{corner:<10} {res['sndr_db']:8.3f} {n:6d} {res['g_eff']:9.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except analysis.ModelError as e:
        print(f"model.long: {e}", file=sys.stderr)
        sys.exit(1)
