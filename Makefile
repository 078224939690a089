# Eggtwin build. `make` netlists every schematic in xschem/ into build/xschem/,
# one .subckt file a cell, with the ports in the order of the cell's symbol.
#
#   make signoff   the sign-off (signoff run on each configuration in signoff/)
#   make test      the project's own tests (pytest)
#   make stim      rewrites the benches' generated stimulus (benches/stim/)
#   make review    the design-review runs made outside the sign-off (DR1, DR8)

PDK    ?= sky130A
XSCHEM ?= xschem
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
# -n netlist, -s SPICE, -q quit, -x no X display. The top level is written as a
# .subckt; undo kept in memory so that parallel runs share no undo files.
XSCHEM_FLAGS := -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
                --rcfile $(XSCHEMRC)

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlist clean deps test signoff stim review
.DELETE_ON_ERROR:

all: netlist

netlist: $(NETLISTS)

# xschem reports a missing symbol only as a comment in the netlist: refuse it.
build/xschem/%.spice: xschem/%.sch xschem/%.sym $(XSCHEMRC)
	@mkdir -p "$$HOME/.xschem" $(@D)
	$(XSCHEM) $(XSCHEM_FLAGS) -o $(@D) -N $(@F).tmp $< || { rm -f $@.tmp; exit 1; }
	@if grep -H 'IS MISSING' $@.tmp >&2; then rm -f $@.tmp; exit 1; fi
	@mv $@.tmp $@

$(XSCHEMRC):
	@test -f $@ || { echo "$@ not found: set PDK_ROOT to the folder that holds the kit $(PDK)" >&2; exit 1; }

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps netlist
	$(PYTHON) -m pytest -q tests

signoff: deps netlist
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; exit $$status

stim:
	$(PYTHON) benches/stimulus.py

review: netlist
	$(PYTHON) scripts/review_runs.py pair-op
	$(PYTHON) scripts/review_runs.py link-sweep

clean:
	rm -rf build/xschem build/review
