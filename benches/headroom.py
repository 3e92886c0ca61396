"""headroom: drain-source margins of the amplifier's stacks (review F4).

A command bench through signoff. The amplifier (ppfamp, middle code) with
its bias, inputs at vbn, outputs forced to +-0.3 V a side about their own
common mode (a floating node between two sources), the residue plus the
sub-ADC's redundancy margin. For each stack the margin is
Vds - Vdsat (PSP's vdss) of the worst device:
  nmos_margin_mv  input pair (the side pulled down), tap sinks
  pmos_margin_mv  loads (the side pulled up), tap sources
Also printed: vocm (output common mode with the outputs together, the
stage's vcm), vbn, tap (PMOS gate level). The architecture asks 0.1 V on
every NMOS at slow_cold and vcm within 0.45 to 0.75 V at every corner.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from trim import bench  # noqa: E402

NMOS = ["xm1", "xm2", "xta", "xtb"]
PMOS = ["xmp1", "xmp2", "xua", "xub"]


def dev(name, kind):
    return f"@n.xa.{name}.nsg13_lv_{kind}"


def deck(header, netlist, swing):
    lets = []
    for n in NMOS:
        lets.append(f"let m_{n} = {dev(n, 'nmos')}[vds] - {dev(n, 'nmos')}[vdss]")
    for p in PMOS:
        lets.append(f"let m_{p} = abs({dev(p, 'pmos')}[vds]) - abs({dev(p, 'pmos')}[vdss])")
    saves = " ".join(f"{dev(n, 'nmos')}[vds] {dev(n, 'nmos')}[vdss]" for n in NMOS)
    saves += " " + " ".join(f"{dev(p, 'pmos')}[vds] {dev(p, 'pmos')}[vdss]" for p in PMOS)
    echo = " ".join(f"$&m_{n}" for n in NMOS + PMOS)
    return f"""niala-mdac headroom
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Ib vdd ibias 20u
XB ibias vbn vcn vcnc vcm vdd 0 bias
XA vbn vbn voutn voutp vcn vcnc 0 0 0 t3 vdd 0 ppfamp
Vt3 t3 0 {{vdd}}
Vop voutp ocm {swing}
Von voutn ocm {-swing}
.control
save all {saves}
op
{chr(10).join(lets)}
let ocm = v(ocm)
let vb = v(vbn)
let tp = v(xa.ta)
echo MARGINS {echo}
echo LEVELS $&ocm $&vb $&tp
.endc
.end
"""


def read(log, key):
    rows = [l.split()[1:] for l in log.splitlines() if l.startswith(key + " ")]
    if len(rows) != 1:
        raise bench.BenchError(f"headroom: no {key} line")
    return [float(x) for x in rows[0]]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    h, n = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    mins_n, mins_p = [], []
    for k, swing in enumerate((0.0, 0.3, -0.3)):
        log = bench.run_ngspice(deck(h, n, swing), os.path.join(folder, f"s{k}"), "headroom")
        m = read(log, "MARGINS")
        mins_n.append(min(m[:len(NMOS)]))
        mins_p.append(min(m[len(NMOS):]))
        if swing == 0.0:
            ocm, vbn, tap = read(log, "LEVELS")
    print(f"nmos_margin_mv = {min(mins_n) * 1e3:.1f}")
    print(f"pmos_margin_mv = {min(mins_p) * 1e3:.1f}")
    print(f"vocm = {ocm:.4f}")
    print(f"vbn = {vbn:.4f}")
    print(f"tap = {tap:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, KeyError) as e:
        print(f"headroom bench failed: {e}", file=sys.stderr)
        sys.exit(2)
