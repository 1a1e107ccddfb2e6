# ALLIF: build, testbenches and sign-off
CONFIG := signoff/allif.toml
CORE_CONFIG := signoff/core.toml
CORNER ?= tt
LOOP_CORNERS := tt slow fast
BENCHES := system startup imrr tracking ota_gm pd seqidd stability pllstep ringcheck bias pfd logic

# range crossings, each block's shortest bench, pd last
CROSSINGS := slow_cold_typ fast_hot_low ss_passives_bcs ff_passives_wcs
CROSSING_BENCHES := ota_gm bias pfd ringcheck tracking stability imrr
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=crossing-%.$(corner))) \
	$(CROSSINGS:%=crossing-pd.%)

# the drawn core's supply and temperature crossings of tt, ss and ff that core.toml leaves out
CORE_CROSSINGS := tt_cold_low tt_hot_low tt_cold_high ss_hot_low ss_cold_high ff_cold_low ff_hot_low ff_cold_high

export TMPDIR ?= /tmp

.PHONY: all build system test pytest signoff signoff-core logic pfdrtl layout layout-png corewire $(BENCHES:%=bench-%) $(BENCHES:%=standin-%) crossings $(CROSSING_RUNS) core-crossings $(CORE_CROSSINGS:%=core-crossing-%) clean

all: build

build: build/sequencer.spice build/sequencer.vvp $(LOOP_CORNERS:%=build/loop_rtl_%.vvp)

build/sequencer.spice: rtl/sequencer.sv flow/synth.ys scripts/synth_sequencer.py
	mkdir -p build
	yosys -q -s flow/synth.ys

# RTL for d_cosim in the long whole-macro transients
build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/sequencer.sv

# loop flip-flops and sequencer for d_cosim, one file a corner with that corner's cell timing
build/loop_rtl_%.vvp: rtl/loop_rtl.sv rtl/kit_flop.sv rtl/loop_timing.svh rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -DCORNER_$* -I rtl -o $@ rtl/loop_rtl.sv rtl/kit_flop.sv rtl/sequencer.sv

# main job: the whole macro from power-down at one corner
system: build
	signoff sim $(CONFIG) system --corner $(CORNER)

test: pytest signoff signoff-core

pytest:
	python3 -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

# the drawn core, extracted from the GDS that make layout writes
signoff-core: build layout
	signoff run $(CORE_CONFIG)

logic:
	sh tests/logic/run.sh

# one testbench at one corner, e.g. make bench-imrr CORNER=slow
$(BENCHES:%=bench-%): bench-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER)

# a bench's deck run through outside the sign-off, without its time-out
$(BENCHES:%=standin-%): standin-%: build
	python3 scripts/standin.py $* $(CORNER)

# range crossings, once, outside CI
crossings: $(CROSSING_RUNS)

# A run that fails or misses a row is logged and the next one still starts, because every
# result goes in the record. At most two at a time: make -j 2 crossings
# signoff takes 0 or at least 2 samples, so imrr runs two mismatch samples.
$(CROSSING_RUNS): crossing-%: build
	mkdir -p build/crossings
	signoff sim signoff/crossings.toml $(basename $*) --corner $(subst .,,$(suffix $*)) \
		--out build/crossings/$(basename $*)_$(subst .,,$(suffix $*)) -j 1 \
		$(if $(filter imrr,$(basename $*)),--samples 2) \
		2>&1 | tee build/crossings/$(basename $*)_$(subst .,,$(suffix $*)).log

# the core's crossings, once, outside CI, each logged as above: make -j 4 core-crossings
core-crossings: $(CORE_CROSSINGS:%=core-crossing-%)

$(CORE_CROSSINGS:%=core-crossing-%): core-crossing-%: layout
	mkdir -p build/crossings
	signoff sim signoff/core_crossings.toml core_fc --corner $* --out build/crossings/core_$* -j 1 \
		2>&1 | tee build/crossings/core_$*.log

# core layout, or one block of it alone: make layout LAYOUT_TOP=negcell
LAYOUT_TOP ?= core
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	mkdir -p build/layout
	LAYOUT_TOP=$(LAYOUT_TOP) LAYOUT_OUT=build/layout/$(LAYOUT_TOP) $(MAGIC) layout/core.tcl > build/layout/$(LAYOUT_TOP).log 2>&1 \
		|| (tail -20 build/layout/$(LAYOUT_TOP).log; false)
	$${PYTHON_EXE:-python3} scripts/resistor_marks.py build/layout/$(LAYOUT_TOP)/$(LAYOUT_TOP).gds

# the drawn core's node wiring for the schematic-level benches, from its extraction
corewire: layout
	signoff extract $(CORE_CONFIG) core
	python3 scripts/corewire.py build/extracted/core.spice spice/corewire.spice

# the picture in doc/, drawn from the core that make layout writes
layout-png: layout
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/core/core.gds core doc/core_layout.png 1600

clean:
	rm -rf build
