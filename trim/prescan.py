# ---------------------------------------------------------------------------
# trim/prescan.py: niala-mdac, the trim estimate from the amplifier alone
# ---------------------------------------------------------------------------
"""Residual output conductance of the amplifier at each trim code.

The amplifier (ppfamp) with its bias block at the corner signoff sets:
inputs at the bias diode's gate (xb.vbd: the top plates are reset 10 mV
above it, at vbn, and the reset switch's charge takes them back down to
about it in p2), outputs at their own common mode, a 0 V differential source
across them. Its ac current at 1 kHz gives, per half,
g_res = gdsn + gdsp + g_div - gmp*k (sign kept: negative is
over-cancelled); the pair's differential transconductance gm comes from
the same source with the inputs driven. The 16 codes are set by four trim
sources in one ngspice run (alter, no reset: one sample).

Two users: the trim procedure, which takes the first code with g_res <= 0
as its estimate of where the cancellation lies, before any transient of
the stage (the stage's own operating point moves it by a code or so, and
this deck is not the stage's netlist, so a mismatch sample's draw differs:
an estimate only); and the bench gres (review F2), which prints the table.
"""

import os

from . import bench


def deck(header, netlist):
    blocks = []
    for code in range(16):
        alters = "\n".join(f"alter vc{i} dc = {b}"
                           for i, b in enumerate(bench.trim_bits(code)))
        blocks.append(f"""{alters}
ac lin 1 1k 1k
let g = -2*real(i(vd))
echo GRES {code} $&g""")
    body = "\n".join(blocks)
    return f"""niala-mdac g_res per trim code
* --- includes ---
.include {header}
.include {netlist}
* --- sources ---
Vdd vdd 0 {{vdd}}
Ib  vdd ibias 20u
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Bt0 t0 0 V = v(vdd)*v(c0)
Bt1 t1 0 V = v(vdd)*v(c1)
Bt2 t2 0 V = v(vdd)*v(c2)
Bt3 t3 0 V = v(vdd)*v(c3)
* --- DUT ---
XB  ibias vbn vcn vcnc vcm vdd 0 bias
Vip inp xb.vbd 0 ac 0
Vin inn xb.vbd 0 ac 0
Vd  outp outn 0 ac 1
XA  inp inn outn outp vcn vcnc t0 t1 t2 t3 vdd 0 ppfamp
* --- control ---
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


def run(folder):
    """Return ({code: g_res in S}, gm in S, output common mode, tap level)."""
    header, netlist = bench.signoff_files()
    log = bench.run_ngspice(deck(header, netlist), os.path.join(folder, "gres"),
                            "gres")
    bench.check_log(log, "gres")
    g, gm, ocm, tap = {}, None, None, None
    for line in log.splitlines():
        p = line.split()
        if p[:1] == ["GRES"]:
            g[int(p[1])] = float(p[2])
        elif p[:1] == ["GM"]:
            gm = float(p[1])
        elif p[:1] == ["OPPT"]:
            ocm, tap = float(p[1]), float(p[2])
    if len(g) != 16 or gm is None or ocm is None:
        raise bench.BenchError("gres: missing readings (see gres/gres.log)")
    return g, gm, ocm, tap


def first_negative(g):
    """The first code whose g_res is not positive, 16 if none."""
    return next((c for c in range(16) if not g[c] > 0), 16)
