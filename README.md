# embgrid

embgrid is a Python library of laygo2 templates and grids for the 1.2 V CMOS devices of the IHP SG13G2 open PDK. Its first block is the power-unit array of a 2.4 GHz class-D switched-capacitor power amplifier, 64 stacked class-D switches on a 2.4 V supply, each driving one MIM unit capacitor.

## Set-up

You need the SG13G2 kit under `$PDK_ROOT`, ngspice, Magic, netgen and KLayout on your path, and the sign-off tool `signoff`, which judges every layout and bench of the project. Then two commands cover everything:

    make        # creates .venv, builds every layout and netlist from source, runs signoff run signoff/pa_array.toml and the unit bench
    make test   # creates .venv and runs the tests

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds what is not built or not met yet.

The virtual environment holds laygo2, klayout, numpy, pyyaml, matplotlib and pytest from PyPI, and psutil, which the kit's PCell library imports when it loads. laygo2's own GDS export needs gdspy, which is not used: `embgrid.export` writes GDS through klayout.db.

## Documentation

The pages under `doc/` are written as a user guide. Read them in this order:

| page | file | contents |
|---|---|---|
| Power unit | `doc/pa_unit.rst` | the unit cell, its states and gate levels, its drivers and ports, the unit bench and its results, and the sequencing and power-up rules |
| Sizing | `doc/sizing.rst` | how `embgrid.sizing` sets the devices, the unit capacitor, the load, the matching network, the loss budget and the VPARK decoupling |
| Extraction views | `doc/extraction.rst` | the kit's KLayout LVS and the klayout-pex extraction beside signoff's, and what each one is good for |
| Design review | `doc/design_review.rst` | every failing case of the reviews with its fix and the test or run that covers it |

## Library

| part | contents |
|---|---|
| `embgrid/tech` | SG13G2 layer map, the rules that the templates use, the loader of the kit's SG13_dev PCells |
| `embgrid/grids.py` | the laygo2 placement grid and the Metal3-over-Metal2 track grid |
| `embgrid/templates` | laygo2 templates over the kit's nmos, pmos, ptap1, ntap1, cmim and via_stack PCells |
| `embgrid/primitives` | the stacked cascode switch with its clamps, the cap_cmim unit, taps, tap rings and the isolated tub, the inverter drivers, switch pairs and gates (`driver.py`) and the power unit's floorplan and routing (`unit.py`) |
| `embgrid/blocks` | the cells that are signed off, and the GDS writer (`python -m embgrid.blocks build/gds [CELL ...]`, every cell and primitive without names) |
| `embgrid/sizing.py` | device widths, the unit capacitor, Ropt, the matching network and the VPARK, VMID and VDRV decoupling, as code |
| `embgrid/netlist.py` | the schematic netlists under `cells/` (`python -m embgrid.netlist cells`) |
| `embgrid/views.py` | the project's own KLayout LVS and extraction |
| `embgrid/extract.py` | the finger-merged KLayout netlist that the benches simulate (`python -m embgrid.extract CELL`) |
| `embgrid/measure` | the stress measure (`python -m embgrid.measure stress`), the ngspice raw reader and the unit bench figures and check |
| `embgrid/benches.py` | the unit bench decks (`python -m embgrid.benches CORNER CASE`) |
| `embgrid/study.py` | the cost study of 64 units (`python -m embgrid.study deck`, `run`, or `speed --unit NETLIST --copies 1 64`) the AM-AM staircase of 64 units with and without the VPARK feed (`python -m embgrid.study staircase --unit NETLIST`), the AM-AM of 64 units at static codes with their power and efficiency (`python -m embgrid.study static --unit NETLIST`, `benches/study/static_results_*.txt`), the VMID and VDRV current harmonics of its code-64 runs (`python -m embgrid.study rails --unit NETLIST`, `benches/study/rail_currents_*.txt`), standalone decks of the attempts at the unit's state shifter (`python -m embgrid.study shifter`, `benches/study/shifter_results.txt`), and the unit bench of the sizings tried for the carrier duty (`python -m embgrid.study duty`, `benches/study/duty_results.txt`) |

The kit's PCells load in a plain Python once `embgrid.tech.load_pcells()` has put the kit's pycell library on the path. A template builds each PCell variant once in a scratch layout to learn its box and its source, drain and gate shapes, so that placement and routing can use them.

## Cells

| cell | contents | ports |
|---|---|---|
| `cascode_stack` | MP1, MP2, MN2, MN1 and the clamps CP and CN | VDDPA VPARK VMID VSSPA gp sl sh gn out |
| `cap_unit` | one cap_cmim | top bottom |
| `pa_stack` | `cascode_stack` with its `cap_unit` above the PMOS wells | VDDPA VPARK VMID VSSPA gp sl sh gn top |
| `pa_unit` | `pa_stack` with its drivers, state shifter, code-driver slice and three cap_cmim devices, laid out from the primitives at the array pitch of 117.5 µm by 65.5 µm (`cells/pa_unit.spice` also holds `pa_row` and `sl_reference`, which have no layout yet, and the primitives) | VDDPA VDRV VMID VPARK VSSPA VDDD VSSD VREF lo_l lo_h EN top |
| `inv_*`, `cascode_*`, `pair_*`, `nandh_*`, `nors_*` | the unit's primitives, each a cell with its subcircuit in `cells/pa_unit.spice` | as their subcircuits |

MP2 sits in its own NWell on `midp`. MN2 sits in an isolated p-well on `midn` (nBuLay under a closed NWell ring on VMID, whose wide upper side also holds CN). CP sits in an isolated p-well on VPARK whose ring is the VDDPA NWell of MP1. The gate nets leave on the left edge, the supplies on the right.

## KLayout views

`make` also runs the kit's KLayout LVS deck on every cell (`python -m embgrid.views CELL ...`). By *Design review of the power-unit array plan* (finding 9), that deck reports a tub whose NWell ring is open, which Magic's extraction does not, and `tests/test_open_tub_ring.py` shows it on a copy of `pa_stack` with the MN2 tub's ring opened. `make merged` runs klayout-pex on `pa_unit` in a Python 3.12 environment of its own (`scripts/pex-venv.sh`, which `make` and `make test` call), merges its fingers with `embgrid.extract` into `build/merged/pa_unit.spice`, and `signoff` takes that netlist through `extracted =`. The figures are on the extraction page (`doc/extraction.rst`).

## Sign-off

`signoff/pa_array.toml` lists the cells for `drc`, `lvs` and `pex`, and includes `signoff/pa_array.limits.toml`, an exact copy of the locked specification. The array `pa_array` keeps `layout = ""` until it is drawn. `signoff/pending` lists every row that is not met or not built yet, with its reason.

## Unit bench

`make` ends with the unit bench (`make bench`, or `make -C benches/pa_unit` on its own), which simulates `pa_unit` at the three corners of the specification in 24 runs and checks each figure against its limit, first on the schematic and then on the merged extraction (`UNIT=build/merged/pa_unit.spice`). A miss must stand in `signoff/pending` under `pa_unit:bench:CORNER:FIGURE` (schematic) or `pa_unit:merged:CORNER:FIGURE` (extraction) with its figures, and the figures must match the committed tables `benches/pa_unit/results.txt` and `results_merged.txt` (the `results` target rewrites them). The cases and the results are on the Power unit page and the extraction page.
