# celab13 -- graded layout labs for IHP SG13G2
#   make            build every cell, run DRC, LVS and the template check, print the table
#   make test       every check (tests/*.test), ends with "N passed, N failed"
#   make cells      build/gds/<cell>.gds for every cell
#   make drc-<cell> lvs-<cell> sim-<cell> check-<cell> grade-<cell>
#   make release VERSION=x.y.z   tag, refused while UNMET.md has a row
SHELL  := /bin/bash
CELAB  := tclsh bin/celab
CELLS  := $(sort $(notdir $(wildcard cells/celab_*)))
GDS    := $(CELLS:%=build/gds/%.gds)
LIBSRC := tech/celab.tcl tcl/celab/util.tcl
# cells checked at once by `make` and `make test` (each cell's steps run in order)
JOBS   ?= $(shell nproc)

.PHONY: all cells table test views block clean release $(CELLS:%=drc-%) $(CELLS:%=lvs-%) $(CELLS:%=sim-%) $(CELLS:%=check-%) $(CELLS:%=grade-%) $(CELLS:%=row-%)
# static pattern rules below: make never applies an implicit (%) rule to a .PHONY target

all: cells
	-$(CELAB) drc-all
	-$(MAKE) -k -j$(JOBS) $(CELLS:%=row-%)
	$(CELAB) table

# one table row: a cell's checks in order (they share build/ext/<cell>); the
# DRC column comes from the one batched run above (drc-all)
$(CELLS:%=row-%): row-%: build/gds/%.gds
	-$(CELAB) lvs $*; $(CELAB) check $*; $(CELAB) sim $*; \
	 $(CELAB) grade $* cells/$*/$*.tcl

cells: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.tcl $(LIBSRC)
	$(CELAB) build $*

$(CELLS:%=drc-%): drc-%: build/gds/%.gds
	$(CELAB) drc $*

$(CELLS:%=lvs-%): lvs-%: build/gds/%.gds
	$(CELAB) lvs $*

$(CELLS:%=check-%): check-%: build/gds/%.gds
	$(CELAB) check $*

$(CELLS:%=sim-%): sim-%: build/gds/%.gds
	$(CELAB) sim $*

$(CELLS:%=grade-%): grade-%: build/gds/%.gds
	$(CELAB) grade $* cells/$*/$*.tcl

table:
	$(CELAB) table

# LVS results first: the characteriser only takes LVS-clean cells; then the
# Liberty regenerated once (build/views_regen) for views.test and damage.test
test: cells
	-$(MAKE) -k -j$(JOBS) $(CELLS:%=lvs-%)
	-$(CELAB) views-regen
	tclsh tests/all.tcl

block: cells
	tclsh bin/celab block

# LVS first (the characteriser takes only LVS-clean cells and stops, naming
# the cell, when one is not); then LEF, Liberty at every corner, reports
views: cells
	-$(MAKE) -k -j$(JOBS) $(CELLS:%=lvs-%)
	$(CELAB) lef
	$(CELAB) lib
	$(CELAB) libviews
	$(CELAB) schematic
	for c in typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C typ_1p50V_25C slow_1p35V_125C fast_1p65V_m40C; do $(CELAB) libcompare -corner $$c > /dev/null || exit 1; done
	$(CELAB) datasheet

# tag v$(VERSION); refused while UNMET.md lists a figure not yet met
release:
	$(CELAB) release $(VERSION)

clean:
	rm -rf build
