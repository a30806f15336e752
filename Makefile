.DEFAULT_GOAL := all

VENV    ?= .venv
PYTHON  ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/pt_ck12.toml
LIMITS  := signoff/pt_ck12.limits.toml
# the drawn cells; a folder with no layout source yet stands in signoff/pending
CELLS   := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.py)))))
GDS     := $(CELLS:%=build/gds/%.gds)
SOURCES := rules/template.toml $(wildcard pulsetread/*.py pulsetread/layout/*.py)

# the Liberty file names, one per corner of the limits (PT_LIBS); the platform reads the same file
build/corners.mk: $(LIMITS) pulsetread/ngspice.py
	python3 -m pulsetread.ngspice --make $@
ifeq ($(filter clean venv,$(MAKECMDGOALS)),)
include build/corners.mk
endif
LIBS    := $(PT_LIBS:%=build/lib/%)

BLOCK      := clock_fabric
BLOCK_WORK := build/block/work
BLOCK_RUN  := $(BLOCK_WORK)/results/pt_ck12/$(BLOCK)/base
PLATFORM_TCL := make_tracks.tcl global_connect.tcl pdn.tcl tapcell.tcl

.PHONY: all gds lef lib verilog views extract signoff pytest test corners flare-study clean venv compare \
        platform block

all: lef

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

CELL_SOURCES := $(foreach c,$(CELLS),cells/$(c)/$(c).py)

$(GDS) &: $(CELL_SOURCES) $(SOURCES) | $(VENV)/.done
	$(PYTHON) -m pulsetread.layout.build

gds: $(GDS)

build/lef/pt_ck12.lef: $(GDS) $(SOURCES) | $(VENV)/.done
	$(PYTHON) -m pulsetread.layout.lef $@ $(CELLS)

lef: build/lef/pt_ck12.lef

views: build/lef/pt_ck12.lef lib platform
	cp build/lef/pt_ck12.lef lef/pt_ck12.lef
	cp $(LIBS) lib/
	cp build/verilog/pt_ck12.v verilog/pt_ck12.v
	cp $(PLATFORM_TCL:%=build/platform/pt_ck12/%) platform/pt_ck12/

# the platform's Tcl from the rule table; the flow reads the committed copies in platform/pt_ck12
platform: | $(VENV)/.done
	$(PYTHON) -m pulsetread.platform build/platform/pt_ck12

# ORFS's own make, kept apart from this one's flags; the log stays in build/block/flow.log
block: lef lib
	@test -n "$(FLOW_HOME)" || { echo "make block: FLOW_HOME is not set"; exit 2; }
	rm -rf $(BLOCK_WORK) build/block/6_final.odb build/block/6_final.gds
	mkdir -p build/block
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/$(BLOCK)/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) \
	    > build/block/flow.log 2>&1 || { tail -40 build/block/flow.log; exit 1; }
	cp $(BLOCK_RUN)/6_final.odb $(BLOCK_RUN)/6_final.gds build/block/
	$(PYTHON) -m pulsetread.blockcount build/block/6_final.odb block/$(BLOCK)/$(BLOCK).v

# the kit's cells of the compare bench are extracted beside ours
KIT_CELLS := sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__dfrtp_1

extract: gds
	$(SIGNOFF) extract $(CONFIG)
	$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)

# one ngspice process per cell and corner, counted in build/lib/characterise.log
lib: lef extract | $(VENV)/.done
	$(PYTHON) -m pulsetread.char --out build/lib
	$(PYTHON) -m pulsetread.views.verilog build/verilog/pt_ck12.v

verilog: lib

# signoff's verdict is its last line; it exits 1 on SIGNOFF FAIL and 2 on ERROR.
signoff: lef lib platform block
	$(SIGNOFF) run $(CONFIG)

pytest: lef lib platform block
	$(PYTHON) -m pytest -q tests

test: lef lib platform block
	@rc=0; \
	$(SIGNOFF) run $(CONFIG) || rc=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(PYTHON) -m pytest -q tests || rc=1; \
	exit $$rc

compare: extract | $(VENV)/.done
	$(PYTHON) benches/compare.py --report doc/reports/compare.md

corners flare-study:
	@echo "make $@: not built yet (signoff/pending lists it)"; exit 1

clean:
	rm -rf build
