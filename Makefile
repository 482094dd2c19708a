PYTHON ?= python3
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL := rtl/albite_ctrl.sv
VVP := build/rtl/albite_ctrl.vvp

.PHONY: all rtl rtl-test model flow arrays-check layout pictures budget pytest convert-input convert signoff crossings mismatch-record zero-slow-record transitions-record model-records plots test clean

all: rtl

# LOGIC
rtl: $(VVP)

$(VVP): rtl/albite_ctrl_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/albite_ctrl_cosim.sv $(RTL)

# The testbench around the model and the reset test, as the logic bench runs them.
# MODEL and MODEL_ARGS can point at another model or parameter set.
MODEL ?= model/albite_model.sv
MODEL_ARGS ?= model/nominal.args

rtl-test:
	$(PYTHON) benches/logic.py --strict --model $(MODEL) --args $(MODEL_ARGS) build/rtl/test

# The sequencer through the stock ORFS flow, in build/flow
flow:
	flow/run.sh

# MODEL
# The charge-balance model and the sequencer under Verilator, one vector list a call.
MODEL_SOURCES := model/albite_run.sv model/albite_model.sv $(RTL)
MODEL_RUN := build/model/obj/albite_run

model: $(MODEL_RUN)

$(MODEL_RUN): $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary --timing -j 2 --timescale 1ns/1ps -CFLAGS -O2 --top-module albite_run \
	  -Mdir build/model/obj -o albite_run $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
	  || { tail -20 build/model/verilator.log; exit 1; }

# CELLS
arrays-check:
	mkdir -p build/arrays
	cp cells/make_arrays.py build/arrays/
	$(PYTHON) build/arrays/make_arrays.py
	diff -q build/arrays/xy_array.spice cells/xy_array.spice
	diff -q build/arrays/zf_array.spice cells/zf_array.spice

# LAYOUT
# Each script runs in build/layout and writes CELL.gds there.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	test -s $@

# the layout pictures of doc/, committed
pictures: layout
	for cell in $(patsubst build/layout/%.gds,%,$(LAYOUTS)); do \
	  klayout -zz -r layout/png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png -rd width=700 || exit 1; \
	done

# the datasheet's curves, from runs of their benches, committed
# signoff sim exits non-zero while any row of convert is unmeasured, and the plot fails
# when the run wrote no curve.
PLOTS := build/plots
PLOT_PYTHON := build/venv/bin/python
plots: rtl layout
	test -x $(PLOT_PYTHON) || python3 -m venv build/venv
	$(PLOT_PYTHON) -c 'import matplotlib' 2>/dev/null || $(PLOT_PYTHON) -m pip install -q matplotlib
	signoff sim signoff/albite.toml convert --corner typical --at vector=2,3 --out $(PLOTS)/convert > $(PLOTS).convert.log 2>&1 || true
	signoff sim signoff/albite.toml a1_loop --corner slow --out $(PLOTS)/a1_loop > $(PLOTS).a1_loop.log 2>&1
	signoff sim signoff/albite.toml settle --corner slow,slow_cold --out $(PLOTS)/settle > $(PLOTS).settle.log 2>&1
	$(PLOT_PYTHON) doc/plots.py conversion $(PLOTS)/convert/spec/convert/typical_vector_2.0/o1.txt
	$(PLOT_PYTHON) doc/plots.py hold $(PLOTS)/convert/spec/convert/typical_vector_3.0/aout.txt
	$(PLOT_PYTHON) doc/plots.py loop $(PLOTS)/a1_loop/spec/a1_loop/slow
	$(PLOT_PYTHON) doc/plots.py settle $(PLOTS)/settle/spec/settle/slow/o1.txt $(PLOTS)/settle/spec/settle/slow_cold/o1.txt

budget:
	$(PYTHON) budget/budget.py

pytest:
	$(PYTHON) -m pytest -q tests

# SIMULATION
# One conversion: VECTOR=1..8 for a vector of the table, or X, Y and VIN (volts) for any
# input. signoff sim exits non-zero while any row of the bench is unmeasured, so the target
# judges by the line that the deck prints once the conversion has run.
CONVERT_OUT ?= build/convert
CONVERT_INPUT = $(PYTHON) benches/convert_input.py --corner='$(CORNER)' --vector='$(VECTOR)' \
  --x='$(X)' --y='$(Y)' --vin='$(VIN)'

convert-input:
	@$(CONVERT_INPUT) > /dev/null

convert: convert-input rtl layout model
	@at=$$($(CONVERT_INPUT)) || exit 1; \
	  echo "converting $(if $(X)$(Y)$(VIN),X=$(X) Y=$(Y) VIN=$(VIN) V,vector $(or $(VECTOR),1)) at $(CORNER), a few minutes"; \
	  rm -rf $(CONVERT_OUT); mkdir -p $(dir $(CONVERT_OUT)); \
	  signoff sim signoff/albite.toml convert --corner $(CORNER) $$at --out $(CONVERT_OUT) > $(CONVERT_OUT).log 2>&1; \
	  line=$$(grep -h '^conversion:\|^analog output:' $(CONVERT_OUT)/spec/convert/*/run.log 2>/dev/null); \
	  if [ -n "$$line" ]; then echo "$$line"; else tail -20 $(CONVERT_OUT).log; exit 1; fi

signoff: rtl model
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# RECORDS
# Runs too long for CI, at typical; results go to doc/records.md and doc/model.md.
mismatch-record: rtl layout
	signoff sim records/records.toml convert --corner typical --at vector=2,5 --samples 8 -j 2

# The untrimmed offset at the slow corners, 16 fixed-seed samples each, about two hours
# of one core; results go to doc/records.md.
RECORD_JOBS ?= 3
zero-slow-record: rtl layout
	signoff sim records/records.toml zero --corner slow,slow_cold --samples 16 -j $(RECORD_JOBS)

transitions-record: rtl layout
	signoff sim records/records.toml transitions --corner typical

# The model's transfer curves and capacitor mismatch draws, a few core-minutes, then the
# transfer plot of doc/ from the x = y = 1 table.
MODEL_RECORDS := build/signoff/records.sim.model_records/spec/model_records/typical
model-records: model layout
	signoff sim records/records.toml model_records --corner typical
	test -x $(PLOT_PYTHON) || python3 -m venv build/venv
	$(PLOT_PYTHON) -c 'import matplotlib' 2>/dev/null || $(PLOT_PYTHON) -m pip install -q matplotlib
	$(PLOT_PYTHON) doc/plots.py transfer $(MODEL_RECORDS)/transfer_x1y1.txt
	$(PLOT_PYTHON) doc/plots.py aout $(MODEL_RECORDS)/aout_x1y1.txt

# The specification's crossings, outside CI; results go to doc/crossings.md.
crossings: rtl layout
	signoff run crossings/crossings.toml

test: rtl rtl-test model arrays-check layout budget pytest signoff

clean:
	rm -rf build
