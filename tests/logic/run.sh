#!/bin/sh
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/rtl"

# make test-logic compiles the testbench with the RTL source list
[ -f "$build/elmis_ctrl_tb.vvp" ] || { echo "FAIL missing $build/elmis_ctrl_tb.vvp (run make test-logic)"; exit 1; }

vvp -n "$build/elmis_ctrl_tb.vvp" > "$build/elmis_ctrl_tb.log" 2>&1
status=$?
grep -v '^\$finish\|finish called' "$build/elmis_ctrl_tb.log"
[ "$status" -eq 0 ] || exit 1

last=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/elmis_ctrl_tb.log" | tail -n 1)
case "$last" in
  *" passed, 0 failed") exit 0 ;;
  *) exit 1 ;;
esac
