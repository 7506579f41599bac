PYTHON ?= python3

# CELL LISTS
# Every list comes from tincup/catalog.py, so a cell is added in one place.
catalog = $(shell $(PYTHON) -m tincup.catalog $(1))
CELLS := $(call catalog,gds)
SCHEMATICS := $(call catalog,schematic)
RULED := $(call catalog,tap_rule)
RINGED := $(call catalog,ring_rule)
ifeq ($(strip $(CELLS)),)
$(error tincup/catalog.py gave no cells)
endif
ifeq ($(strip $(SCHEMATICS)),)
$(error tincup/catalog.py gave no schematics)
endif
PYTHON312 ?= env PYENV_VERSION=3.12.1 python3.12
JOBS ?= 2
PEX_HALO ?=
KPEX_VENV := build/kpex-venv
KPEX := $(KPEX_VENV)/bin/kpex

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all gds schematic benches pex captable rules signoff sizing datasheets leakage views test check-env clean

all: signoff

check-env:
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT must point at a folder that holds ihp-sg13g2" >&2; exit 1; }

gds: check-env
	klayout -zz -r scripts/build_gds.py -rd cells="$(CELLS)" -rd out=build/gds

schematic: check-env
	bash scripts/netlist.sh $(SCHEMATICS)

benches: check-env
	bash scripts/netlist.sh -t -o build/benches snm write

# KLayout-PEX needs Python 3.12, so it lives in an environment of its own.
$(KPEX): scripts/kpex-requirements.txt
	rm -rf $(KPEX_VENV)
	$(PYTHON312) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install -q --disable-pip-version-check -r scripts/kpex-requirements.txt
	touch $@

pex: gds schematic $(KPEX)
	$(PYTHON) scripts/pex.py --jobs $(JOBS) --kpex $(KPEX) $(if $(PEX_HALO),--halo $(PEX_HALO))

# Magic's extraction of the bit, from a copy of the configuration without its extracted netlists
captable: pex
	grep -v '^extracted' signoff/tincup_cells.toml | sed '/^# FAULTS/,$$d' > build/magic_reference.toml
	signoff extract build/magic_reference.toml tincup_bit
	$(PYTHON) scripts/captable.py build/pex/tincup_bit.spice build/extracted/tincup_bit.spice --largest 10

signoff: pex benches
	signoff run signoff/tincup_cells.toml

sizing: check-env schematic
	$(MAKE) -C sizing

# The project's own layout rules: tap distance on every cell with devices, and a closed guard ring
# around the ring tile
rules: gds
	for cell in $(RINGED); do $(PYTHON) scripts/rules.py build/gds/$$cell.gds $$cell || exit 1; done
	for cell in $(RULED); do $(PYTHON) scripts/rules.py --no-ring build/gds/$$cell.gds $$cell || exit 1; done

# Tables and plot of doc/leakage.rst, from the sign-off leakage bench at every corner
leakage: pex
	signoff sim signoff/tincup_cells.toml leak
	$(PYTHON) scripts/leakage.py report build/signoff/tincup_cells.sim.leak/spec/leak

# Pictures of the bit and the ring tile for doc/integration.rst
views: gds
	klayout -zz -r scripts/render.py -rd gds=build/gds -rd out=doc/images

datasheets: schematic
	bash scripts/datasheets.sh -j $(JOBS)

# CI runs the study's short form (the chosen sizes, no candidate sweeps); make sizing runs it whole.
test: pex benches
	$(PYTHON) -m pytest -q tests
	$(MAKE) rules
	$(MAKE) -C sizing ci
	$(MAKE) datasheets
	signoff run signoff/tincup_cells.toml

clean:
	rm -rf build
