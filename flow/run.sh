#!/usr/bin/env bash
# ============================================================================
# run.sh  Stock OpenROAD flow of the control, slack and violations
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
home=$PWD
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

folder=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
orfs=$folder/orfs
results=$orfs/results/sky130hd/sar_ctrl/base
reports=$orfs/reports/sky130hd/sar_ctrl/base
hd_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
mkdir -p "$folder"

# Read one figure from a log, or stop
figure() {
  local value
  value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$2" | tail -1)
  if [[ -z $value ]]; then
    echo "error: no $1 in $2" >&2
    exit 1
  fi
  echo "$value"
}

# ---------------------------------------------------------------- flow
# The stock flow from synthesis to the final report. LVS is never asked for,
# because the flow's own LVS deck does not run as installed. Every step
# stays in the bench's process group (timeout --foreground), so that
# stopping the bench stops the flow too.
rm -rf "$orfs"
start=$SECONDS
if ! timeout --foreground 1800 make -C "$FLOW_HOME" DESIGN_CONFIG="$home/flow/config.mk" \
     WORK_HOME="$orfs" EMBRANGER_HOME="$home" finish > "$folder/flow.log" 2>&1; then
  tail -40 "$folder/flow.log" >&2
  echo "error: the flow stopped, see $folder/flow.log" >&2
  exit 1
fi
echo "flow took $((SECONDS - start)) s"
for file in 6_final.odb 6_final.v 6_final.spef; do
  test -s "$results/$file" || { echo "error: no $results/$file" >&2; exit 1; }
done

# ---------------------------------------------------------------- slack
# One session for each corner, with only that corner's Liberty loaded
declare -A library=([slow]=sky130_fd_sc_hd__ss_n40C_1v60 [fast]=sky130_fd_sc_hd__ff_n40C_1v95)
for corner in slow fast; do
  log=$folder/sta_$corner.log
  RESULTS_DIR=$results CORNER_LIB=$hd_lib/${library[$corner]}.lib EMBRANGER_HOME=$home \
    timeout --foreground 600 openroad -exit -no_init flow/corner_sta.tcl > "$log" 2>&1 \
    || { tail -20 "$log" >&2; echo "error: timing at $corner stopped" >&2; exit 1; }
  setup=$(figure setup_slack_ns "$log")
  hold=$(figure hold_slack_ns "$log")
  printf -v "setup_$corner" '%s' "$setup"
  printf -v "hold_$corner" '%s' "$hold"
done

# ---------------------------------------------------------------- routing
log=$folder/routing.log
RESULTS_DIR=$results REPORTS_DIR=$reports \
  timeout --foreground 600 openroad -exit -no_init flow/routing.tcl > "$log" 2>&1 \
  || { tail -20 "$log" >&2; echo "error: routing counts stopped" >&2; exit 1; }
signal_nets=$(figure signal_nets "$log")
drc=$(figure drc_markers "$log")
antenna=$(figure antenna_nets "$log")
unrouted=$(figure unrouted_nets "$log")
if (( signal_nets == 0 )); then
  echo "error: the routed result holds no signal net" >&2
  exit 1
fi

echo "signal_nets = $signal_nets"
echo "drc_markers = $drc"
echo "antenna_nets = $antenna"
echo "unrouted_nets = $unrouted"
echo "violations = $((drc + antenna + unrouted))"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
