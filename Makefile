# Islib: every view from source, then the tests and the sign-off run

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CELLS := mos_n mos_p mos_n_l030 mos_p_l030
SOURCES := $(wildcard islib/*.py) pyproject.toml

export OMP_NUM_THREADS := 1

.PHONY: all venv gds netlists lef check test signoff update-views sweep clean

all: venv gds netlists lef

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

gds: $(CELLS:%=build/gds/%.gds)
netlists: $(CELLS:%=build/cells/%.spice)
lef: $(CELLS:%=build/lef/%.lef)

build/gds/%.gds: $(SOURCES) | venv
	$(PY) -m islib.build gds build/gds $*

build/cells/%.spice: $(SOURCES) | venv
	$(PY) -m islib.build spice build/cells $*

build/lef/%.lef: $(SOURCES) | venv
	$(PY) -m islib.build lef build/lef $*

# Copy the freshly built netlists and LEF over the committed ones.
update-views: netlists lef
	cp $(CELLS:%=build/cells/%.spice) cells/
	cp $(CELLS:%=build/lef/%.lef) lef/

check: test signoff

test: all
	$(PY) -m pytest -q

signoff: all
	signoff run signoff/lna.toml

# DRC and LVS of MOS arrays at the edges of their limits, outside CI
sweep: venv
	$(PY) studies/mos_sweep/cases.py build/sweep
	signoff run studies/mos_sweep/mos_sweep.toml --only drc,lvs

clean:
	rm -rf build
