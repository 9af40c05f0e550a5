# flow/config.mk -- OpenROAD-flow-scripts run of celab_cr8x8 on the ihp-sg13g2
# platform (modelled on $(FLOW_HOME)/platforms/ihp-sg13g2/config.mk and
# designs/ihp-sg13g2/gcd/config.mk).  Run it with `tclsh bin/celab block`,
# which first checks that the views below exist and synthesises the netlist.
#
# The lab cells enter the platform as extra views (kit-facts.md: custom
# Liberty goes in ADDITIONAL_TYP_LIBS/_SLOW_/_FAST_, not ADDITIONAL_LIBS):
#   views/celab13.lef                 LEF of every lab cell (CLASS CORE, SITE CoreSite)
#   views/celab13_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib  Liberty per corner
#   build/gds/<cell>.gds              GDS from `celab build`
# Synthesis is done by flow/ (Yosys + flow/celab_techmap.v) and handed over as
# SYNTH_NETLIST_FILES, so ORFS keeps every lab cell instance as written.
CELAB_ROOT    ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = celab_cr8x8
export DESIGN_NICKNAME = celab_cr8x8
export PLATFORM        = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(CELAB_ROOT)/build/flow/celab_cr8x8_orfs.v
export VERILOG_FILES       = $(CELAB_ROOT)/flow/celab_cr8x8.v
export SDC_FILE            = $(CELAB_ROOT)/flow/celab_cr8x8.sdc

CELAB_CELLS = celab_alarm_1 celab_arbiter_1 celab_arbstage_1 celab_glitch_1 \
              celab_mtrng_1 celab_rostage_1 celab_rostage_2 celab_shield_1 \
              celab_srpuf_1 celab_tap_1 celab_decap_1
export ADDITIONAL_LEFS     += $(CELAB_ROOT)/views/celab13.lef
export ADDITIONAL_TYP_LIBS += $(CELAB_ROOT)/views/celab13_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(CELAB_ROOT)/views/celab13_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(CELAB_ROOT)/views/celab13_fast_1p32V_m40C.lib
export ADDITIONAL_GDS      += $(foreach c,$(CELAB_CELLS),$(CELAB_ROOT)/build/gds/$(c).gds)

# Tap and decap lab cells are placed by the flow, not instanced in the RTL:
# rows are cut as the platform does, then celab_tap_1 every CELAB_TAP_DISTANCE
# um (flow/tapcell.tcl); celab_decap_1 is the first fill cell.
export TAP_CELL_NAME       = celab_tap_1
export CELAB_TAP_DISTANCE ?= 40
export TAPCELL_TCL         = $(CELAB_ROOT)/flow/tapcell.tcl
export FILL_CELLS          = celab_decap_1 sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1
export USE_FILL            = 1
# fill before detailed routing, so the router sees the decaps' Metal1
# (flow/fill_before_route.tcl says why)
export PRE_DETAIL_ROUTE_TCL = $(CELAB_ROOT)/flow/fill_before_route.tcl

# Antenna repair: the platform's diode is sg13g2_antennanp (CLASS CORE
# ANTENNACELL in the kit LEF); OpenROAD repair_antennas picks it from the LEF.
# It must not be in DONT_USE_CELLS.

export CORE_UTILIZATION = 30
export PLACE_DENSITY   ?= 0.60
export TNS_END_PERCENT  = 100
