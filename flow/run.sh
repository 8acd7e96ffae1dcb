#!/bin/sh
set -eu

fail() {
  echo "flow: $*" >&2
  exit 1
}

root=$(pwd)
flow=$root/flow
run=${SIGNOFF_DIR:-$root/build/flow/run}
mkdir -p "$run"
run=$(cd "$run" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f "$root/rtl/schwa_cal.sv" ] || fail "rtl/schwa_cal.sv is missing"

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp
export WORK_HOME="$run"
# The stock flow's Makefile fails under a parent make's -j, so it gets none.
orfs() {
  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" "$@"
}
results=$run/results/ihp-sg13g2/schwa_cal/base
logs=$run/logs/ihp-sg13g2/schwa_cal/base
start=$(date +%s)

# RTL TO GDS
rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects" "$run/drc"
if ! orfs finish > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  fail "the flow stopped, see $run/flow.log"
fi
for file in 6_final.gds 6_final.v 6_final.spef; do
  [ -s "$results/$file" ] || fail "$file is missing"
done

# ROUTER AND ANTENNA VIOLATIONS
metric() {
  python3 - "$1" "$2" <<'PYTHON'
import json, sys
value = json.load(open(sys.argv[1]))[sys.argv[2]]
if not isinstance(value, int) or value < 0:
    sys.exit(f"{sys.argv[2]} reads {value!r}")
print(value)
PYTHON
}
router=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors) || fail "no router DRC count"
antenna=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets) || fail "no antenna count"

# KLAYOUT DRC
# The kit's deck without density rules, because fill is added on the chip and
# a bare block fails every minimum density.
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
  --path="$results/6_final.gds" --topcell=schwa_cal --run_dir="$run/drc" \
  --mp=1 --no_density --disable_extra_rules > "$run/drc.log" 2>&1 || true
database=$run/drc/6_final_schwa_cal_main.lyrdb
grep -q '<report-database>' "$database" 2>/dev/null || fail "no KLayout DRC database, see $run/drc.log"
klayout=$(grep -c '<item>' "$database" || true)

# TIMING
for corner in slow fast; do
  libraries=$(orfs print-$(echo $corner | tr a-z A-Z)_LIB_FILES | sed -n 's/^[A-Z_]*: //p')
  [ -n "$libraries" ] || fail "no Liberty files for the $corner corner"
  CORNER_LIBS=$libraries RESULTS=$results SCHWA_SDC=$flow/schwa_cal.sdc \
    sta -no_init -exit "$flow/corner.tcl" > "$run/timing_$corner.rpt" 2>&1 ||
    fail "OpenSTA stopped at the $corner corner, see $run/timing_$corner.rpt"
  if grep -E '^(Warning|Error)' "$run/timing_$corner.rpt" >&2; then
    fail "OpenSTA warned at the $corner corner"
  fi
  grep -q '^Found 0 unannotated drivers' "$run/timing_$corner.rpt" &&
    grep -q '^Found 0 partially unannotated drivers' "$run/timing_$corner.rpt" ||
    fail "the SPEF misses nets at the $corner corner"
done

slack() {
  awk '
    /^worst slack (max|min) -?[0-9.]+$/ { found++; if (found == 1 || $4 + 0 < worst + 0) worst = $4 }
    END { if (found != 2) exit 1; print worst }
  ' "$run/timing_$1.rpt"
}
slow=$(slack slow) || fail "no setup and hold slack at the slow corner"
fast=$(slack fast) || fail "no setup and hold slack at the fast corner"

# FIGURES
cells=$(metric "$logs/6_report.json" finish__design__instance__count__stdcell) || fail "no cell count"
die=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["finish__design__die__area"])' "$logs/6_report.json") ||
  fail "no die area"
echo "router $router, antenna $antenna and KLayout $klayout violations, $cells cells without fill, die $die um2"
echo "wall time $(( $(date +%s) - start )) s"
echo "violations = $(( router + antenna + klayout ))"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
