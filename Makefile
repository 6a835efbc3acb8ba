PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SOURCES := $(shell find arnica_cells -name '*.py') cells/gain_cell.toml cells/gc_tile.spice
VIEWS := build/gds/gc_tile.gds build/gds/gc_array_16x16.gds build/netlist/gc_tile.spice build/netlist/gc_array_16x16.spice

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

study: $(VENV)/installed
	$(PY) -m arnica_cells.study.rt_sizing

clean:
	rm -rf build
