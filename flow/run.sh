#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh   stock OpenROAD flow of sar_trim, violations and slack
# ---------------------------------------------------------------------------
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)

# OpenROAD-flow-scripts, where the machine puts it unless FLOW_HOME says
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "no OpenROAD flow in $FLOW_HOME" >&2; exit 1; }

# Work folder
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR
else
  work=$(mktemp -d)
  echo "flow products in $work" >&2
fi
cd "$work"
results=$work/results/ihp-sg13g2/sar_trim/base
logs=$work/logs/ihp-sg13g2/sar_trim/base

# The flow runs from the work folder, because its finish step writes a
# scratch file into the current folder.
orfs() {
  make --no-print-directory --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

fail() {
  echo "$1" >&2
  exit 1
}

number() {
  [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$1 is not a number: '$2'"
}

# Synthesis to finish
if ! orfs finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  fail "the flow failed, log in $work/flow.log"
fi

# Route violations
violations=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
count = metrics["detailedroute__route__drc_errors"]
if type(count) is not int or count < 0:
    sys.exit(f"route violations read as {count!r}")
print(count)
PYTHON
) || fail "no route violation count in $logs/5_2_route.json"
number route_violations "$violations"
echo "route_violations = $violations"

# Slack at each corner
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  libraries=$(orfs "print-$variable" | sed -n "s/^$variable: //p")
  [ -n "$libraries" ] || fail "no Liberty for the $corner corner"

  if ! CORNER_NAME=$corner CORNER_LIB_FILES=$libraries RESULTS_DIR=$results \
       SDC_FILE=$flow_dir/constraint.sdc \
       openroad -no_init -no_splash -threads 2 -exit "$flow_dir/slack.tcl" \
       > "slack_$corner.log" 2>&1; then
    tail -n 20 "slack_$corner.log" >&2
    fail "timing at the $corner corner failed, log in $work/slack_$corner.log"
  fi

  setup=$(sed -n 's/^setup_slack_ns = //p' "slack_$corner.log")
  hold=$(sed -n 's/^hold_slack_ns = //p' "slack_$corner.log")
  number "setup slack at $corner" "$setup"
  number "hold slack at $corner" "$hold"
  slack=$(awk -v a="$setup" -v b="$hold" 'BEGIN { printf "%.4f", (a < b) ? a : b }')
  echo "slack_${corner}_ns = $slack"
done
