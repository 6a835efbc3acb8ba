# arnica-cells

arnica-cells is a Python library of matched layout primitives for the IHP SG13G2 process at 1.2 V.
It draws every shape with its own generators on klayout.db. The devices are the kit's
sg13_lv_pmos and sg13_lv_nmos and the rppd resistor. The library
is proved on a 16x16 two-port gain-cell eDRAM built from 2-PMOS cells, each with a wiring
capacitor on its storage node. A product team places a drawn device, pair or guarded block from
Python in a few lines:

```python
import klayout.db as db
from arnica_cells.devices import mos

layout = db.Layout()
layout.dbu = 0.001
device = mos(layout, "pmos", w=1.0, l=0.13, fingers=4, gate="top", tie=True)
```

A size or option that the SG13G2 Layout Rules do not allow raises `DrawError`, naming the
parameter and the rule.

## Set-up

Two commands set up a fresh machine from a clone:

| Command | Does |
|---|---|
| `make` | installs the package and its Python dependencies into build/venv, builds every layout and netlist into build/, and compiles the pattern bench's Verilog into build/rtl/pattern_top.so |
| `make test` | installs the same and runs the tests |

The build needs the kit under `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with its vlnggen script,
Verilator, g++, Magic, Netgen and KLayout, and the tests of the RTL need Icarus Verilog and Yosys.
Every Python package that the project names (klayout, numpy, scipy, spicelib, pytest) is served
by the package registry, so none is replaced.

## Sign-off

The project needs the `signoff` command. `make signoff` runs `signoff run signoff/gc_array.toml`,
which judges the layouts in build/ against the locked specification in signoff/. Only a run whose
last line is `SIGNOFF PASS` is signed off. Everything that is still open stands in
signoff/pending, one row each with its reason, and CI prints that list after every run. The
crossings of the corners are run outside CI with
`signoff sim signoff/crossings.toml BENCH --corner NAME`, whose rows are all stretch rows
(Pattern bench, section Crossings).

## Study

`make study` extracts gc_tile, gc_matrix_16x16, wwl_driver, rbl_sense, wbl_driver, park_gen and
gc_array_16x16 with `signoff extract` and runs the cell study, the read-column check and the hold
bench on the extracted netlists, once as extracted and once with the storage-node capacitor priced
by the kit's OpenRCX tables (doc/gc_cell_study.rst, doc/gc_hold.rst). It then runs the periphery's
directed check on the extracted block, which writes and reads back words 0 and 15 through the
block's own drivers and sense path at each corner (Periphery, section Directed check), and the edge row, which holds the
extracted write wordline driver within the rating at 0.9 V with the fastest WWL_EN edges that the
port table allows there (Periphery, section Edge row at 0.9 V). Last, the park study compares the
extracted park generator's level error and mismatch spread with a hand estimate (Park generator,
section Hand comparison), and runs its start-up and step bench at each corner and at 0.9 V, failing
when the start-up is longer than the sequencer's G_START or a step strays from its hand value (Park
generator, section Step response). CI runs it beside `signoff run`, after `make study-extract` has written
the extracted netlists, and fails when it fails.

## Layout

| Path | Contents |
|---|---|
| arnica_cells/tech.py | layers and the rule values the generators use |
| arnica_cells/devices.py | MOS and rppd generators: fingers, shared diffusion, contacts, implant, well and tie |
| arnica_cells/primitives/ | matched pairs and mirrors in common-centroid order, resistor arrays and guard rings |
| arnica_cells/gaincell/ | gain-cell tile, the cell matrix, the periphery cells, the park generator and the assembled gc_array_16x16 |
| arnica_cells/netlist.py | schematic netlists, written apart from the layout code |
| arnica_cells/study/ | capacitor estimate, cell study, read-column check, hold runs, the periphery check and the park study on extracted netlists |
| rtl/ | write and read decoders and the refresh and park sequencer, in Verilog |
| benches/ | signoff's testbenches and their post scripts, and the pattern bench's stimulus and checker in Verilog |
| cells/ | hand-written leaf subcircuits, the gain-cell parameter set, the periphery's device sizes and the park generator's |
| doc/ | design notes and the design-review table |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests, with their own inputs in tests/cases and planted faults in tests/faults |
