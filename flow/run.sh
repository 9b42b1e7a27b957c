#!/usr/bin/env bash
# ==============================================================================
# run.sh  -  gain register through the stock ORFS flow
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/gain_ctrl/base
reports=$work/reports/ihp-sg13g2/gain_ctrl/base

fail() {
  echo "flow: $1" >&2
  [ -f "${2:-}" ] && tail -n 30 "$2" >&2
  exit 1
}

# tools
[ -d "${FLOW_HOME:-}" ] || fail "FLOW_HOME does not name the OpenROAD flow"
platform=$FLOW_HOME/platforms/ihp-sg13g2
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# Yosys' ABC can hang when TMPDIR is a long path, as a run folder's can be.
export TMPDIR=/tmp

# place and route
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" finish \
  > "$work/flow.log" 2>&1 || fail "the flow stopped" "$work/flow.log"

# layout DRC
# The global density rules are left out: they judge a whole chip after fill, which a
# 120 um block can never meet alone.
klayout -b -r "$platform/drc/sg13g2_minimal.lydrc" -rd in_gds="$results/6_final.gds" \
  -rd report_file="$work/drc.lyrdb" -rd densityRules=false -rd threads=1 \
  > "$work/drc.log" 2>&1 || fail "KLayout DRC stopped" "$work/drc.log"

# timing at both corners, antenna and routing
FLOW_RESULTS=$results \
FLOW_SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
FLOW_FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
FLOW_SDC=$root/flow/gain_ctrl.sdc \
  openroad -exit -no_init -no_splash flow/report.tcl > "$work/report.log" 2>&1 \
  || fail "the timing report stopped" "$work/report.log"

python3 scripts/flow_report.py --timing "$work/report.log" --route-drc "$reports/5_route_drc.rpt" \
  --klayout-drc "$work/drc.lyrdb"
