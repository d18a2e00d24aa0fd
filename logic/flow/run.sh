#!/bin/bash
set -euo pipefail

# beitone's flow by default; beitone_diff's is run as: run.sh logic/flow_diff build/flow_diff flow-diff
flow=${1:-logic/flow}
build=${2:-build/flow}
target=${3:-flow}

root=$PWD
work=$root/$build
design=ihp-sg13g2/sequencer/base
results=$work/results/$design

fail() {
    tail -n 30 "$2" >&2
    echo "flow: $1, log in $2" >&2
    exit 1
}

# fresh run of the stock flow
rm -rf "$work"/{objects,logs,reports,results}/$design "$work"/sta.* "$work"/enable_delays.spice
mkdir -p "$work"
start=$SECONDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/$flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
    NUM_CORES="${NUM_CORES:-2}" > "$work/flow.log" 2>&1 || fail "the OpenROAD flow failed" "$work/flow.log"
echo "flow_minutes = $(( (SECONDS - start) / 60 )).$(( (SECONDS - start) % 60 * 10 / 60 ))"

# timing, arrivals and power at slow, typical and fast
FLOW_RESULTS=$results STA_REPORT=$work/sta.rpt openroad -exit -no_init logic/flow/sta.tcl \
    > "$work/sta.log" 2>&1 || fail "the timing script failed" "$work/sta.log"

# the include of the enables' routed arrivals, which signoff holds equal to its copy in benches/
python3 logic/enable_delays.py write --report "$work/sta.rpt" --include "$work/enable_delays.spice" \
    --flow "$flow" --work "$build" --target "$target"
