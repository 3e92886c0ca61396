"""The two-stage bench of niala-mdac: deck writer, ngspice runner and readers.

Every transient of the stage that the trim procedure and the job bench run
is made here, so that both measure the same circuit:

* the stage under test (mdac_stage, cells/mdac_stage.spice) clocked by the
  bench clock clk (50 MHz, high = sample);
* its load, a second mdac_stage clocked on the inverted clock, trim at the
  middle code (1000), its outputs loaded by 0.6 pF each, on a supply source
  of its own so that no figure counts its current (review F5);
* the differential input and the 0.4 V reference built around the stage's
  own vcm pin by controlled sources, as an ADC driver follows its
  converter's VCM pin (the load's reference around the load's vcm);
* 20 uA bias currents from each stage's supply.

A conversion is one clock cycle: p1 while clk is high (10 ns), p2 while it
is low. A conversion may hold p2 longer (the clock stays low), so that the
residue can be read both at the normal end of p2 and after a long hold
(review case on the sign of a0). The first cycles carry no input while the
supplies ramp and the bias settles.

The models, corner and mismatch seed come from signoff's header
($SIGNOFF_HEADER), the cells from its netlist ($SIGNOFF_NETLIST); the top
level cells/mdac_stage.spice is included here, as the benches include it.
"""

import os
import subprocess
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_CYCLE = 20e-9          # 50 MS/s
T_P1 = 10e-9             # clock high (sample) in every cycle
WARM_CYCLES = 2          # supply ramp, bias and vcm settling
VREF = 0.4               # vrefp - vrefn, from the bench
RAMP = 2e-9              # supply ramp at the start

# nodes every reader needs; names as in cells/mdac_stage.spice
SAVED = ["voutp", "voutn", "xdut.vxp", "xdut.vxn", "dh", "dl", "clk",
         "xdut.p2", "vcm"]


class BenchError(RuntimeError):
    """A simulation that did not run to its end, or a reading that failed."""


@dataclass
class Conversion:
    vin: float              # differential input, V
    hold: float = 0.0       # extra p2 time, s (clock held low)
    kick: bool = False      # full-scale differential kick during the hold
    kick_at: float = 5e-9   # kick this long after the normal end of p2
    start: float = 0.0      # set by Schedule: start of p1
    p2_start: float = 0.0   # set by Schedule: clock fall


@dataclass
class Schedule:
    conversions: list
    t_end: float = 0.0
    edges: list = field(default_factory=list)   # (t, level) of clk

    def __post_init__(self):
        t = WARM_CYCLES * T_CYCLE
        self.edges = []
        for k in range(WARM_CYCLES):
            self.edges += [(k * T_CYCLE, 1), (k * T_CYCLE + T_P1, 0)]
        for c in self.conversions:
            c.start = t
            c.p2_start = t + T_P1
            self.edges += [(t, 1), (t + T_P1, 0)]
            t += T_CYCLE + c.hold
        self.t_end = t + 1e-9     # a tail past the last reading

    def pwl_clock(self, inverted=False):
        """Clock as PWL: 50 ps edges at the listed times."""
        pts = []
        level0 = self.edges[0][1]
        pts.append((0.0, level0))
        for (t, lvl) in self.edges[1:]:
            prev = pts[-1][1]
            pts.append((t, prev))
            pts.append((t + 50e-12, lvl))
        pts.append((self.t_end, pts[-1][1]))
        if inverted:
            pts = [(t, 1 - v) for (t, v) in pts]
        return " ".join(f"{t * 1e9:.4f}n {{{v}*vdd}}" for t, v in pts)

    def pwl_input(self):
        """vin/2 as PWL, stepping at the start of each conversion's p1."""
        pts = [(0.0, 0.0)]
        for c in self.conversions:
            pts.append((c.start, pts[-1][1]))
            pts.append((c.start + 20e-12, c.vin / 2))
        pts.append((self.t_end, pts[-1][1]))
        return " ".join(f"{t * 1e9:.4f}n {v:.6f}" for t, v in pts)

    def pwl_kick(self):
        """A 1 ns, 0.4 mA differential current pulse kick_at after the normal
        end of each kicked p2: it moves the residue by about 0.4 V, beyond
        the residue range, so a latching loop would run away from it."""
        pts = [(0.0, 0.0)]
        for c in self.conversions:
            if c.kick:
                t0 = c.p2_start + (T_CYCLE - T_P1) + c.kick_at
                pts += [(t0, 0.0), (t0 + 0.1e-9, 0.4e-3),
                        (t0 + 1.0e-9, 0.4e-3), (t0 + 1.1e-9, 0.0)]
        pts.append((self.t_end, 0.0))
        return " ".join(f"{t * 1e9:.4f}n {v:.6g}" for t, v in pts)


def trim_bits(code):
    return [(code >> i) & 1 for i in range(4)]


# Time step of the transients. The trim reads settled levels: 0.25 ns and
# trtol = 10 read code 8 at typ within 2 uV of 0.1 ns and the default trtol
# (residue and top plates), in 0.73 of the time. The job bench resolves
# settling and keeps 0.1 ns.
STEP_TRIM = "0.25n"
STEP_FINE = "0.1n"


def deck(schedule, code, header, netlist, title="niala-mdac two-stage bench",
         extra_save=(), step=STEP_TRIM, options=None):
    """The deck text for one transient at one trim code."""
    if options is None:
        options = ".option trtol=10" if step == STEP_TRIM else ""
    b = trim_bits(code)
    save = " ".join(f"v({n})" for n in list(SAVED) + list(extra_save))
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/cells/mdac_stage.spice
* supplies ramp from zero: the stage's bootstrapped and latching nodes have
* no unique operating point, so the transient starts from rest (uic)
Vdd vdd 0 PWL(0 0 {RAMP * 1e9}n {{vdd}})
Vddl vddl 0 PWL(0 0 {RAMP * 1e9}n {{vdd}})
* bias currents ramp with the supplies
Ib vdd ibias PWL(0 0 {RAMP * 1e9}n 20u)
Ibl vddl libias PWL(0 0 {RAMP * 1e9}n 20u)
Vclk clk 0 PWL({schedule.pwl_clock()})
Vclkn clkn 0 PWL({schedule.pwl_clock(inverted=True)})
* input and reference about the stage's vcm pin
Vd vd 0 PWL({schedule.pwl_input()})
Evp vinp vcm vd 0 1
Evn vinn vcm vd 0 -1
Vr vr 0 {VREF / 2}
Erp vrefp vcm vr 0 1
Ern vrefn vcm vr 0 -1
Elrp lrefp lvcm vr 0 1
Elrn lrefn lvcm vr 0 -1
* trim code (t0 LSB): sources, so that a code changes no random draw
Vt0 t0 0 {{{b[0]}*vdd}}
Vt1 t1 0 {{{b[1]}*vdd}}
Vt2 t2 0 {{{b[2]}*vdd}}
Vt3 t3 0 {{{b[3]}*vdd}}
XDUT vinp vinn voutp voutn vrefp vrefn vcm ibias clk t0 t1 t2 t3 dh dl vdd 0 mdac_stage
* load: a copy of the stage on the inverted clock, middle trim code
XLD voutp voutn lop lon lrefp lrefn lvcm libias clkn 0 0 0 vddl ldh ldl vddl 0 mdac_stage
Clop lop 0 0.6p
Clon lon 0 0.6p
* differential kick for the latch check (zero outside kicked holds)
Ik voutn voutp PWL({schedule.pwl_kick()})
{options}
.tran {step} {schedule.t_end * 1e9:.3f}n uic
.control
save {save} i(vdd)
run
wrdata wave.txt {save} i(vdd)
let fp = @n.xdut.xamp.xm1.nsg13_lv_nmos[delvto]
echo FINGERPRINT $&fp
.endc
.end
"""


def run_ngspice(text, folder, name):
    """Run one deck in its own folder; the waveform must reach its end."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    # signoff's SPICE_USERINIT_DIR gives ngspice its start-up file (models)
    r = subprocess.run(["ngspice", "-b", path], cwd=folder,
                       capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    return r.stdout + r.stderr


class Wave:
    """wrdata columns: time, then one (time, value) pair per vector."""

    def __init__(self, path, names):
        import numpy as np
        try:
            a = np.loadtxt(path)
        except (OSError, ValueError) as e:
            raise BenchError(f"no waveform in {path}: {e}")
        if a.ndim != 2 or a.shape[1] != 2 * len(names):
            raise BenchError(f"{path}: expected {len(names)} vectors")
        self.t = a[:, 0]
        self.v = {n: a[:, 2 * k + 1] for k, n in enumerate(names)}

    def at(self, name, t):
        import numpy as np
        if t > self.t[-1] or t < self.t[0]:
            raise BenchError(f"{name} read at {t:.3e} s outside the run")
        return float(np.interp(t, self.t, self.v[name]))

    def vres(self, t):
        return self.at("voutp", t) - self.at("voutn", t)

    def vx(self, t):
        return self.at("xdut.vxp", t) - self.at("xdut.vxn", t)

    def decision(self, t):
        """D = dh + dl - 1 from the held stage code, at time t."""
        half = 0.5 * float(self.v["clk"].max())
        dh = self.at("dh", t) > half
        dl = self.at("dl", t) > half
        return int(dh) + int(dl) - 1


# ngspice sometimes stops with 'timestep too small' on SG13G2 MOS (seen at
# slow_cold during the supply ramp); such a run is repeated once with the
# fine step and reltol = 1e-4, which the kit's users report to help.
RETRY_OPTIONS = ".option reltol=1e-4"


def simulate(schedule, code, folder, name, extra_save=(), step=STEP_TRIM):
    """One transient; repeated once with tighter settings if it stops early."""
    try:
        return _simulate(schedule, code, folder, name, extra_save, step, None)
    except BenchError as first:
        if "stopped at" not in str(first) and "no waveform" not in str(first):
            raise
        w, log = _simulate(schedule, code, folder, name + "_retry", extra_save,
                           STEP_FINE, RETRY_OPTIONS)
        return w, log


def _simulate(schedule, code, folder, name, extra_save, step, options):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: "
                         "run through signoff (signoff sim ... or signoff run)")
    text = deck(schedule, code, header, netlist, extra_save=extra_save, step=step,
                options=options)
    wave = os.path.join(folder, "wave.txt")
    if os.path.exists(wave):
        os.remove(wave)
    log = run_ngspice(text, folder, name)
    names = list(SAVED) + list(extra_save)
    w = Wave(wave, [f"v({n})" for n in names] + ["i(vdd)"])
    # rename to plain node names
    w.v = {n: w.v[f"v({n})"] for n in names} | {"i(vdd)": w.v["i(vdd)"]}
    if w.t[-1] < schedule.t_end * (1 - 1e-6):
        raise BenchError(f"{name}: the transient stopped at {w.t[-1]:.3e} s of "
                         f"{schedule.t_end:.3e} s (see {name}.log)")
    for line in log.splitlines():
        if line.lower().startswith("error"):
            raise BenchError(f"{name}: ngspice: {line}")
    return w, log
