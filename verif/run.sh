#!/usr/bin/env bash
# Compiles and runs the decoder's Icarus testbench
set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -s tm_decoder_tb -o "$work/tm_decoder_tb.vvp" \
    rtl/tm_decoder.sv verif/tm_decoder_model.sv verif/tm_decoder_tb.sv

vvp -n "$work/tm_decoder_tb.vvp" | tee "$work/simulation.log"

for figure in failures unknown_outputs; do
    if ! grep -Eq "^$figure = [0-9]+$" "$work/simulation.log"; then
        echo "the simulation printed no $figure" >&2
        exit 1
    fi
done
