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

.PHONY: all cells rtl saves model model-bench test pytest signoff sim crossings margins code-table mc-fits logic flow datasheet mc clean

all: cells rtl saves model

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

# the Verilog-A driver model, which every ngspice run of signoff loads
model: build/model/driver.osdi

build/model/driver.osdi: model/driver.va
	@mkdir -p build/model
	openvaf $< -o $@

# the model against the extracted core at one corner
model-bench: all build/layout/driver_core.spice
	signoff sim signoff/jarrah.toml model --corner $(CORNER)

# the node list that each bench saves for the stress measurement
saves: $(SAVED_BENCHES:%=build/benches/%_saves.spice)

# the drawn core runs extracted and flat, or with --schematic as cells, so the list names the
# nodes both ways; ngspice passes over a saved node that a run does not have, but a missing
# device current voids the whole write, so currents are saved by their extracted names only
build/benches/%_saves.spice: benches/%.sp benches/environment.spice spice/driver_top.spice spice/driver_core.spice $(CELL_NETLISTS) build/layout/driver_core.spice measure/saves.py measure/stress.py
	@mkdir -p build/benches
	@: > $@
	{ $(PYTHON) -m measure.saves $< $(CELL_NETLISTS) $(KIT_CELLS) && \
	  $(PYTHON) -m measure.saves $< $(CELL_NETLISTS) $(KIT_CELLS) build/layout/driver_core.spice $(SAVE_FLAGS_$*); } > $@.new
	mv $@.new $@

build/benches/%_saves.spice: benches/blocks/%.sp spice/driver_core.spice $(CELL_NETLISTS) build/layout/driver_core.spice measure/saves.py measure/stress.py
	@mkdir -p build/benches
	@: > $@
	{ $(PYTHON) -m measure.saves $< $(CELL_NETLISTS) $(KIT_CELLS) && \
	  $(PYTHON) -m measure.saves $< $(CELL_NETLISTS) $(KIT_CELLS) build/layout/driver_core.spice; } > $@.new
	mv $@.new $@

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each judged whole; the limits files are included by them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the configurations run side by side, each into its own log, which is printed whole after all end
signoff: all
	@mkdir -p build/logs
	git describe --always --dirty --abbrev=7 > build/logs/signoff_commit
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config > build/logs/signoff_$$name.log 2>&1; echo $$? > build/logs/signoff_$$name.status; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/signoff_$$name.log; echo; \
	  [ "$$(cat build/logs/signoff_$$name.status)" = 0 ] || status=1; \
	done; exit $$status

sim: all
	signoff sim signoff/jarrah.toml driver --corner $(CORNER) --at vdd=$(VDD) --at vddio=$(VDDIO) --at temp=$(TEMP)

# the controller through the stock OpenROAD flow on sky130hd, run afresh in build/flow
flow:
	$(PYTHON) flow/flow.py

# every crossing of the ranges on the driver bench and each block's shortest bench; writes doc/crossings.rst
JOBS ?= 4
crossings: all
	$(PYTHON) benches/crossings.py --jobs $(JOBS)

# the code table's runs and fit: ring counts, unit currents and the slew model's edges on the
# schematic core, then the chosen codes of the cases nearest the window's edges; prints the RTL table
CODE_TABLE := build/code_table
CORNERS5 := tt,ss,ff,sf,fs
code-table: all
	@mkdir -p $(CODE_TABLE)
	signoff sim signoff/jarrah.toml det_count --schematic --corner $(CORNERS5) --at vdd=1.62,1.74,1.86,1.98 \
		--at temp=0,70 -j $(JOBS) --out $(CODE_TABLE)/det_count > $(CODE_TABLE)/det_count.log
	signoff sim signoff/jarrah.toml core_unit --schematic --corner $(CORNERS5) --at vdd=1.62,1.74,1.86,1.98 \
		--at vddio=3.0,3.14,3.3,3.45,3.6 --at temp=0,70 -j $(JOBS) --out $(CODE_TABLE)/core_unit > $(CODE_TABLE)/core_unit.log
	signoff sim signoff/jarrah.toml ctl_slew --schematic --corner $(CORNERS5) --at code=2,4,7 --at vdd=1.62,1.98 \
		--at vddio=3.0,3.6 --at temp=0,70 -j $(JOBS) --out $(CODE_TABLE)/ctl_slew > $(CODE_TABLE)/ctl_slew.log
	$(PYTHON) benches/code_table.py $(CODE_TABLE)/*.log --todo $(CODE_TABLE)/todo.txt > $(CODE_TABLE)/table.txt
	$(PYTHON) benches/code_table_verify.py $(CODE_TABLE)/todo.txt --jobs $(JOBS) --out $(CODE_TABLE)/verify > $(CODE_TABLE)/verify.log
	$(PYTHON) benches/code_table.py $(CODE_TABLE)/*.log $(CODE_TABLE)/verify.log > $(CODE_TABLE)/table.txt
	cat $(CODE_TABLE)/table.txt

# break-before-make margins at code 7 over the ends of the ranges, schematic and extracted
margins: all build/layout/driver_core.spice
	$(PYTHON) benches/margins.py --jobs $(JOBS)

# the controller's self-checking testbench and its reset test, both in Icarus
logic:
	$(PYTHON) -m tb.bench

# the model over N seeded samples, with the calibrated codes and at a fixed code; the model bench
# fits each process from its own block runs first
N ?= 200
mc: build/mc/fits.done
	PYTHONPATH=. $(PYTHON) -m model.mc build/mc/fits/spec/model -n $(N) --out build/mc --plot doc/mc.png

# the model bench at the five processes, whose fits the Monte Carlo draws from
mc-fits: build/mc/fits.done

build/mc/fits.done: $(CELL_NETLISTS) build/layout/driver_core.spice build/model/driver.osdi $(RTL) \
		$(wildcard model/*.py) benches/code_table.py benches/model_edge.sp benches/blocks/det_count.sp \
		benches/blocks/core_unit_sweep.sp benches/blocks/core_edge.sp signoff/jarrah.toml
	rm -rf build/mc/fits $@
	signoff sim signoff/jarrah.toml model --corner tt,ss,ff,sf,fs -j 5 --out build/mc/fits
	touch $@

# doc/datasheet.md and its plots, from the last make signoff
datasheet:
	PYTHONPATH=. $(PYTHON) benches/datasheet.py

clean:
	rm -rf build

# drawn core: the layout script writes the GDS, drc.tcl and extract.tcl run Magic's DRC and extraction,
# netgen matches the merged devices, and the driver bench reruns on the extracted core
CORE_CELLS := build/cells/predriver.spice build/cells/pbias.spice build/cells/level_shifter.spice build/cells/output_stage.spice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: core-layout core-lvs

core-layout: build/gds/driver_core.gds

build/gds/driver_core.gds: layout/driver_core.tcl
	@mkdir -p build/layout
	rm -rf build/layout/mag
	cd build/layout && $(MAGIC) ../../layout/driver_core.tcl > build.log 2>&1
	@test -s $@ || { echo "no GDS came out; see build/layout/build.log"; exit 1; }

build/layout/driver_core_schematic.spice: spice/driver_core.spice $(CORE_CELLS)
	@mkdir -p build/layout
	{ grep -v '^[cC]' spice/driver_core.spice; cat $(CORE_CELLS); } > $@

build/layout/drc.log: build/gds/driver_core.gds layout/drc.tcl
	cd build/layout && $(MAGIC) ../../layout/drc.tcl > drc.log.new 2>&1
	mv build/layout/drc.log.new $@
	@grep '^drc errors: 0$$' $@ || { grep -A3 '^drc' $@; exit 1; }

build/layout/driver_core_magic.spice: build/gds/driver_core.gds layout/extract.tcl
	cd build/layout && $(MAGIC) ../../layout/extract.tcl > extract.log 2>&1
	@test -s $@ || { echo "Magic extracted nothing; see build/layout/extract.log"; exit 1; }

build/layout/driver_core.spice: build/layout/driver_core_magic.spice build/layout/driver_core_schematic.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< build/layout/driver_core_schematic.spice $@ --devices-only build/layout/driver_core_lvs.spice

core-lvs: cells rtl saves build/layout/drc.log build/layout/driver_core.spice
	cd build/layout && netgen -batch lvs "driver_core_lvs.spice driver_core" "driver_core_schematic.spice driver_core" \
		$(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.out > netgen.log 2>&1
	@grep -q 'Circuits match uniquely' build/layout/lvs.out || { tail -20 build/layout/lvs.out; exit 1; }
	@echo "driver_core: DRC clean, LVS match"
	signoff sim signoff/jarrah.toml driver --corner $(CORNER) --at vdd=$(VDD) --at vddio=$(VDDIO) --at temp=$(TEMP)
