# ---------------------------------------------------------------------------
# ppfamp_gres: largest g_res step of the drawn amplifier, against gm/500
# ---------------------------------------------------------------------------
"""ppfamp_gres: largest step of the residual output conductance between
adjacent trim codes of the amplifier alone, against gm/500.

Command bench of signoff/ppfamp.toml (the drawn ppfamp, extracted): the
amplifier with its inputs at vbn, a 0 V differential source across its
outputs, and its bias from the deck itself, since the bias block is not in
that configuration:

  vbn   diode of the bias block's size (5.5/0.4 um, 1/14.5 of the pair)
        fed by the stage's 20 uA bench current;
  vcn   diode of the tap sinks' L (1/2 um) fed by 4 uA;
  vcnc  cascode replica (0.5/0.8 um) over 47 kohm of rppd, fed by 4 uA.

The 4 uA sources stand for the bias block's PMOS mirror outputs (3.4 to
4.9 uA over the corners); the diodes are its own, so vbn, vcn and vcnc
follow the MOS corner as the bias block's do. Per code (t3..t0 set by four
sources, one ngspice run), the ac current at 1 kHz gives per half
g_res = gdsn + gdsp + g_div - gmp*k (sign kept); gm is the pair's
differential transconductance from the same source with the inputs driven.

Prints gres_cNN_us, gm_ms, gm500_us, step_max_us (largest drop of g_res
between adjacent codes), step_ratio = step_max / (gm/500) (the
architecture's bound: at most 1), code_cancel (last code with g_res > 0)
and vocm (output common mode at code 0, V).
"""

import os
import subprocess
import sys

CODES = 16


def deck(header, netlist):
    blocks = []
    for code in range(CODES):
        bits = [(code >> i) & 1 for i in range(4)]
        alters = "\n".join(f"alter vc{i} dc = {b}" for i, b in enumerate(bits))
        blocks.append(f"""{alters}
ac lin 1 1k 1k
let g = -2*real(i(vd))
echo GRES {code} $&g""")
    body = "\n".join(blocks)
    return f"""ppfamp_gres: g_res per trim code of the drawn amplifier
.include {header}
.include {netlist}
* --- bias from the bench ---------------------------------------------------
Vdd  vdd 0 {{vdd}}
Ib   vdd vbn 20u
XMD  vbn vbn 0 0 sg13_lv_nmos w=4u l=0.4u
Icn  vdd vcn 4u
XMCN vcn vcn 0 0 sg13_lv_nmos w=1u l=2u
Icc  vdd vcnc 4u
XMCC vcnc vcnc ncc 0 sg13_lv_nmos w=0.5u l=0.8u
XRCC ncc 0 0 rppd w=0.5u l=90u
* --- DUT -------------------------------------------------------------------
Vip  inp vbn 0 ac 0
Vin  inn vbn 0 ac 0
Vd   outp outn 0 ac 1
XA   inp inn outp outn vcn vcnc t0 t1 t2 t3 vdd 0 ppfamp
* --- trim code -------------------------------------------------------------
Vc0  c0 0 0
Vc1  c1 0 0
Vc2  c2 0 0
Vc3  c3 0 0
Bt0  t0 0 V = v(vdd)*v(c0)
Bt1  t1 0 V = v(vdd)*v(c1)
Bt2  t2 0 V = v(vdd)*v(c2)
Bt3  t3 0 V = v(vdd)*v(c3)
.control
op
let ocm = (v(outp) + v(outn))/2
echo OPPT $&ocm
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
    path = os.path.join(folder, "ppfamp_gres.sp")
    with open(path, "w") as f:
        f.write(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    r = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(folder, "ppfamp_gres.log"), "w") as f:
        f.write(log)
    g, gm, ocm = {}, None, None
    for line in log.splitlines():
        p = line.split()
        if line.lower().startswith("error"):
            print(f"ppfamp_gres: ngspice: {line}", file=sys.stderr)
            return 2
        if p[:1] == ["GRES"]:
            g[int(p[1])] = float(p[2])
        elif p[:1] == ["GM"]:
            gm = float(p[1])
        elif p[:1] == ["OPPT"]:
            ocm = float(p[1])
    if r.returncode != 0 or len(g) != CODES or gm is None or ocm is None:
        print("ppfamp_gres: missing readings (see ppfamp_gres.log)", file=sys.stderr)
        return 2
    for c in range(CODES):
        print(f"gres_c{c:02d}_us = {g[c] * 1e6:.3f}")
    step = max(g[c] - g[c + 1] for c in range(CODES - 1))
    cancel = max([c for c in range(CODES) if g[c] > 0], default=-1)
    print(f"gm_ms = {gm * 1e3:.4f}")
    print(f"gm500_us = {gm / 500 * 1e6:.3f}")
    print(f"step_max_us = {step * 1e6:.3f}")
    print(f"step_ratio = {step / (gm / 500):.4f}")
    print(f"code_cancel = {cancel}")
    print(f"vocm = {ocm:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
