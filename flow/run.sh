#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kits}"
export TMPDIR=/tmp

orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

setting() {
    orfs -s "print-$1" | sed -n "s|^$1: ||p"
}

fail() {
    echo "flow: $1" >&2
    exit 1
}

# The work folder starts empty every run because the flow does not rebuild on a change of config.mk.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# FLOW
if ! orfs > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "the flow stopped, see $work/flow.log"
fi

# FIGURES
export FLOW_RESULTS=$(setting RESULTS_DIR)
export FLOW_REPORTS=$(setting REPORTS_DIR)
export FLOW_SDC=$root/flow/constraint.sdc
for corner in slow fast; do
    library=$(setting "${corner^^}_LIB_FILES")
    [ -f "$library" ] || fail "no $corner library ($library)"
    FLOW_LIB=$library openroad -exit -no_init -threads 1 "$root/flow/slack.tcl" > "slack_$corner.log" 2>&1 \
        || fail "timing at the $corner library stopped, see $work/slack_$corner.log"
done
openroad -exit -no_init -threads 2 "$root/flow/checks.tcl" > checks.log 2>&1 \
    || fail "the DRC and antenna check stopped, see $work/checks.log"

cd "$root"
python3 -m measure.flow --slow "$work/slack_slow.log" --fast "$work/slack_fast.log" --checks "$work/checks.log"
