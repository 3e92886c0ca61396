# ---------------------------------------------------------------------------
# test_states: niala-mdac, tests of the stage-state reader of the trim bench
# ---------------------------------------------------------------------------
"""Tests of the reader of a transient's whole state (trim/bench.py,
read_states) on small binary raw files written here."""

import struct

import pytest

from trim.bench import BenchError, read_states


def raw(path, names, rows):
    """An ngspice-style binary raw file: names (name, type), rows of values."""
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis",
            "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{n}\t{t}" for k, (n, t) in enumerate(names)]
    text = "\n".join(head) + "\nBinary:\n"
    body = b"".join(struct.pack(f"<{len(r)}d", *r) for r in rows)
    path.write_bytes(text.encode() + body)
    return path


NAMES = [("time", "time"), ("v(xdut.vxp)", "voltage"), ("v(voutp)", "voltage"),
         ("v(xld.vxp)", "voltage"), ("v(xdut.xamp.n1#si)", "voltage"),
         ("i(vdd)", "current")]
ROWS = [(0.0, 0.40, 0.50, 0.1, 9.0, 1e-3),
        (1e-9, 0.50, 0.70, 0.2, 9.0, 2e-3),
        (3e-9, 0.70, 0.30, 0.3, 9.0, 3e-3)]


def test_interpolates_the_stage_nodes_only(tmp_path):
    p = raw(tmp_path / "s.raw", NAMES, ROWS)
    s = read_states(str(p), [0.5e-9, 2e-9])
    assert set(s[0.5e-9]) == {"xdut.vxp", "voutp"}
    assert s[0.5e-9]["xdut.vxp"] == pytest.approx(0.45)
    assert s[2e-9]["voutp"] == pytest.approx(0.50)
    assert not p.exists()          # read once, then removed


def test_time_outside_the_run_fails(tmp_path):
    p = raw(tmp_path / "s.raw", NAMES, ROWS)
    with pytest.raises(BenchError):
        read_states(str(p), [4e-9])


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        read_states(str(tmp_path / "none.raw"), [0.0])


def test_short_data_fails(tmp_path):
    p = raw(tmp_path / "s.raw", NAMES, ROWS)
    p.write_bytes(p.read_bytes()[:-8])
    with pytest.raises(BenchError):
        read_states(str(p), [0.0])


def test_garbled_header_fails(tmp_path):
    p = tmp_path / "s.raw"
    p.write_bytes(b"Title: test\nNo. Variables: x\nBinary:\n" + b"\0" * 16)
    with pytest.raises(BenchError):
        read_states(str(p), [0.0])


def test_no_stage_node_fails(tmp_path):
    names = [("time", "time"), ("v(xld.vxp)", "voltage")]
    p = raw(tmp_path / "s.raw", names, [(0.0, 0.1), (1e-9, 0.2)])
    with pytest.raises(BenchError):
        read_states(str(p), [0.0])
