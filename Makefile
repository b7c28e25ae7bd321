KIT ?= sky130A
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
SHORT_sky130A := sky130
SHORT_ihp-sg13g2 := sg13g2
SOURCES := $(shell find coqline -name '*.py' -o -name '*.toml') pyproject.toml
CELLS := build/$(KIT)/prim/cells.done
RINGED := pair_ring mirror_pfet_nring res_serp

.PHONY: all install prim rings ctia gmid signoff test clean

all: prim ctia

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/ready

# one stamp per kit, so rings and signoff reuse the cells that prim drew
$(CELLS): $(SOURCES) $(VENV)/ready
	$(PY) -m coqline.cli prim --kit $(KIT) --out build/$(KIT)/prim
	touch $@

prim: $(CELLS)

rings: $(CELLS)
	$(PY) -m coqline.check.rings $(foreach cell,$(RINGED),build/$(KIT)/prim/$(cell)/$(cell).gds)

ctia: $(VENV)/ready
	$(PY) -m coqline.cli ctia --kit $(KIT) --out build/$(KIT)/ctia

# the gm/Id tables are committed; this writes them again from the kit's models
gmid: $(VENV)/ready
	$(PY) -m coqline.sizing.gmid --kit $(KIT)

signoff: $(CELLS) ctia
	signoff run signoff/prim_$(SHORT_$(KIT)).toml
	signoff run signoff/ctia_$(SHORT_$(KIT)).toml

test: install
	$(PY) -m pytest -q

clean:
	rm -rf build
