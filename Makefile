# pt_ck12 build.
#   make            build the library: every cell's GDS from source, the LEF
#   make test       what CI runs: build, extract, signoff run (whole), pytest, the pending list
#   make views      copy the built LEF over the committed one (signoff's rebuilt check compares them)
#   make corners    (not built yet: see signoff/pending)
#   make flare-study (not built yet: see signoff/pending)

VENV    ?= .venv
PYTHON  ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/pt_ck12.toml
CELLS   := $(sort $(notdir $(wildcard cells/*)))
GDS     := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard rules/*.toml pulsetread/*.py pulsetread/layout/*.py)

.PHONY: all gds lef views extract signoff pytest test corners flare-study clean venv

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

views: build/lef/pt_ck12.lef
	cp build/lef/pt_ck12.lef lef/pt_ck12.lef

extract: gds
	$(SIGNOFF) extract $(CONFIG)

# signoff's verdict is its last line; it exits 1 on SIGNOFF FAIL and 2 on ERROR.
signoff: lef extract
	$(SIGNOFF) run $(CONFIG)

pytest: gds
	$(PYTHON) -m pytest -q tests

test: lef extract
	@rc=0; \
	$(SIGNOFF) run $(CONFIG) || rc=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(PYTHON) -m pytest -q tests || rc=1; \
	exit $$rc

corners flare-study:
	@echo "make $@: not built yet (signoff/pending lists it)"; exit 1

clean:
	rm -rf build
