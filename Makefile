# Eggtwin build. `make` netlists every schematic in xschem/ into build/xschem/,
# one .subckt file a cell, with the ports in the order of the cell's symbol.
#
#   make signoff   the sign-off (signoff run on each configuration in signoff/)
#   make test      the project's own tests (pytest)
#   make stim      rewrites the benches' generated stimulus (benches/stim/)
#   make review    the design-review runs made outside the sign-off (DR1, DR8)
#   make layout    draws the critical column and the bitcell (build/layout/*.gds)
#                  and extracts the kit cells of the control block (build/extracted/)

PDK    ?= sky130A
XSCHEM ?= xschem
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
# -n netlist, -s SPICE, -q quit, -x no X display. The top level is written as a
# .subckt; undo kept in memory so that parallel runs share no undo files.
XSCHEM_FLAGS := -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
                --rcfile $(XSCHEMRC)

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlist clean deps test signoff stim review crossings layout plots mode-change sheet-pictures standby-ngspice
.DELETE_ON_ERROR:

all: netlist

netlist: $(NETLISTS)

# the control block's netlist carries its register (xschem descends into it)
build/xschem/eggtwin_ctrl.spice: xschem/eggtwin_reg.sch xschem/eggtwin_reg.sym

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

test: deps netlist layout
	$(PYTHON) -m pytest -q tests

signoff: deps netlist layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; exit $$status

stim:
	$(PYTHON) benches/stimulus.py

review: netlist
	$(PYTHON) scripts/review_runs.py pair-op
	$(PYTHON) scripts/review_runs.py link-sweep

# The drawn column (layout/eggtwin_colio.tcl): Magic headless, from the root.
# The script writes both GDS files last, so a script that stops leaves none.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS := build/layout/eggtwin_colio.gds build/layout/eggtwin_bitcell.gds

# The kit's standard cells that the control block uses, extracted from the
# kit's drawn layouts with capacitance only (signoff extract, the extraction
# that the sign-off simulates): the control block's schematic in
# signoff/eggtwin.toml lists them beside its own netlist. The cells are read
# from that netlist, so that a cell added to the sheet is extracted too.
KIT_CELLS := build/extracted/kit_cells.txt

layout: $(LAYOUTS) $(KIT_CELLS)

$(KIT_CELLS): build/xschem/eggtwin_ctrl.spice signoff/eggtwin.toml
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/sky130_fd_sc_hd__*.spice
	cells=$$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' $< | sort -u); \
	test -n "$$cells" || { echo "$<: no kit cell" >&2; exit 1; }; \
	signoff extract signoff/eggtwin.toml $$cells || exit 1; \
	for c in $$cells; do test -s $(@D)/$$c.spice || { echo "$(@D)/$$c.spice not written" >&2; exit 1; }; done; \
	printf '%s\n' $$cells > $@

$(LAYOUTS) &: layout/eggtwin_colio.tcl
	@mkdir -p build/layout
	@rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/eggtwin_colio.tcl </dev/null >build/layout/magic.log 2>&1 || { cat build/layout/magic.log >&2; exit 1; }
	@for f in $(LAYOUTS); do test -s $$f || { cat build/layout/magic.log >&2; echo "$$f not written" >&2; exit 1; }; done

# Each block's shortest bench at the corner crossings, outside CI; writes
# docs/crossings.md (scripts/crossings.py). Three cores at most.
crossings: netlist layout
	$(PYTHON) scripts/crossings.py -j 3

# Datasheet plots (docs/img/*.png), outside CI: scripts/plots.py runs each
# bench with `signoff sim` into build/plots/ (macro runs two at a time at
# most), then draws the pictures, each naming its run and view.
plots: deps netlist layout
	$(PYTHON) scripts/plots.py run
	$(PYTHON) scripts/plots.py draw

# What a mode change does to stored data (benches/mode_change.sp), outside
# CI: one macro run at tt from the schematics, judged in groups.
mode-change: netlist
	$(PYTHON) scripts/mode_change.py

# The standby bench on the kit's other model set (libs.tech/ngspice), outside
# CI: signoff's run at ff_hot (ff, 70 C, 1.26 V, drawn column extracted), then
# the same run.sp with the other set's .lib call in place of its models
# (benches/standby_ngspice.py). Two macro runs, one after the other.
STANDBY_NGSPICE := build/standby_ngspice
standby-ngspice: netlist layout
	signoff sim signoff/eggtwin.toml standby --corner ff_hot -j 1 --out $(STANDBY_NGSPICE)/signoff
	$(PYTHON) benches/standby_ngspice.py $(STANDBY_NGSPICE)/signoff/spec/standby/ff_hot $(STANDBY_NGSPICE)/ngspice

# Pictures of the redrawn sheets (docs/img/CELL_sheet.png), outside CI:
# xschem draws each under a virtual X display (xvfb-run, Debian package xvfb).
SHEET_PICTURES := $(patsubst %,docs/img/%_sheet.png,eggtwin_bitcell eggtwin_sense eggtwin_muxleg eggtwin_wldrv eggtwin_precharge eggtwin_wdrv)
SHEET_SIZE := 1600 1000
docs/img/eggtwin_sense_sheet.png: SHEET_SIZE := 2600 1000

sheet-pictures: $(SHEET_PICTURES)

docs/img/%_sheet.png: xschem/%.sch xschem/%.sym
	@rm -f $@
	xvfb-run -a -s "-screen 0 1920x1400x24" $(XSCHEM) -q --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command 'xschem zoom_full; xschem print png $(abspath $@) $(SHEET_SIZE); exit' $< >/dev/null
	@test -s $@ || { echo "$@ not written" >&2; exit 1; }

clean:
	rm -rf build/xschem build/extracted build/review build/layout build/plots build/mode_change build/standby_ngspice

# The March C- controller (rtl/eggtwin_bist.sv): its Icarus benches around the
# model (build/logic/) and the kit's stock OpenROAD flow (build/flow/), as the
# sign-off's command benches logic and flow run them.
.PHONY: logic flow logic-gates
logic:
	sh benches/logic/run.sh

flow:
	sh flow/flow.sh

# The logic benches on the flow's routed netlist (after make flow), with the
# kit's cell models, outside the sign-off; results in build/logic-gates/.
BIST_NETLIST := build/flow/results/sky130hd/eggtwin_bist/base/6_final.v
logic-gates:
	@test -f $(BIST_NETLIST) || { echo "$(BIST_NETLIST) not found: run make flow first" >&2; exit 1; }
	SIGNOFF_DIR=build/logic-gates BIST_NETLIST=$(BIST_NETLIST) sh benches/logic/run.sh
