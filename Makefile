PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
KIT := ihp-sg13g2
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/$(KIT)/libs.tech/klayout klayout -zz

export PDK_ROOT
export PDK := $(KIT)

CELLS := tq_quad
NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all venv netlists layouts bench test signoff netlist-update clean

all: netlists layouts bench

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

netlists: $(NETLISTS)

build/cells/%.spice: design/%.sizes.toml templates/%.spice.j2 trodequad/cell.py trodequad/sizes.py $(VENV)/installed
	$(PY) -m trodequad netlist --sizes $< --out $@

# the committed netlist is what signoff reads; signoff compares it with the built one
netlist-update: $(NETLISTS)
	cp $(NETLISTS) cells/

layouts: $(LAYOUTS)

build/gds/tq_quad.gds: layout/quad.py layout/guard.py design/tq_quad.sizes.toml trodequad/sizes.py
	mkdir -p build/gds
	$(KLAYOUT) -rd sizes=design/tq_quad.sizes.toml -rd out=$@ -r layout/quad.py

bench: $(NETLISTS)
	signoff sim signoff/tq_integrator.toml quad --schematic --corner tt

test: $(VENV)/installed
	$(PY) -m pytest -q

signoff: netlists layouts
	signoff run signoff/tq_integrator.toml

clean:
	rm -rf build/cells build/gds build/signoff build/runs
