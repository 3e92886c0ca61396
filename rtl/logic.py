# ---------------------------------------------------------------------------
# logic: runner of the stage logic's two Icarus benches
# ---------------------------------------------------------------------------
# Compiles and runs the self-checking bench around the stage model
# (rtl/tb_mdac_ctrl.sv) and the reset test (rtl/tb_reset.sv) in $SIGNOFF_DIR,
# or build/logic when it is unset, and prints their figures:
#   failures = N         mismatches of the self-checking bench
#   reset_unknowns = N   output bits x or z after reset
# Exits non-zero when Icarus is missing, a compile or a run fails, vvp reports
# an error, or a figure line is missing or unparsed.

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# bench: (sources, figure); sources from the project's root
BENCHES = {
    "tb_mdac_ctrl": (["rtl/mdac_ctrl.sv", "model/mdac_stage.sv", "rtl/tb_mdac_ctrl.sv"], "failures"),
    "tb_reset": (["rtl/mdac_ctrl.sv", "rtl/tb_reset.sv"], "reset_unknowns"),
}

ERROR_LINE = re.compile(r"\b(error|fatal)\b", re.IGNORECASE)
DIAGNOSTIC = re.compile(r"^(FAIL|UNKNOWN) ")


class BenchError(Exception):
    """A bench that could not run or whose output can't be read."""


def parse_figure(text, name):
    """The one 'name = N' line of a bench's output, N a whole number."""
    lines = [ln for ln in text.splitlines() if ln.split("=")[0].strip() == name]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {name}, not one")
    m = re.fullmatch(rf"\s*{re.escape(name)} = (\d+)\s*", lines[0])
    if not m:
        raise BenchError(f"unparsed figure line: {lines[0]!r}")
    return int(m.group(1))


def check_errors(text, what):
    """Raise when a simulator's output holds an error or a fatal line."""
    bad = [ln for ln in text.splitlines() if ERROR_LINE.search(ln)]
    if bad:
        raise BenchError(f"{what} reports: " + " | ".join(bad[:5]))


def run(cmd, folder, log):
    """Run cmd in folder, its output to log; raise on a non-zero exit."""
    tool = shutil.which(cmd[0])
    if tool is None:
        raise BenchError(f"{cmd[0]} not found")
    p = subprocess.run(cmd, cwd=folder, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, log), "w") as f:
        f.write(p.stdout)
    if p.returncode != 0:
        raise BenchError(f"{' '.join(cmd)} exited {p.returncode}: "
                         + " | ".join(p.stdout.splitlines()[-5:]))
    return p.stdout


def run_bench(name, folder):
    """Compile and run one bench; its figure."""
    sources, figure = BENCHES[name]
    paths = [os.path.join(ROOT, s) for s in sources]
    for p in paths:
        if not os.path.isfile(p):
            raise BenchError(f"missing source {p}")
    out = run(["iverilog", "-g2012", "-o", f"{name}.vvp", *paths], folder, f"{name}.iverilog.log")
    check_errors(out, "iverilog")
    out = run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")
    check_errors(out, "vvp")
    for ln in out.splitlines():
        if DIAGNOSTIC.match(ln):
            print(ln, file=sys.stderr)
    return figure, parse_figure(out, figure)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    try:
        figures = [run_bench(b, folder) for b in BENCHES]
    except BenchError as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
