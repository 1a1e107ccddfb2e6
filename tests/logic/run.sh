#!/bin/sh
# Sequencer testbench and reset test in Icarus, from the repository root.
# GATES=1 runs both on build/sequencer.v with the kit's cell models instead of the RTL.
set -e
out=build/logic
mkdir -p "$out"
design=rtl/sequencer.sv
if [ "${GATES:-0}" = 1 ]; then
  models=/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
  design="build/sequencer.v $models/sg13g2_stdcell.v $models/sg13g2_udp.v"
fi
for bench in sequencer_tb sequencer_reset_tb; do
  iverilog -g2012 -o "$out/$bench.vvp" $design "tests/logic/$bench.sv"
  vvp -n "$out/$bench.vvp"
done
