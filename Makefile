RTL := rtl/outstep_pkg.sv rtl/outstep_dual_edge.sv rtl/outstep_search.sv rtl/outstep_control.sv rtl/outstep_cosim.sv
MODEL_RTL := rtl/outstep_pkg.sv rtl/outstep_dual_edge.sv rtl/outstep_search.sv rtl/outstep_control.sv rtl/outstep_model.sv
COSIM := build/cosim/outstep_cosim.so
CONFIG := signoff/outstep.toml

.PHONY: all cosim sim lint unit test step-check clean

all: cosim

# CONTROL FOR D_COSIM
# vlnggen names its library after the first .v file it is given, and ".so" when there is none
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	@test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# The model sets its own time unit and the control has none, so Verilator is given the same default
lint:
	verilator --lint-only -Wall -Wno-PINCONNECTEMPTY --top-module outstep_cosim $(RTL)
	verilator --lint-only -Wall -Wno-PINCONNECTEMPTY --timing --no-sched-zero-delay --timescale 1ns/1ps --top-module model_tb $(MODEL_RTL) benches/model_tb.sv
	iverilog -g2012 -t null $(MODEL_RTL) benches/model_tb.sv

# MAIN SIMULATION
sim: cosim
	signoff sim $(CONFIG) conversion --corner typical

# TESTS
unit:
	python3 -m pytest -q tests

test: cosim lint unit layout
	signoff run $(CONFIG)
	signoff run signoff/loop.toml
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

# The conversion at a 0.1 ns maximum step, to compare its codes with the 1 ns run
step-check: cosim
	OUTSTEP_STEP=0.1n signoff sim $(CONFIG) conversion --corner typical

# LONG MODEL RECORDS
# By default the records take the parameters that the model bench writes at typical, and that
# bench is run first when its file is missing. A failed bench leaves no file behind.
MODEL_BENCH := build/model/bench/spec/model/typical
PARAMS ?= $(MODEL_BENCH)/model.params

.PHONY: model-histogram model-sweep model-plots

$(MODEL_BENCH)/model.params:
	signoff sim $(CONFIG) model --corner typical -j 1 --out build/model/bench || { rm -f $@; exit 1; }
	@test -f $@ || { echo "the model bench wrote no $@"; exit 1; }

model-histogram: $(PARAMS)
	python3 benches/model_records.py histogram --params $(PARAMS) --out build/model

model-sweep: $(PARAMS)
	python3 benches/model_records.py sweep --params $(PARAMS) --out build/model

# The model bench at the four corners and at fast transistors, 85 C and 1.62 V
MODEL_CORNERS := typical slow_cold slow_hot fast_hot

.PHONY: model-corners
model-corners:
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/model/corners/$$corner || exit 1; \
	done
	signoff sim tests/cases/crossed_corners.toml model --corner fast_hot_low_supply -j 1 --out build/model/corners/fast_hot_low_supply

# The datasheet's model plots, from the records above, into doc/
model-plots:
	python3 benches/model_plots.py build/model doc

# STAGE-1 LOOP LAYOUT
# Magic writes the generated device cells beside the GDS, so the folder is made afresh.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-image

layout: build/layout/loop.gds build/layout/comparator.gds

build/layout/loop.gds: layout/loop.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/loop.tcl > magic.log 2>&1
	@test -f $@ || { tail -20 build/layout/magic.log; exit 1; }

# The comparator is written by the same script
build/layout/comparator.gds: build/layout/loop.gds
	@test -f $@ || { echo "layout/loop.tcl wrote no comparator.gds"; exit 1; }

# doc/loop_layout.png is generated here from the built GDS
layout-image: build/layout/loop.gds
	$(PYTHON_EXE) layout/render.py $< loop doc/loop_layout.png 480

clean:
	rm -rf build spec
