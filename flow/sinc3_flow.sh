#!/usr/bin/env bash
# sinc3 through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, ihp-sg13g2, sg13g2_stdcell), then
# timed at the slow and the fast corner, one corner a session (flow/sinc3_sta.tcl).
#
#   flow/sinc3_flow.sh          from the project's root, or anywhere
#
# Work dirs go under $SIGNOFF_DIR (signoff's command bench sinc3_flow), else build/flow. Prints
#   route_violations      the detailed router's violations after its last iteration
#   setup_slack_slow_ns, hold_slack_fast_ns, setup_slack_fast_ns, hold_slack_slow_ns
#   area_um2              the standard cells' area (printed for the record)
# and the flow's wall and CPU time on stderr. A missing tool, a failed step, a missing report or a
# figure not read makes it exit non-zero (python/levsum/flowfig.py reads the figures).
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?sinc3_flow: FLOW_HOME (the stock OpenROAD flow) is not set}"
for tool in make openroad yosys python3; do
  command -v "$tool" > /dev/null || { echo "sinc3_flow: $tool is not installed" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "sinc3_flow: no Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 1; }

orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"
export SINC3_ROOT=$root

# the flow, timed (wall and CPU of make and all its children)
if ! ( cd "$orfs" && /usr/bin/time -f 'flow runtime: wall %e s, cpu %U s user + %S s system' -o "$work/flow_time.txt" \
       make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 finish ) \
       > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "sinc3_flow: the flow failed (log: $work/flow.log)" >&2
  exit 1
fi
cat "$work/flow_time.txt" >&2

results=$orfs/results/ihp-sg13g2/sinc3/base
logs=$orfs/logs/ihp-sg13g2/sinc3/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
export SINC3_RESULTS=$results RCX_RULES=$platform/rcx_patterns.rules

# one corner a session: slow with max RC, fast with min RC (about 11% from nominal)
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib; rc=1.11 ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib; rc=0.89 ;;
  esac
  if ! SINC3_CORNER=$corner SINC3_LIB=$lib SINC3_RC=$rc \
       openroad -no_init -no_splash -exit "$root/flow/sinc3_sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -20 "$work/sta_$corner.log" >&2
    echo "sinc3_flow: timing at $corner failed (log: $work/sta_$corner.log)" >&2
    exit 1
  fi
done

python3 "$root/python/levsum/flowfig.py" --route "$logs/5_2_route.log" --metrics "$logs/5_2_route.json" \
  --sta "$work/sta_slow.log" "$work/sta_fast.log" --report "$logs/6_report.json"
