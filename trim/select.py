# ---------------------------------------------------------------------------
# trim/select.py: niala-mdac, the trim decision
# ---------------------------------------------------------------------------
"""Selection logic of the foreground trim procedure.

The driver steps the 4-bit trim code of the partial positive feedback
amplifier (code 0, least positive feedback, lowest gain). For each code it
measures, for two DC differential inputs vin_a and vin_b (0.20 V and
0.35 V), the differential residue at the end of the amplification phase and
the stage decision; the signed open-loop gain chord a0 between the two
inputs after a long hold; and the signed small-signal open-loop gain a0_ss
at the stage's operating point (residue near zero). This module only
decides; it simulates nothing.

Rules:
  gain     (vres_b - vres_a) / (vin_b - vin_a).
  invalid  a code is invalid when either residue rails (|vres| >= RAIL_V, or
           not finite), or when a0 or a0_ss is not positive or not finite
           (over-cancelled, in the large or in the small signal).
  fault    TrimError, not an invalid code: the two decisions differ or lie
           outside {-1, 0, +1}, vin_a == vin_b, a code measured twice or
           outside 0..15.
  search   every code past cancellation over-cancels, and below it the gain
           rises with the code, so the driver measures the codes around the
           first invalid one rather than all 16: a table may have holes. It
           is complete (next_codes() is empty) when the lowest invalid code
           is 0, or when the code below it is measured too; and the valid
           codes measured without a hole just below the first invalid one
           (its run, all 16 codes up to 15 if none is invalid) do not end,
           at their low end, in a code whose gain is above 2 (a lower,
           unmeasured code could then be nearer 2). Codes below the run and
           above the first invalid code take no part.
  select   the code of the run whose gain is nearest 2; when |gain - 2| of
           two codes agree within TIE_TOL the lower code wins (less positive
           feedback, further from the latch), whatever the record order.
  fail     RangeExhausted when code 0 is invalid, or the chosen code is 0 or
           15: the trim range is exhausted at that end. TrimError when the
           search is not complete.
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
FIELDS = ("code", "vin_a", "vin_b", "vres_a", "vres_b", "d_a", "d_b", "a0",
          "a0_ss")


class TrimError(Exception):
    """The measurement is broken, or the trim range cannot reach gain 2."""


class RangeExhausted(TrimError):
    """The trim range cannot reach gain 2 (code 0 invalid, or 0 or 15 chosen):
    a measured outcome of the sample, not a broken measurement. code: the
    end code chosen, or None where code 0 is already invalid."""
    code = None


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
    a0_ss: float


def gain(rec):
    """Two-point interstage gain (vres_b - vres_a) / (vin_b - vin_a)."""
    dv = rec.vin_b - rec.vin_a
    if not math.isfinite(dv) or dv == 0:
        raise TrimError(f"code {rec.code}: vin_a and vin_b must be two "
                        f"different finite inputs, got {rec.vin_a}, {rec.vin_b}")
    return (rec.vres_b - rec.vres_a) / dv


def dc_gain(rec):
    """The open-loop DC gain the specification judges: the smaller of the
    chord and the small-signal gain, both signed."""
    return min(rec.a0, rec.a0_ss)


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
    for field, what in (("a0", "chord"), ("a0_ss", "small-signal")):
        v = getattr(rec, field)
        if not math.isfinite(v):
            return f"{field} = {v} is not finite"
        if v <= 0:
            return f"{field} = {v} <= 0 (over-cancelled, {what})"
    return None


def is_valid(rec):
    """True when neither residue rails and both gains are positive, finite."""
    return invalid_reason(rec) is None


def check_codes(records):
    """Raise TrimError unless each code lies in 0..15 and appears once;
    return the records by code."""
    by_code = {}
    for rec in records:
        if not CODE_MIN <= rec.code <= CODE_MAX:
            raise TrimError(f"code {rec.code}, field code: outside "
                            f"{CODE_MIN}..{CODE_MAX}")
        if rec.code in by_code:
            raise TrimError(f"code {rec.code}, field code: measured twice")
        by_code[rec.code] = rec
    if not by_code:
        raise TrimError("no measurement")
    return by_code


def _checked(records):
    """check_codes, and a broken decision anywhere fails."""
    by_code = check_codes(records)
    for c in sorted(by_code):
        check_decisions(by_code[c])
    return by_code


def first_invalid(records):
    """The lowest invalid measured code, or None when every code is valid."""
    by_code = _checked(records)
    bad = [c for c, r in by_code.items() if not is_valid(r)]
    return min(bad) if bad else None


def _run(by_code, top):
    """The measured valid codes without a hole ending at top (inclusive)."""
    run = []
    c = top
    while c >= CODE_MIN and c in by_code and is_valid(by_code[c]):
        run.append(c)
        c -= 1
    return sorted(run)


def _nearest(by_code, run):
    best, best_err = None, math.inf
    for c in run:                           # ascending: a tie keeps the lower
        err = abs(gain(by_code[c]) - TARGET_GAIN)
        if err < best_err - TIE_TOL:
            best, best_err = c, err
    return best


def next_codes(records):
    """The codes still to measure before the decision is complete (sorted;
    empty when complete). Raises TrimError on a broken measurement."""
    by_code = _checked(records)
    ci = first_invalid(records)
    if ci == CODE_MIN:
        return []
    if ci is None:                          # all valid: look further up
        hi = max(by_code)
        if hi < CODE_MAX:
            return [hi + 1]
        top = CODE_MAX
    else:
        top = ci - 1
    if top not in by_code:
        return [top]
    run = _run(by_code, top)
    lo = run[0]
    if lo > CODE_MIN and lo - 1 not in by_code:
        best = _nearest(by_code, run)
        if best == lo and gain(by_code[lo]) > TARGET_GAIN:
            return [lo - 1]
    return []


def should_stop(rec):
    """Stop rule of a code-by-code search: stop at the first invalid code."""
    return not is_valid(rec)


def select_code(records):
    """Return (code, record) of the code nearest 2 (see the rules above).

    Raises TrimError on a broken measurement or an incomplete search, and
    RangeExhausted when code 0 is invalid or the chosen code is 0 or 15.
    """
    by_code = _checked(records)
    ci = first_invalid(records)
    if ci == CODE_MIN:
        raise RangeExhausted(f"code 0 is already invalid "
                             f"({invalid_reason(by_code[0])}): the trim range "
                             f"is exhausted at the low end")
    missing = next_codes(records)
    if missing:
        where = "above" if ci is None else f"below the first invalid code {ci}"
        raise TrimError(f"code {missing[0]}, field code: missing measurement; "
                        f"the search is not complete {where}")
    run = _run(by_code, CODE_MAX if ci is None else ci - 1)
    best = _nearest(by_code, run)
    if best in (CODE_MIN, CODE_MAX):
        end = "low" if best == CODE_MIN else "high"
        e = RangeExhausted(f"chosen code {best} (gain "
                           f"{gain(by_code[best]):.6f}) is at the {end} end: "
                           f"the trim range is exhausted")
        e.code = best
        raise e
    return best, by_code[best]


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

    Blank lines and lines starting with '#' are skipped. Raises TrimError on
    a missing or unknown column, an empty or non-numeric cell, NaN, a
    duplicate code or a code outside 0..15. Holes are allowed (the search
    rule judges them). Records come back in file order.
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
        check_codes(records)
    except TrimError as e:
        raise TrimError(f"{path}: {e}") from None
    return records
