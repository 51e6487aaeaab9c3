#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
for var in FLOW_HOME PDK_ROOT; do
  [ -n "${!var:-}" ] || { echo "flow: $var is not set"; exit 1; }
done
for tool in make openroad yosys klayout python3; do
  command -v $tool >/dev/null || { echo "flow: $tool is not on this machine"; exit 1; }
done
export VBR_ROOT=$root
# at most 2 cores, as in CI
export NUM_CORES=2
# abc hangs where TERM is unset and TMPDIR is long
export TMPDIR=/tmp
export HOME=${HOME:-$work}
export QT_QPA_PLATFORM=offscreen

rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$SECONDS
# synthesis to finish. The flow's `make lvs` fails as installed (KLayout can't read the
# platform's CDL: a pin count mismatch at sky130_fd_sc_hd__macro_sparecell), so it is left out.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    finish > flow.log 2>&1; then
  tail -n 40 flow.log
  echo "flow: the ORFS flow failed (build/flow/flow.log)"
  exit 1
fi
echo "flow: synthesis to finish in $((SECONDS - start)) s"

# the routed block at both corners, each with its own extraction
reports=$work/reports/sky130hd/vbr_selftest/base
logs=$work/logs/sky130hd/vbr_selftest/base
if ! openroad -no_init -exit -threads "$NUM_CORES" "$root/flow/sta.tcl" > sta.log 2>&1; then
  tail -n 40 sta.log
  echo "flow: timing of 6_final.odb failed (build/flow/sta.log)"
  exit 1
fi
grep -E '^(die|core|cells) ' sta.log | grep -v ' = ' || { echo "flow: no size or cell count in build/flow/sta.log"; exit 1; }
python3 "$root/flow/figures.py" sta.log "$logs/5_2_route.log" "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"
echo "flow: $((SECONDS - start)) s in all"
