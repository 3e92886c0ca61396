# ---------------------------------------------------------------------------
# test_logic: niala-mdac, tests of the logic runner and the reset test
# ---------------------------------------------------------------------------
"""Tests of the logic runner's figure parsing, and of the reset test on the RTL."""

import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("logic", ROOT / "rtl" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


# --- figure lines -----------------------------------------------------------

def test_figure_read_as_printed():
    assert logic.parse_figure(case("logic_ok.log"), "failures") == 3


def test_figure_of_other_name_absent():
    with pytest.raises(logic.BenchError):
        logic.parse_figure(case("logic_ok.log"), "reset_unknowns")


@pytest.mark.parametrize("name", ["logic_missing.log", "logic_garbled.log", "logic_twice.log"])
def test_bad_figure_line_fails(name):
    with pytest.raises(logic.BenchError):
        logic.parse_figure(case(name), "failures")


def test_negative_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_figure("failures = -1\n", "failures")


# --- simulator errors -------------------------------------------------------

def test_fatal_line_fails():
    with pytest.raises(logic.BenchError):
        logic.check_errors(case("logic_fatal.log"), "vvp")


def test_clean_output_passes():
    logic.check_errors(case("logic_ok.log"), "vvp")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run(["no-such-simulator-xyz"], tmp_path, "x.log")


# --- reset test on the RTL and on a copy without d's reset ----------------------

def reset_unknowns(tmp_path, rtl_text):
    rtl = tmp_path / "mdac_ctrl.sv"
    rtl.write_text(rtl_text)
    subprocess.run(["iverilog", "-g2012", "-o", "r.vvp", str(rtl), str(ROOT / "rtl" / "tb_reset.sv")],
                   cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "-n", "r.vvp"], cwd=tmp_path, check=True,
                         stdout=subprocess.PIPE, text=True).stdout
    return logic.parse_figure(out, "reset_unknowns")


def test_reset_test_passes_the_rtl(tmp_path):
    assert reset_unknowns(tmp_path, (ROOT / "rtl" / "mdac_ctrl.sv").read_text()) == 0


def test_reset_test_counts_d_without_reset(tmp_path):
    text = (ROOT / "rtl" / "mdac_ctrl.sv").read_text()
    slip = text.replace("if (!rst_n) d <= 2'b01;", "if (1'b0) d <= 2'b01;")
    assert slip != text
    assert reset_unknowns(tmp_path, slip) == 12      # 2 bits at 6 instants
