PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := phased_cell varactor_slice coarse_driver tap_stage line_load
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/.deps

.PHONY: all netlists line layout extracted sim test deps startup-record clean crossings layout-picture schematic-run datasheet-runs datasheet-plots

all: netlists line build/netlist/rtwo_core.spice layout extracted

deps: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

netlists: $(NETLISTS)

# xschem needs its user folder even with an empty HOME
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd $(dir $@) && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o . $(CURDIR)/$< >/dev/null
	@test -s $@

# the core's schematic with its leaves, for lvs of the drawn core alone
build/netlist/rtwo_core.spice: spice/rtwo_core.spice $(CORE_LEAVES:%=build/netlist/%.spice)
	cat $^ > $@

layout: build/layout/rtwo_core.gds

# Magic reads an old NAME.mag in place of a new cell of that name, so every build starts empty
build/layout/rtwo_core.gds: $(wildcard layout/*.tcl)
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && $(MAGIC) $(CURDIR)/layout/rtwo_core.tcl </dev/null > rtwo_core.log 2>&1 || { tail -20 rtwo_core.log; exit 1; }
	@test -s $@

# Magic's flat extraction with capacitance, then one instance for each device's fingers
extracted: build/extracted_own/rtwo_core.spice

build/extracted_own/rtwo_core.spice: build/layout/rtwo_core.gds layout/extract.tcl rtwo/extracted.py spice/rtwo_core.spice
	@mkdir -p build/scratch_extract $(dir $@)
	EXTRACT_GDS=$< EXTRACT_CELL=rtwo_core EXTRACT_DIR=build/scratch_extract \
		$(MAGIC) layout/extract.tcl </dev/null > build/scratch_extract/extract.log 2>&1 \
		|| { tail -20 build/scratch_extract/extract.log; exit 1; }
	$(PYTHON) -m rtwo.extracted build/scratch_extract/rtwo_core.spice spice/rtwo_core.spice $@

layout-picture: build/layout/rtwo_core.gds
	$(PYTHON) -m rtwo.layout_png $< rtwo_core doc/layout.png
	$(PYTHON) -m rtwo.layout_png $< ring_slice_tap doc/layout_slice.png

line: spice/rtwo_line.spice

spice/rtwo_line.spice: rtwo/line.py
	$(PYTHON) -m rtwo.line $@

sim: deps all
	signoff sim signoff/rtwo.toml main --corner tt

test: deps all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# every row with the core simulated from its schematic, for comparison, outside CI
schematic-run: deps all
	$(PYTHON) -m rtwo.schematic_config signoff/rtwo.toml build/rtwo_schematic.toml
	signoff run build/rtwo_schematic.toml --only spec

# benches at the crossed corners, outside CI
crossings: deps all
	$(PYTHON) -m rtwo.crossings run --jobs 8 signoff/crossed/rtwo_crossed.toml build/crossings

# 40 mismatch start-ups at every locked corner and at the nominal and both extreme settings, outside CI
# --at setting=-1,0,1 gives the nominal and the extreme startup rows alike all three settings, and signoff
# runs each corner, setting and sample once, 480 runs in all
RECORD := build/record_startup
RECORD_JOBS ?= 3
RECORD_SIM := signoff sim signoff/rtwo.toml startup --corner tt,ss_hot,ss_cold,ff_cold --samples 40 --at setting=-1,0,1 \
	-j $(RECORD_JOBS) --out $(RECORD)/signoff

# signoff exits non-zero when a sample starts reverse, and such a sample belongs in the record, so the
# reader runs anyway and fails on any run that gave no figures
startup-record: deps all
	rm -rf $(RECORD) && mkdir -p $(RECORD)
	echo '$(RECORD_SIM)' > $(RECORD)/command
	$(RECORD_SIM) > $(RECORD)/sim.log 2>&1 || echo "signoff sim exit status $$?, see $(RECORD)/sim.log"
	$(PYTHON) -m rtwo.startup_record $(RECORD) doc/startup_record.md

# the datasheet's tables in doc/datasheet/, from runs on the extracted core, outside CI
datasheet-runs: deps all
	$(PYTHON) -m rtwo.datasheet runs

datasheet-plots: deps
	$(PYTHON) -m rtwo.datasheet plots

clean:
	rm -rf build
