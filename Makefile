# ALLIF: build, testbenches and sign-off
CONFIG := signoff/allif.toml
CORNER ?= tt
BENCHES := system imrr ota_gm pd stability startup logic

export TMPDIR ?= /tmp

.PHONY: all build system test pytest signoff logic $(BENCHES:%=bench-%) clean

all: build

build: build/sequencer.spice build/sequencer.vvp

build/sequencer.spice: rtl/sequencer.sv flow/synth.ys scripts/synth_sequencer.py
	mkdir -p build
	yosys -q -s flow/synth.ys

# RTL for d_cosim in the long whole-macro transients
build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/sequencer.sv

# main job: the whole macro at one corner
system: build
	signoff sim $(CONFIG) system --corner $(CORNER)

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

logic:
	sh tests/logic/run.sh

# one testbench at one corner, e.g. make bench-imrr CORNER=slow
$(BENCHES:%=bench-%): bench-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER)

clean:
	rm -rf build
