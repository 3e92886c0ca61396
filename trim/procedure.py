"""Foreground trim procedure of niala-mdac (the simulation side).

At the operating condition (the corner and mismatch sample that signoff
sets), step the amplifier's trim code from 0 (least positive feedback)
upwards. Each code is one transient of the two-stage bench (trim/bench.py)
with two conversions, vin_a = 0.20 V and vin_b = 0.35 V (both D = +1, at
least 100 mV from a threshold: review F7), each holding p2 longer:

* the interstage gain is read at the normal end of p2 (the clock edge that
  would end p2), where the next stage samples;
* the signed open-loop gain chord a0 = -d(vres)/d(vx) between the two
  inputs is read at the end of the holds (review case on over-cancelled
  codes: at the end of a normal p2 the settling error still present at vx
  can make a negative a0 read positive). The holds are HOLD long; when vx
  still moves over their last 2 ns by more than SETTLED of the chord (codes
  next to cancellation, where the chord is tens of uV), the code is
  simulated again with LONG_HOLD; if its sign is still not settled, the code
  counts as invalid (its a0 is not known to be positive).

The trim code is set by four DC sources in an otherwise identical deck with
the same mismatch seed, so every code is measured on the same sample; a
device's delvto is read at every code and must not change.

trim/select.py decides: stop at the first code that rails or whose a0 is
not positive, and pick the valid code whose gain is nearest 2; code 0 or 15
chosen is a failure (trim range exhausted).

At the chosen code one more transient gives the latch check (a full-scale
differential kick during a long hold at vin_b: the residue must come back)
and the top-plate levels at vin_a for the loop-gain analysis.
"""

import math
import os

from . import bench
from .select import Measurement, TrimError, gain, select_code, should_stop

VIN_A, VIN_B = 0.20, 0.35
HOLD = 10e-9             # p2 held this much past its normal end
LONG_HOLD = 40e-9        # retry for codes whose a0 has not settled
SETTLED = 0.1            # vx moves less than this share of the chord (2 ns)
KICK_AT = 10e-9          # kick this long after the normal end of p2
KICK_HOLD = 30e-9        # and hold this long in all (latch run)
LATCH_V = 5e-3           # residue back within 5 mV of its pre-kick value
MID_CODE = 8             # 1000, the reset value of the trim register
P2_NORMAL = bench.T_CYCLE - bench.T_P1


class CodeResult:
    """Readings of one code's transient (conversions at vin_a and vin_b)."""

    def __init__(self, code, w, conv_a, conv_b):
        self.code = code
        tn_a = conv_a.p2_start + P2_NORMAL
        tn_b = conv_b.p2_start + P2_NORMAL
        th_a = tn_a + conv_a.hold - 0.2e-9
        th_b = tn_b + min(conv_b.hold, KICK_AT if conv_b.kick else conv_b.hold) - 0.2e-9
        self.vres_a, self.vres_b = w.vres(tn_a), w.vres(tn_b)
        self.d_a, self.d_b = w.decision(tn_a - 1e-9), w.decision(tn_b - 1e-9)
        self.hold_a, self.hold_b = w.vres(th_a), w.vres(th_b)
        self.vx_a, self.vx_b = w.vx(th_a), w.vx(th_b)
        self.moving = max(abs(w.vx(th_a) - w.vx(th_a - 2e-9)),
                          abs(w.vx(th_b) - w.vx(th_b - 2e-9)))
        dvx = self.vx_b - self.vx_a
        if abs(self.hold_a) >= 0.5 or abs(self.hold_b) >= 0.5 or dvx == 0:
            self.a0 = math.nan        # railed after the hold: no chord
        else:
            self.a0 = -(self.hold_b - self.hold_a) / dvx
        self.settled = math.isnan(self.a0) or self.moving <= SETTLED * abs(dvx)
        self.hold = conv_a.hold
        # top-plate levels after the hold at vin_a (residue near zero),
        # where the loop-gain analysis holds the top plates
        self.vxp_dc = w.at("xdut.vxp", th_a)
        self.vxn_dc = w.at("xdut.vxn", th_a)
        self.vcm_dc = w.at("vcm", th_a)
        self.ocm_dc = (w.at("voutp", th_a) + w.at("voutn", th_a)) / 2
        self.latch = None
        if conv_b.kick:
            te_b = tn_b + conv_b.hold - 0.2e-9
            self.after_kick = w.vres(te_b)
            self.latch = int(abs(self.after_kick - self.hold_b) > LATCH_V)

    def measurement(self):
        """The record select.py judges; an unsettled sign is not positive."""
        a0 = self.a0 if self.settled else math.nan
        return Measurement(code=self.code, vin_a=VIN_A, vin_b=VIN_B,
                           vres_a=self.vres_a, vres_b=self.vres_b,
                           d_a=self.d_a, d_b=self.d_b, a0=a0)


def schedule(hold=HOLD, kick=False):
    return bench.Schedule([
        bench.Conversion(VIN_A, hold=hold),
        bench.Conversion(VIN_B, hold=KICK_HOLD if kick else hold, kick=kick,
                         kick_at=KICK_AT)])


def _transient(code, folder, name, hold=HOLD, kick=False, extra_save=()):
    s = schedule(hold, kick)
    w, log = bench.simulate(s, code, os.path.join(folder, name), "trim",
                            extra_save=extra_save)
    r = CodeResult(code, w, s.conversions[0], s.conversions[1])
    th_a = s.conversions[0].p2_start + P2_NORMAL + s.conversions[0].hold - 0.2e-9
    r.boosted = {n: w.at(n, th_a) for n in extra_save}
    fp = [l.split()[1] for l in log.splitlines() if l.startswith("FINGERPRINT")]
    if len(fp) != 1:
        raise TrimError(f"code {code}: no mismatch fingerprint in the log")
    r.fingerprint = fp[0]
    return r


def measure(code, folder):
    """One code; retried with the long hold when the sign of a0 is unsettled."""
    r = _transient(code, folder, f"code{code:02d}")
    if not r.settled:
        r = _transient(code, folder, f"code{code:02d}_long", hold=LONG_HOLD)
    return r


# bootstrapped switches closed at the end of the hold at vin_a (the stage in
# p2, the load in p1): their boosted gates have no DC solution, so the
# loop-gain analysis holds them at these transient levels (trim/loopgain.py)
BOOSTED = ["xdut.xsw.xtfp.g", "xdut.xsw.xtfn.g",
           "xld.xbsp.g", "xld.xbfp.g", "xld.xbsn.g", "xld.xbfn.g",
           "xld.xsw.xtrp.g", "xld.xsw.xtrn.g", "xld.xsw.xtsh.g", "xld.xsw.xtcm.g"]


def latch_run(code, folder):
    """The chosen code with the kick: latch flag and loop-gain levels."""
    return _transient(code, folder, f"code{code:02d}_kick", kick=True,
                      extra_save=BOOSTED)


def run(folder, log=print):
    """Step the codes, stop at the first invalid one, pick the code."""
    results, records = {}, []
    try:
        return _step(results, records, folder, log)
    except TrimError as e:
        e.results = results
        raise


def _step(results, records, folder, log):
    for code in range(16):
        r = measure(code, folder)
        if results and r.fingerprint != results[0].fingerprint:
            raise TrimError(f"code {code}: the mismatch draw changed between "
                            f"codes ({r.fingerprint} against "
                            f"{results[0].fingerprint}): not one sample")
        results[code] = r
        rec = r.measurement()
        records.append(rec)
        log(f"# code {code:2d}: gain {gain(rec):.5f} a0 {r.a0:.1f} "
            f"settled {int(r.settled)} hold {r.hold * 1e9:.0f} ns "
            f"vres {rec.vres_a:+.5f} {rec.vres_b:+.5f} D {rec.d_a:+d}")
        if should_stop(rec):
            break
    code, rec = select_code(records)
    return code, results, records


def write_table(path, results):
    with open(path, "w") as f:
        f.write("code,vin_a,vin_b,vres_a,vres_b,d_a,d_b,a0,settled,gain\n")
        for c, r in sorted(results.items()):
            m = r.measurement()
            f.write(f"{c},{VIN_A},{VIN_B},{r.vres_a:.7f},{r.vres_b:.7f},"
                    f"{r.d_a},{r.d_b},{r.a0:.6g},{int(r.settled)},{gain(m):.6f}\n")
