# ---------------------------------------------------------------------------
# make_plots: generator of the PNG plots of the Datasheet's curves
# ---------------------------------------------------------------------------
"""Generator of the PNG plots in doc/plots (make plots).

Reads the run folders that `signoff sim` or `signoff run` left in build/
and draws:
  gres.png     g_res per trim code at the five corners (bench gres, review F2)
  trim_typ.png gain and signed a0 per stepped code at typ (bench trim)
  settle.png   the residue's approach to its long-hold value after the
               +0.4 V and -0.4 V steps at slow_hot (bench job, review F3
               and case 4)
  gain_codes.png  interstage gain against trim code at the five corners:
               the codes each trim stepped (bench trim)
  spectrum.png the model's output spectrum at typ: 4096 points of the
               near-Nyquist sine through the stage model, the ideal 7-bit
               back end and the error correction (bench model)
A missing input file stops the generator with an error (no plot is left
half drawn or skipped).
Usage: python3 doc/plots/make_plots.py RUN_FOLDER [GRES_FOLDER]
  RUN_FOLDER: a signoff run (build/signoff/mdac), for trim and job;
  GRES_FOLDER: the folder of bench gres at the five corners, if not the
  same (signoff run does not run gres, as no row uses it; make review does:
  build/signoff/mdac.sim.gres).
"""

import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "doc"))
from results_table import log_figures  # noqa: E402
OUT = os.path.dirname(os.path.abspath(__file__))
CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]


def need(path):
    if not os.path.exists(path):
        raise SystemExit(f"make_plots: {path} is missing (run signoff first)")
    return path


def finish(fig, ax, xlabel, ylabel, title, name):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, name), dpi=90)


def gres(run):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in CORNERS:
        v = log_figures(need(os.path.join(run, "spec", "gres", c, "command.log")))
        g = [float(v[f"gres_c{k:02d}_us"]) for k in range(16)]
        ax.plot(range(16), g, "o-", ms=3,
                label=f"{c} (gm/500 = {float(v['gm500_us']):.1f} uS)")
    ax.axhline(0, color="k", lw=0.6)
    finish(fig, ax, "trim code", "g_res per half (uS)",
           "Residual output conductance per code (bench gres)", "gres.png")


def trim_typ(run):
    path = need(os.path.join(run, "spec", "trim", "typ", "trim_table.csv"))
    rows = list(csv.DictReader(open(path)))
    code = [int(r["code"]) for r in rows]
    fig, ax = plt.subplots(figsize=(6, 3.4))
    ax.plot(code, [float(r["gain"]) for r in rows], "o-", label="two-point gain")
    ax.axhspan(1.984, 2.016, color="g", alpha=0.1, label="gain row")
    ax.set_xlabel("trim code")
    ax.set_ylabel("interstage gain")
    ax2 = ax.twinx()
    ax2.plot(code, [float(r["a0"]) for r in rows], "s--", color="C1", ms=3,
             label="a0, chord (signed)")
    ss = [(int(r["code"]), float(r["a0_ss"])) for r in rows if r["a0_ss"] not in ("", "nan")]
    ax2.plot([c for c, _ in ss], [a for _, a in ss], "^:", color="C2", ms=4,
             label="a0, small signal (signed)")
    ax2.set_yscale("symlog", linthresh=100)
    ax2.set_ylabel("open-loop gain (V/V)")
    ax.set_title("Trim at typ: stepped codes (bench trim)")
    ax.legend(loc="lower left", fontsize=7)
    ax2.legend(loc="lower right", fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "trim_typ.png"), dpi=90)


def settle(run):
    import job
    from trim import bench
    folder = os.path.join(run, "spec", "job", "slow_hot", "job")
    need(os.path.join(folder, "wave.txt"))
    _, steps = job.schedule(bench.MID_CODE)     # times do not depend on the code
    names = [f"v({n})" for n in bench.SAVED] + ["i(vdd)"]
    w = bench.Wave(os.path.join(folder, "wave.txt"), names)
    w.v = {n: w.v[f"v({n})"] for n in bench.SAVED}
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for c, before, d in steps:
        t_end = c.p2_start + 10e-9 + c.hold - 0.2e-9
        fin = w.vres(t_end)
        m = (w.t > c.p2_start) & (w.t < t_end)
        t = (w.t[m] - c.p2_start) * 1e9
        err = np.abs(w.v["voutp"][m] - w.v["voutn"][m] - fin) * 1e3
        ax.semilogy(t, np.maximum(err, 1e-3), lw=0.8,
                    label=f"vin = {c.vin:+.1f} V after D = {d:+d}")
    ax.axhline(1.0, color="r", lw=0.8, label="1 mV (0.25 % of 0.4 V)")
    finish(fig, ax, "time from the clock's fall (ns)",
           "|residue - long-hold value| (mV)", "+-0.4 V steps at slow_hot (bench job)",
           "settle.png")

def gain_codes(run):
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for c in CORNERS:
        path = need(os.path.join(run, "spec", "trim", c, "trim_table.csv"))
        rows = sorted(csv.DictReader(open(path)), key=lambda r: int(r["code"]))
        ax.plot([int(r["code"]) for r in rows], [float(r["gain"]) for r in rows],
                "o-", ms=4, label=c)
        v = log_figures(need(os.path.join(run, "spec", "trim", c, "command.log")))
        k = int(v["code"])
        ax.plot([k], [float(v["gain"])], "k*", ms=9)
    ax.axhspan(1.984, 2.016, color="g", alpha=0.1, label="gain row")
    ax.plot([], [], "k*", label="chosen code")
    ax.set_xticks(range(16))
    finish(fig, ax, "trim code", "interstage gain (two-point, end of p2)",
           "Gain against trim code per corner (bench trim)", "gain_codes.png")


def spectrum(run):
    from model import analysis
    folder = os.path.join(run, "spec", "model", "typ")
    v = log_figures(need(os.path.join(folder, "command.log")))
    n = 4096
    vin, dh, dl, vres = analysis.read_record(
        need(os.path.join(folder, "icarus", "tb_sine.txt")), n)
    codes = analysis.correct(dh, dl, analysis.backend(vres, 0.4)).astype(float)
    spec = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full = (128 * n / 2) ** 2                  # a full-scale sine's bin (128 codes peak)
    db = 10 * np.log10(np.maximum(spec, 1e-30) / full)
    fig, ax = plt.subplots(figsize=(6, 3.4))
    f = np.arange(len(db)) / n * 50
    ax.plot(f[1:], db[1:], lw=0.6, label=f"SNDR {float(v['sndr_db']):.2f} dB")
    ax.set_ylim(-130, 5)
    finish(fig, ax, "frequency (MHz), fs = 50 MHz", "dBFS",
           "Model output spectrum at typ, 4096 points (bench model)", "spectrum.png")


if __name__ == "__main__":
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "mdac")
    gres(sys.argv[2] if len(sys.argv) > 2 else run)
    trim_typ(run)
    settle(run)
    gain_codes(run)
    spectrum(run)
