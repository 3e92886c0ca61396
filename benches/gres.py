"""gres: the amplifier's residual output conductance at each trim code.

Review F2, a command bench through signoff. The amplifier (ppfamp) with
its bias block at the corner signoff sets: inputs at vbn, outputs at their
own common mode, a 0 V differential source across them. Its ac current at
1 kHz gives, per half, g_res = gdsn + gdsp + g_div - gmp*k (sign kept:
negative is over-cancelled); the pair's differential transconductance gm
comes from the same source with the inputs driven. The 16 codes are set by
the four trim sources in one ngspice session (alter, no reset: one sample).

Prints gres_cNN_us for each code, gm_ms, gm500_us (gm/500, the step bound
of the specification), step_max_us (largest step between adjacent codes,
the printed bound must hold at the chosen code, so this is a stricter
figure), code_cancel (last code with g_res > 0; -1 if none), vocm and tap
(output common mode and PMOS gate level at code 0, V).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from trim import bench  # noqa: E402


def deck(header, netlist):
    blocks = []
    for code in range(16):
        b = bench.trim_bits(code)
        alters = "\n".join(f"alter vc{i} dc = {b[i]}" for i in range(4))
        blocks.append(f"""{alters}
ac lin 1 1k 1k
let g = -2*real(i(vd))
echo GRES {code} $&g""")
    body = "\n".join(blocks)
    return f"""niala-mdac g_res per trim code
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Ib vdd ibias 20u
XB ibias vbn vcn vcm vdd 0 bias
Vip inp vbn 0 ac 0
Vin inn vbn 0 ac 0
Vd outp outn 0 ac 1
XA inp inn outn outp vcn t0 t1 t2 t3 vdd 0 ppfamp
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Bt0 t0 0 V = v(vdd)*v(c0)
Bt1 t1 0 V = v(vdd)*v(c1)
Bt2 t2 0 V = v(vdd)*v(c2)
Bt3 t3 0 V = v(vdd)*v(c3)
.control
op
let ocm = (v(outp) + v(outn))/2
let tap = v(xa.ta)
echo OPPT $&ocm $&tap
{body}
alter vd ac = 0
alter vip ac = 0.5
alter vin ac = -0.5
ac lin 1 1k 1k
let gm = 2*abs(real(i(vd)))
echo GM $&gm
.endc
.end
"""


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run through signoff")
    log = bench.run_ngspice(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]),
                            os.path.join(folder, "gres"), "gres")
    g = {}
    gm = ocm = tap = None
    for line in log.splitlines():
        p = line.split()
        if p[:1] == ["GRES"]:
            g[int(p[1])] = float(p[2])
        elif p[:1] == ["GM"]:
            gm = float(p[1])
        elif p[:1] == ["OPPT"]:
            ocm, tap = float(p[1]), float(p[2])
    if len(g) != 16 or gm is None or ocm is None:
        print("gres bench: missing readings (see gres/gres.log)", file=sys.stderr)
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
