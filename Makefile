KIT ?= sky130A
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
SHORT_sky130A := sky130
SHORT_ihp-sg13g2 := sg13g2

.PHONY: all install prim rings signoff test clean

all: prim

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/ready

prim: install
	$(PY) -m coqline.cli prim --kit $(KIT) --out build/$(KIT)/prim

rings: prim
	$(PY) -m coqline.check.rings build/$(KIT)/prim/*_ring/*_ring.gds

signoff: prim
	signoff run signoff/prim_$(SHORT_$(KIT)).toml

test: install
	$(PY) -m pytest -q

clean:
	rm -rf build
