PYTHON ?= python3
VECTOR ?= 1
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL := rtl/albite_ctrl.sv
VVP := build/rtl/albite_ctrl.vvp

.PHONY: all rtl rtl-test arrays-check layout pictures budget pytest convert signoff crossings test clean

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
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*_array.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	test -s $@

# the layout pictures of doc/, committed
pictures: layout
	for cell in xy_array zf_array; do \
	  klayout -zz -r layout/png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png -rd width=700 || exit 1; \
	done

budget:
	$(PYTHON) budget/budget.py

pytest:
	$(PYTHON) -m pytest -q tests

# SIMULATION
# signoff sim exits non-zero while any row of the bench is unmeasured, so the target
# judges by the line that the deck prints once the conversion has run.
CONVERT_RUN := build/signoff/albite.sim.convert/spec/convert

convert: rtl
	@echo "converting vector $(VECTOR) at $(CORNER), a few minutes"
	@signoff sim signoff/albite.toml convert --corner $(CORNER) --at vector=$(VECTOR) > build/convert.log 2>&1; \
	  line=$$(grep -h '^conversion:' $(CONVERT_RUN)/$(CORNER)_vector_$(VECTOR)*/run.log 2>/dev/null); \
	  if [ -n "$$line" ]; then echo "$$line"; else tail -20 build/convert.log; exit 1; fi

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# The specification's crossings, outside CI; results go to doc/crossings.md.
crossings: rtl layout
	signoff run crossings/crossings.toml

test: rtl rtl-test arrays-check layout budget pytest signoff

clean:
	rm -rf build
