# tests/cases/orfs_antenna/config.mk -- celab_ant_demo through
# OpenROAD-flow-scripts with the lab library (flow/orfs.mk), for antenna
# repair: tests/orfs_antenna.test runs it twice, with the platform's diode
# (sg13g2_antennanp) and with CELAB_DIODE=celab_antenna_1:
# make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=build/orfs_antenna/<run>
ifeq ($(origin CELAB_ROOT),undefined)
  CELAB_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../../..)
endif
CASE_DIR   := $(CELAB_ROOT)/tests/cases/orfs_antenna

export DESIGN_NAME     = celab_ant_demo
export DESIGN_NICKNAME = celab_ant_demo
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(CASE_DIR)/celab_ant_demo.v
export SDC_FILE      = $(CASE_DIR)/celab_ant_demo.sdc

include $(CELAB_ROOT)/flow/orfs.mk

# a wide, low die: 200 um wide, so a d wire from the west edge to a flop at
# the east end of the core is ~170 um of Metal3 (0.2 um wide: ~34 um2), over
# the 200 x 0.1092 = 21.8 um2 the tech LEF's ANTENNACUMAREARATIO allows a D
# pin alone; 110 um high (core 65 um): with a 55 um core the platform's
# TopMetal2 straps did not fit (PDN-0185: 52.92 um, 53.6 needed).
# 22.5 um margins as tests/cases/orfs (the platform's ring and the I/O pins).
export DIE_AREA  = 0 0 200 110
export CORE_AREA = 22.5 22.5 177.5 87.5
export PLACE_DENSITY ?= 0.60
# the long nets are the point: no input buffer beside the d pins (with one,
# the long net would start at the buffer's output diffusion: protected)
export DONT_BUFFER_PORTS = 1
# pin sides (pins_short.tcl: the wrong input, every pin east, no long net)
CELAB_ANT_PINS ?= $(CASE_DIR)/pins.tcl
export PRE_IO_PLACEMENT_TCL = $(CELAB_ANT_PINS)
# signal routing on Metal2-Metal3 only: repair_antennas fixes a Metal3
# violation with a jumper on Metal4 when it can (it did: 4 jumpers, 0 diodes
# with the platform's Metal5), so with Metal3 the top layer only a diode fixes
# the d nets: the diode cell is what this case tests
export MAX_ROUTING_LAYER = Metal3
