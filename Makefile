# ============================================================================
# Makefile : build the Paucap netlists and logic, run the tests
# ============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must point at the folder that holds ihp-sg13g2)
endif
XSCHEMRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES    = excdrv azsw chain latch cdac_fine ccoarse_unit
NETLISTS  = $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist clean

all: netlist cosim layout

# xschem leaves
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch | build/xschem
	HOME=$${HOME:-/tmp} xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@ $${HOME:-/tmp}/.xschem

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# layout: one Magic Tcl script a drawn cell, written to build/layout/CELL.gds
# ----------------------------------------------------------------------------
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   = $(patsubst layout/%.tcl,%,$(filter-out layout/common.tcl,$(wildcard layout/*.tcl)))

.PHONY: layout
layout: $(DRAWN:%=build/layout/%.gds)

# Magic writes rhigh without nSD: tools/gds_rhigh_nsd.py adds it
build/layout/%.gds: layout/%.tcl $(wildcard layout/common.tcl) tools/gds_rhigh_nsd.py
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout of $* wrote no GDS"; tail -20 build/layout/$*.log; exit 1; }
	klayout -zz -r tools/gds_rhigh_nsd.py -rd gds=$@ >> build/layout/$*.log 2>&1 \
	  || { tail -5 build/layout/$*.log; exit 1; }

# logic for ngspice's d_cosim (Icarus)
.PHONY: cosim
cosim: build/rtl/paucap_cosim.vvp

build/rtl/paucap_cosim.vvp: rtl/paucap_ctrl.sv rtl/paucap_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s paucap_cosim -o $@ $^

# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
.PHONY: convert test signoff check

# one conversion of the 8 pF bench sensor at typical
convert: all
	signoff sim signoff/paucap.toml convert --corner typ_1p20V_27C

# the project's own tests
test: all
	python3 -m unittest discover -s tests
	bash benches/handshake.sh > /dev/null

# the whole sign-off of every configuration, then the open items
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@start=$$(date +%s); status=0; \
	for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; \
	  signoff run $$config || status=$$?; \
	done; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

check: test signoff

# picture of the drawn cells for the README (generated, committed)
LYP = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: pictures
pictures: doc/core_layout.png

doc/core_layout.png: tools/layout_png.py $(DRAWN:%=build/layout/%.gds)
	klayout -zz -r tools/layout_png.py -rd cells="$(DRAWN:%=build/layout/%.gds)" -rd png=$@ -rd lyp=$(LYP)

# the production trim on the transistors at every corner and mismatch sample
# of the sign-off (not in CI; the table is committed with its generator)
TRIM_SAMPLES = 10

.PHONY: trim
trim: all
	python3 tools/trim_table.py $(TRIM_SAMPLES) doc/trim.md

# block benches and one conversion at the corner crossings (not in CI)
.PHONY: crossings
crossings: all
	python3 tools/crossings.py 4

# ============================================================================
# datasheet: its tables and plots from the last sign-off run
# ============================================================================
# Reads the spec folder of the last `signoff run signoff/paucap.toml` and writes
# doc/electrical.rst and the datasheet's PNGs (generated, committed with their
# generators). A missing run folder, file or figure stops it. The commit named
# in the outputs is HEAD unless DATASHEET_COMMIT is given; the tables stop when
# the run's recorded inputs differ from that commit, unless
# DATASHEET_FLAGS=--allow-stale, which writes the difference into them.
VENV             = build/venv
MATPLOTLIB       = 3.11.2
DATASHEET_RUN    = build/signoff/paucap/spec
DATASHEET_COMMIT = $(shell git rev-parse --short HEAD)
DATASHEET_ARGS   = --run $(DATASHEET_RUN) --commit $(DATASHEET_COMMIT)
DATASHEET_FLAGS  =

.PHONY: datasheet datasheet-venv
datasheet-venv: $(VENV)/matplotlib-$(MATPLOTLIB)

$(VENV)/matplotlib-$(MATPLOTLIB):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib==$(MATPLOTLIB)
	touch $@

datasheet: datasheet-venv
	@test -n "$(DATASHEET_COMMIT)" || { echo "no commit: git rev-parse failed"; exit 1; }
	python3 tools/datasheet_tables.py $(DATASHEET_ARGS) $(DATASHEET_FLAGS) --out doc/electrical.rst
	$(VENV)/bin/python tools/datasheet_plots.py $(DATASHEET_ARGS) --out doc
