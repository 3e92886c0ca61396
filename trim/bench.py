# ---------------------------------------------------------------------------
# trim/bench.py: niala-mdac, the two-stage bench, its runner and readers
# ---------------------------------------------------------------------------
"""The two-stage bench of niala-mdac: netlist, transient deck, runner, readers.

Every simulation of the whole stage that the trim procedure and the job
bench run is built here, from one netlist (circuit()), so that the
transient and the small-signal decks (trim/smallsig.py) hold the same
instances in the same order and so the same mismatch draw:

* the stage under test (mdac_stage, cells/mdac_stage.spice) clocked by the
  bench clock clk (50 MHz, high = sample);
* its load, a second mdac_stage clocked on the inverted clock, trim at the
  middle code (1000), its outputs loaded by 0.6 pF each, on a supply of its
  own so that no figure counts its current (review F5);
* the driver: input, references and clock with their source impedances
  (25 ohm a side for the input, 10 ohm a side with 20 pF of decoupling for
  the references, 50 ohm for the clock with 50 ps edges), built around the
  stage's own vcm pin as an ADC driver follows its converter's VCM pin:
  behavioural sources referred to ground that read vcm and draw nothing
  from it;
* 20 uA bias currents from each stage's supply.

A conversion is one clock cycle: p1 while clk is high (10 ns), p2 while it
is low. A conversion may hold p2 longer (the clock stays low), so that the
residue can be read both at the normal end of p2 and after a long hold.
Each conversion carries its own trim code: the trim sources step early in
its p1, while the amplifier's outputs are shorted, so one transient measures
several codes after one warm-up (review R5). The first cycles carry no
input while the supplies ramp and the bias settles.

The models, corner and mismatch seed come from signoff's header
($SIGNOFF_HEADER), the cells from its netlist ($SIGNOFF_NETLIST); the top
level cells/mdac_stage.spice is included here, as the benches include it.
"""

import os
import subprocess
import sys
import time
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_CYCLE = 20e-9          # 50 MS/s
T_P1 = 10e-9             # clock high (sample) in every cycle
P2_NORMAL = T_CYCLE - T_P1
WARM_CYCLES = 4          # supply ramp and bias start-up: vcn within 1 mV
                         # after 55 ns from rest (typ, slow_cold)
VREF = 0.4               # vrefp - vrefn, from the bench
RAMP = 2e-9              # supply ramp at the start
EDGE = 50e-12            # clock edges
TRIM_AT = 0.5e-9         # trim step this long after p1 starts
MID_CODE = 8             # 1000, the reset value of the trim register

# driver impedances
R_IN = 25                # ohm, input, each side
R_REF = 10               # ohm, references, each side
C_REF = "20p"            # reference decoupling at the stage's pins
R_CLK = 50               # ohm, clock

# the mismatch fingerprint: a device of a cell that stays schematic (the
# bias diode), since extraction renumbers the devices of drawn cells (R3)
FINGERPRINT = "@n.xdut.xbias.xmd.nsg13_lv_nmos[delvto]"

# nodes every reader needs; names as in cells/mdac_stage.spice
SAVED = ["voutp", "voutn", "xdut.vxp", "xdut.vxn", "dh", "dl", "clk",
         "xdut.p2", "vcm"]


class BenchError(RuntimeError):
    """A simulation that did not run to its end, or a reading that failed."""


def trim_bits(code):
    return [(code >> i) & 1 for i in range(4)]


def is_mismatch_sample(header):
    """True when signoff's header loads the mismatch model sections."""
    with open(header) as f:
        return any(l.startswith(".lib") and "_mismatch" in l for l in f)


def circuit(header, netlist, load=True):
    """The netlist shared by every deck of the two-stage bench: includes, the
    stage under test, its load and the driver's source impedances. Decks add
    their sources (nodes vinp_s, vinn_s, vrefp_s, vrefn_s, lrefp_s, lrefn_s,
    clk_s, clkn_s, t0..t3, vdd, vddl, ibias, libias) and analyses. The load
    comes after the stage under test, so that leaving it out (load=False, a
    DC deck where it carries no current) keeps the stage's mismatch draw."""
    ld = f"""XLD  voutp voutn lop lon lrefp lrefn lvcm libias clkn lt0 lt1 lt2 lt3 ldh ldl vddl 0 mdac_stage
Clop lop 0 0.6p
Clon lon 0 0.6p
Rlrp lrefp_s lrefp {R_REF}
Rlrn lrefn_s lrefn {R_REF}
Clrp lrefp 0 {C_REF}
Clrn lrefn 0 {C_REF}
Rclkn clkn_s clkn {R_CLK}
* load's trim: the middle code
Vlt0 lt0 0 0
Vlt1 lt1 0 0
Vlt2 lt2 0 0
Vlt3 lt3 0 {{vdd}}
""" if load else ""
    return f"""* --- includes ---
.include {header}
.include {netlist}
.include {ROOT}/cells/mdac_stage.spice
* --- stage under test, then its load (a copy on the inverted clock) ---
XDUT vinp vinn voutp voutn vrefp vrefn vcm ibias clk t0 t1 t2 t3 dh dl vdd 0 mdac_stage
{ld}* --- driver impedances ---
Rinp vinp_s  vinp  {R_IN}
Rinn vinn_s  vinn  {R_IN}
Rrp  vrefp_s vrefp {R_REF}
Rrn  vrefn_s vrefn {R_REF}
Crp  vrefp 0 {C_REF}
Crn  vrefn 0 {C_REF}
Rclk clk_s  clk  {R_CLK}
"""


def driver_refs(load=True):
    """References about each stage's vcm pin, drawing nothing from it."""
    ld = f"""Blrp lrefp_s 0 V = v(lvcm) + {VREF / 2}
Blrn lrefn_s 0 V = v(lvcm) - {VREF / 2}
""" if load else ""
    return f"""Brp vrefp_s 0 V = v(vcm) + {VREF / 2}
Brn vrefn_s 0 V = v(vcm) - {VREF / 2}
{ld}"""


@dataclass
class Conversion:
    vin: float              # differential input, V
    hold: float = 0.0       # extra p2 time, s (clock held low)
    kick: bool = False      # full-scale differential kick during the hold
    kick_at: float = 5e-9   # kick this long after the normal end of p2
    code: int = MID_CODE    # trim code during this conversion
    start: float = 0.0      # set by Schedule: start of p1
    p2_start: float = 0.0   # set by Schedule: clock fall

    @property
    def t_normal(self):
        """The normal end of p2, where the next stage samples."""
        return self.p2_start + P2_NORMAL

    @property
    def t_hold(self):
        """The end of the hold (0.2 ns before the clock rises again)."""
        return self.p2_start + P2_NORMAL + self.hold - 0.2e-9


@dataclass
class Schedule:
    conversions: list
    t_end: float = 0.0
    edges: list = field(default_factory=list)   # (t, level) of clk

    def __post_init__(self):
        if not self.conversions:
            raise BenchError("a schedule needs at least one conversion")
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
        pts = [(0.0, self.edges[0][1])]
        for (t, lvl) in self.edges[1:]:
            pts.append((t, pts[-1][1]))
            pts.append((t + EDGE, lvl))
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

    def pwl_trim(self, bit):
        """Trim bit as PWL (in units of vdd): the first conversion's code from
        the start, each next code TRIM_AT into its p1."""
        level = trim_bits(self.conversions[0].code)[bit]
        pts = [(0.0, level)]
        for c in self.conversions[1:]:
            new = trim_bits(c.code)[bit]
            if new != level:
                t0 = c.start + TRIM_AT
                pts += [(t0, level), (t0 + EDGE, new)]
                level = new
        pts.append((self.t_end, level))
        return " ".join(f"{t * 1e9:.4f}n {{{v}*vdd}}" for t, v in pts)

    def pwl_kick(self):
        """A 1 ns, 0.4 mA differential current pulse kick_at after the normal
        end of each kicked p2: it moves the residue by about 0.4 V, beyond
        the residue range, so a latching loop would run away from it."""
        pts = [(0.0, 0.0)]
        for c in self.conversions:
            if c.kick:
                t0 = c.t_normal + c.kick_at
                pts += [(t0, 0.0), (t0 + 0.1e-9, 0.4e-3),
                        (t0 + 1.0e-9, 0.4e-3), (t0 + 1.1e-9, 0.0)]
        pts.append((self.t_end, 0.0))
        return " ".join(f"{t * 1e9:.4f}n {v:.6g}" for t, v in pts)


# Time step of the transients. The trim reads settled levels: 0.25 ns and
# trtol = 10 read code 8 at typ within 2 uV of 0.1 ns and the default trtol
# (residue and top plates), in 0.73 of the time. The job bench resolves
# settling and keeps 0.1 ns.
STEP_TRIM = "0.25n"
STEP_FINE = "0.1n"
# The transients solve with KLU: the typ trim transient (codes 7 to 9) took
# 111 s against 141 s with the default sparse solver, on the same 2378 time
# points, every saved node within 1 nV (Design failures, item 47). The DC
# and small-signal decks (trim/smallsig.py) keep the default solver: KLU's
# operating point failed there (typ, code 8).
KLU = ".option klu"


def deck(schedule, header, netlist, title="niala-mdac two-stage bench",
         extra_save=(), step=STEP_TRIM, options=None, states=False):
    """The transient deck of a schedule. states: every vector is kept and
    written to STATES (binary), for the stage's state at given times."""
    if options is None:
        options = ".option trtol=10" if step == STEP_TRIM else ""
    save = " ".join(f"v({n})" for n in list(SAVED) + list(extra_save))
    keep = f"set filetype=binary\nwrite {STATES}" if states else ""
    saves = "" if states else f"save {save} i(vdd)"
    trims = "\n".join(f"Vt{b} t{b} 0 PWL({schedule.pwl_trim(b)})" for b in range(4))
    return f"""{title}
{circuit(header, netlist)}
* --- sources ---
* supplies ramp from zero: the bootstrapped and latching nodes have no
* unique operating point, so the transient starts from rest; the bias
* currents follow once the supplies are half way up
Vdd  vdd  0 PWL(0 0 {RAMP * 1e9}n {{vdd}})
Vddl vddl 0 PWL(0 0 {RAMP * 1e9}n {{vdd}})
Ib   vdd  ibias  PWL(0 0 {RAMP * 0.5e9}n 0 {RAMP * 1.5e9}n 20u)
Ibl  vddl libias PWL(0 0 {RAMP * 0.5e9}n 0 {RAMP * 1.5e9}n 20u)
Vclk  clk_s  0 PWL({schedule.pwl_clock()})
Vclkn clkn_s 0 PWL({schedule.pwl_clock(inverted=True)})
Vd vd 0 PWL({schedule.pwl_input()})
Bvp vinp_s 0 V = v(vcm) + v(vd)
Bvn vinn_s 0 V = v(vcm) - v(vd)
{driver_refs()}{trims}
* differential kick for the latch check (zero outside kicked holds)
Ik voutn voutp PWL({schedule.pwl_kick()})
* --- control ---
{options}
{KLU}
.tran {step} {schedule.t_end * 1e9:.3f}n uic
.control
{saves}
run
wrdata wave.txt {save} i(vdd)
{keep}
let fp = {FINGERPRINT}
echo FINGERPRINT $&fp
.endc
.end
"""


HEARTBEAT = 60           # s between progress lines of a long run


def log(msg):
    """A bench's log line, on stderr (the run's log under signoff)."""
    print(msg, file=sys.stderr, flush=True)


def progress(msg):
    """Progress of the benches: '#' log lines, never of the form of a
    figure."""
    log(f"# {msg}")


def run_ngspice(text, folder, name, what=None):
    """Run one deck in its own folder; return its output. what: a short
    description for the progress lines (start, a heartbeat every HEARTBEAT
    seconds while it runs, end)."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log_path = os.path.join(folder, name + ".log")
    t0 = time.monotonic()
    tag = (what or "").split(":")[0]
    if what:
        progress(f"{what}: started {time.strftime('%H:%M:%S')}")
    # signoff's SPICE_USERINIT_DIR gives ngspice its start-up file (models)
    with open(log_path, "w") as log:
        p = subprocess.Popen(["ngspice", "-b", path], cwd=folder,
                             stdout=log, stderr=subprocess.STDOUT, text=True)
        while True:
            try:
                p.wait(timeout=HEARTBEAT)
                break
            except subprocess.TimeoutExpired:
                if what:
                    progress(f"{tag}: running, {time.monotonic() - t0:.0f} s")
    if what:
        progress(f"{tag}: ended after {time.monotonic() - t0:.0f} s "
                 f"(ngspice exit {p.returncode})")
    with open(log_path) as f:
        return f.read()


def check_log(log, name):
    """Any ngspice error voids a run."""
    for line in log.splitlines():
        if line.lower().startswith("error"):
            raise BenchError(f"{name}: ngspice: {line}")


def fingerprint(log, name):
    fp = [l.split()[1] for l in log.splitlines() if l.startswith("FINGERPRINT")]
    if len(fp) != 1:
        raise BenchError(f"{name}: no mismatch fingerprint in the log")
    return fp[0]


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
        self.state = {}          # t -> {node: V}, where simulate() read it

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


def simulate(schedule, folder, name, extra_save=(), step=STEP_TRIM, state_at=()):
    """One transient; repeated once with tighter settings if it stops early.
    Returns (wave, log, fingerprint). state_at: times at which the stage's
    whole state is read (wave.state[t]: node -> V of the stage under
    test, read_states)."""
    try:
        return _simulate(schedule, folder, name, extra_save, step, None, state_at)
    except BenchError as first:
        if "stopped at" not in str(first) and "no waveform" not in str(first):
            raise
        return _simulate(schedule, folder, name + "_retry", extra_save,
                         STEP_FINE, RETRY_OPTIONS, state_at)


def signoff_files():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: "
                         "run through signoff (signoff sim ... or signoff run)")
    return header, netlist


def _simulate(schedule, folder, name, extra_save, step, options, state_at=()):
    header, netlist = signoff_files()
    text = deck(schedule, header, netlist, extra_save=extra_save, step=step,
                options=options, states=bool(state_at))
    wave = os.path.join(folder, "wave.txt")
    for f in (wave, os.path.join(folder, STATES)):
        if os.path.exists(f):
            os.remove(f)
    codes = sorted({c.code for c in schedule.conversions})
    what = (f"{os.path.basename(folder)}: transient of {len(schedule.conversions)} "
            f"conversions at trim code{'s' if len(codes) > 1 else ''} "
            f"{', '.join(map(str, codes))}, {schedule.t_end * 1e9:.0f} ns, step {step}")
    log = run_ngspice(text, folder, name, what)
    names = list(SAVED) + list(extra_save)
    w = Wave(wave, [f"v({n})" for n in names] + ["i(vdd)"])
    # rename to plain node names
    w.v = {n: w.v[f"v({n})"] for n in names} | {"i(vdd)": w.v["i(vdd)"]}
    if w.t[-1] < schedule.t_end * (1 - 1e-6):
        raise BenchError(f"{name}: the transient stopped at {w.t[-1]:.3e} s of "
                         f"{schedule.t_end:.3e} s (see {name}.log)")
    check_log(log, name)
    if state_at:
        w.state = read_states(os.path.join(folder, STATES), state_at)
    return w, log, fingerprint(log, name)


# The stage's whole state at chosen times of a transient, for the DC decks
# of trim/smallsig.py: without it their operating point failed in many
# mismatch samples at slow_cold (gmin and source stepping failed, about 4
# minutes a deck); started from the transient's own node voltages it
# converges in seconds. The raw file (all vectors, tens of MB) is read and
# removed at once.
STATES = "states.raw"
# the stage under test's port nets in circuit(); its inner nodes are xdut.*
DUT_PORTS = ("vinp vinn voutp voutn vrefp vrefn vcm ibias clk t0 t1 t2 t3 "
             "dh dl vdd").split()


def _dut_node(name):
    return "#" not in name and (name.startswith("xdut.") or name in DUT_PORTS)


def read_states(path, times):
    """{t: {node: V}} from an ngspice binary raw file: the node voltages of
    the stage under test (not the devices' inner nodes, not the load),
    interpolated at each time."""
    import numpy as np
    try:
        with open(path, "rb") as f:
            raw = f.read()
    except OSError as e:
        raise BenchError(f"no states written: {e}")
    finally:
        if os.path.exists(path):
            os.remove(path)
    mark = raw.find(b"Binary:\n")
    if mark < 0:
        raise BenchError(f"{path}: not a binary raw file")
    head = raw[:mark].decode("ascii", "replace").splitlines()
    try:
        nv = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
        npt = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
        k0 = head.index("Variables:")
    except (StopIteration, ValueError) as e:
        raise BenchError(f"{path}: unreadable header ({e})")
    var = [l.split() for l in head[k0 + 1:k0 + 1 + nv]]
    data = np.frombuffer(raw, dtype="<f8", offset=mark + len("Binary:\n"))
    if len(var) != nv or data.size != nv * npt or var[0][1] != "time":
        raise BenchError(f"{path}: {data.size} values for {nv} vectors of "
                         f"{npt} points")
    data = data.reshape(npt, nv)
    t = data[:, 0]
    cols = {}
    for k, v in enumerate(var):
        if v[2] == "voltage" and v[1].startswith("v(") and _dut_node(v[1][2:-1]):
            cols[v[1][2:-1]] = k
    if "xdut.vxp" not in cols:
        raise BenchError(f"{path}: no node of the stage under test")
    out = {}
    for tt in times:
        if not t[0] <= tt <= t[-1]:
            raise BenchError(f"state read at {tt:.3e} s outside the run")
        out[tt] = {n: float(np.interp(tt, t, data[:, k])) for n, k in cols.items()}
    return out
