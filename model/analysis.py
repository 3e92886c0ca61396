# ---------------------------------------------------------------------------
# model/analysis.py: niala-mdac, measurements on the model's records
# ---------------------------------------------------------------------------
"""analysis: measurements on the stage model's records (numpy only).

The back end and error correction that turn the stage's record into 8-bit
codes, the SNDR of a coherent record, a one-pole settling fit, the worst of
several readings, and run_sine(), which compiles and runs the Icarus sine
bench (model/tb_sine.sv around model/mdac_stage.sv) and measures it.
Every function raises ModelError (or ValueError from numpy) on an input it
cannot judge; none returns a figure it did not measure.
"""

import math
import os
import re
import shutil
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "mdac_stage.sv"),
           os.path.join(ROOT, "model", "tb_sine.sv")]
# the stage's plusargs (mdac_stage) and the bench's (tb_sine)
STAGE_ARGS = ("vref", "cs", "cf", "cgdn", "cin", "a0", "vth_h", "vth_l",
              "tau", "temp_k", "seed")
TERMS = ("n", "m", "amp_v", "fs_hz", "t_p2_ns", "vref", "g_cap", "beta",
         "loop_err", "g", "settle_factor", "g_eff", "k_ref", "ktc_sigma_uv",
         "vth_h", "vth_l")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class ModelError(Exception):
    """A record or a run that cannot be measured."""


def _finite(x, what):
    a = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(a)):
        raise ModelError(f"{what}: NaN or infinite value")
    return a


def backend(vres, vref, bits=7):
    """Ideal `bits`-bit quantiser of the residue over -vref..+vref:
    code = floor((vres + vref)/(2 vref) * 2^bits), clipped to 0..2^bits - 1."""
    v = _finite(vres, "backend")
    if not vref > 0:
        raise ModelError(f"backend: vref = {vref} must be positive")
    code = np.floor((v + vref) / (2.0 * vref) * 2 ** bits)
    return np.clip(code, 0, 2 ** bits - 1).astype(int)


def correct(dh, dl, code7, bits=7):
    """1.5-bit error correction: D = dh + dl - 1 in {-1, 0, +1} weighs
    2^(bits-1) back-end codes (a quarter of the stage's full scale), and the
    back end's mid-scale (2^(bits-1)) is the output's quarter point:
    out = code7 + (D + 1) * 2^(bits-1), clipped to 0..2^(bits+1) - 1.
    The pair dh = 1, dl = 0 cannot come from the thermometer comparators."""
    h, l, c = (np.asarray(x) for x in (dh, dl, code7))
    for name, a, top in (("dh", h, 1), ("dl", l, 1), ("code7", c, 2 ** bits - 1)):
        if a.dtype.kind not in "iub" or np.any(a < 0) or np.any(a > top):
            raise ModelError(f"correct: {name} outside 0..{top}")
    if np.any((h == 1) & (l == 0)):
        raise ModelError("correct: invalid decision pair dh = 1, dl = 0")
    d = h.astype(int) + l.astype(int) - 1
    out = c.astype(int) + (d + 1) * 2 ** (bits - 1)
    return np.clip(out, 0, 2 ** (bits + 1) - 1)


def sndr_db(codes, signal_bin):
    """SNDR of a coherent record without a window: the power of the signal
    bin against that of every other bin but DC (one-sided spectrum)."""
    x = _finite(codes, "sndr_db")
    n = x.size
    if x.ndim != 1 or n < 4 or n & (n - 1):
        raise ModelError(f"sndr_db: record length {n} is not a power of two")
    if not (isinstance(signal_bin, (int, np.integer)) and 0 < signal_bin < n // 2):
        raise ModelError(f"sndr_db: signal bin {signal_bin} outside 1..{n // 2 - 1}")
    p = np.abs(np.fft.rfft(x)) ** 2
    p[1:n // 2] *= 2.0                    # one side carries both halves
    signal = p[signal_bin]
    rest = p[1:].sum() - signal
    if not rest > 0:
        raise ModelError("sndr_db: no noise or distortion in the record")
    return 10.0 * math.log10(signal / rest)


def settle_tau(t, v, v_final, lo, hi):
    """One-pole time constant of a step: a least-squares line through
    ln|v_final - v| on the points whose error lies between lo and hi of the
    step |v_final - v[0]|; tau = -1/slope."""
    t, v = _finite(t, "settle_tau t"), _finite(v, "settle_tau v")
    if t.shape != v.shape or t.ndim != 1 or not 0 < lo < hi <= 1:
        raise ModelError("settle_tau: t and v must be one vector each, 0 < lo < hi <= 1")
    step = abs(v_final - v[0])
    err = np.abs(v_final - v)
    pick = (err >= lo * step) & (err <= hi * step) & (err > 0)
    if step == 0 or pick.sum() < 3:
        raise ModelError(f"settle_tau: {int(pick.sum())} points between "
                         f"{lo} and {hi} of the step, 3 needed")
    slope = np.polyfit(t[pick], np.log(err[pick]), 1)[0]
    if not slope < 0:
        raise ModelError("settle_tau: the error grows")
    return -1.0 / slope


def worst(values, key):
    """The worst of several named readings as (name, value): key "max" when
    the largest is worst (tau), "min" when the smallest is (SNDR)."""
    if key not in ("max", "min"):
        raise ModelError(f"worst: key must be 'max' or 'min', got {key!r}")
    if not values:
        raise ModelError("worst: no readings")
    for name, x in values.items():
        if not math.isfinite(x):
            raise ModelError(f"worst: reading {name} is {x}")
    pick = max if key == "max" else min
    name = pick(values, key=values.get)
    return name, values[name]


def read_record(path, n):
    """tb_sine's record: n lines "k vin dh dl vres" after '#' comments, k
    counting from 0. Returns (vin, dh, dl, vres) as arrays."""
    if not os.path.isfile(path):
        raise ModelError(f"read_record: {path} is missing")
    rows = []
    with open(path) as f:
        for line in f:
            if line.startswith("#"):
                continue
            w = line.split()
            try:
                if len(w) != 5:
                    raise ValueError
                k, dh, dl = int(w[0]), int(w[2]), int(w[3])
                vin, vres = float(w[1]), float(w[4])
            except ValueError:
                raise ModelError(f"read_record: garbled line {line.rstrip()!r}") from None
            if k != len(rows) or dh not in (0, 1) or dl not in (0, 1) \
                    or not (math.isfinite(vin) and math.isfinite(vres)):
                raise ModelError(f"read_record: bad line {line.rstrip()!r}")
            rows.append((vin, dh, dl, vres))
    if len(rows) != n:
        raise ModelError(f"read_record: {len(rows)} conversions in {path}, {n} expected")
    vin, dh, dl, vres = (np.array(c) for c in zip(*rows))
    return vin, dh.astype(int), dl.astype(int), vres


def _run(cmd, what):
    """Run one tool; raise on a non-zero exit or any error or warning."""
    r = subprocess.run(cmd, capture_output=True, text=True)
    said = r.stdout + r.stderr
    if r.returncode != 0 or re.search(r"error|fatal|warning", said, re.I):
        raise ModelError(f"{what} failed (exit {r.returncode}):\n{said}")
    return r.stdout


def _terms(stdout):
    """The bench's "name = value" lines; any other line is an error."""
    terms = {}
    for line in stdout.splitlines():
        if not line.strip():
            continue
        mt = FIGURE.match(line.strip())
        if not mt:
            raise ModelError(f"run_sine: unread line {line!r}")
        terms[mt.group(1)] = float(mt.group(2))
    missing = [t for t in TERMS if t not in terms]
    if missing:
        raise ModelError(f"run_sine: the bench printed no {', '.join(missing)}")
    return terms


def gain_fit(vin, d, vres, vref):
    """Least-squares line of vres against vin - D*vref/2, leaving out the
    points the back end clips (|vres| >= vref): (slope, rms of what the line
    leaves, V), the second being the stage's noise at its output."""
    keep = np.abs(vres) < vref
    if keep.sum() < 3:
        raise ModelError("gain_fit: fewer than 3 unclipped points")
    x = vin[keep] - d[keep] * vref / 2.0
    a = np.column_stack([x, np.ones_like(x)])
    coef = np.linalg.lstsq(a, vres[keep], rcond=None)[0]
    rest = vres[keep] - a @ coef
    return float(coef[0]), float(np.sqrt(np.mean(rest ** 2)))


def run_sine(params, folder, n=4096, m=None, amp_dbfs=-0.5, fs=50e6,
             t_p2=9.0e-9, t_nov=0.25e-9):
    """Compile and run the sine bench in folder with the stage's params
    (keys of STAGE_ARGS), then back end, correction and measures. Returns
    the bench's printed terms with sndr_db, gain_fit and fit_rms_uv."""
    unknown = set(params) - set(STAGE_ARGS)
    if unknown:
        raise ModelError(f"run_sine: unknown parameters {sorted(unknown)}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"run_sine: {tool} is not installed")
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, "tb_sine.vvp")
    rec = os.path.join(folder, "tb_sine.txt")
    if os.path.exists(rec):
        os.remove(rec)
    _run(["iverilog", "-g2012", "-o", vvp] + SOURCES, "iverilog")
    bench = {"n": n, "amp_dbfs": amp_dbfs, "fs": fs, "t_p2": t_p2, "t_nov": t_nov}
    if m is not None:
        bench["m"] = m
    args = [f"+{k}={float(v)!r}" if isinstance(v, (float, np.floating)) else f"+{k}={v}"
            for k, v in {**params, **bench}.items()]
    terms = _terms(_run(["vvp", "-n", vvp, f"+out={rec}"] + args, "vvp"))
    if int(terms["n"]) != n:
        raise ModelError(f"run_sine: the bench ran {terms['n']} points, {n} asked")
    vref = terms["vref"]
    vin, dh, dl, vres = read_record(rec, n)
    codes = correct(dh, dl, backend(vres, vref))
    terms["sndr_db"] = sndr_db(codes, int(terms["m"]))
    terms["gain_fit"], rms = gain_fit(vin, dh + dl - 1, vres, vref)
    terms["fit_rms_uv"] = rms * 1e6
    return terms
