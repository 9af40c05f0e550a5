# flow/orfs.mk -- add the celab13 library to OpenROAD-flow-scripts' ihp-sg13g2
# platform.  Include it from a design's config.mk, after PLATFORM is set:
#
#     export PLATFORM = ihp-sg13g2
#     include /path/to/celab13/flow/orfs.mk
#
# and run ORFS as usual (make -C $FLOW_HOME DESIGN_CONFIG=<that config.mk>).
# The design's RTL may instance any lab cell by name (celab_shield_1 ...);
# Yosys reads the lab Liberty as it reads the kit's, so the instance resolves.
#
# What it needs (from the celab13 tree it lives in, CELAB_ROOT):
#   views/celab13.lef                     LEF of every lab cell (bin/celab lef)
#   views/celab13_<corner>.lib            Liberty at typ, slow, fast (bin/celab lib)
#   build/gds/<cell>.gds                  GDS of every cell in that LEF: `make cells`
# The cells are the MACROs of views/celab13.lef, so the fragment always agrees
# with the views; a missing GDS stops make with the cell's name.
#
# What it sets (the platform's variables, read from
# $(FLOW_HOME)/platforms/ihp-sg13g2/config.mk; kit-facts.md: custom Liberty goes
# in ADDITIONAL_TYP_LIBS/_SLOW_/_FAST_, not ADDITIONAL_LIBS):
#   ADDITIONAL_LEFS, ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS,
#   ADDITIONAL_FAST_LIBS, ADDITIONAL_GDS   the lab views
#   DONT_USE_CELLS   the security cells, never inferred by Yosys (dfflibmap, abc)
#                    nor used by OpenROAD's resizer; an RTL instance stays as
#                    written (CELAB_DONT_USE below)
#   TAP_CELL_NAME, TAPCELL_TCL   celab_tap_1 every CELAB_TAP_DISTANCE um after
#                    the platform's cut_rows (flow/tapcell.tcl)
#   FILL_CELLS       the lab decaps, then the kit's decap and fill cells
#   PLATFORM_TCL     flow/diode.tcl, only when CELAB_DIODE names a diode cell
#                    (CELAB_DIODE = celab_antenna_1): ORFS's repair_antennas
#                    then inserts that cell; unset, OpenROAD takes the kit's
#                    sg13g2_antennanp (the first CORE ANTENNACELL it reads)
# Set CELAB_TAP = 0 to keep the platform's tapcell script (rows cut, no taps:
# every lab and kit cell carries its own ties), CELAB_FILL = 0 to keep the
# platform's fill cells.

# (:= : evaluated here, where the last makefile read is this one)
ifeq ($(origin CELAB_ROOT),undefined)
  CELAB_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif
CELAB_LEF  := $(CELAB_ROOT)/views/celab13.lef

ifeq ($(wildcard $(CELAB_LEF)),)
  $(error celab13: no $(CELAB_LEF) (run tclsh bin/celab lef in $(CELAB_ROOT)))
endif

# every lab cell of the LEF
CELAB_CELLS := $(shell sed -n 's/^MACRO \(celab_[A-Za-z0-9_]*\).*/\1/p' $(CELAB_LEF))
CELAB_GDS   := $(foreach c,$(CELAB_CELLS),$(CELAB_ROOT)/build/gds/$(c).gds)
CELAB_NOGDS := $(filter-out $(wildcard $(CELAB_GDS)),$(CELAB_GDS))
ifneq ($(CELAB_NOGDS),)
  $(error celab13: missing $(CELAB_NOGDS) (run make cells in $(CELAB_ROOT)))
endif

export ADDITIONAL_LEFS      += $(CELAB_LEF)
export ADDITIONAL_TYP_LIBS  += $(CELAB_ROOT)/views/celab13_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(CELAB_ROOT)/views/celab13_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(CELAB_ROOT)/views/celab13_fast_1p32V_m40C.lib
export ADDITIONAL_GDS       += $(CELAB_GDS)

# Security cells: instanced on purpose, never inferred.  The canary flop
# celab_glitch_1 is a plain D flop in its Liberty, so dfflibmap would take it
# for every flop without reset; the PUF, TRNG, arbiter and alarm cells are
# latches and NAND pairs whose bit depends on mismatch or on holding state;
# the HV alarm does not fit the 1.2 V rows; tap and decap have no function.
# (Glob patterns: Yosys and OpenROAD both accept them; new drives are covered.)
# The ring stages are NANDs whose delay is the measurement (dont_use in the
# Liberty too: tcl/celab/char.tcl); the shield compares (XNOR) stay usable as logic.
# The antenna diode is NOT here: repair_antennas must be able to pick it.
CELAB_DONT_USE ?= celab_glitch_* celab_srpuf_* celab_arbstage_* celab_arbiter_* \
                  celab_mtrng_* celab_alarm_* celab_rostage_* celab_tap_* celab_decap_*
export DONT_USE_CELLS += $(CELAB_DONT_USE)

CELAB_TAP ?= 1
ifeq ($(CELAB_TAP),1)
  export TAP_CELL_NAME       = celab_tap_1
  export CELAB_TAP_DISTANCE ?= 40
  export TAPCELL_TCL         = $(CELAB_ROOT)/flow/tapcell.tcl
endif

# lab decaps of the LEF, widest first, then the platform's fill cells
CELAB_FILL ?= 1
ifeq ($(CELAB_FILL),1)
  CELAB_DECAPS := $(shell printf '%s\n' $(filter celab_decap_%,$(CELAB_CELLS)) | sort -t_ -k3 -n -r)
  export FILL_CELLS = $(CELAB_DECAPS) sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1
  # placed before detailed routing so the router sees the decaps' Metal1
  # (flow/fill_before_route.tcl says why)
  export PRE_DETAIL_ROUTE_TCL = $(CELAB_ROOT)/flow/fill_before_route.tcl
endif

# antenna diode: empty = OpenROAD's choice, the kit's sg13g2_antennanp (the
# first CORE ANTENNACELL master read; ORFS names none); a cell name, e.g.
# celab_antenna_1, is given to every repair_antennas ORFS runs (flow/diode.tcl,
# sourced by each OpenROAD stage as PLATFORM_TCL; a design's own PLATFORM_TCL
# is sourced before it).  Set it before including this file.
CELAB_DIODE ?=
ifneq ($(CELAB_DIODE),)
  export CELAB_DIODE
  export CELAB_PLATFORM_TCL := $(PLATFORM_TCL)
  export PLATFORM_TCL        = $(CELAB_ROOT)/flow/diode.tcl
endif
