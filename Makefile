PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CORNER ?= tt
VDD ?= 1.8
VDDIO ?= 3.3
TEMP ?= 25

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := rtl/controller_cosim.sv rtl/controller.sv
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SAVED_BENCHES := driver powerup idle power core_stress core_powerup
SAVE_FLAGS_driver := --currents pad

.PHONY: all cells rtl saves test pytest signoff sim crossings clean

all: cells rtl saves

cells: $(CELL_NETLISTS)

# netlist each leaf schematic as a subcircuit; undo in memory keeps parallel runs apart
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# the node list that each bench saves for the stress measurement
saves: $(SAVED_BENCHES:%=build/benches/%_saves.spice)

build/benches/%_saves.spice: benches/%.sp benches/environment.spice spice/driver_top.spice spice/driver_core.spice $(CELL_NETLISTS) measure/saves.py measure/stress.py
	@mkdir -p build/benches
	@: > $@
	$(PYTHON) -m measure.saves $< $(CELL_NETLISTS) $(KIT_CELLS) $(SAVE_FLAGS_$*) > $@.new
	mv $@.new $@

build/benches/%_saves.spice: benches/blocks/%.sp spice/driver_core.spice $(CELL_NETLISTS) measure/saves.py measure/stress.py
	@mkdir -p build/benches
	@: > $@
	$(PYTHON) -m measure.saves $< $(CELL_NETLISTS) $(KIT_CELLS) > $@.new
	mv $@.new $@

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/jarrah.toml

sim: all
	signoff sim signoff/jarrah.toml driver --corner $(CORNER) --at vdd=$(VDD) --at vddio=$(VDDIO) --at temp=$(TEMP)

# every crossing of the ranges on the driver bench and each block's shortest bench; writes doc/crossings.rst
JOBS ?= 4
crossings: all
	$(PYTHON) benches/crossings.py --jobs $(JOBS)

clean:
	rm -rf build
