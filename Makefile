PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SOURCES := $(shell find arnica_cells/gaincell arnica_cells/primitives -name '*.py') arnica_cells/build.py \
	arnica_cells/devices.py arnica_cells/netlist.py arnica_cells/tech.py $(wildcard cells/*.toml cells/*.spice)
CELLS := gc_tile gc_matrix_16x16 wwl_driver rwl_driver wbl_driver rbl_sense park_gen gc_array_16x16
VIEWS := $(foreach cell,$(CELLS),build/gds/$(cell).gds build/netlist/$(cell).spice)

.PHONY: all install test signoff study clean

all: $(VIEWS)

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PY) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

$(VIEWS) &: $(VENV)/installed $(SOURCES)
	$(PY) -m arnica_cells.build build

test: $(VENV)/installed
	$(PY) -m pytest -q

signoff: all
	signoff run signoff/gc_array.toml

study: $(VIEWS)
	signoff extract signoff/gc_array.toml gc_tile gc_matrix_16x16 rbl_sense park_gen gc_array_16x16
	$(PY) -m arnica_cells.study.capacitor --ratio-file build/study/openrcx_ratio
	$(PY) -m arnica_cells.study.cell --openrcx-ratio $$(cat build/study/openrcx_ratio)
	$(PY) -m arnica_cells.study.read_column --openrcx-ratio $$(cat build/study/openrcx_ratio) \
		--cell-results build/study/cell/results.csv
	$(PY) -m arnica_cells.study.hold --openrcx-ratio $$(cat build/study/openrcx_ratio)
	$(PY) -m arnica_cells.study.periphery
	$(PY) -m arnica_cells.study.park --netlist build/extracted/park_gen.spice

clean:
	rm -rf build
