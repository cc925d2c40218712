#!/usr/bin/env bash
# keeprail encoder gate netlist
set -euo pipefail

root="$(pwd)"
work="$root/build/encoder"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f "$root/rtl/keeprail_encoder.sv" ] || { echo "netlist: missing rtl/keeprail_encoder.sv"; exit 1; }

# synthesise with the flow's own settings
rm -rf "$work"
mkdir -p "$work"
echo "netlist: synthesis"
if ! KEEPRAIL_ROOT="$root" make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" synth >"$work/synth.log" 2>&1; then
    tail -n 30 "$work/synth.log"
    echo "netlist: synthesis failed, see $work/synth.log"
    exit 1
fi

# convert to a subcircuit of the kit's cells
echo "netlist: conversion"
python3 flow/gates_to_spice.py build/encoder/results/ihp-sg13g2/keeprail_encoder/base/1_2_yosys.v \
    --cells "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
    --out build/encoder/keeprail_encoder.sp
