# ALLIF: build, testbenches and sign-off
CONFIG := signoff/allif.toml
CORNER ?= tt
BENCHES := system startup imrr tracking ota_gm pd seqidd stability pllstep ringcheck bias pfd logic

export TMPDIR ?= /tmp

.PHONY: all build system test pytest signoff logic $(BENCHES:%=bench-%) $(BENCHES:%=standin-%) clean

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

# the same bench with the kit's MOS gate-current switch off, outside the sign-off
$(BENCHES:%=standin-%): standin-%: build
	python3 scripts/standin.py $* $(CORNER)

clean:
	rm -rf build
