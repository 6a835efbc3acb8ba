PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SOURCES := $(shell find arnica_cells/gaincell arnica_cells/primitives -name '*.py') arnica_cells/build.py \
	arnica_cells/devices.py arnica_cells/netlist.py arnica_cells/tech.py $(wildcard cells/*.toml cells/*.spice)
CELLS := gc_tile gc_matrix_16x16 wwl_driver rwl_driver wbl_driver rbl_sense park_gen gc_array_16x16
VIEWS := $(foreach cell,$(CELLS),build/gds/$(cell).gds build/netlist/$(cell).spice)
RTL := rtl/gc_sequencer.v rtl/gc_write_decoder.v rtl/gc_read_decoder.v
PATTERN_RTL := benches/pattern_top.v benches/pattern_stimulus.v $(RTL)

.PHONY: all install test signoff study study-extract study-runs clean

all: $(VIEWS) build/rtl/pattern_top.so

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PY) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

$(VIEWS) &: $(VENV)/installed $(SOURCES)
	$(PY) -m arnica_cells.build build

# The pattern bench's digital side, for d_cosim. vlnggen ends with status 0 even when Verilator
# fails, so the recipe checks for the library itself.
build/rtl/pattern_top.so: $(PATTERN_RTL)
	rm -rf build/rtl/pattern_top.so build/rtl/pattern_top_obj_dir
	mkdir -p build/rtl
	cd build/rtl && ngspice -b vlnggen -- --timing --timescale 1ps/1ps $(addprefix ../../,$(PATTERN_RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/rtl/vlnggen.log; exit 1; }

test: $(VENV)/installed
	$(PY) -m pytest -q

signoff: all
	signoff run signoff/gc_array.toml

study: study-extract
	$(MAKE) study-runs

study-extract: $(VIEWS)
	signoff extract signoff/gc_array.toml gc_tile gc_matrix_16x16 wwl_driver rbl_sense wbl_driver park_gen \
		gc_array_16x16

# The runs read build/extracted and write build/study only, so they may go on beside signoff run.
study-runs:
	$(PY) -m arnica_cells.study.capacitor --ratio-file build/study/openrcx_ratio
	$(PY) -m arnica_cells.study.cell --openrcx-ratio $$(cat build/study/openrcx_ratio)
	$(PY) -m arnica_cells.study.read_column --openrcx-ratio $$(cat build/study/openrcx_ratio) \
		--cell-results build/study/cell/results.csv
	$(PY) -m arnica_cells.study.hold --openrcx-ratio $$(cat build/study/openrcx_ratio)
	$(PY) -m arnica_cells.study.periphery
	$(PY) -m arnica_cells.study.wwl_edge
	$(PY) -m arnica_cells.study.park --netlist build/extracted/park_gen.spice

clean:
	rm -rf build
