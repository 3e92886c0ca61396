# ---------------------------------------------------------------------------
# model/blocks.py: niala-mdac, the block runs that give the model its terms
# ---------------------------------------------------------------------------
"""Block simulations of the stage at signoff's corner, each a deck of its
own through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the drawn cells as
extracted), for the terms of the real-number model (model/mdac_stage.sv):

  caps()        Cs, Cf and the other capacitance at the top plates, from an
                ac run of mdac_caps alone (differential drive, 1 MHz)
  amp_caps()    Cgd - Cn (feedback left by the neutralisation) and the
                amplifier's input capacitance with its outputs held, from an
                ac run of ppfamp with its bias at the chosen code
  thresholds()  the two comparators' thresholds, each a refladder and a
                sacomp ramped as in benches/offset.sp (+0.1 V, and the
                ladder swapped for -0.1 V): the ladder's tap plus the
                comparator's offset
  settling()    the time constant of the residue's step at the chosen code,
                from the trim's own transient (vin_b: 0 to 0.3 V from the
                output short), and the time p2 leaves before the next stage
                samples

Each raises BlockError when its simulation fails or a figure is missing.
"""

import math
import os
import re

from trim import bench

F_AC = 1e6             # Hz, capacitance readings
AC_DRIVE = 0.5         # V a side, differential drive


class BlockError(RuntimeError):
    """A block run that failed or gave no figure."""


def _run(text, folder, name, figures):
    """Run a deck through signoff's header and netlist; return its figures
    (echo lines "name = number"), every one of `figures` present."""
    header, netlist = bench.signoff_files()
    body = f"""niala-mdac model block run: {name}
.include {header}
.include {netlist}
{text}
.end
"""
    log = bench.run_ngspice(body, os.path.join(folder, name), name)
    try:
        bench.check_log(log, name)
    except bench.BenchError as e:
        raise BlockError(str(e))
    out = {}
    for line in log.splitlines():
        m = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    missing = [f for f in figures if f not in out or not math.isfinite(out[f])]
    if missing:
        raise BlockError(f"{name}: no {', '.join(missing)} in its log")
    return out


# --- capacitor network -------------------------------------------------------
# Every port of mdac_caps held by a 0 V source; one pair driven +-0.5 V ac at
# a time, the current into the p-side top plate read. Per side:
#   Cs   = Im(i)/(w*0.5) with the Cs bottom plates driven
#   Cf   the same with the Cf bottom plates driven
#   Ctop = the same with the top plates driven (all they see: Cs, Cf, the
#          plates' parasitics to the substrate and to each other)
CAPS_DECK = """
Vxp vxp 0 0 ac {axp}
Vxn vxn 0 0 ac {axn}
Vsp bsp 0 0 ac {asp}
Vsn bsn 0 0 ac {asn}
Vfp bfp 0 0 ac {afp}
Vfn bfn 0 0 ac {afn}
XC  vxp vxn bsp bsn bfp bfn mdac_caps
.control
ac lin 1 {f} {f}
let c = abs(imag(i(vxp)))/(2*pi*{f}*{a})
let c_ff = real(c)*1e15
echo "c_ff = $&c_ff"
.endc
"""


def caps(folder):
    """{cs, cf, ctop, cpar} in farad, per side (differential half-circuit)."""
    a = AC_DRIVE
    out = {}
    for what, pair in (("cs", ("sp", "sn")), ("cf", ("fp", "fn")), ("ctop", ("xp", "xn"))):
        amp = {k: 0.0 for k in ("axp", "axn", "asp", "asn", "afp", "afn")}
        amp["a" + pair[0]], amp["a" + pair[1]] = a, -a
        r = _run(CAPS_DECK.format(f=F_AC, a=a, **amp), folder, f"caps_{what}", ["c_ff"])
        out[what] = r["c_ff"] * 1e-15
    out["cpar"] = out["ctop"] - out["cs"] - out["cf"]
    if min(out["cs"], out["cf"]) <= 0 or out["cpar"] < 0:
        raise BlockError(f"caps: implausible network {out}")
    return out


# --- amplifier ----------------------------------------------------------------
# ppfamp with its bias at the chosen code, inputs held at vbn through 0 V
# sources, outputs about a floating common node (their common mode where the
# amplifier puts it), as in benches/cgd.sp:
#   cgdn  outputs driven +-0.5 V: the input current is the gate-drain
#         capacitance the neutralising replicas leave, Cgd - Cn per side
#         (acts as feedback capacitance beside Cf)
#   cin   inputs driven +-0.5 V, outputs held: all the capacitance of the
#         input node (Cgs, Cgb, Cgd + Cn), per side
AMP_DECK = """
Vdd   vdd   0 {{vdd}}
Ib    vdd   ibias 20u
{trims}
Vop   voutp ocm 0 ac {ao}
Von   voutn ocm 0 ac {aon}
XB    ibias vbn vcn vcnc vcm vdd 0 bias
Vxp   vxp   vbn 0 ac {ai}
Vxn   vxn   vbn 0 ac {ain}
XA    vxp   vxn voutn voutp vcn vcnc t0 t1 t2 t3 vdd 0 ppfamp
.control
op
ac lin 1 {f} {f}
let c = imag(i(vxp))/(2*pi*{f}*{a})
let c_ff = real(c)*1e15
echo "c_ff = $&c_ff"
.endc
"""


def amp_caps(folder, code):
    """{cgdn, cin} in farad, per side, at trim code `code`."""
    a = AC_DRIVE
    trims = "\n".join(f"Vt{b} t{b} 0 {{{bit}*vdd}}"
                      for b, bit in enumerate(bench.trim_bits(code)))
    out = {}
    # signs: with the outputs driven, the current of Vxp is the feedback
    # capacitance's (positive lowers the gain, as in benches/cgd.sp); with
    # the inputs driven, it flows out of the source into the node: -Im
    for what, ao, ai, sign in (("cgdn", a, 0.0, 1.0), ("cin", 0.0, a, -1.0)):
        r = _run(AMP_DECK.format(f=F_AC, a=a, ao=ao, aon=-ao, ai=ai, ain=-ai,
                                 trims=trims), folder, f"amp_{what}", ["c_ff"])
        out[what] = sign * r["c_ff"] * 1e-15
    if out["cin"] <= 0:
        raise BlockError(f"amp_caps: input capacitance not positive ({out['cin']:.3e} F)")
    return out


# --- comparator thresholds --------------------------------------------------
def _offset_deck(swap):
    """benches/offset.sp without its title and .end; swap: the -0.1 V
    comparator (ladder taps crossed, as XCL of the stage)."""
    path = os.path.join(bench.ROOT, "benches", "offset.sp")
    with open(path) as f:
        lines = f.read().splitlines()[1:]
    text = "\n".join(l for l in lines if l.strip().lower() != ".end")
    if swap:
        subs = [("Xc    inp   inn   thp  thn clk", "Xc    inp   inn   thn  thp clk"),
                ("let thr = v(thp) - v(thn)", "let thr = v(thn) - v(thp)")]
        for old, new in subs:
            if text.count(old) != 1:
                raise BlockError(f"benches/offset.sp: '{old}' not found once")
            text = text.replace(old, new)
    if text.count('echo "threshold thp - thn: $thrv V"') != 1:
        raise BlockError("benches/offset.sp: the threshold line is not found once")
    text = text.replace('echo "threshold thp - thn: $thrv V"', 'echo "thr_v = $thrv"')
    return text


def thresholds(folder):
    """{vth_h, vth_l} in volt (differential input at which each comparator
    flips), with the taps and offsets they are made of."""
    out = {}
    for name, swap in (("h", False), ("l", True)):
        r = _run(_offset_deck(swap), folder, f"threshold_{name}", ["thr_v", "vos_mv"])
        out[f"tap_{name}"] = r["thr_v"]
        out[f"vos_{name}"] = r["vos_mv"] * 1e-3
        out[f"vth_{name}"] = r["thr_v"] + r["vos_mv"] * 1e-3
    if not out["vth_l"] < 0 < out["vth_h"]:
        raise BlockError(f"thresholds: not one on each side of zero {out}")
    return out


# --- settling ----------------------------------------------------------------
def p2_rise(t, p2, half):
    """The time p2 crosses half the supply, rising, once."""
    import numpy as np
    i = np.where((p2[:-1] < half) & (p2[1:] >= half))[0]
    if len(i) != 1:
        raise BlockError("settling: p2 does not rise once in the step")
    i = i[0]
    return t[i] + (half - p2[i]) / (p2[i + 1] - p2[i]) * (t[i + 1] - t[i])


def settling(result, vdd, fit):
    """{tau, t2} of one trim code's step (procedure.CodeResult); fit is the
    single-pole fit (model.analysis.settle_tau)."""
    t, v, p2 = result.step
    if len(t) < 20:
        raise BlockError("settling: the step holds too few points")
    t0 = p2_rise(t, p2, vdd / 2)
    final = float(v[-1])
    m = t >= t0
    tau = fit(t[m] - t0, v[m], final, 0.002, 0.3)
    t2 = result.t_normal_b - t0
    if not (0 < tau < t2):
        raise BlockError(f"settling: tau {tau:.3e} s outside 0 .. {t2:.3e} s")
    return {"tau": float(tau), "t2": float(t2), "step_v": final}
