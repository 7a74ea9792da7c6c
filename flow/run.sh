#!/usr/bin/env bash
# ============================================================================
# run.sh : trim logic through the stock OpenROAD flow
# ============================================================================
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
export TMPDIR=/tmp

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

platform=sky130hd
design=maavr_trim
results=$work/results/$platform/$design/base
flow_log=$work/flow.log
figures=$work/figures.txt

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# The stock flow rebuilds by file dates and misses a changed config.mk, so
# every run starts from nothing.
rm -rf "$work"/{logs,objects,reports,results}/$platform/$design "$figures"

flow_make=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
           WORK_HOME="$work" NUM_CORES=2)

if ! "${flow_make[@]}" finish > "$flow_log" 2>&1; then
  tail -n 40 "$flow_log" >&2
  echo "run.sh: the flow failed, see $flow_log" >&2
  exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Each corner is timed with the very Liberty that the flow repaired against.
flow_variable() {
  local line
  line=$("${flow_make[@]}" -s "print-$1")
  echo "${line#"$1": }"
}

declare -A corner_lib=(
  [slow]=$(flow_variable SLOW_LIB_FILES)
  [fast]=$(flow_variable FAST_LIB_FILES)
  [typical]=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
)
for corner in slow fast typical; do
  if [[ ! -f ${corner_lib[$corner]} ]]; then
    echo "run.sh: no Liberty file for the $corner corner (${corner_lib[$corner]})" >&2
    exit 1
  fi
done

for corner in slow fast typical; do
  if ! REPORT_CORNER=$corner LIB_FILE=${corner_lib[$corner]} \
      FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
      SDC_FILE=$root/flow/constraint.sdc DRC_REPORT=$work/final_drc.rpt \
      FIGURES_FILE=$figures \
      openroad -no_init -no_splash -exit "$root/flow/report.tcl" \
      > "$work/report_$corner.log" 2>&1; then
    tail -n 40 "$work/report_$corner.log" >&2
    echo "run.sh: no figures at the $corner corner, see $work/report_$corner.log" >&2
    exit 1
  fi
done

for name in violations setup_slack_slow_ns hold_slack_slow_ns \
    setup_slack_fast_ns hold_slack_fast_ns leakage_nw; do
  if ! grep -q "^$name = " "$figures"; then
    echo "run.sh: $name is missing from $figures" >&2
    exit 1
  fi
done

cat "$figures"
