#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/midca_seq/base
reports=$work/reports/sky130hd/midca_seq/base
logs=$work/logs/sky130hd/midca_seq/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd

fail() {
  echo "flow: $*" >&2
  exit 1
}

rm -rf "$work"
mkdir -p "$work"

# Yosys keeps a history file in the state folder, which would be in HOME.
export XDG_STATE_HOME=$work/state

# The kit's DRC deck asks for four threads.
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/drc.lydrc"
grep -qx 'threads(1)' "$work/drc.lydrc" || fail "the DRC deck no longer sets threads(4)"

# STOCK FLOW
# config.mk puts every output of the flow under build/flow.
for target in finish drc; do
  (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    KLAYOUT_DRC_FILE="$work/drc.lydrc" "$target") >> "$work/flow.log" 2>&1 ||
    { tail -n 30 "$work/flow.log" >&2; fail "make $target failed, see build/flow/flow.log"; }
done

# ONE CORNER AT A TIME
sta() {
  local check=$1 corner=$2
  FIGURES_CHECK=$check FIGURES_LIBERTY=${liberty}__$corner.lib FIGURES_RESULTS=$results \
    FIGURES_REPORT=$work/$check.rpt \
    openroad -exit -no_init -threads 2 "$root/flow/figures.tcl" > "$work/$check.log" 2>&1 ||
    { tail -n 20 "$work/$check.log" >&2; fail "$check at $corner failed, see build/flow/$check.log"; }
}
sta setup ss_100C_1v60
sta hold ff_n40C_1v95
sta power tt_025C_1v80

# FIGURES
python3 "$root/scripts/flow_figures.py" \
  --route "$logs/5_2_route.json" \
  --drc "$reports/6_drc.lyrdb" \
  --setup "$work/setup.rpt" \
  --hold "$work/hold.rpt" \
  --power "$work/power.rpt"
