PYTHON ?= python3
VENV ?= .venv
BIN := $(VENV)/bin

CELLS := rp_nsw_4u rp_psw_12u rp_drv_inv_3 rp_cfly_2x2
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard rudder/*.py rudder/layout/*.py)

.PHONY: all layout fit size netlist pump views lef va osc datasheet test lock clean

all: layout fit size netlist pump views osc build/datasheet/datasheet.rst

$(BIN)/rudder: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

layout: $(GDS)

build/gds/%.gds: $(SOURCES) $(BIN)/rudder
	$(BIN)/rudder layout $* --out build/gds

# the fit takes the MIM bottom-plate capacitance from the extracted flying-capacitor cell
build/extracted/rp_cfly_2x2.spice: build/gds/rp_cfly_2x2.gds
	signoff extract signoff/pump.toml rp_cfly_2x2

fit: build/fit/table.txt

build/fit/table.txt: $(SOURCES) signoff/pump.limits.toml build/extracted/rp_cfly_2x2.spice
	$(BIN)/rudder fit

size: build/size/tree_pump.json

# first pass on the schematic, then its layout extracted as the sign-off extracts the pump
build/size/first.json: build/fit/table.txt $(SOURCES)
	$(BIN)/rudder size --out $@

build/size/first.spice: build/size/first.json
	$(BIN)/rudder netlist --record $< --out $@

build/size/first.extracted.spice: build/size/first.spice
	$(BIN)/rudder netlist --record build/size/first.json --out build/netlist/tree_pump.spice
	$(BIN)/rudder layout tree_pump --record build/size/first.json --out build/gds
	signoff extract signoff/pump.toml tree_pump
	mv build/extracted/tree_pump.spice $@

# second pass with the wiring of that extraction
build/size/tree_pump.json: build/size/first.extracted.spice
	$(BIN)/rudder size --extracted $< --first build/size/first.json --schematic build/size/first.spice --out $@

netlist: build/netlist/tree_pump.spice

build/netlist/tree_pump.spice: build/size/tree_pump.json
	$(BIN)/rudder netlist

pump: build/gds/tree_pump.gds build/tree_pump.png build/size/check.json

# the model's current at ss, -20 C against tran on the final layout's extraction, with the tenth cuts
build/size/check.json: build/gds/tree_pump.gds build/netlist/tree_pump.spice
	signoff extract signoff/pump.toml tree_pump
	$(BIN)/rudder check --out $@

build/gds/tree_pump.gds: build/size/tree_pump.json $(SOURCES)
	$(BIN)/rudder layout tree_pump --out build/gds

build/tree_pump.png: build/gds/tree_pump.gds
	klayout -zz -r rudder/layout/picture.py -rd gds=build/gds/tree_pump.gds -rd png=$@

views: lef va

lef: build/lef/tree_pump.lef

build/lef/tree_pump.lef: build/gds/tree_pump.gds rudder/layout/lef.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc rudder/layout/lef.tcl

# the model's cards come from the sizing record, so they move with it as the lef moves with the layout
va: build/va/tree_pump.osdi

build/va/tree_pump.osdi build/va/tree_pump.spice &: build/size/tree_pump.json va/tree_pump.va $(SOURCES)
	$(BIN)/rudder va

# the datasheet and its plots come from the figures of the clean-clone run that doc/datasheet/run.json holds;
# make datasheet puts them in doc/
build/datasheet/datasheet.rst: doc/datasheet/run.json build/va/tree_pump.osdi rudder/datasheet.py
	$(BIN)/rudder datasheet

datasheet: build/datasheet/datasheet.rst
	cp build/datasheet/datasheet.rst doc/datasheet.rst
	cp build/datasheet/vph.png build/datasheet/fclk.png doc/datasheet/

# the oscillator's timing capacitor is sized from its characterised cells; its trip takes the pump's driver energy
OSC_CELLS := cells/osc_compare.spice cells/osc_toggle.spice cells/light_lockout.spice
OSC_GDS := build/gds/osc_toggle.gds build/gds/osc_compare.gds build/gds/light_lockout.gds

osc: build/netlist/relax_osc.spice build/gds/relax_osc.gds $(OSC_GDS) build/relax_osc.png

build/gds/osc_%.gds: cells/osc_%.spice $(SOURCES) $(BIN)/rudder
	$(BIN)/rudder layout osc_$* --out build/gds

build/gds/light_lockout.gds: cells/light_lockout.spice $(SOURCES) $(BIN)/rudder
	$(BIN)/rudder layout light_lockout --out build/gds

# the timing capacitor is sized on the schematic's cells; rudder osc --first and --extracted size it again with the
# ramp wiring of a laid-out pass, and --characterised-cells takes the cells' extractions, outside CI
build/netlist/relax_osc.spice build/osc/relax_osc.json &: $(OSC_CELLS) build/size/tree_pump.json build/netlist/tree_pump.spice build/fit/table.txt signoff/osc.limits.toml $(SOURCES)
	$(BIN)/rudder osc

build/gds/relax_osc.gds: build/osc/relax_osc.json $(OSC_CELLS) $(SOURCES)
	$(BIN)/rudder layout relax_osc --record build/osc/relax_osc.json --out build/gds

build/relax_osc.png: build/gds/relax_osc.gds
	klayout -zz -r rudder/layout/picture.py -rd gds=build/gds/relax_osc.gds -rd png=$@

test: all
	@start=$$(date +%s); $(BIN)/pytest -q; status=$$?; \
	echo "step pytest: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); signoff run signoff/pump.toml; status=$$?; \
	echo "step signoff pump: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); signoff run signoff/osc.toml; status=$$?; \
	echo "step signoff osc: $$(( $$(date +%s) - start )) s"; exit $$status
	$(BIN)/rudder collect --out build/datasheet/run.json

lock:
	@test -n "$(LOCK)" || { echo "make lock LOCK=<folder that holds the locked signoff/>" >&2; exit 2; }
	cp $(LOCK)/signoff/pump.limits.toml $(LOCK)/signoff/osc.limits.toml signoff/

clean:
	rm -rf build
