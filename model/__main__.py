# ---------------------------------------------------------------------------
# model/__main__.py: niala-mdac, the model bench (python3 -m model)
# ---------------------------------------------------------------------------
"""The model bench, a command bench of signoff: at the corner,

1. the trim (trim/procedure.py) on the whole stage: the chosen code, the
   signed chord A0 there and the transistors' interstage gain (two-point,
   at the normal end of p2);
2. the block runs of model/blocks.py: Cs, Cf and the top plates' other
   capacitance; Cgd - Cn and the amplifier's input capacitance; the two
   comparator thresholds; the settling time constant of the chosen code's
   step and the time p2 leaves;
3. the real-number model (model/mdac_stage.sv) in Icarus with those terms,
   on 4096 points of a coherent near-Nyquist sine at -0.5 dBFS, an ideal
   7-bit back end and the 1.5-bit error correction (model/analysis.py).

Prints, as "name = number": sndr_db, gain (the model's interstage gain,
static gain times the settling factor), gain_err_pct (100*|gain -
gain_tr|/gain_tr), gain_tr, and each term of the gain and of the model;
trim_exhausted = 1 where the trim's range ends at code 0 or 15 (the model
then takes that end code, the stage's best). Exit status non-zero when any simulation fails or a figure is missing.
"""

import json
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from trim import bench, procedure  # noqa: E402
from trim.select import RangeExhausted, TrimError, gain  # noqa: E402

from model import analysis, blocks  # noqa: E402

N_POINTS = 4096
VREF = 0.4


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run through signoff")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)     # nominal runs: seed 1 of the kT/C draw

    # --- 1. trim -----------------------------------------------------------
    # a trim whose range is exhausted at an end code is a measured outcome:
    # the model takes that code (the stage's best) and says so
    try:
        code, trim = procedure.run(os.path.join(folder, "trim"), log=bench.log)
        exhausted = 0
    except RangeExhausted as e:
        if e.code is None:
            raise
        code, trim, exhausted = e.code, e.trim, 1
        bench.progress(f"trim: {e}; the model takes code {code}")
    r = trim.results[code]
    gain_tr = gain(r.measurement())
    a0 = r.a0
    if not (math.isfinite(a0) and a0 > 0):
        raise SystemExit(f"model: the chosen code {code} has no positive chord ({a0})")

    # --- 2. block runs -----------------------------------------------------
    c = blocks.caps(os.path.join(folder, "blocks"))
    amp = blocks.amp_caps(os.path.join(folder, "blocks"), code)
    th = blocks.thresholds(os.path.join(folder, "blocks"))
    st = blocks.settling(r, vdd, analysis.settle_tau)

    cs, cf = c["cs"], c["cf"]
    cgdn = amp["cgdn"]
    cin = amp["cin"] + c["cpar"]      # amplifier input and the plates' parasitics

    # --- 3. the model in Icarus ------------------------------------------
    params = {"vref": VREF, "cs": cs, "cf": cf, "cgdn": cgdn, "cin": cin,
              "a0": a0, "vth_h": th["vth_h"], "vth_l": th["vth_l"],
              "tau": st["tau"], "temp_k": temp_c + 273.15, "seed": seed}
    with open(os.path.join(folder, "model_params.json"), "w") as f:
        json.dump({"params": params, "t_p2": st["t2"], "gain_tr": gain_tr}, f, indent=1)
    res = analysis.run_sine(params, os.path.join(folder, "icarus"), n=N_POINTS,
                            t_p2=st["t2"])
    g_model = res["g_eff"]            # static gain times the settling factor
    figures = [
        ("sndr_db", res["sndr_db"], ".3f"),
        ("gain", g_model, ".6f"),
        ("gain_err_pct", 100 * abs(g_model - gain_tr) / gain_tr, ".4f"),
        ("gain_tr", gain_tr, ".6f"),
        ("gain_fit", res["gain_fit"], ".6f"),
        ("g_cap", res["g_cap"], ".6f"),
        ("beta", res["beta"], ".5f"),
        ("loop_err", res["loop_err"], ".6f"),
        ("settle_factor", res["settle_factor"], ".3e"),
        ("code", code, "d"),
        ("trim_exhausted", exhausted, "d"),
        ("a0", a0, ".2f"),
        ("cs_ff", cs * 1e15, ".3f"),
        ("cf_ff", cf * 1e15, ".3f"),
        ("cpar_ff", c["cpar"] * 1e15, ".3f"),
        ("cgdn_ff", cgdn * 1e15, ".4f"),
        ("cin_amp_ff", amp["cin"] * 1e15, ".3f"),
        ("tau_ns", st["tau"] * 1e9, ".4f"),
        ("t2_ns", st["t2"] * 1e9, ".4f"),
        ("vth_h_mv", th["vth_h"] * 1e3, ".3f"),
        ("vth_l_mv", th["vth_l"] * 1e3, ".3f"),
        ("ktc_uv", res["ktc_sigma_uv"], ".2f"),
        ("fit_rms_uv", res["fit_rms_uv"], ".2f"),
    ]
    for name, value, fmt in figures:
        if isinstance(value, float) and not math.isfinite(value):
            raise SystemExit(f"model: {name} is not a number")
        print(f"{name} = {value:{fmt}}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, blocks.BlockError, analysis.ModelError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
