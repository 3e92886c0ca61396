"""Loop gain and phase margin of the amplification phase (p2) network.

An .ac analysis of the stage in p2 at the chosen code: the amplifier, the
capacitors and the switches (mdac_sw with p2 closed, D = +1) with the bias,
and the load stage in its sampling phase. In p2 the top plates have no DC
path, so each is held at its level from the trim transient (after the hold
at vin = 0.20 V, residue near zero) through a 1 MH inductor; vcm's hold
node likewise (review F6). The boosted gates of the closed bootstrapped switches have no
DC solution either (the bootstrap capacitor is open at DC): each is held at
its transient level the same way. The operating point is compared with the
transient's: the output common mode within 2 % of the transient's
(a check on the branch currents through the loads).

The loop is broken at the amplifier's gates, differentially, and measured
with Middlebrook's two injections (general feedback theorem): a series
voltage source gives Tv = -v(x)/v(y), a shunt current source gives
Ti = i(return)/i(forward), and T = (Tv*Ti - 1)/(Tv + Ti + 2) holds for any
loading on either side. Phase margin = 180 + phase(T) where |T| = 1.
"""

import math
import os

from . import bench

HOLD_L = "1Meg"      # henry


def deck(code, vxp, vxn, vcm, boosted, header, netlist):
    b = bench.trim_bits(code)
    holds = []
    for k, (node, v) in enumerate(sorted(boosted.items())):
        # the stage under test is built from its cells here (XS for its
        # mdac_sw); the load keeps its instance name
        n = node.replace("xdut.xsw.", "xs.")
        holds.append(f"Lg{k} {n} hg{k} {HOLD_L}\nVg{k} hg{k} 0 {v}")
    holds = "\n".join(holds)
    return f"""niala-mdac p2 loop gain
.include {header}
.include {netlist}
.include {bench.ROOT}/cells/mdac_stage.spice
Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
Ib vdd ibias 20u
Ibl vddl libias 20u
XB ibias vbn vcn vcmi vdd 0 bias
* p2 closed, p1 open; D = +1 (decision rails)
Vp1 p1 0 0
Vp1b p1b 0 {{vdd}}
Vp1e p1e 0 0
Vp1eb p1eb 0 {{vdd}}
Vp2 p2 0 {{vdd}}
Vp2b p2b 0 0
Vdh dh 0 {{vdd}}
Vdhb dhb 0 0
Vdl dl 0 {{vdd}}
Vdlb dlb 0 0
* vcm's hold capacitor keeps its level through p2
Lcm vcmi vcmh {HOLD_L}
Vcmh vcmh 0 {vcm}
Ecm vcm 0 vcmi 0 1
Vr vr 0 {bench.VREF / 2}
Erp vrefp vcm vr 0 1
Ern vrefn vcm vr 0 -1
Elrp lrefp lvcm vr 0 1
Elrn lrefn lvcm vr 0 -1
XC vxp vxn bsp bsn bfp bfn mdac_caps
XS vxp vxn bsp bsn bfp bfn voutp voutn vrefp vrefn vcmi vbn dh dhb dl dlb dhq dlq
+ p1 p1b p1e p1eb p2 p2b vdd 0 mdac_sw
XA gp gn voutn voutp vcn t0 t1 t2 t3 vdd 0 ppfamp
Vt0 t0 0 {{{b[0]}*vdd}}
Vt1 t1 0 {{{b[1]}*vdd}}
Vt2 t2 0 {{{b[2]}*vdd}}
Vt3 t3 0 {{{b[3]}*vdd}}
* top plates held at the transient's levels
Lxp vxp vxph {HOLD_L}
Vxph vxph 0 {vxp}
Lxn vxn vxnh {HOLD_L}
Vxnh vxnh 0 {vxn}
* boosted gates of the closed bootstrapped switches, at their transient levels
{holds}
* loop break at the gates: series voltage and shunt current injections
Vzp gp vxp 0 ac 0
Vzn gn vxn 0 ac 0
Izp 0 vxp 0 ac 0
Izn 0 vxn 0 ac 0
* load: the next stage sampling (its clock high)
Vclkn clkn 0 {{vdd}}
XLD voutp voutn lop lon lrefp lrefn lvcm libias clkn 0 0 0 vddl ldh ldl vddl 0 mdac_stage
Clop lop 0 0.6p
Clon lon 0 0.6p
.control
op
let ocm = (v(voutp) + v(voutn))/2
let vdo = v(voutp) - v(voutn)
echo OP $&ocm $&vdo
alter vzp ac = 0.5
alter vzn ac = -0.5
ac dec 40 10k 20G
wrdata lg_v.txt real(v(vxp)-v(vxn)) imag(v(vxp)-v(vxn)) real(v(gp)-v(gn)) imag(v(gp)-v(gn))
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0.5
alter izn ac = -0.5
ac dec 40 10k 20G
wrdata lg_i.txt real(i(vzp)-i(vzn)) imag(i(vzp)-i(vzn))
.endc
.end
"""


def phase_margin(code, vxp, vxn, vcm, boosted, folder, ocm_tran):
    """Return (pm_deg, f_unity_hz, t_dc, ocm_ac)."""
    import numpy as np
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    sub = os.path.join(folder, "loopgain")
    log = bench.run_ngspice(deck(code, vxp, vxn, vcm, boosted, header, netlist),
                            sub, "loopgain")
    op = [l.split() for l in log.splitlines() if l.startswith("OP ")]
    if len(op) != 1:
        raise bench.BenchError("loop gain: no operating point (see loopgain.log)")
    ocm_ac = float(op[0][1])
    if abs(ocm_ac - ocm_tran) > 0.02 * ocm_tran:
        raise bench.BenchError(f"loop gain: output common mode {ocm_ac:.4f} V in the "
                               f".ac operating point, {ocm_tran:.4f} V in the transient: "
                               f"more than 2 % apart")
    try:
        v = np.loadtxt(os.path.join(sub, "lg_v.txt"))
        i = np.loadtxt(os.path.join(sub, "lg_i.txt"))
    except (OSError, ValueError) as e:
        raise bench.BenchError(f"loop gain: no ac result ({e})")
    f = v[:, 0]
    vx = v[:, 1] + 1j * v[:, 3]
    vy = v[:, 5] + 1j * v[:, 7]
    tv = -vx / vy
    # i(vz): current through Vz from gp (y) to vxp (x); the current flowing
    # from the injection node x into the amplifier side is -i(vz)
    ifwd = -(i[:, 1] + 1j * i[:, 3])
    iret = 1.0 - ifwd
    ti = iret / ifwd
    t = (tv * ti - 1) / (tv + ti + 2)
    mag = np.abs(t)
    below = np.where(mag < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise bench.BenchError("loop gain: |T| does not cross 1 in the sweep")
    k = below[0]
    # interpolate the crossing in log-magnitude
    f0, f1 = f[k - 1], f[k]
    m0, m1 = math.log(mag[k - 1]), math.log(mag[k])
    a = m0 / (m0 - m1)
    fu = math.exp(math.log(f0) + a * (math.log(f1) - math.log(f0)))
    ph = np.unwrap(np.angle(t))
    phu = ph[k - 1] + a * (ph[k] - ph[k - 1])
    pm = 180.0 + math.degrees(phu)
    return pm, fu, float(mag[0]), ocm_ac
