# Islib build

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SOURCES := $(wildcard islib/*.py) pyproject.toml
VIEWS := gds spice lef

export OMP_NUM_THREADS := 1

.PHONY: all venv views check test check-rings signoff update-views sweep route-probe hand-analysis crossings mc clean

all: venv views

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

views: $(VIEWS:%=build/%/.built)

# islib.build writes every cell of islib/cells.py, which is the only list of cells
build/%/.built: $(SOURCES) | venv
	rm -rf $(@D)
	$(PY) -m islib.build $* $(@D)
	touch $@

# Replace the committed netlists and LEF with the freshly built ones.
update-views: views
	rm -f cells/*.spice lef/*.lef
	cp build/spice/*.spice cells/
	cp build/lef/*.lef lef/

check: test check-rings signoff

test: all
	$(PY) -m pytest -q

# our own guard-ring check on the built GDS
check-rings: all
	$(PY) -m islib.checks.rings build/gds

signoff: all
	signoff run signoff/lna.toml

# DRC and LVS of MOS arrays at the edges of their limits, outside CI
sweep: venv
	$(PY) studies/sweep/cases.py build/sweep
	signoff run studies/sweep/sweep.toml --only drc,lvs

# the router on small adversarial layouts, DRC alone on bare canvases, outside CI
route-probe: venv
	rm -rf build/route_probe
	$(PY) studies/route_probe/probe.py build/route_probe
	signoff run build/route_probe/probe_drc.toml --only drc
	signoff run build/route_probe/probe_lvs.toml --only drc,lvs

# device noise tables and the LNA's hand figures, outside CI; both write committed files
hand-analysis: venv
	$(PY) studies/device_noise/noise.py build/device_noise -j 2
	$(PY) studies/hand_analysis/tables.py

# the LNA schematic at the crossings of transistor and passive corners, outside CI; writes
# studies/crossings/crossings.md. signoff sim exits 1 when a row is missed, which the table
# shows, and 2 when it cannot run; table.py refuses a missing or garbled figure.
CROSSING_RUNS := $(foreach bench,ac noise supply,build/signoff/crossings.sim.$(bench))
crossings: venv
	rm -rf $(CROSSING_RUNS)
	for bench in ac noise supply; do \
		signoff sim studies/crossings/crossings.toml $$bench --schematic --samples 0; \
		[ $$? -le 1 ] || exit 1; \
	done
	$(PY) studies/crossings/table.py

# more mismatch samples of the noise and null benches at tt than CI runs, outside CI
N ?= 300
mc: venv
	signoff sim signoff/lna.toml noise null --schematic --corner tt --samples $(N) --out build/mc; \
	status=$$?; [ $$status -le 1 ] || exit $$status

clean:
	rm -rf build
