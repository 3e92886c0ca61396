# ---------------------------------------------------------------------------
# trim/smallsig.py: niala-mdac, small-signal gain and loop gain
# ---------------------------------------------------------------------------
"""Loop gain and phase margin of the stage at its operating point.

The deck holds the netlist of the trim transient (trim/bench.py, circuit():
the same instances in the same order, so the same mismatch draw; the bias
diode's delvto is printed and compared), with the clocks at DC: the stage
under test in its amplification phase (clock low, p2), the load sampling
(its clock high). Nodes with no DC solution in that state are held at the
transient's levels at the end of the hold at vin_a (residue near zero)
through 1 MH inductors (open at every frequency that counts):

* the boosted gates of the bootstrapped switches that conduct (the Cf
  switches of the stage, the load's sampling, reset and short switches);
* the comparators' latch nodes (their decision) and the load's held code;
* the stage's vcm hold node.

The top plates float in p2. Each is held at the transient's level (their
difference there carries the amplifier's offset, several mV in a mismatch
sample), moved by a DC servo that brings the residue to the transient's:
vx_d = vx_d(transient) + K*(vres - target). Centred on the common mode
alone, the servo left a residue error of the offset over K, and most
mismatch samples at slow_cold failed the residue check or the operating
point. With K = 0.3 the servo line is steeper than the
open-loop characteristic wherever its gain exceeds 1/K = 3.3, so the
operating point is unique even for an over-cancelled code, whose open-loop
characteristic is S-shaped (K = 10 made ngspice's operating point fail, and
K = 1 at slow_cold, code 6, on the extracted core; K = 0.3 reached the
same points within 5 uV of residue where K = 1 converged); the servo acts
through 1 GH, so that
at 10 kHz it injects less than 1e-3 of the current in the top plates'
capacitance. The operating point's output common mode must lie within 2 %
of the transient's (the bias lines still recover from each cycle's clock
edges at the end of a 10 ns hold: vcnc moves 14 mV within p2 at typ, and
the DC operating point's common mode lies some mV from the transient's),
its residue within 1 mV of the target.

Middlebrook's two injections at the loop-gain probes of
cells/mdac_stage.spice: a series voltage gives Tv = -v(x)/v(y), a shunt
current gives Ti = i(return)/i(forward), and T = (Tv*Ti - 1)/(Tv + Ti + 2)
for any loading on either side; phase margin = 180 + phase(T) where
|T| = 1. Also printed: the open-loop gain -d(vres)/d(v_gate) at 10 kHz,
signed, from the shunt injection (a cross-check of the trim's local chord).
"""

import math
import os

from . import bench

HOLD_L = "1Meg"          # henry: holds of switch gates, latches, vcm
SERVO_L = "1G"           # henry: the top plates' servo
SERVO_K = 0.3            # V/V, vx_d per volt of residue error
F_A0 = "10k"             # frequency of the small-signal gain
OCM_TOL = 2e-3           # V: the operating point reproduces the transient's
# the load stage in its sampling phase, as the loop sees it: two
# bootstrapped switches in series (sampling, top-plate reset; about 100 ohm
# each, bench bootsw) into Cs + Cf = 500 fF, with its comparators' gates and
# its input wiring (20 fF)
LOAD_R = "200"
LOAD_C = "0.52p"

# held nodes: boosted gates of the conducting bootstrapped switches, the
# comparators' latch nodes, the load's held code, the stage's vcm
BOOSTED = ["xdut.xsw.xtfp.g", "xdut.xsw.xtfn.g",
           "xld.xbsp.g", "xld.xbfp.g", "xld.xbsn.g", "xld.xbfn.g",
           "xld.xsw.xtrp.g", "xld.xsw.xtrn.g", "xld.xsw.xtsh.g", "xld.xsw.xtcm.g"]
LATCHED = ["xdut.xch.oa", "xdut.xch.ob", "xdut.xcl.oa", "xdut.xcl.ob",
           "ldh", "ldl"]
# the bias lines as the transient had them: each cycle's clock edges and
# resets move them by some mV, which near cancellation moves g_res by a
# share of a trim step (typ: vcnc 14 mV within p2)
BIAS = ["xdut.vbn", "xdut.xbias.vbd", "xdut.vcn", "xdut.vcnc"]
HELD = BOOSTED + LATCHED + ["vcm"] + BIAS
# what a transient saves for the deck: the holds and the top plates
LEVELS = HELD + ["xdut.vxp", "xdut.vxn"]


def _load_node(n):
    return n.startswith("xld.") or n in ("ldh", "ldl")


def deck(header, netlist, code, levels, vin, part, load=True, pm=False, state=None):
    """levels: node -> V for LEVELS and voutp/voutn, plus 'vres' (the
    servo's target). load=False leaves the load stage out (a DC deck: it
    carries no current in this state, and the stage's draw stays). part:
    one analysis a deck (PARTS). state: node -> V of the stage under test
    in the transient, where the operating point starts (nodesets)."""
    if not state:
        raise bench.BenchError(f"code {code}: no transient state to start the "
                               f"operating point from")
    b = bench.trim_bits(code)
    nodesets = "\n".join(f".nodeset v({n})={v:.9g}" for n, v in sorted(state.items()))
    held = [n for n in HELD if load or not _load_node(n)]
    holds = "\n".join(f"Lh{k} {n} hh{k} {HOLD_L}\nVh{k} hh{k} 0 {levels[n]:.7f}"
                      for k, n in enumerate(held))
    vxp, vxn = levels["xdut.vxp"], levels["xdut.vxn"]
    k2 = SERVO_K / 2
    err = f"(v(voutp) - v(voutn) - {levels['vres']:.7f})"
    supplies = """Vddl vddl 0 {vdd}
Ibl  vddl libias 20u
Vclkn clkn_s 0 {vdd}
""" if load else ""
    fsweep = "dec 40 10k 20G" if pm else f"lin 1 {F_A0} {F_A0}"
    a10k = "a[0]" if pm else "a"          # the sweep's first point is F_A0
    analysis = {
        "op": """op
let vres = v(voutp) - v(voutn)
let ocm = (v(voutp) + v(voutn))/2
echo OPPT $&vres $&ocm
""",
        "acv": f"""alter v.xdut.vlgp ac = 0.5
alter v.xdut.vlgn ac = -0.5
ac {fsweep}
wrdata lg_v.txt real(v(xdut.vxp)-v(xdut.vxn)) imag(v(xdut.vxp)-v(xdut.vxn)) real(v(xdut.ap)-v(xdut.an)) imag(v(xdut.ap)-v(xdut.an))
""",
        "aci": f"""alter iip ac = 0.5
alter iin ac = -0.5
ac {fsweep}
wrdata lg_i.txt real(i(v.xdut.vlgp)-i(v.xdut.vlgn)) imag(i(v.xdut.vlgp)-i(v.xdut.vlgn))
let a = -(v(voutp) - v(voutn))/(v(xdut.ap) - v(xdut.an))
let ar = real({a10k})
echo A0SS $&ar
""",
    }[part]
    loadrc = (f"""* --- the load stage's sampling input ---
Rldp voutp nldp {LOAD_R}
Cldp nldp 0 {LOAD_C}
Rldn voutn nldn {LOAD_R}
Cldn nldn 0 {LOAD_C}
""" if pm and not load else "")
    return f"""niala-mdac small signal at code {code}
{bench.circuit(header, netlist, load=load)}
* --- sources (DC): stage in p2, load in p1 ---
Vdd  vdd  0 {{vdd}}
Ib   vdd  ibias  20u
Vclk  clk_s  0 0
{supplies}Vd vd 0 {vin / 2}
Bvp vinp_s 0 V = v(vcm) + v(vd)
Bvn vinn_s 0 V = v(vcm) - v(vd)
{bench.driver_refs(load=load)}Vt0 t0 0 {{{b[0]}*vdd}}
Vt1 t1 0 {{{b[1]}*vdd}}
Vt2 t2 0 {{{b[2]}*vdd}}
Vt3 t3 0 {{{b[3]}*vdd}}
* --- holds at the transient's levels ---
{holds}
* top plates: at the transient's levels, servoed to the target residue
Lsp xdut.vxp hsp {SERVO_L}
Lsn xdut.vxn hsn {SERVO_L}
Bsp hsp 0 V = {vxp:.7f} + {k2}*{err}
Bsn hsn 0 V = {vxn:.7f} - {k2}*{err}
{loadrc}* --- start: the transient's state at the reading ---
{nodesets}
* --- shunt current injection (ac only) ---
Iip 0 xdut.vxp dc 0 ac 0
Iin 0 xdut.vxn dc 0 ac 0
* --- control ---
.control
let fp = {bench.FINGERPRINT}
echo FINGERPRINT $&fp
optran 1 1 1 1p 1p 0
{analysis}.endc
.end
"""


# the operating point starts from the transient's own state (every node
# of the stage under test at the reading, .nodeset): from ngspice's own
# start, gmin and source stepping failed at 5 of 8 mismatch samples at
# slow_cold (about 4 minutes a deck), and neither nodesets on the outputs,
# holding the outputs, nor the transient operating point (which reached
# other points) rescued them; from the transient's state the same 8 samples
# converged at every code, in about 3 s a deck (Design failures, item 30h).
# The transient operating point that ngspice tries last stays cut to 1 ps.
#
# one analysis a deck: a second operating point in the same run (before an
# ac) starts from the first one's end state, and at fast_cold, code 2, its
# gmin and source stepping failed and the transient operating point ran
# for over 10 minutes where the first had converged in 11 s. The decks
# differ only in their ac sources, so each solves the same operating point.
PARTS = {False: ("op", "aci"), True: ("op", "acv", "aci")}


class OperatingPointError(bench.BenchError):
    """No operating point of the transient's (ngspice did not converge, or
    converged elsewhere). fp: the mismatch fingerprint that the decks
    printed."""

    def __init__(self, text, fp=None):
        super().__init__(text)
        self.fp = fp


# what ngspice prints when no method found an operating point
NO_OP = ("The operating point could not be simulated", "Transient op failed")


def _run(code, levels, vin, folder, name, load, pm, state):
    header, netlist = bench.signoff_files()
    sub = os.path.join(folder, name)
    fps, a0 = set(), None
    try:
        for part in PARTS[pm]:
            tag = f"{name}_{part}"
            log = bench.run_ngspice(deck(header, netlist, code, levels, vin, part, load, pm,
                                         state),
                                    sub, tag)
            fps.add(bench.fingerprint(log, tag))
            if len(fps) != 1:
                raise bench.BenchError(f"{name}: the mismatch fingerprint differs "
                                       f"between its decks: {sorted(fps)}")
            if any(t in log for t in NO_OP):
                raise OperatingPointError(f"{tag}: no operating point")
            bench.check_log(log, tag)
            if part == "op":
                _check_op(log, tag, levels)
            if part == "aci":
                a0 = _read_a0(log, tag)
    except OperatingPointError as e:
        e.fp = next(iter(fps))
        raise
    return a0, next(iter(fps)), sub


def _check_op(log, name, levels):
    """The operating point reproduces the transient's (OCM_TOL, residue)."""
    op = [l.split()[1:] for l in log.splitlines() if l.startswith("OPPT ")]
    if len(op) != 1 or len(op[0]) != 2:
        raise OperatingPointError(f"{name}: no operating point (see {name}.log)")
    vres_op, ocm_op = float(op[0][0]), float(op[0][1])
    if abs(ocm_op - levels["ocm"]) > OCM_TOL:
        raise OperatingPointError(
            f"{name}: output common mode {ocm_op:.4f} V at the operating "
            f"point, {levels['ocm']:.4f} V in the transient: more than "
            f"{OCM_TOL * 1e3:.0f} mV apart")
    if abs(vres_op - levels["vres"]) > 1e-3:
        raise OperatingPointError(
            f"{name}: residue {vres_op:.5f} V at the operating point against "
            f"{levels['vres']:.5f} V in the transient: the servo did not hold")


def _read_a0(log, name):
    a0 = [l.split()[1:] for l in log.splitlines() if l.startswith("A0SS ")]
    if len(a0) != 1 or len(a0[0]) != 1:
        raise bench.BenchError(f"{name}: no ac reading (see {name}.log)")
    return float(a0[0][0])


def small_signal(code, levels, vin, folder, state):
    """The signed small-signal open-loop gain at one code's operating point
    (review R1), from a deck without the load: (a0_ss, fingerprint)."""
    a0, fp, _ = _run(code, levels, vin, folder, f"ss{code:02d}", load=False,
                     pm=False, state=state)
    return a0, fp


def phase_margin(code, levels, vin, folder, state):
    """Loop gain at one code: (pm_deg, f_unity_hz, t_dc, a0_10k, fingerprint);
    t_dc is the loop gain T at 10 kHz, signed. The load stage is its
    sampling input (LOAD_R, LOAD_C a side): with the whole load stage the
    DC operating point did not converge at slow_cold (gmin and source
    stepping, then the transient operating point, for over 20 minutes)."""
    import numpy as np
    a0, fp, sub = _run(code, levels, vin, folder, "loopgain", load=False, pm=True,
                       state=state)
    try:
        v = np.loadtxt(os.path.join(sub, "lg_v.txt"))
        i = np.loadtxt(os.path.join(sub, "lg_i.txt"))
    except (OSError, ValueError) as e:
        raise bench.BenchError(f"loop gain: no ac result ({e})")
    f = v[:, 0]
    vx = v[:, 1] + 1j * v[:, 3]
    vy = v[:, 5] + 1j * v[:, 7]
    tv = -vx / vy
    # i(v.xdut.vlgp): current through the probe from ap (y) to vxp (x); the
    # current flowing from the injection node x into the amplifier side is
    # its negative
    ifwd = -(i[:, 1] + 1j * i[:, 3])
    iret = 1.0 - ifwd
    ti = iret / ifwd
    t = (tv * ti - 1) / (tv + ti + 2)
    if not t[0].real > 0:
        raise bench.BenchError(f"loop gain: T at 10 kHz is {t[0].real:.1f}, not "
                               f"positive: no phase margin to read")
    mag = np.abs(t)
    below = np.where(mag < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise bench.BenchError("loop gain: |T| does not cross 1 in the sweep")
    k = below[0]
    f0, f1 = f[k - 1], f[k]
    m0, m1 = math.log(mag[k - 1]), math.log(mag[k])
    a = m0 / (m0 - m1)
    fu = math.exp(math.log(f0) + a * (math.log(f1) - math.log(f0)))
    ph = np.unwrap(np.angle(t))
    phu = ph[k - 1] + a * (ph[k] - ph[k - 1])
    return 180.0 + math.degrees(phu), fu, float(t[0].real), a0, fp
