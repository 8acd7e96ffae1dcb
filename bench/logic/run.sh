#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic/run}
status=0

fail() {
  echo "rtl: $*" >&2
  status=1
}

mkdir -p "$work" && cd "$work" || { echo "rtl: cannot work in $work" >&2; exit 1; }

# A parent make's jobserver must not reach Verilator's own build, which runs
# two jobs.
unset MAKEFLAGS MFLAGS MAKELEVEL

# TOOLS
for tool in verilator iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || { echo "rtl: $tool not found" >&2; exit 1; }
done

# figure line NAME from LOG, printed when it is there exactly once
figure() {
  lines=$(grep -E "^$1 = [0-9]+\$" "$2")
  if [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ]; then
    printf '%s\n' "$lines"
  else
    fail "no single line '$1 = N' in $2"
  fi
}

# SELF-CHECKING BENCH (VERILATOR)
# Register values at time zero come from Verilator's random reset with a
# fixed seed, and the cases from the bench's own fixed-seed generator.
rm -rf verilator
if verilator --binary --timing -Wall -j 2 --timescale 1ns/1ps \
     --x-assign unique --x-initial unique \
     --top-module schwa_cal_tb -o schwa_cal_tb --Mdir verilator \
     "$root/rtl/schwa_cal.sv" "$root/bench/logic/schwa_cal_tb.sv" > verilator_build.log 2>&1; then
  if ./verilator/schwa_cal_tb +verilator+seed+11 +verilator+rand+reset+2 > schwa_cal_tb.log 2>&1; then
    grep '^FAIL' schwa_cal_tb.log | head -40 >&2
    figure failures schwa_cal_tb.log
  else
    tail -20 schwa_cal_tb.log >&2
    fail "the Verilator bench stopped before its end"
  fi
else
  tail -30 verilator_build.log >&2
  fail "the Verilator build failed"
fi

# RESET TEST (ICARUS)
# schwa_cal carries no timescale of its own and has no delays, so Icarus's
# warning about the default unit is left out.
rm -f schwa_cal_reset_tb.vvp
if iverilog -g2012 -Wall -Wno-timescale -o schwa_cal_reset_tb.vvp \
     "$root/rtl/schwa_cal.sv" "$root/bench/logic/schwa_cal_reset_tb.sv" > iverilog_build.log 2>&1; then
  if vvp -n schwa_cal_reset_tb.vvp > schwa_cal_reset_tb.log 2>&1; then
    grep '^unknown' schwa_cal_reset_tb.log | head -20 >&2
    figure x_after_reset schwa_cal_reset_tb.log
  else
    tail -20 schwa_cal_reset_tb.log >&2
    fail "the Icarus reset test stopped before its end"
  fi
else
  cat iverilog_build.log >&2
  fail "the Icarus build failed"
fi

exit $status
