# ---------------------------------------------------------------------------
# test_model: niala-mdac, tests of the stage model and its measurements
# ---------------------------------------------------------------------------
"""Tests of the stage model (model/mdac_stage.sv, model/tb_sine.sv) and its
measurements (model/analysis.py): known answers, the chain against an ideal
8-bit quantiser, missing and garbled inputs, and short Icarus runs."""

import math
import os
import subprocess

import numpy as np
import pytest

from model.analysis import (SOURCES, ModelError, backend, correct, read_record,
                            run_sine, settle_tau, sndr_db, worst)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
IDEAL_8BIT = 6.02 * 8 + 1.76
K_B = 1.380649e-23
IDEAL = dict(a0=1e9, cgdn=0.0, cin=0.0, tau=1e-15, temp_k=0.0,
             vth_h=0.1, vth_l=-0.1, seed=1)


def quantise8(v):
    """Ideal 8-bit converter over -0.4..+0.4 V."""
    return np.clip(np.floor((v + 0.4) / 0.8 * 256), 0, 255).astype(int)


def sine(n, m, amp):
    return amp * np.sin(2 * np.pi * m * np.arange(n) / n + 0.1)


# --- back end and correction -------------------------------------------------

def test_backend_known_codes():
    v = [-0.5, -0.4, -0.2, 0.0, 0.2, 0.3999, 0.4, 0.5]
    assert list(backend(v, 0.4)) == [0, 0, 32, 64, 96, 127, 127, 127]


def test_correct_known_codes():
    assert list(correct([0, 0, 1], [0, 1, 1], [10, 10, 10])) == [10, 74, 138]
    assert list(correct([1, 0], [1, 0], [127, 0])) == [255, 0]


def test_correct_refuses_invalid_pair_and_codes():
    with pytest.raises(ModelError):
        correct([1], [0], [5])
    with pytest.raises(ModelError):
        correct([0], [1], [128])
    with pytest.raises(ModelError):
        correct([0], [2], [5])


def test_ideal_stage_chain_is_the_ideal_8bit_quantiser():
    vin = np.linspace(-0.4, 0.4, 2001)[:-1] + 1e-7
    dh, dl = (vin > 0.1).astype(int), (vin > -0.1).astype(int)
    vres = 2 * vin - (dh + dl - 1) * 0.4
    assert np.array_equal(correct(dh, dl, backend(vres, 0.4)), quantise8(vin))


# --- SNDR --------------------------------------------------------------------

def test_sndr_of_ideal_8bit_sine():
    assert sndr_db(quantise8(sine(4096, 2047, 0.3999)), 2047) == \
        pytest.approx(IDEAL_8BIT, abs=0.5)


def test_sndr_sees_half_amplitude_and_wrong_bin():
    codes = quantise8(sine(4096, 1001, 0.3999 / 2))
    assert sndr_db(codes, 1001) == pytest.approx(IDEAL_8BIT - 6.02, abs=0.5)
    assert sndr_db(codes, 1003) < 0


@pytest.mark.parametrize("codes, b", [(np.zeros(1000), 7), (np.arange(1024.0), 0),
                                      (np.arange(1024.0), 512),
                                      (np.full(1024, np.nan), 7)])
def test_sndr_refuses_bad_records(codes, b):
    with pytest.raises(ModelError):
        sndr_db(codes, b)


# --- settling, worst ---------------------------------------------------------

def test_settle_tau_recovers_tau():
    t = np.arange(0, 20e-9, 50e-12)
    v = 0.3 * (1 - np.exp(-t / 1.3e-9))
    assert settle_tau(t, v, 0.3, 1e-3, 0.5) == pytest.approx(1.3e-9, rel=0.01)


def test_settle_tau_refuses_growth_and_few_points():
    t = np.arange(0, 5e-9, 50e-12)
    with pytest.raises(ModelError):
        settle_tau(t, 0.3 * np.exp(t / 1e-9), 0.0, 1e-3, 1.0)
    with pytest.raises(ModelError):
        settle_tau(t[:2], [0.0, 0.1], 0.3, 1e-3, 0.5)


def test_worst_in_both_orders():
    for values in ({"typ": 1.0, "slow_hot": 2.0}, {"slow_hot": 2.0, "typ": 1.0}):
        assert worst(values, "max") == ("slow_hot", 2.0)
        assert worst(values, "min") == ("typ", 1.0)


@pytest.mark.parametrize("values, key", [({}, "max"), ({"a": math.nan}, "min"),
                                         ({"a": 1.0}, "largest")])
def test_worst_refuses(values, key):
    with pytest.raises(ModelError):
        worst(values, key)


# --- records -----------------------------------------------------------------

def test_read_record():
    vin, dh, dl, vres = read_record(os.path.join(CASES, "model_record.txt"), 4)
    assert list(dh) == [0, 1, 0, 0] and list(dl) == [1, 1, 1, 0]
    assert vres[2] == pytest.approx(-0.2) and vin[1] == pytest.approx(0.3)


@pytest.mark.parametrize("name", ["model_record_short.txt", "model_record_garbled.txt",
                                  "none.txt"])
def test_read_record_refuses(name):
    with pytest.raises(ModelError):
        read_record(os.path.join(CASES, name), 4)


# --- the Icarus model --------------------------------------------------------

def test_model_ideal_is_ideal_8bit(tmp_path):
    r = run_sine(IDEAL, str(tmp_path), n=1024)
    assert r["m"] == 511 and r["g"] == pytest.approx(2.0, rel=1e-6)
    assert r["gain_fit"] == pytest.approx(2.0, rel=1e-6)
    assert r["sndr_db"] == pytest.approx(IDEAL_8BIT - 0.5, abs=0.5)


def test_model_low_a0_loses_gain_and_sndr(tmp_path):
    r = run_sine({**IDEAL, "a0": 20.0}, str(tmp_path), n=1024)
    assert r["gain_fit"] == pytest.approx(2.0 / 1.1, rel=1e-4)
    assert r["sndr_db"] < IDEAL_8BIT - 0.5 - 6


def test_model_terms_follow_their_equations(tmp_path):
    p = dict(cs=260e-15, cf=240e-15, cgdn=20e-15, cin=300e-15, a0=100.0,
             tau=3e-9, temp_k=300.15, vth_h=0.1, vth_l=-0.1, seed=3)
    r = run_sine(p, str(tmp_path), n=1024)
    beta = (240 + 20) / (260 + 240 + 300)
    g = 500 / 260 / (1 + 1 / (100 * beta))
    assert r["beta"] == pytest.approx(beta, rel=1e-6)
    assert r["g"] == pytest.approx(g, rel=1e-6)
    assert r["k_ref"] == pytest.approx(260 / 500, rel=1e-6)
    assert r["g_eff"] == pytest.approx(g * (1 - math.exp(-3)), rel=1e-6)
    sigma = math.sqrt(2 * K_B * 300.15 / 500e-15)
    assert r["ktc_sigma_uv"] == pytest.approx(sigma * 1e6, rel=1e-6)


def test_model_noise_and_gain_in_the_record(tmp_path):
    p = dict(a0=900.0, tau=1e-9, temp_k=300.15, seed=1)
    r = run_sine(p, str(tmp_path), n=1024)
    assert r["gain_fit"] == pytest.approx(r["g_eff"], rel=2e-4)
    assert r["fit_rms_uv"] == pytest.approx(r["g_eff"] * r["ktc_sigma_uv"], rel=0.1)
    again = run_sine(p, str(tmp_path), n=1024)
    assert again["sndr_db"] == r["sndr_db"]              # the seed fixes the draw


def test_model_step_settles_with_tau(tmp_path):
    vvp, out = str(tmp_path / "step.vvp"), str(tmp_path / "step.txt")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, SOURCES[0],
                    os.path.join(CASES, "tb_step.sv")], check=True)
    said = subprocess.run(["vvp", "-n", vvp, f"+out={out}", "+tau=1.0e-9", "+a0=900",
                           "+temp_k=0"],
                          check=True, capture_output=True, text=True).stdout
    v = dict(line.split(" = ") for line in said.split("\n") if " = " in line)
    t, vres = np.loadtxt(out, unpack=True)
    vinf = float(v["vres_inf"])
    assert vinf == pytest.approx(2 / (1 + 1 / 450) * 0.05, rel=1e-9)    # beta = 1/2
    assert settle_tau(t, vres, vinf, 1e-3, 0.5) == pytest.approx(1.0e-9, rel=0.01)
    assert float(v["vres_end"]) == pytest.approx(vinf * (1 - math.exp(-30)), rel=1e-6)


@pytest.mark.parametrize("params", [{"a0": "9e2x"}, {"a0": ""}, {"seed": "1.5"},
                                    {"a0": -900.0}, {"gain": 2.0}])
def test_model_refuses_bad_parameters(tmp_path, params):
    with pytest.raises(ModelError):
        run_sine(params, str(tmp_path), n=64)


def test_model_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError):
        run_sine(IDEAL, str(tmp_path), n=64)
