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

# Bridge check
# The RTL behind the d_cosim bridges of the whole-macro testbenches must switch its outputs
# within 2 ns of the same RTL in Icarus alone.
if [ "${GATES:-0}" != 1 ]; then
  iverilog -g2012 -o "$out/sequencer.vvp" rtl/sequencer.sv
  iverilog -g2012 -o "$out/sequencer_cosim_tb.vvp" rtl/sequencer.sv tests/logic/sequencer_cosim_tb.sv
  vvp -n "$out/sequencer_cosim_tb.vvp" > "$out/cosim_rtl.log"
  sed "s#\$ROOT/build/sequencer.vvp#$PWD/$out/sequencer.vvp#" benches/sequencer_rtl.spice > "$out/sequencer_rtl.spice"
  cp tests/logic/sequencer_cosim.sp "$out/"
  (cd "$out" && ngspice -b sequencer_cosim.sp > cosim.log 2>&1)
  grep -h "_us = " "$out/cosim_rtl.log" "$out/cosim.log"
  python3 - "$out/cosim_rtl.log" "$out/cosim.log" <<'PY'
import re
import sys

values = {}
for path in sys.argv[1:]:
    for name, number in re.findall(r"^(\w+)_us = ([-\d.e+]+)", open(path).read(), re.M):
        values[name] = float(number)
mismatches = 0
for signal in ("pre", "ready"):
    rtl, cosim = values.get(f"rtl_{signal}"), values.get(f"cosim_{signal}")
    if rtl is None or cosim is None or abs(rtl - cosim) > 2e-3:
        mismatches += 1
print(f"cosim_mismatches = {mismatches}")
PY
fi

# Loop model through its bridges
# At tt the loop model's clock-to-output and clear delays, seen from the analog side with
# 5 ps steps, must be the kit flip-flops' of rtl/loop_timing.svh less the model's ADC_LAG,
# within 1 ps.
if [ "${GATES:-0}" != 1 ]; then
  iverilog -g2012 -DCORNER_tt -I rtl -o "$out/loop_rtl_tt.vvp" rtl/loop_rtl.sv rtl/kit_flop.sv rtl/sequencer.sv
  sed "s#\$ROOT/build/#$PWD/$out/#" benches/loop_rtl.spice > "$out/loop_rtl.spice"
  cp tests/cases/loop_bridges.sp "$out/"
  (cd "$out" && ngspice -b loop_bridges.sp > loop_bridges.log 2>&1)
  python3 - rtl/loop_timing.svh "$out/loop_bridges.log" rtl/loop_rtl.sv <<'PY'
import re
import sys

block = open(sys.argv[1]).read().split("`ifdef CORNER_tt")[1].split("`elsif")[0]
timing = {name: float(value) * 1e3 for name, value in re.findall(r"real (\w+) = ([-\d.]+);", block)}
seen = {name: float(value) for name, value in re.findall(r"^(\w+_ps) = ([-\d.e+]+)", open(sys.argv[2]).read(), re.M)}
lag = float(re.search(r"real ADC_LAG = ([\d.]+);", open(sys.argv[3]).read())[1]) * 1e3
wanted = {"up_rise_ps": timing["UP_RISE"] - lag, "up_clear_ps": timing["UP_CLEAR"] - lag,
          "div_ps": timing["DIV_QN_RISE"] + timing["DIV_Q_RISE"] - lag}
mismatches = sum(name not in seen or abs(seen[name] - value) > 1 for name, value in wanted.items())
print(f"loop_bridge_mismatches = {mismatches}")
PY
fi
