# ORFS design configuration of clock_fabric on the pt_ck12 platform (`make block`).
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PT_ROOT := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = clock_fabric
export PLATFORM = pt_ck12
export PLATFORM_DIR = $(PT_ROOT)/platform/pt_ck12

export VERILOG_FILES = $(BLOCK_DIR)/clock_fabric.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl

# 9 rows of 80 sites inside a margin of 10 sites and one row, so the cells' pins fall on the
# li1 and met1 tracks; the core holds one met4 and one met5 strap pair
export DIE_AREA = 0 0 46 44.88
export CORE_AREA = 4.6 4.08 41.4 40.8

# the clock chains are the design: no buffers at the ports
export DONT_BUFFER_PORTS = 1
