#!/bin/sh
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root" || exit 1

# make test-cosim builds the wrapper with the RTL source list
[ -f build/rtl/elmis_ctrl.vvp ] || { echo "FAIL missing build/rtl/elmis_ctrl.vvp (run make rtl)"; exit 1; }

# ngspice hangs instead of failing when d_cosim cannot load its model
timeout 600 ngspice -b tests/cosim/elmis_ctrl_smoke.sp > build/rtl/elmis_ctrl_smoke.log 2>&1
status=$?
grep -E '^[a-z_0-9]+ = |^(PASS|FAIL)' build/rtl/elmis_ctrl_smoke.log
[ "$status" -eq 0 ] || exit 1
grep -q '^PASS elmis_ctrl d_cosim smoke test' build/rtl/elmis_ctrl_smoke.log
