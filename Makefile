PYTHON ?= python3.11
VENV := build/venv
PY := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
KIT := ihp-sg13g2
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/$(KIT)/libs.tech/klayout klayout -zz

export PDK_ROOT
export PDK := $(KIT)

SIZES := design/tq_integrator.sizes.toml
CELLS := tq_quad tq_integrator
NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUTS := build/gds/tq_quad.gds
BENCHES := quad gm supply noise tune thd integrator loop offset
BUILT_BENCHES := $(BENCHES:%=build/benches/%.sp)

.PHONY: all venv netlists layouts benches bench test signoff netlist-update size clean

all: netlists benches layouts bench

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' 2>/dev/null \
		|| { echo "make: $(PYTHON) is not Python 3.11; give PYTHON=path/to/python3.11" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	@echo "installing the pinned packages into $(VENV), about a minute"
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

netlists: $(NETLISTS)

build/cells/%.spice: $(SIZES) templates/%.spice.j2 trodequad/cell.py trodequad/sizes.py trodequad/integrator.py $(VENV)/installed
	$(PY) -m trodequad netlist --cell $* --sizes $< --out $@

benches: $(BUILT_BENCHES)

build/benches/%.sp: $(SIZES) templates/benches/%.sp.j2 templates/benches/cell.j2 templates/benches/search.j2 templates/benches/grid.j2 trodequad/benches.py $(VENV)/installed
	$(PY) -m trodequad benches --sizes $< --out build/benches

# the committed netlists and benches are what signoff reads; signoff compares them with the built ones
netlist-update: $(NETLISTS) $(BUILT_BENCHES)
	cp $(NETLISTS) cells/
	cp $(BUILT_BENCHES) benches/

# the full sizing search: the nsga2 front and its plot, then the optuna point as the committed sizes, both
# started from the start point; the optuna search took 13.3 minutes on 8 workers (doc/sizing.rst), and its
# point must pass signoff run and the tests before it is committed
SIZE_WORKERS ?= 8
SIZE_SEED := 1
SIZE_TRIALS := 320
SIZE_POPULATION := 24
SIZE_GENERATIONS := 12

size: $(VENV)/installed
	$(PY) -m trodequad size --nsga2 --population $(SIZE_POPULATION) --generations $(SIZE_GENERATIONS) \
		--seed $(SIZE_SEED) --workers $(SIZE_WORKERS)
	$(PY) -m trodequad.sizing.plot runs/nsga2-$(SIZE_SEED)-$(SIZE_POPULATION)x$(SIZE_GENERATIONS) --out doc/sizing_front.png
	$(PY) -m trodequad size --optuna --trials $(SIZE_TRIALS) --seed $(SIZE_SEED) --workers $(SIZE_WORKERS) --out $(SIZES)
	$(MAKE) netlist-update

layouts: $(LAYOUTS)

# the kit's PCells write fixed-name files into TMPDIR, so every layout run has its own
build/gds/tq_quad.gds: layout/quad.py layout/guard.py $(SIZES) trodequad/sizes.py
	mkdir -p build/gds build/tmp/layout-tq_quad
	TMPDIR=$(abspath build/tmp/layout-tq_quad) $(KLAYOUT) -rd sizes=$(SIZES) -rd out=$@ -r layout/quad.py

# signoff reads the committed netlists, so a sizes edit must reach cells/ before the bench means anything
bench: $(NETLISTS) $(BUILT_BENCHES)
	@for cell in $(CELLS); do cmp -s build/cells/$$cell.spice cells/$$cell.spice \
		|| { echo "make: cells/$$cell.spice differs from the netlist built from its sizes; run make netlist-update" >&2; exit 1; }; done
	@for bench in $(BENCHES); do cmp -s build/benches/$$bench.sp benches/$$bench.sp \
		|| { echo "make: benches/$$bench.sp differs from the bench built from its template; run make netlist-update" >&2; exit 1; }; done
	signoff sim signoff/tq_integrator.toml gm --schematic --corner tt

test: $(VENV)/installed
	$(PY) -m pytest -q

signoff: netlists benches layouts
	signoff run signoff/tq_integrator.toml

clean:
	rm -rf build/cells build/benches build/gds build/signoff build/runs build/tmp
