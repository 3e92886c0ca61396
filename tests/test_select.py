"""Tests of the trim procedure's selection logic on synthetic gain-versus-code tables."""

import dataclasses
import itertools
import random
from pathlib import Path

import pytest

from trim.select import (RAIL_V, Measurement, TrimError, first_invalid, gain,
                         is_valid, load_table, select_code, should_stop)

CASES = Path(__file__).parent / "cases"


def table(name):
    return load_table(CASES / name)


def rec(code, g=1.99, a0=400.0, vres_a=0.002, d=(1, 1)):
    """A record with gain g between the inputs 0.20 V and 0.35 V."""
    return Measurement(code, 0.20, 0.35, vres_a, vres_a + g * 0.15, d[0], d[1], a0)


def write(tmp_path, text):
    path = tmp_path / "t.csv"
    path.write_text(text)
    return path


HEADER = "code,vin_a,vin_b,vres_a,vres_b,d_a,d_b,a0\n"
GOOD = "0,0.2,0.35,0.002,0.29,1,1,50\n1,0.2,0.35,0.002,0.30,1,1,400\n"


# --- known best code -------------------------------------------------------

def test_known_best_code():
    code, r = select_code(table("best.csv"))
    assert code == 9 and r.code == 9
    assert gain(r) == pytest.approx(2.002, abs=1e-4)


def test_nearest_not_last_valid():
    records = table("best.csv")
    assert is_valid(next(r for r in records if r.code == 10))
    assert select_code(records)[0] == 9


def test_gain_formula():
    r = Measurement(3, 0.20, 0.35, 0.01, 0.31, 1, 1, 600.0)
    assert gain(r) == pytest.approx(2.0)


def test_record_order_does_not_matter():
    records = table("best.csv")
    rng = random.Random(1)
    for _ in range(20):
        rng.shuffle(records)
        assert select_code(records)[0] == 9


# --- ties --------------------------------------------------------------------

def test_tie_both_orders_pick_lower_code():
    low, high = table("tie_low_first.csv"), table("tie_high_first.csv")
    assert [r.code for r in low][5:7] == [5, 6]
    assert [r.code for r in high][5:7] == [6, 5]
    assert select_code(low)[0] == 5
    assert select_code(high)[0] == 5


def test_tie_every_permutation():
    records = [rec(0, 1.9), rec(1, 1.99), rec(2, 2.01), rec(3, a0=-10.0)]
    for perm in itertools.permutations(records):
        assert select_code(list(perm))[0] == 1


def test_tie_tolerance():
    # within 1e-12 of each other: tie, lower code; 1e-9 apart: the nearer wins
    assert select_code([rec(0, 1.9), rec(1, 1.99), rec(2, 2.01 + 1e-13),
                        rec(3, a0=-1.0)])[0] == 1
    assert select_code([rec(0, 1.9), rec(1, 1.99), rec(2, 2.01 - 1e-9),
                        rec(3, a0=-1.0)])[0] == 2


# --- latched codes -----------------------------------------------------------

def test_railed_code_rejected():
    records = table("latched_rail.csv")
    r8 = next(r for r in records if r.code == 8)
    assert gain(r8) == pytest.approx(2.0) and r8.a0 > 0     # trap: gain exactly 2
    assert not is_valid(r8)
    assert select_code(records)[0] == 7


def test_negative_a0_rejected():
    records = table("latched_a0_negative.csv")
    r8 = next(r for r in records if r.code == 8)
    assert abs(r8.vres_a) < RAIL_V and abs(r8.vres_b) < RAIL_V
    assert not is_valid(r8)
    assert select_code(records)[0] == 7


@pytest.mark.parametrize("change", [
    {"vres_b": RAIL_V}, {"vres_a": -RAIL_V}, {"vres_b": float("nan")},
    {"a0": 0.0}, {"a0": -1e9}, {"a0": float("inf")}, {"a0": float("nan")},
])
def test_invalid_rules(change):
    assert not is_valid(dataclasses.replace(rec(4), **change))


def test_valid_just_inside_rail():
    r = rec(4, vres_a=-RAIL_V + 1e-6, g=0.0)
    assert is_valid(r)


# --- stop rule ---------------------------------------------------------------

@pytest.mark.parametrize("name, stop", [
    ("best.csv", 11), ("latched_rail.csv", 8), ("latched_a0_negative.csv", 8),
    ("code15_best.csv", None),
])
def test_first_invalid(name, stop):
    assert first_invalid(table(name)) == stop


def test_driver_loop_stops_at_first_invalid():
    measured = {r.code: r for r in table("latched_rail.csv")}
    stepped = []
    for code in range(16):               # what the driver does, code by code
        stepped.append(measured[code])
        if should_stop(measured[code]):
            break
    assert [r.code for r in stepped] == list(range(9))
    assert select_code(stepped)[0] == select_code(list(measured.values()))[0] == 7


def test_codes_past_first_invalid_are_ignored():
    records = [rec(0, 1.9), rec(1, 1.95), rec(2, a0=-5.0), rec(3, 2.0)]
    assert first_invalid(records) == 2
    assert select_code(records)[0] == 1


# --- the trim range exhausted -------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("code0_best.csv", "chosen code 0"),
    ("code0_invalid.csv", "code 0 is already invalid"),
    ("code15_best.csv", "chosen code 15"),
])
def test_range_corner_fails(name, words):
    with pytest.raises(TrimError, match=words):
        select_code(table(name))


def test_no_valid_code_fails():
    with pytest.raises(TrimError, match="code 0 is already invalid"):
        select_code([rec(0, a0=-3.0), rec(1, a0=-4.0)])


# --- broken measurements ---------------------------------------------------------

def test_disagreeing_decisions_fail():
    records = table("decisions_disagree.csv")
    with pytest.raises(TrimError, match=r"code 3, fields d_a/d_b"):
        select_code(records)
    with pytest.raises(TrimError, match="code 3"):
        first_invalid(records)


def test_should_stop_raises_on_disagreeing_decisions():
    with pytest.raises(TrimError, match="code 2"):
        should_stop(rec(2, d=(1, 0)))


def test_missing_cell_fails():
    with pytest.raises(TrimError, match=r"code 4, field vres_b: empty cell"):
        table("missing_cell.csv")


def test_missing_code_fails():
    with pytest.raises(TrimError, match=r"code 3, field code: missing"):
        table("missing_code.csv")


def test_garbled_cell_fails():
    with pytest.raises(TrimError, match=r"code 6, field a0: garbled value '1.2e2.5'"):
        table("garbled.csv")


@pytest.mark.parametrize("text, words", [
    ("code,vin_a,vin_b,vres_a,vres_b,d_a,d_b\n" + GOOD, "missing: \\['a0'\\]"),
    (HEADER.replace("\n", ",gain\n") + GOOD, "unknown: \\['gain'\\]"),
    (HEADER + GOOD + "1,0.2,0.35,0.002,0.31,1,1,900\n", "code 1, field code: measured twice"),
    (HEADER + GOOD + "16,0.2,0.35,0.002,0.31,1,1,900\n", "code 16, field code: outside"),
    (HEADER + GOOD.replace("1,1,400", "1,+1?,400"), "code 1, field d_b: garbled"),
    (HEADER + GOOD.replace("1,1,400", "1,2,400"), None),
    (HEADER + GOOD.replace("0.30", "nan"), "code 1, field vres_b: garbled"),
    (HEADER + GOOD.replace("1,1,400", "1,1"), "code 1, field a0: empty cell"),
    (HEADER + GOOD.replace("1,1,400", "1,1,400,7"), "garbled row"),
    (HEADER + "x,0.2,0.35,0.002,0.29,1,1,50\n", "field code: garbled"),
    (HEADER, "no measurement"),
    ("", "no header"),
])
def test_load_table_errors(tmp_path, text, words):
    path = write(tmp_path, text)
    if words is None:                  # loads, but the decision is out of range
        with pytest.raises(TrimError, match="code 1, field d_b: decision 2"):
            select_code(load_table(path))
    else:
        with pytest.raises(TrimError, match=words):
            load_table(path)


def test_load_table_skips_comments_and_keeps_file_order(tmp_path):
    path = write(tmp_path, "# a comment\n" + HEADER + "\n  # another\n"
                 "1,0.2,0.35,0.002,0.30,1,1,400\n0,0.2,0.35,0.002,0.29,1,1,50\n")
    records = load_table(path)
    assert [r.code for r in records] == [1, 0]
    assert records[0] == Measurement(1, 0.2, 0.35, 0.002, 0.30, 1, 1, 400.0)


def test_equal_inputs_fail():
    with pytest.raises(TrimError, match="code 5"):
        gain(Measurement(5, 0.2, 0.2, 0.0, 0.1, 1, 1, 400.0))


def test_every_case_table_loads_or_fails_as_documented():
    broken = {"missing_cell.csv", "missing_code.csv", "garbled.csv"}
    for path in sorted(CASES.glob("*.csv")):
        assert path.read_text().startswith("#"), f"{path.name} has no comment header"
        if path.name in broken:
            with pytest.raises(TrimError):
                load_table(path)
        else:
            load_table(path)
