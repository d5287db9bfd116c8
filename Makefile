# ascycle build: schematics to SPICE, logic to the ngspice co-simulation library and to kit gates

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := switches mdac ota comparator ladder bias phasegen header
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists fixtures layout extracted layout-png schematic-png plots test pytest signoff clean crossings duty model-check

JOBS ?= 4

all: netlists fixtures layout extracted

-include rtl/logic.mk
-include flow/flow.mk

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(@D) --tcl 'set undo_type memory' $<
	@test -s $@

# MDAC core layout, drawn by Magic from the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/mdac_core.gds

build/layout/mdac_core.gds: layout/mdac_core.tcl spice/mdac_core.spice $(NETLISTS)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@

# Magic's extraction with the fingers of each device merged: the core netlist that both configurations
# simulate. The layout fault rebuilds only the GDS, since signoff extract refuses a layout that fails LVS.
extracted: build/layout/mdac_core.spice build/fixture/bias.spice build/fixture/comparator.spice

build/layout/mdac_core.spice: build/layout/mdac_core.gds layout/merge_fingers.py
	signoff extract signoff/mdac_core.toml -D merged= --to build/layout/magic
	python3 layout/merge_fingers.py build/layout/magic/mdac_core.spice $@

# Picture of the drawn core, committed as doc/mdac_core_layout.png
PYTHON_EXE ?= python3

layout-png: build/layout/mdac_core.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/mdac_core_layout.png

# The datasheet's curves, from the run folders of a whole sign-off run
RUN ?= build/signoff/ascycle

plots:
	python3 -m measure.plots $(RUN) doc

# Pictures of the OTA and comparator schematics (needs rsvg-convert, Debian's librsvg2-bin)
schematic-png:
	$(PYTHON_EXE) layout/plot_schematic.py xschem/ota.sch doc/ota_schematic.png --width 1800
	$(PYTHON_EXE) layout/plot_schematic.py xschem/comparator.sch doc/comparator_schematic.png --width 2000

# Leaf cells as bench fixtures: bias and comparators in the core's own configuration, where they are no
# cells, and every leaf in the model's own check. xschem comments out the top cell's .subckt and .ends, so
# they are restored here.
fixtures: $(CELLS:%=build/fixture/%.spice)

build/fixture/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# The model at the typical corner on the schematics, outside signoff (the planted model fault)
model-check: fixtures
	python3 -m model.check tt_27C_1v20

# The project's test command: unit tests, then the whole sign-off
test: all pytest signoff

pytest:
	python3 -m pytest -q tests

# Both configurations run whole, even when the first one fails.
signoff: all
	status=0; signoff run signoff/mdac_core.toml -j $(JOBS) || status=1; \
	signoff run signoff/ascycle.toml -j $(JOBS) || status=1; exit $$status

# Sweeps outside CI. What signoff prints, failures too, goes into doc/benches.md.
CROSSING_BENCHES := switch_ron ota comparator_trip ladder startup phasegen loop residue
CROSSING_CORNERS := ss_85C_1v08,ff_85C_1v08,ff_0C_1v32,ss_0C_1v08_bcs,ff_85C_1v32_wcs,ss_85C_1v08_bcs

crossings: all
	@mkdir -p build
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) \
		> build/crossings.txt 2>&1; status=$$?; cat build/crossings.txt; \
	python3 -m measure.sweep_table build/crossings.txt doc/benches.md crossings \
		--command "make crossings" && exit $$status

duty: all
	@mkdir -p build
	signoff sim signoff/ascycle.toml converter --corner ss_0C_1v08 --at duty=0.3,0.7 -j $(JOBS) \
		> build/duty.txt 2>&1; status=$$?; cat build/duty.txt; \
	python3 -m measure.sweep_table build/duty.txt doc/benches.md duty --command "make duty" && exit $$status

clean:
	rm -rf build
