#!/usr/bin/env bash
# keeprail encoder flow
set -euo pipefail

root="$(pwd)"
work="${SIGNOFF_DIR:-build/flow}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
[ -f "$root/rtl/keeprail_encoder.sv" ] || { echo "flow: missing rtl/keeprail_encoder.sv"; exit 1; }

# start from an empty work folder
mkdir -p "$work"
work="$(cd "$work" && pwd)"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

export KEEPRAIL_ROOT="$root"
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
results="$work/results/ihp-sg13g2/keeprail_encoder/base"
reports="$work/reports/ihp-sg13g2/keeprail_encoder/base"

# run the stock steps
begin=$SECONDS
for step in synth floorplan place cts route finish; do
    echo "flow: $step"
    started=$SECONDS
    if ! "${orfs[@]}" "$step" >"$work/$step.log" 2>&1; then
        tail -n 30 "$work/$step.log"
        echo "flow: $step failed, see $work/$step.log"
        exit 1
    fi
    echo "flow: $step done in $((SECONDS - started)) s"
done

# read slack with one corner loaded
for corner in slow fast; do
    echo "flow: slack at $corner"
    key="$(echo "$corner" | tr a-z A-Z)_LIB_FILES"
    libs="$("${orfs[@]}" "print-$key" | sed -n "s/^$key: //p")"
    [ -n "$libs" ] || { echo "flow: no $key from the platform"; exit 1; }
    if ! KEEPRAIL_CORNER=$corner KEEPRAIL_LIBS="$libs" KEEPRAIL_RESULTS="$results" KEEPRAIL_REPORTS="$reports" \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" >"$work/slack_$corner.log" 2>&1; then
        tail -n 30 "$work/slack_$corner.log"
        echo "flow: slack at $corner failed"
        exit 1
    fi
done

# print the figures
python3 "$root/flow/reports.py" --route "$work/logs/ihp-sg13g2/keeprail_encoder/base/5_2_route.json" \
    --slow "$work/slack_slow.log" --fast "$work/slack_fast.log"
echo "flow: finished in $((SECONDS - begin)) s"
