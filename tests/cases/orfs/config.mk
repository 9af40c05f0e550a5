# tests/cases/orfs/config.mk -- celab_orfs_demo through OpenROAD-flow-scripts
# with the lab library added by flow/orfs.mk (tests/orfs.test runs it:
# make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=build/orfs_demo)
ifeq ($(origin CELAB_ROOT),undefined)
  CELAB_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../../..)
endif
CASE_DIR   := $(CELAB_ROOT)/tests/cases/orfs

export DESIGN_NAME     = celab_orfs_demo
export DESIGN_NICKNAME = celab_orfs_demo
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(CASE_DIR)/celab_orfs_demo.v
export SDC_FILE      = $(CASE_DIR)/celab_orfs_demo.sdc

include $(CELAB_ROOT)/flow/orfs.mk

# a fixed floorplan: the platform's power grid (pdn.tcl: TopMetal1/2 straps,
# 75.6 um pitch, and its ring inside the 17.5 um margin) needs a core wider
# than the ~53 um a 30 % utilisation gives this design (PDN-0185); 22.5 um
# margins keep the ring clear of the I/O pins (with 17.5 um the router needed
# 27 iterations to clear a Metal3 VDD-clk spacing at the die edge, 2 with 22.5)
export DIE_AREA  = 0 0 130 130
export CORE_AREA = 22.5 22.5 107.5 107.5
export PLACE_DENSITY ?= 0.60
