# ---------------------------------------------------------------------------
# headroom: drain-source margins of the amplifier's stacks (review F4)
# ---------------------------------------------------------------------------
"""headroom: drain-source margins of the amplifier's stacks (review F4).

A command bench through signoff. The amplifier (ppfamp, middle code) with
its bias, inputs at vbn, outputs forced to +-0.3 V a side about their own
common mode (a floating node between two sources), the residue plus the
sub-ADC's redundancy margin. For each stack the margin is
|Vds| - |Vdsat| (PSP's vdss) of one half's device, worst of the swings:
  nmos_margin_mv  input pair, tap sink, its cascode
  pmos_margin_mv  load, tap source
Also printed: vocm (output common mode with the outputs together, the
stage's vcm), vbn, tap (PMOS gate level). The architecture asks 0.1 V on
every NMOS at slow_cold and vcm within 0.45 to 0.75 V at every corner.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from trim import bench  # noqa: E402

# each stack by its terminals on labelled nets (gate, then drain and source
# in either order), so that the same probe finds a schematic device or a
# finger of the extracted cell (design review R3)
NMOS = {"pair": ("inp", {"outn", "vss"}), "sink": ("vcn", {"nta", "vss"}),
        "sink_cascode": ("vcnc", {"ta", "nta"})}
PMOS = {"load": ("tb", {"outp", "vdd"}), "source": ("vcn", {"ta", "vdd"})}


def ppfamp_devices(netlist):
    """Instance name of one device of ppfamp for each stack of NMOS and PMOS."""
    text = open(netlist).read().replace("\n+", " ")
    m = re.search(r"^\.subckt ppfamp .*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise bench.BenchError(f"headroom: no subcircuit ppfamp in {netlist}")
    found = {}
    for line in m.group(0).splitlines():
        f = line.split()
        if len(f) < 6 or not f[0].lower().startswith("x"):
            continue
        d, g, s, model = f[1], f[2], f[3], f[5]
        for kind, table in (("nmos", NMOS), ("pmos", PMOS)):
            for stack, (gate, ends) in table.items():
                if model == f"sg13_lv_{kind}" and g == gate and {d, s} == ends:
                    found.setdefault(stack, (f[0].lower(), kind))
    missing = [k for k in list(NMOS) + list(PMOS) if k not in found]
    if missing:
        raise bench.BenchError(f"headroom: no device of ppfamp for {', '.join(missing)}")
    return found


def dev(name, kind):
    return f"@n.xa.{name}.nsg13_lv_{kind}"


def deck(header, netlist, swing, devices):
    order = list(NMOS) + list(PMOS)
    lets, saves = [], []
    for stack in order:
        d = dev(*devices[stack])
        lets.append(f"let m_{stack} = abs({d}[vds]) - abs({d}[vdss])")
        saves.append(f"{d}[vds] {d}[vdss]")
    saves = " ".join(saves)
    echo = " ".join(f"$&m_{stack}" for stack in order)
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
    devices = ppfamp_devices(n)
    for k, swing in enumerate((0.0, 0.3, -0.3)):
        log = bench.run_ngspice(deck(h, n, swing, devices), os.path.join(folder, f"s{k}"), "headroom")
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
