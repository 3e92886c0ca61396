# ---------------------------------------------------------------------------
# test_select: niala-mdac, tests of the trim decision on synthetic tables
# ---------------------------------------------------------------------------
"""Tests of the trim procedure's selection logic on synthetic gain-versus-code tables."""

import dataclasses
import itertools
import random
from pathlib import Path

import pytest

from trim.select import (RAIL_V, Measurement, RangeExhausted, TrimError,
                         dc_gain, first_invalid, gain, is_valid, load_table,
                         next_codes, select_code, should_stop)

CASES = Path(__file__).parent / "cases"


def table(name):
    return load_table(CASES / name)


def rec(code, g=1.99, a0=400.0, vres_a=0.002, d=(1, 1), a0_ss=None):
    """A record with gain g between the inputs 0.20 V and 0.35 V; the
    small-signal gain has the chord's value unless given."""
    return Measurement(code, 0.20, 0.35, vres_a, vres_a + g * 0.15, d[0], d[1],
                       a0, a0 if a0_ss is None else a0_ss)


def write(tmp_path, text):
    path = tmp_path / "t.csv"
    path.write_text(text)
    return path


HEADER = "code,vin_a,vin_b,vres_a,vres_b,d_a,d_b,a0,a0_ss\n"
GOOD = "0,0.2,0.35,0.002,0.29,1,1,50,60\n1,0.2,0.35,0.002,0.30,1,1,400,900\n"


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
    r = Measurement(3, 0.20, 0.35, 0.01, 0.31, 1, 1, 600.0, 900.0)
    assert gain(r) == pytest.approx(2.0)


def test_dc_gain_is_the_smaller_signed():
    assert dc_gain(rec(3, a0=600.0, a0_ss=900.0)) == 600.0
    assert dc_gain(rec(3, a0=900.0, a0_ss=600.0)) == 600.0
    assert dc_gain(rec(3, a0=900.0, a0_ss=-600.0)) == -600.0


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
    {"a0_ss": 0.0}, {"a0_ss": -1412.0}, {"a0_ss": float("inf")},
    {"a0_ss": float("nan")},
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


def test_hole_below_the_bracket_takes_no_part():
    records = table("missing_code.csv")
    assert 3 not in [r.code for r in records]
    assert next_codes(records) == []
    assert select_code(records)[0] == select_code(table("best.csv"))[0] == 9


def test_hole_inside_the_bracket_fails():
    records = table("window_hole.csv")
    assert next_codes(records) == [6]
    with pytest.raises(TrimError, match=r"code 6, field code: missing"):
        select_code(records)


def test_garbled_cell_fails():
    with pytest.raises(TrimError, match=r"code 6, field a0: garbled value '1.2e2.5'"):
        table("garbled.csv")


@pytest.mark.parametrize("text, words", [
    ("code,vin_a,vin_b,vres_a,vres_b,d_a,d_b,a0_ss\n" + GOOD, "missing: \\['a0'\\]"),
    (HEADER.replace("\n", ",gain\n") + GOOD, "unknown: \\['gain'\\]"),
    (HEADER + GOOD + "1,0.2,0.35,0.002,0.31,1,1,900,900\n", "code 1, field code: measured twice"),
    (HEADER + GOOD + "16,0.2,0.35,0.002,0.31,1,1,900,900\n", "code 16, field code: outside"),
    (HEADER + GOOD.replace("1,1,400", "1,+1?,400"), "code 1, field d_b: garbled"),
    (HEADER + GOOD.replace("1,1,400", "1,2,400"), None),
    (HEADER + GOOD.replace("0.30", "nan"), "code 1, field vres_b: garbled"),
    (HEADER + GOOD.replace("1,1,400,900", "1,1,400"), "code 1, field a0_ss: empty cell"),
    (HEADER + GOOD.replace("1,1,400,900", "1,1,,900"), "code 1, field a0: empty cell"),
    (HEADER + GOOD.replace("400,900", "400,9e9e9"), "code 1, field a0_ss: garbled"),
    (HEADER + GOOD.replace("1,1,400,900", "1,1,400,900,7"), "garbled row"),
    (HEADER + "x,0.2,0.35,0.002,0.29,1,1,50,60\n", "field code: garbled"),
    ("code,vin_a,vin_b,vres_a,vres_b,d_a,d_b,a0\n" + GOOD, "missing: \\['a0_ss'\\]"),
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
                 "1,0.2,0.35,0.002,0.30,1,1,400,900\n0,0.2,0.35,0.002,0.29,1,1,50,60\n")
    records = load_table(path)
    assert [r.code for r in records] == [1, 0]
    assert records[0] == Measurement(1, 0.2, 0.35, 0.002, 0.30, 1, 1, 400.0, 900.0)


def test_equal_inputs_fail():
    with pytest.raises(TrimError, match="code 5"):
        gain(Measurement(5, 0.2, 0.2, 0.0, 0.1, 1, 1, 400.0, 400.0))


def test_every_case_table_loads_or_fails_as_documented():
    broken = {"missing_cell.csv", "garbled.csv"}
    for path in sorted(CASES.glob("*.csv")):
        assert path.read_text().startswith("#"), f"{path.name} has no comment header"
        if path.name in broken:
            with pytest.raises(TrimError):
                load_table(path)
        else:
            load_table(path)


# --- the small-signal gain (design review R1) ----------------------------------

def test_small_signal_negative_rejected():
    records = table("small_signal_negative.csv")
    r7 = next(r for r in records if r.code == 7)
    assert r7.a0 > 0 and r7.a0_ss < 0
    assert not is_valid(r7)
    assert abs(gain(r7) - 2) < abs(gain(next(r for r in records if r.code == 6)) - 2)
    code, r = select_code(records)
    assert code == 6 and dc_gain(r) == 640


# --- the search around the first invalid code -----------------------------------

@pytest.mark.parametrize("name, missing, best", [
    ("window_invalid_first.csv", [4], None),
    ("window_invalid_second.csv", [], 5),
    ("window_invalid_third.csv", [], 6),
    ("window_invalid_last.csv", [], 7),
    ("window_all_valid.csv", [9], None),
    ("window_low_end_above_2.csv", [5], None),
    ("window_hole.csv", [6], None),
])
def test_search_window(name, missing, best):
    records = table(name)
    assert next_codes(records) == missing
    if best is None:
        with pytest.raises(TrimError, match=rf"code {missing[0]}, field code: missing"):
            select_code(records)
    else:
        assert select_code(records)[0] == best


def test_search_completes_when_the_missing_codes_come():
    records = table("window_invalid_first.csv")
    added = records + [rec(4, 1.9930, 700, a0_ss=2100), rec(3, 1.9900, 500, a0_ss=900)]
    assert next_codes(added) == []
    assert select_code(added)[0] == 4


def test_search_below_an_above_2_low_end():
    records = table("window_low_end_above_2.csv")
    added = records + [rec(5, 1.9990, 400, a0_ss=600)]
    assert next_codes(added) == []
    assert select_code(added)[0] == 5          # |1.9990 - 2| < |2.0015 - 2|
    added = records + [rec(5, 1.9960, 400, a0_ss=600)]
    assert next_codes(added) == []
    assert select_code(added)[0] == 6          # code 6 stays nearest


def test_search_at_code_0():
    # code 0 invalid: complete, and the range is exhausted
    records = [rec(0, a0=-5.0), rec(1, a0=-6.0)]
    assert next_codes(records) == []
    with pytest.raises(RangeExhausted, match="code 0 is already invalid") as e:
        select_code(records)
    assert e.value.code is None        # no code to take
    # code 1 the first invalid, code 0 not measured: measure it
    assert next_codes([rec(1, a0=-6.0), rec(2, a0=-7.0)]) == [0]


def test_search_all_valid_to_15_exhausted():
    records = [rec(c, 1.90 + 0.005 * c) for c in range(12, 16)]
    assert next_codes(records) == []
    with pytest.raises(RangeExhausted, match="chosen code 15") as e:
        select_code(records)
    assert e.value.code == 15          # the end code the model bench takes


def test_search_order_does_not_matter():
    records = table("window_invalid_third.csv")
    for perm in itertools.permutations(records):
        assert next_codes(list(perm)) == []
        assert select_code(list(perm))[0] == 6
