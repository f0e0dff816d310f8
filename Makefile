PYTHON ?= python3.11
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
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' 2>/dev/null \
		|| { echo "make: $(PYTHON) is not Python 3.11; give PYTHON=path/to/python3.11" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	@echo "installing the pinned packages into $(VENV), about a minute"
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

netlists: $(NETLISTS)

build/cells/%.spice: design/%.sizes.toml templates/%.spice.j2 trodequad/cell.py trodequad/sizes.py $(VENV)/installed
	$(PY) -m trodequad netlist --sizes $< --out $@

# the committed netlist is what signoff reads; signoff compares it with the built one
netlist-update: $(NETLISTS)
	cp $(NETLISTS) cells/

layouts: $(LAYOUTS)

# the kit's PCells write fixed-name files into TMPDIR, so every layout run has its own
build/gds/tq_quad.gds: layout/quad.py layout/guard.py design/tq_quad.sizes.toml trodequad/sizes.py
	mkdir -p build/gds build/tmp/layout-tq_quad
	TMPDIR=$(abspath build/tmp/layout-tq_quad) $(KLAYOUT) -rd sizes=design/tq_quad.sizes.toml -rd out=$@ -r layout/quad.py

# signoff reads the committed netlists, so a sizes edit must reach cells/ before the bench means anything
bench: $(NETLISTS)
	@for cell in $(CELLS); do cmp -s build/cells/$$cell.spice cells/$$cell.spice \
		|| { echo "make: cells/$$cell.spice differs from the netlist built from its sizes; run make netlist-update" >&2; exit 1; }; done
	signoff sim signoff/tq_integrator.toml quad --schematic --corner tt

test: $(VENV)/installed
	$(PY) -m pytest -q

signoff: netlists layouts
	signoff run signoff/tq_integrator.toml

clean:
	rm -rf build/cells build/gds build/signoff build/runs build/tmp
