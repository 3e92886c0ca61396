# ---------------------------------------------------------------------------
# gres: residual output conductance of the amplifier at each trim code
# ---------------------------------------------------------------------------
"""gres: the amplifier's residual output conductance at each trim code.

Review F2, a command bench through signoff: the deck of trim/prescan.py
(the amplifier with its bias block, inputs at vbn, g_res per code from the
ac current of a 0 V source across the outputs).

Prints gres_cNN_us for each code, gm_ms, gm500_us (gm/500, the step bound
of the specification), step_max_us (largest step between adjacent codes,
the printed bound must hold at the chosen code, so this is a stricter
figure), code_cancel (last code with g_res > 0; -1 if none), vocm and tap
(output common mode and PMOS gate level at code 0, V).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from trim import bench, prescan  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run through signoff")
    try:
        g, gm, ocm, tap = prescan.run(folder)
    except bench.BenchError as e:
        print(f"gres bench: {e}", file=sys.stderr)
        return 2
    for c in range(16):
        print(f"gres_c{c:02d}_us = {g[c] * 1e6:.3f}")
    steps = [g[c] - g[c + 1] for c in range(15)]
    cancel = max([c for c in range(16) if g[c] > 0], default=-1)
    print(f"gm_ms = {gm * 1e3:.4f}")
    print(f"gm500_us = {gm / 500 * 1e6:.3f}")
    print(f"step_max_us = {max(steps) * 1e6:.3f}")
    print(f"step_min_us = {min(steps) * 1e6:.3f}")
    print(f"code_cancel = {cancel}")
    print(f"vocm = {ocm:.4f}")
    print(f"tap = {tap:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
