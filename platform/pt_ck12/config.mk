# ORFS platform pt_ck12, selected with PLATFORM_DIR. The cells' views are the ones `make`
# has just built under build/. The kit's technology LEF, RC and KLayout technology are read
# where they lie under $(FLOW_HOME) and copied nowhere.
export PROCESS = 130

PT_ROOT := $(abspath $(PLATFORM_DIR)/../..)
KIT_PLATFORM := $(FLOW_HOME)/platforms/sky130hd

# PT_LIB_TYPICAL: the typical corner's Liberty, named from the limits file by `make`
include $(PT_ROOT)/build/corners.mk

# technology and cells
export TECH_LEF = $(KIT_PLATFORM)/lef/sky130_fd_sc_hd.tlef
export SC_LEF = $(PT_ROOT)/build/lef/pt_ck12.lef
export LIB_FILES = $(PT_ROOT)/build/lib/$(PT_LIB_TYPICAL) $(ADDITIONAL_LIBS)
export GDS_FILES = $(sort $(wildcard $(PT_ROOT)/build/gds/pt_ck12__*.gds)) $(ADDITIONAL_GDS)
export DONT_USE_CELLS =

export FILL_CELLS = pt_ck12__fill_8 pt_ck12__fill_4 pt_ck12__fill_2 pt_ck12__fill_1
export TIEHI_CELL_AND_PORT = pt_ck12__tiehi_1 HI
export TIELO_CELL_AND_PORT = pt_ck12__tielo_1 LO
export MIN_BUF_CELL_AND_PORTS = pt_ck12__clkbuf_2 A X
export ABC_DRIVER_CELL = pt_ck12__clkbuf_2
export ABC_LOAD_IN_FF = 5

# floorplan
export PLACE_SITE = pt_ck12_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = pt_ck12__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# place and route
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(KIT_PLATFORM)/fastroute.tcl
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sky130hd.lyt

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1

# The resizer takes no clock buffer for data nets, and pt_ck12 has no other buffer
# (doc/block.md, "Resizer and CTS"). Each step that would call it is left out: remove_buffers
# in place of the floorplan's repair_timing, placement that is not timing driven, no repair
# after CTS and global route, resizer.tcl before the resize stage and cts_off.tcl before CTS.
export REMOVE_ABC_BUFFERS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PRE_RESIZE_TCL ?= $(PLATFORM_DIR)/resizer.tcl
export PRE_CTS_TCL ?= $(PLATFORM_DIR)/cts_off.tcl
