"""Selection logic of the foreground trim procedure.

The driver steps the 4-bit trim code of the partial positive feedback
amplifier from the low-gain end (code 0, least positive feedback) upwards.
At each code one transient gives, for two DC differential inputs vin_a and
vin_b (0.20 V and 0.35 V), the differential residue at the end of the
amplification phase and the stage decision, plus the signed open-loop gain
chord a0 after a long hold.  This module only decides; it simulates nothing.

Rules:
  gain     (vres_b - vres_a) / (vin_b - vin_a).
  invalid  a code is invalid when either residue rails (|vres| >= RAIL_V, or
           not finite), when a0 <= 0 (over-cancelled), or when a0 is not
           finite.
  fault    TrimError, not an invalid code: the two decisions differ or lie
           outside {-1, 0, +1}, or vin_a == vin_b.
  stop     every code past cancellation over-cancels, so stepping stops at
           the first invalid code (should_stop, first_invalid).  select_code
           considers only the codes below the first invalid one, so a full
           table and the table the driver stopped on give the same answer.
  select   the valid code whose gain is nearest 2; when |gain - 2| of two
           codes agree within TIE_TOL the lower code wins (less positive
           feedback, further from the latch), whatever the record order.
  fail     TrimError when code 0 is invalid, or the chosen code is 0 or 15:
           the trim range is exhausted at that end.
"""

import csv
import math
from dataclasses import dataclass

# The residue range is +-0.4 V differential; a residue 0.1 V beyond it can
# only come from a latched or railed amplifier.
RAIL_V = 0.5
TARGET_GAIN = 2.0
TIE_TOL = 1e-12          # |gain - 2| closer than this is a tie
CODE_MIN, CODE_MAX = 0, 15
FIELDS = ("code", "vin_a", "vin_b", "vres_a", "vres_b", "d_a", "d_b", "a0")


class TrimError(Exception):
    """The measurement is broken, or the trim range cannot reach gain 2."""


class RangeExhausted(TrimError):
    """The trim range cannot reach gain 2 (code 0 invalid, or 0 or 15 chosen):
    a measured outcome of the sample, not a broken measurement."""


@dataclass(frozen=True)
class Measurement:
    """One trim code as measured by the driver (volts, V/V)."""
    code: int
    vin_a: float
    vin_b: float
    vres_a: float
    vres_b: float
    d_a: int
    d_b: int
    a0: float


def gain(rec):
    """Two-point interstage gain (vres_b - vres_a) / (vin_b - vin_a)."""
    dv = rec.vin_b - rec.vin_a
    if not math.isfinite(dv) or dv == 0:
        raise TrimError(f"code {rec.code}: vin_a and vin_b must be two "
                        f"different finite inputs, got {rec.vin_a}, {rec.vin_b}")
    return (rec.vres_b - rec.vres_a) / dv


def check_decisions(rec):
    """Raise TrimError unless d_a == d_b, both in {-1, 0, +1}."""
    for field in ("d_a", "d_b"):
        if getattr(rec, field) not in (-1, 0, 1):
            raise TrimError(f"code {rec.code}, field {field}: decision "
                            f"{getattr(rec, field)!r} is not -1, 0 or +1")
    if rec.d_a != rec.d_b:
        raise TrimError(f"code {rec.code}, fields d_a/d_b: decisions differ "
                        f"(d_a = {rec.d_a}, d_b = {rec.d_b}); both inputs must "
                        f"lie in one sub-ADC region: broken measurement")


def invalid_reason(rec):
    """Why the code is invalid, or None when it is valid.

    Raises TrimError on a measurement fault (see check_decisions).
    """
    check_decisions(rec)
    for field in ("vres_a", "vres_b"):
        v = getattr(rec, field)
        if not abs(v) < RAIL_V:             # also catches NaN
            return f"{field} = {v} V rails (|vres| >= {RAIL_V} V)"
    if not math.isfinite(rec.a0):
        return f"a0 = {rec.a0} is not finite"
    if rec.a0 <= 0:
        return f"a0 = {rec.a0} <= 0 (over-cancelled)"
    return None


def is_valid(rec):
    """True when neither residue rails and a0 is positive and finite."""
    return invalid_reason(rec) is None


def should_stop(rec):
    """Per-code stop rule for the driver: stop at the first invalid code."""
    return not is_valid(rec)


def check_sequence(records):
    """Raise TrimError unless the codes are 0..k, each once, within 0..15."""
    seen = set()
    for rec in records:
        if not CODE_MIN <= rec.code <= CODE_MAX:
            raise TrimError(f"code {rec.code}, field code: outside "
                            f"{CODE_MIN}..{CODE_MAX}")
        if rec.code in seen:
            raise TrimError(f"code {rec.code}, field code: measured twice")
        seen.add(rec.code)
    if not seen:
        raise TrimError("no measurement")
    for code in range(max(seen) + 1):
        if code not in seen:
            raise TrimError(f"code {code}, field code: missing measurement; "
                            f"codes are stepped from 0 and must be 0.."
                            f"{max(seen)} without holes")


def first_invalid(records):
    """The lowest invalid code, or None when every code is valid."""
    check_sequence(records)
    for rec in sorted(records, key=lambda r: r.code):
        if should_stop(rec):
            return rec.code
    return None


def select_code(records):
    """Return (code, record) of the valid code whose gain is nearest 2.

    Only the codes below the first invalid one take part (stop rule); ties
    within TIE_TOL go to the lower code.  Raises TrimError on a broken
    measurement, when code 0 is invalid, or when the chosen code is 0 or 15.
    """
    check_sequence(records)
    ordered = sorted(records, key=lambda r: r.code)
    for rec in ordered:                     # a broken measurement anywhere fails
        check_decisions(rec)
    best, best_err = None, math.inf
    for rec in ordered:
        reason = invalid_reason(rec)
        if reason is not None:
            if rec.code == CODE_MIN:
                raise RangeExhausted(f"code 0 is already invalid ({reason}): the "
                                f"trim range is exhausted at the low end")
            break
        err = abs(gain(rec) - TARGET_GAIN)
        if err < best_err - TIE_TOL:        # strict: a tie keeps the lower code
            best, best_err = rec, err
    if best.code in (CODE_MIN, CODE_MAX):
        end = "low" if best.code == CODE_MIN else "high"
        raise RangeExhausted(f"chosen code {best.code} (gain {gain(best):.6f}) is at "
                        f"the {end} end: the trim range is exhausted")
    return best.code, best


def _parse(text, kind, code, field):
    where = f"code {code}" if code is not None else "code ?"
    if text == "":
        raise TrimError(f"{where}, field {field}: empty cell (missing measurement)")
    try:
        value = kind(text)
    except ValueError:
        raise TrimError(f"{where}, field {field}: garbled value {text!r}") from None
    if kind is float and math.isnan(value):
        raise TrimError(f"{where}, field {field}: garbled value {text!r} (NaN)")
    return value


def load_table(path):
    """Read a measurement CSV: a header with exactly FIELDS, one row a code.

    Blank lines and lines starting with '#' are skipped.  Raises TrimError
    on a missing or unknown column, an empty or non-numeric cell, NaN, a
    duplicate code, a code outside 0..15, or a hole in the codes 0..k.
    Records come back in file order.
    """
    with open(path, newline="") as f:
        lines = [(n, line) for n, line in enumerate(f, 1)
                 if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise TrimError(f"{path}: no header line")
    header = [h.strip() for h in next(csv.reader([lines[0][1]]))]
    missing = [c for c in FIELDS if c not in header]
    extra = [c for c in header if c not in FIELDS]
    if missing or extra or len(set(header)) != len(header):
        raise TrimError(f"{path}: header must hold exactly {', '.join(FIELDS)}"
                        f" (missing: {missing or 'none'}, unknown: {extra or 'none'})")
    records = []
    for n, line in lines[1:]:
        cells = [c.strip() for c in next(csv.reader([line]))]
        if len(cells) > len(header):
            raise TrimError(f"{path} line {n}: {len(cells)} cells for "
                            f"{len(header)} columns (garbled row)")
        cells += [""] * (len(header) - len(cells))
        row = dict(zip(header, cells))
        try:
            values = {"code": _parse(row["code"], int, None, "code")}
            for field in FIELDS[1:]:
                kind = int if field in ("d_a", "d_b") else float
                values[field] = _parse(row[field], kind, values["code"], field)
        except TrimError as e:
            raise TrimError(f"{path} line {n}: {e}") from None
        records.append(Measurement(**values))
    try:
        check_sequence(records)
    except TrimError as e:
        raise TrimError(f"{path}: {e}") from None
    return records
