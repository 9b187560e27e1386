# rudder-pump

A tree charge pump on sky130A that lifts one photovoltaic cell at about 0.4 V into a store held at 1.2 V, the relaxation oscillator that clocks it, and the Python sizing tool (`rudder`) that turns the pump's equations into widths, tapers, a netlist and a laygo2 layout. Sensor tags use it to harvest from a single cell.

## Setting up and running

On a fresh machine two commands do all the set-up:

    make          # venv, then every netlist, layout, fit and view of the default specification into build/
    make test     # pytest, then signoff run signoff/pump.toml and signoff/osc.toml, then the datasheet's figures

`make` creates `.venv` and installs the project with its pinned packages from PyPI: laygo2, numpy, scipy, matplotlib, klayout and pytest, plus PyYAML, which laygo2 imports without declaring it. Every package that the plan names is served. laygo2's own GDS export needs gdspy, which is not installed, so `rudder.layout.export` writes GDS through klayout.db.

The project also needs these tools on PATH, with sky130A under `$PDK_ROOT`:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and Netgen), extraction and the specification's benches |
| ngspice 45 | fits, characterisation and benches |
| OpenVAF (`openvaf`) | compiles the Verilog-A model into `build/va/tree_pump.osdi` |
| Magic, Netgen, KLayout | called by signoff; Magic also writes the LEF |

The last line that `signoff run` prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and CI prints that list at its end. `.ci/run` installs what is missing and calls `make test`.

`make lock LOCK=<folder>` copies the locked limits files into `signoff/` from the lock folder that signoff compares against. They are never edited. `signoff/pending` started as the locked list; rows are only dropped once nothing fails under them, and only rows whose reason starts with 'tool:' or that name a listed miss (`miss:`) are added.

## Repository

| path | holds |
|---|---|
| `rudder/` | the sizing tool and its command line |
| `rudder/layout/` | the laygo2 technology for sky130A (grids and templates), the GDS writer and the cell generators |
| `cells/` | SPICE schematics of the leaf cells, written apart from their layouts |
| `benches/` | ngspice decks that signoff runs |
| `signoff/` | signoff configurations, the locked limits and the pending list |
| `lef/`, `va/` | the committed LEF abstract, the Verilog-A model and its cards by corner |
| `doc/` | the datasheet, layout, fit and sizing reference, hand-over views, design review table, CI step times, block notes |
| `tests/` | pytest tests, with `cases/` (inputs that the project writes), `fixtures/` (files from elsewhere) and `faults/` (planted faults) |

The layout technology, the leaf cells and the whole pump (`make pump`, which also draws `build/tree_pump.png`; `.venv/bin/rudder layout-report` gives its area split and wiring, and `.venv/bin/rudder resistance` the resistance from each net's label to the switch terminals, both from `build/extracted/tree_pump.spice`, which `make pump` extracts with `signoff extract`) are described in `doc/layout.rst`, the device fit and the driver-energy characterisation (`make fit`, which writes `build/fit/`) in `doc/fit.rst`, the loss model, the sizing record and the netlist (`make size netlist`, which sizes on the schematic, lays out and extracts that pass with `signoff extract`, and sizes again with its wiring; `make pump` ends with `.venv/bin/rudder check`, the model's current and lifted-gate levels at ss, −20 °C against tran on the final extraction with the tenth-cut currents; `.venv/bin/rudder gates` sets the lifted gates' levels against tran at every corner; `.venv/bin/rudder report` sets the second pass's predictions beside the tran bench on the extracted layout) in `doc/sizing.rst`, and the benches, their settling (`.venv/bin/rudder settle`, with `--rest` from rest), the MIM edge stand-in (`.venv/bin/rudder fringe`) and the planted faults in `doc/benches.rst`.

The hand-over views (`make views`: the LEF that Magic writes from the GDS, and the Verilog-A model's cards from the sizing record with the model compiled by OpenVAF) and the datasheet (`make datasheet`, from the figures of one signoff run that `rudder collect` took into `doc/datasheet/run.json`) are described in `doc/views.rst`.

The relaxation oscillator (`make osc`, which characterises its cells, sizes its timing capacitor and computes the lockout's trip with `.venv/bin/rudder osc`, and writes `build/netlist/relax_osc.spice`, the layouts `build/gds/relax_osc.gds` and its cells, and the picture `build/relax_osc.png`; `rudder osc --first RECORD --extracted NETLIST` sizes it again with the ramp wiring of a laid-out pass, and `--characterised-cells build/extracted` characterises the cells as extracted; `.venv/bin/rudder osc-sweep` and `.venv/bin/rudder osc-lockout` run its feed-forward sweep and its lockout with the pump, `.venv/bin/rudder osc-crossings` its benches at the crossings, and `.venv/bin/rudder osc-pump` the extracted pump on its clock, all outside CI; `.venv/bin/rudder osc-passives` prints its timing passives at every corner) is described in `doc/relax_osc.rst`, its layout in `doc/layout.rst`. Its rows hold the schematic, because laid out its comparator is too slow (Relaxation oscillator, Layout).
