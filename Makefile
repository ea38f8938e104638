PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/.deps

.PHONY: all netlists line sim test deps startups clean crossings

all: netlists line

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

line: spice/rtwo_line.spice

spice/rtwo_line.spice: rtwo/line.py
	$(PYTHON) -m rtwo.line $@

sim: deps all
	signoff sim signoff/rtwo.toml main --corner tt

test: deps all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# benches at the crossed corners, outside CI
crossings: deps all
	$(PYTHON) -m rtwo.crossings run --jobs 8 signoff/crossed/rtwo_crossed.toml build/crossings

clean:
	rm -rf build
