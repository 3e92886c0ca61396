# ---------------------------------------------------------------------------
# trim/procedure.py: niala-mdac, stepping the trim codes
# ---------------------------------------------------------------------------
"""Foreground trim procedure of niala-mdac (the simulation side).

At the operating condition (the corner and mismatch sample that signoff
sets), find the trim code of the amplifier whose interstage gain is
nearest 2 among the codes below the first invalid one (trim/select.py).

1. Estimate: the amplifier alone with its bias (trim/prescan.py) gives the
   sign of g_res at each code; its first code with g_res <= 0 is an
   estimate c of where the cancellation lies.
2. One transient of the two-stage bench (trim/bench.py) measures the codes
   c - 1 .. c + 1 after one warm-up, the trim sources stepping early in
   each code's first p1 (review R5). Each code is two conversions, vin_a =
   0.20 V and vin_b = 0.35 V (both D = +1, at least 100 mV from a
   threshold: review F7), each with p2 held HOLD longer: the gain is read
   at the normal end of p2 (where the next stage samples), the signed chord
   a0 = -d(vres)/d(vx) between the two settled residues (0 and 0.3 V, the
   large signal) after the holds. A chord whose top plates still move over
   the last 2 ns by more than SETTLED of its d(vx) is not settled.
3. The small-signal open-loop gain a0_ss at each code's own operating point
   (review R1) comes from trim/smallsig.py: the transient's levels at the
   end of the hold at vin_a (residue near zero) held in a DC deck of the
   same netlist, op and ac at 10 kHz. A transient's step response does not
   give it: near cancellation the loop keeps a slow component of about
   1/(A*beta) of the step, and at typ, code 7, the top plates drift 5 uV
   for tens of ns after the hold (a 10 mV local step read +1924 where the
   operating point reads -3350). The small signal is taken from the top
   code down, over the codes whose chord is positive or unsettled, until
   it is positive (below cancellation it stays positive: the codes below
   take no part unless select.next_codes() asks for them). The decks
   start from the transient's state at the reading (every node of the
   stage under test). A code whose operating point the small-signal deck
   still does not find is not shown positive: it is rejected, and counted
   in small_signal_no_op; past MAX_NO_OP such codes the trim stops. A code whose
   chord is not settled but whose small-signal gain is positive is
   measured again with LONG_HOLD, and counts as invalid if it still is not
   settled.
4. select.next_codes() names any code still missing; a code measured in a
   transient gets its small signal, any other one more transient (with its
   neighbour further out), on the same sample, up to MAX_ROUNDS
   transients. select.select_code() picks the code; code 0 or 15 chosen,
   or code 0 invalid, is a failure (the trim range is exhausted).

The trim code is set by sources in otherwise identical decks with the same
mismatch seed, so every code and every deck is measured on the same
sample; the bias diode's delvto is read from each deck and must not
change.
"""

import math
import os

from . import bench, prescan, smallsig
from .select import (RAIL_V, Measurement, TrimError, gain, next_codes,
                     select_code)

VIN_A, VIN_B = 0.20, 0.35
HOLD = 10e-9             # settling hold before each reading
LONG_HOLD = 40e-9        # retry for codes whose chord has not settled
SETTLED = 0.1            # top plates move less than this share of d(vx) (2 ns)
WINDOW = (-1, 1)         # codes c-1 .. c+1 around the estimate c
MAX_ROUNDS = 4           # transients a trim, retries included
MAX_NO_OP = 1           # codes rejected for want of a small-signal operating point
KICK_AT = 10e-9          # latch run: kick this long after the normal end of p2
KICK_HOLD = 30e-9        # and hold this long in all
LATCH_V = 5e-3           # residue back within 5 mV of its pre-kick value


class CodeResult:
    """Readings of one code's two conversions; a0_ss is set later."""

    def __init__(self, w, conv_a, conv_b, levels=()):
        self.code = conv_a.code
        self.hold = conv_a.hold
        ta, tb = conv_a.t_hold, conv_b.t_hold
        self.vres_a, self.vres_b = w.vres(conv_a.t_normal), w.vres(conv_b.t_normal)
        self.d_a = w.decision(conv_a.t_normal - 1e-9)
        self.d_b = w.decision(conv_b.t_normal - 1e-9)
        ra, rb = w.vres(ta), w.vres(tb)
        xa, xb = w.vx(ta), w.vx(tb)
        moving = max(abs(w.vx(t) - w.vx(t - 2e-9)) for t in (ta, tb))
        dvx = xb - xa
        if abs(ra) >= RAIL_V or abs(rb) >= RAIL_V or dvx == 0:
            self.a0, self.settled = math.nan, True     # railed: no chord
        else:
            self.a0 = -(rb - ra) / dvx
            self.settled = moving <= SETTLED * abs(dvx)
        self.a0_ss = None
        # the operating point at the end of the hold at vin_a
        self.levels = {n: w.at(n, ta) for n in levels}
        self.levels.update(vres=ra, ocm=(w.at("voutp", ta) + w.at("voutn", ta)) / 2,
                           voutp=w.at("voutp", ta), voutn=w.at("voutn", ta))
        # every node of the stage there: the small-signal decks start from it
        self.state = w.state.get(ta)
        # the vin_b conversion as a step (residue from the output short to
        # 0.3 V): time, residue and p2 from 1 ns before p2 to the end of its
        # hold, for the model's settling time constant
        m = (w.t >= conv_b.p2_start - 1e-9) & (w.t <= tb)
        self.step = (w.t[m], w.v["voutp"][m] - w.v["voutn"][m], w.v["xdut.p2"][m])
        self.t_normal_b = conv_b.t_normal
        self.latch = None
        if conv_b.kick:
            th = conv_b.t_normal + conv_b.kick_at - 0.2e-9
            self.latch = int(abs(w.vres(tb) - w.vres(th)) > LATCH_V)

    def chord_positive(self):
        """The chord allows the code (positive, or not settled yet)."""
        return not math.isnan(self.a0) and (self.a0 > 0 or not self.settled)

    def measurement(self):
        """The record select.py judges; an unsettled chord or a small signal
        not measured is not positive."""
        a0 = self.a0 if self.settled else math.nan
        a0_ss = math.nan if self.a0_ss is None else self.a0_ss
        return Measurement(code=self.code, vin_a=VIN_A, vin_b=VIN_B,
                           vres_a=self.vres_a, vres_b=self.vres_b,
                           d_a=self.d_a, d_b=self.d_b, a0=a0, a0_ss=a0_ss)


def conversions(code, hold=HOLD, kick=False):
    """The two conversions of one code."""
    return [bench.Conversion(VIN_A, hold=hold, code=code),
            bench.Conversion(VIN_B, hold=KICK_HOLD if kick else hold, kick=kick,
                             kick_at=KICK_AT, code=code)]


def transient(codes, folder, name, hold=HOLD, kick_code=None, states=True):
    """One transient of several codes: ({code: CodeResult}, fingerprint).
    states: read the stage's whole state at each code's vin_a reading."""
    convs = []
    for c in codes:
        convs += conversions(c, hold, kick=(c == kick_code))
    s = bench.Schedule(convs)
    w, log, fp = bench.simulate(s, os.path.join(folder, name), "trim",
                                extra_save=smallsig.LEVELS,
                                state_at=[c.t_hold for c in convs[::2]] if states else ())
    out = {c: CodeResult(w, convs[2 * k], convs[2 * k + 1], smallsig.LEVELS)
           for k, c in enumerate(codes)}
    return out, fp


def window(c):
    return list(range(max(0, c + WINDOW[0]), min(15, c + WINDOW[1]) + 1))


def extension(missing, measured):
    """The codes of the next transient: each missing code and its neighbour
    further out (where the next miss would be)."""
    out = set()
    lo, hi = min(measured), max(measured)
    for k in missing:
        out.add(k)
        n = k - 1 if k < lo else k + 1
        if 0 <= n <= 15 and n not in measured:
            out.add(n)
    return sorted(out)


class Trim:
    """One trim: the estimate, the transients and small-signal decks run."""

    def __init__(self, folder, log):
        self.folder, self.log = folder, log
        self.results = {}        # code -> CodeResult
        self.fp = None
        self.rounds = 0
        self.ss_runs = 0
        self.ss_no_op = 0

    def _same_sample(self, fp, what):
        self.fp = self.fp or fp
        if fp != self.fp:
            raise TrimError(f"{what}: the mismatch draw changed ({fp} against "
                            f"{self.fp}): not one sample")

    def _transient(self, codes, hold=HOLD):
        self.rounds += 1
        if self.rounds > MAX_ROUNDS:
            raise TrimError(f"the search did not end within {MAX_ROUNDS} "
                            f"transients (codes still missing: {codes})")
        res, fp = transient(codes, self.folder, f"t{self.rounds}", hold=hold)
        self._same_sample(fp, f"transient {self.rounds}")
        for k, r in sorted(res.items()):
            old = self.results.get(k)
            if old is not None and old.a0_ss is not None:
                r.a0_ss = old.a0_ss
            self.results[k] = r
            self._log_code(r)
        return res

    def _small_signal(self, r):
        """a0_ss of one code. Where the small-signal deck finds no operating
        point, its small-signal gain is not shown positive, so the code is
        rejected (a0_ss nan) and the search goes on below it; past
        MAX_NO_OP such codes the trim stops."""
        self.ss_runs += 1
        try:
            r.a0_ss, fp = smallsig.small_signal(r.code, r.levels, VIN_A, self.folder,
                                                 r.state)
        except smallsig.OperatingPointError as e:
            self.ss_no_op += 1
            self._same_sample(e.fp, f"small signal of code {r.code}")
            if self.ss_no_op > MAX_NO_OP:
                raise TrimError(f"no small-signal operating point at {self.ss_no_op} "
                                f"codes, the last code {r.code} ({e})")
            r.a0_ss = math.nan
            self.log(f"# code {r.code:2d}: no small-signal operating point, "
                     f"rejected ({e})")
            return
        self._same_sample(fp, f"small signal of code {r.code}")
        self.log(f"# code {r.code:2d}: small-signal a0 {r.a0_ss:.1f}")

    def _descend(self, codes):
        """Small signal from the top code down until it is positive; codes
        whose chord does not allow them need none."""
        for k in sorted(codes, reverse=True):
            r = self.results[k]
            if not r.chord_positive():
                continue
            if r.a0_ss is None:
                self._small_signal(r)
            if r.a0_ss > 0 and not r.settled:
                self._transient([k], hold=LONG_HOLD)
                r = self.results[k]
            if r.a0_ss > 0:
                return

    def records(self):
        """Complete records: codes the chord already rules out, and codes
        whose small signal is known."""
        return [self.results[k].measurement() for k in sorted(self.results)
                if not self.results[k].chord_positive()
                or self.results[k].a0_ss is not None]

    def run(self):
        g, _, _, _ = prescan.run(self.folder)
        self.estimate = prescan.first_negative(g)
        self.log(f"# estimate: first code with g_res <= 0 (amplifier alone): "
                 f"{self.estimate}")
        codes = window(self.estimate)
        self._transient(codes)
        self._descend(codes)
        while True:
            missing = next_codes(self.records())
            if not missing:
                break
            new = [k for k in missing if k not in self.results]
            if new:
                ext = extension(new, self.results)
                self._transient(ext)
                self._descend(ext)
            for k in missing:
                r = self.results[k]
                if r.a0_ss is None and r.chord_positive():
                    self._small_signal(r)
                    if r.a0_ss > 0 and not r.settled:
                        self._transient([k], hold=LONG_HOLD)
        records = self.records()
        code, _ = select_code(records)
        return code

    def _log_code(self, r):
        m = r.measurement()
        self.log(f"# code {r.code:2d}: gain {gain(m):.5f} chord a0 {r.a0:.1f} "
                 f"settled {int(r.settled)} hold {r.hold * 1e9:.0f} ns "
                 f"vres {m.vres_a:+.5f} {m.vres_b:+.5f} D {m.d_a:+d}")


def run(folder, log=print):
    """Estimate, measure, select: (code, Trim)."""
    t = Trim(folder, log)
    try:
        return t.run(), t
    except TrimError as e:
        e.trim = t
        raise


def write_table(path, trim):
    with open(path, "w") as f:
        f.write("code,vin_a,vin_b,vres_a,vres_b,d_a,d_b,a0,a0_ss,settled,gain\n")
        for c, r in sorted(trim.results.items()):
            m = r.measurement()
            ss = "" if r.a0_ss is None else f"{r.a0_ss:.6g}"
            f.write(f"{c},{VIN_A},{VIN_B},{r.vres_a:.7f},{r.vres_b:.7f},"
                    f"{r.d_a},{r.d_b},{r.a0:.6g},{ss},{int(r.settled)},"
                    f"{gain(m):.6f}\n")
