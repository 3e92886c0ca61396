# ---------------------------------------------------------------------------
# test_blocks: niala-mdac, tests of the model bench's block readings
# ---------------------------------------------------------------------------
"""Tests of model/blocks.py that need no simulator: the settling reading on
a synthetic step with a known time constant, and the comparator decks
derived from the offset bench."""

import numpy as np
import pytest

from model import analysis, blocks


class Step:
    """A CodeResult's step: time, residue and p2 of one conversion."""

    def __init__(self, tau, t_rise=2e-9, t_normal=11e-9, final=0.3, twice=False,
                 t_end=40e-9):
        t = np.arange(0, t_end, 0.05e-9)
        p2 = np.where(t >= t_rise, 1.2, 0.0)
        if twice:                       # a glitch of p2 before its rise
            p2[(t >= 0.5e-9) & (t < 1e-9)] = 1.2
        v = np.where(t >= t_rise, final * (1 - np.exp(-(t - t_rise) / tau)), 0.0)
        self.step = (t, v, p2)
        self.t_normal_b = t_normal


def test_settling_recovers_tau_and_t2():
    r = blocks.settling(Step(1.1e-9), 1.2, analysis.settle_tau)
    assert r["tau"] == pytest.approx(1.1e-9, rel=0.01)
    # p2 crosses half the supply between samples: t2 within a sample
    assert r["t2"] == pytest.approx(9e-9, abs=0.05e-9)


def test_settling_tells_a_factor_two():
    r1 = blocks.settling(Step(0.8e-9), 1.2, analysis.settle_tau)
    r2 = blocks.settling(Step(1.6e-9), 1.2, analysis.settle_tau)
    assert r2["tau"] / r1["tau"] == pytest.approx(2, rel=0.02)


def test_settling_refuses_p2_rising_twice():
    with pytest.raises(blocks.BlockError, match="rise once"):
        blocks.settling(Step(1e-9, twice=True), 1.2, analysis.settle_tau)


def test_settling_refuses_tau_longer_than_p2():
    with pytest.raises(blocks.BlockError, match="outside"):
        blocks.settling(Step(12e-9, t_end=400e-9), 1.2, analysis.settle_tau)


def test_comparator_decks_from_the_offset_bench():
    high, low = blocks._offset_deck(False), blocks._offset_deck(True)
    assert "Xc    inp   inn   thp  thn clk" in high
    assert "Xc    inp   inn   thn  thp clk" in low
    assert "let thr = v(thn) - v(thp)" in low
    for deck in (high, low):
        assert 'echo "thr_v = $thrv"' in deck
        assert deck.rstrip().endswith(".endc")      # the .end comes from the runner
