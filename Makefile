KIT ?= sky130A
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
SHORT_sky130A := sky130
SHORT_ihp-sg13g2 := sg13g2
SOURCES := $(shell find coqline -name '*.py' -o -name '*.toml') pyproject.toml
CELLS := build/$(KIT)/prim/cells.done
RINGED := pair_ring mirror_pfet_nring res_serp

.PHONY: all install prim rings klayout-lvs lvs-runs ctia gmid signoff test clean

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

# ihp-sg13g2's own KLayout LVS deck on every drawn primitive, two cells at a time; run_lvs.py exits 0 on a
# mismatch, so the verdict reads each run's log and report and fails on anything but a match
RUN_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PY))
LVS_RUNS := build/$(KIT)/klayout-lvs

klayout-lvs: $(CELLS)
	@[ "$(KIT)" = ihp-sg13g2 ] || { echo "klayout-lvs: the deck is ihp-sg13g2's, not $(KIT)'s"; exit 1; }
	rm -rf $(LVS_RUNS)
	-$(MAKE) --no-print-directory -k -j2 lvs-runs
	$(PY) -m coqline.check.klayout_lvs verdict build/$(KIT)/prim $(LVS_RUNS)

# listed when the prim folder is already drawn, so only from the call above
lvs-runs: $(patsubst build/$(KIT)/prim/%/,$(LVS_RUNS)/%/run_lvs.rc,$(dir $(wildcard build/$(KIT)/prim/*/*.gds)))

$(LVS_RUNS)/%/run_lvs.rc:
	mkdir -p $(@D)
	$(PY) -m coqline.check.klayout_lvs netlist build/$(KIT)/prim/$*/$*.spice $(@D)/$*.spice
	$(KLAYOUT_PYTHON) $(RUN_LVS) --run_mode=deep --layout=build/$(KIT)/prim/$*/$*.gds --topcell=$* \
		--netlist=$(@D)/$*.spice --run_dir=$(@D) > $(@D)/run_lvs.out 2>&1; echo $$? > $@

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
