#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# mdac_ctrl: the kit's stock OpenROAD flow, then OpenSTA at slow and at fast
# ---------------------------------------------------------------------------
# Prints route_violations, setup_slack_ns, hold_slack_ns (worst of slow and
# fast, derate applied) and derate_pct (read back from OpenSTA's own SDC).
# Works in $SIGNOFF_DIR/orfs, or build/flow when SIGNOFF_DIR is unset.
# Exits non-zero when a step fails or a figure can't be read.

set -euo pipefail

# ---- paths -------------------------------------------------------------------
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}
WORK=${WORK:-$ROOT/build/flow}
KIT_LIB=${PDK_ROOT:?PDK_ROOT unset}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
LIBS="slow:$KIT_LIB/sg13g2_stdcell_slow_1p08V_125C.lib fast:$KIT_LIB/sg13g2_stdcell_fast_1p32V_m40C.lib"

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

# ---- tools -------------------------------------------------------------------
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME unset or holds no ORFS Makefile"
for t in make yosys openroad sta python3; do
  command -v "$t" > /dev/null || fail "$t not found"
done

# ---- flow: synthesis to the routed, filled design ----------------------------
rm -rf "$WORK"
mkdir -p "$WORK"
t0=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
     WORK_HOME="$WORK" MDAC_ROOT="$ROOT" NUM_CORES=1 finish \
     > "$WORK/make.log" 2>&1 || { tail -n 30 "$WORK/make.log" >&2; fail "ORFS make failed (log $WORK/make.log)"; }
echo "flow/run.sh: ORFS took $(( $(date +%s) - t0 )) s" >&2

RES=$WORK/results/ihp-sg13g2/mdac_ctrl/base
LOG=$WORK/logs/ihp-sg13g2/mdac_ctrl/base
for f in "$RES/6_final.v" "$RES/6_final.spef" "$LOG/5_2_route.log"; do
  [ -s "$f" ] || fail "missing $f"
done

# ---- route violations: the detailed router's final count ---------------------
viol=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$LOG/5_2_route.log" | tail -n 1)
[ -n "$viol" ] || fail "no violation count in $LOG/5_2_route.log"

# ---- OpenSTA, one corner at a time -------------------------------------------
for pair in $LIBS; do
  corner=${pair%%:*}; lib=${pair#*:}
  [ -s "$lib" ] || fail "missing Liberty $lib"
  cat > "$WORK/sta_$corner.tcl" <<TCL
read_liberty $lib
read_verilog $RES/6_final.v
link_design mdac_ctrl
read_spef $RES/6_final.spef
read_sdc $ROOT/flow/constraint.sdc
set_propagated_clock [all_clocks]
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
write_sdc -no_timestamp $WORK/sta_$corner.sdc
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "sta_setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "sta_hold [sta::format_time [sta::worst_slack_cmd min] 4]"
TCL
  sta -no_init -no_splash -exit "$WORK/sta_$corner.tcl" > "$WORK/sta_$corner.log" 2>&1 \
    || fail "OpenSTA failed at $corner (log $WORK/sta_$corner.log)"
  if grep -E '^(Error|Warning|\[ERROR|\[WARNING)' "$WORK/sta_$corner.log" >&2; then
    fail "OpenSTA reported the lines above at $corner"
  fi
done

# ---- figures -----------------------------------------------------------------
python3 - "$WORK" "$viol" <<'PY'
import re, sys
work, viol = sys.argv[1], int(sys.argv[2])
setup, hold, derate = [], [], []
for corner in ("slow", "fast"):
    log = open(f"{work}/sta_{corner}.log").read()
    s = re.findall(r"^sta_setup (\S+)$", log, re.M)
    h = re.findall(r"^sta_hold (\S+)$", log, re.M)
    if len(s) != 1 or len(h) != 1:
        sys.exit(f"flow/run.sh: no slack lines in sta_{corner}.log")
    setup.append(float(s[0])); hold.append(float(h[0]))
    # the derate as OpenSTA holds it, from its own SDC: late above 1, early below
    sdc = open(f"{work}/sta_{corner}.sdc").read()
    late = [float(v) for v in re.findall(r"set_timing_derate\b[^\n]*-late[^\n]*?\s([0-9.]+)\s*$", sdc, re.M)]
    early = [float(v) for v in re.findall(r"set_timing_derate\b[^\n]*-early[^\n]*?\s([0-9.]+)\s*$", sdc, re.M)]
    if not late or not early:
        sys.exit(f"flow/run.sh: no set_timing_derate in sta_{corner}.sdc")
    derate.append(100 * min(min(late) - 1, 1 - max(early)))
    print(f"flow/run.sh: {corner}: setup {s[0]} ns, hold {h[0]} ns, derate {derate[-1]:.2f} %", file=sys.stderr)
print(f"route_violations = {viol}")
print(f"setup_slack_ns = {min(setup):.4f}")
print(f"hold_slack_ns = {min(hold):.4f}")
print(f"derate_pct = {min(derate):.2f}")
PY
echo "flow/run.sh: whole script $(( $(date +%s) - t0 )) s" >&2
