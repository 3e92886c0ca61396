"""Foreground trim procedure of niala-mdac (the simulation side).

At the operating condition (the corner and mismatch sample that signoff
sets), step the amplifier's trim code from 0 (least positive feedback)
upwards. Each code is one transient of the two-stage bench (trim/bench.py)
with two conversions, vin_a = 0.20 V and vin_b = 0.35 V (both D = +1, at
least 100 mV from a threshold: review F7), each holding p2 for 20 ns more:

* the interstage gain is read at the normal end of p2 (the clock edge that
  would end p2), where the next stage samples;
* the signed open-loop gain chord a0 = -d(vres)/d(vx) between the two
  inputs is read after the hold, once the residue has stopped moving
  (review case on over-cancelled codes: at the end of a normal p2 the
  settling error still present at vx can make a negative a0 read positive);
* the second hold carries a full-scale differential kick, and the residue
  must come back to its value before the kick (the latch check).

The trim code is set by four DC sources in an otherwise identical deck and
the same mismatch seed, so every code is measured on the same sample (a
device's delvto is read at every code and must not change).

trim/select.py decides: stop at the first code that rails or whose a0 is
not positive, and pick the valid code whose gain is nearest 2; code 0 or 15
chosen is a failure (trim range exhausted).
"""

import math
import os

from . import bench
from .select import Measurement, TrimError, gain, select_code, should_stop

VIN_A, VIN_B = 0.20, 0.35
HOLD = 20e-9
KICK_HOLD = 30e-9
SETTLED = 0.1           # over the last 2 ns of each hold, vx moves less than
                        # this share of the a0 chord's vx difference
LATCH_V = 5e-3          # residue back within 5 mV of its pre-kick value
MID_CODE = 8            # 1000, the reset value of the trim register
DELVTO = "@n.xdut.xamp.xm1.nsg13_lv_nmos[delvto]"


class CodeResult:
    """Readings of one code's transient."""

    def __init__(self, code, w, conv_a, conv_b):
        self.code = code
        tn_a = conv_a.p2_start + (bench.T_CYCLE - bench.T_P1)
        tn_b = conv_b.p2_start + (bench.T_CYCLE - bench.T_P1)
        th_a = conv_a.p2_start + (bench.T_CYCLE - bench.T_P1) + HOLD - 0.2e-9
        th_b = conv_b.p2_start + 14e-9          # before the kick
        te_b = conv_b.p2_start + (bench.T_CYCLE - bench.T_P1) + KICK_HOLD - 0.2e-9
        self.vres_a, self.vres_b = w.vres(tn_a), w.vres(tn_b)
        self.d_a, self.d_b = w.decision(tn_a - 1e-9), w.decision(tn_b - 1e-9)
        self.hold_a, self.hold_b = w.vres(th_a), w.vres(th_b)
        self.vx_a, self.vx_b = w.vx(th_a), w.vx(th_b)
        self.moving = max(abs(w.vx(th_a) - w.vx(th_a - 2e-9)),
                          abs(w.vx(th_b) - w.vx(th_b - 2e-9)))
        self.after_kick = w.vres(te_b)
        self.latch = int(abs(self.after_kick - self.hold_b) > LATCH_V)
        dvx = self.vx_b - self.vx_a
        if abs(self.hold_a) >= 0.5 or abs(self.hold_b) >= 0.5 or dvx == 0:
            self.a0 = math.nan        # railed after the hold: no chord
        else:
            self.a0 = -(self.hold_b - self.hold_a) / dvx
        # top-plate levels after the hold at vin_a (residue near zero),
        # where the loop-gain analysis holds the top plates
        self.vxp_dc = w.at("xdut.vxp", th_a)
        self.vxn_dc = w.at("xdut.vxn", th_a)
        self.vcm_dc = w.at("vcm", th_a)
        self.ocm_dc = (w.at("voutp", th_a) + w.at("voutn", th_a)) / 2

    def measurement(self):
        return Measurement(code=self.code, vin_a=VIN_A, vin_b=VIN_B,
                           vres_a=self.vres_a, vres_b=self.vres_b,
                           d_a=self.d_a, d_b=self.d_b, a0=self.a0)


def schedule():
    return bench.Schedule([bench.Conversion(VIN_A, hold=HOLD),
                           bench.Conversion(VIN_B, hold=KICK_HOLD, kick=True)])


def measure(code, folder):
    """One code: transient, readings, and the mismatch draw's fingerprint."""
    s = schedule()
    sub = os.path.join(folder, f"code{code:02d}")
    w, log = bench.simulate(s, code, sub, "trim")
    r = CodeResult(code, w, s.conversions[0], s.conversions[1])
    fp = [l.split()[1] for l in log.splitlines() if l.startswith("FINGERPRINT")]
    if len(fp) != 1:
        raise TrimError(f"code {code}: no mismatch fingerprint in the log")
    r.fingerprint = fp[0]
    dvx = abs(r.vx_b - r.vx_a)
    if not math.isnan(r.a0) and r.moving > SETTLED * dvx:
        raise TrimError(f"code {code}: vx still moves by {r.moving * 1e6:.2f} uV "
                        f"over the last 2 ns of a hold, against a chord of "
                        f"{dvx * 1e6:.2f} uV: the sign of a0 is not settled")
    return r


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
        log(f"# code {code:2d}: gain {gain(rec):.5f} a0 {rec.a0:.1f} "
            f"vres {rec.vres_a:+.5f} {rec.vres_b:+.5f} D {rec.d_a:+d} "
            f"latch {r.latch}")
        if should_stop(rec):
            break
    code, rec = select_code(records)
    return code, results, records


def write_table(path, results):
    with open(path, "w") as f:
        f.write("code,vin_a,vin_b,vres_a,vres_b,d_a,d_b,a0,gain,latch\n")
        for c, r in sorted(results.items()):
            m = r.measurement()
            f.write(f"{c},{VIN_A},{VIN_B},{r.vres_a:.7f},{r.vres_b:.7f},"
                    f"{r.d_a},{r.d_b},{r.a0:.6g},{gain(m):.6f},{r.latch}\n")
