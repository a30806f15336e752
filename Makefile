# pt_ck12 build.
#   make            build the library: every cell's GDS from source, the LEF
#   make lib        extract and characterise: build/lib/*.lib, then build/verilog/pt_ck12.v
#   make test       what CI runs: build, extract, characterise, signoff run (whole), pytest, the pending list
#   make views      copy the built LEF, Liberty and Verilog over the committed ones (signoff's rebuilt check)
#   make compare    our clock cells beside the kit's (doc/reports/compare.md)
#   make corners    (not built yet: see signoff/pending)
#   make flare-study (not built yet: see signoff/pending)

VENV    ?= .venv
PYTHON  ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/pt_ck12.toml
CELLS   := $(sort $(notdir $(wildcard cells/*)))
GDS     := $(CELLS:%=build/gds/%.gds)
SOURCES := rules/template.toml $(wildcard pulsetread/*.py pulsetread/layout/*.py)
LIBS    := build/lib/pt_ck12__tt_027C_1v80.lib build/lib/pt_ck12__ss_125C_1v60.lib

.PHONY: all gds lef lib verilog views extract signoff pytest test corners flare-study clean venv compare

all: lef

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

CELL_SOURCES := $(foreach c,$(CELLS),cells/$(c)/$(c).py)

$(GDS) &: $(CELL_SOURCES) $(SOURCES)
	$(PYTHON) -m pulsetread.layout.build $(CELLS)

gds: $(GDS)

build/lef/pt_ck12.lef: $(GDS) $(SOURCES)
	$(PYTHON) -m pulsetread.layout.lef $@ $(CELLS)

lef: build/lef/pt_ck12.lef

views: build/lef/pt_ck12.lef lib
	cp build/lef/pt_ck12.lef lef/pt_ck12.lef
	cp $(LIBS) lib/
	cp build/verilog/pt_ck12.v verilog/pt_ck12.v

# the kit's cells of the compare bench are extracted beside ours
KIT_CELLS := sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

extract: gds
	$(SIGNOFF) extract $(CONFIG)
	$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)

# one ngspice process per cell and corner, counted in build/lib/characterise.log
lib: extract
	$(PYTHON) -m pulsetread.char --out build/lib
	$(PYTHON) -m pulsetread.views.verilog build/verilog/pt_ck12.v

verilog: lib

# signoff's verdict is its last line; it exits 1 on SIGNOFF FAIL and 2 on ERROR.
signoff: lef lib
	$(SIGNOFF) run $(CONFIG)

pytest: lib
	$(PYTHON) -m pytest -q tests

test: lef lib
	@rc=0; \
	$(SIGNOFF) run $(CONFIG) || rc=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(PYTHON) -m pytest -q tests || rc=1; \
	exit $$rc

compare: extract
	$(PYTHON) benches/compare.py --report doc/reports/compare.md

corners flare-study:
	@echo "make $@: not built yet (signoff/pending lists it)"; exit 1

clean:
	rm -rf build
