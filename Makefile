CELLS := tincup_store tincup_compare tincup_bit tincup_tap
SCHEMATICS := tincup_store tincup_compare tincup_bit
PYTHON ?= python3

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all gds schematic signoff sizing test check-env clean

all: signoff

check-env:
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT must point at a folder that holds ihp-sg13g2" >&2; exit 1; }

gds: check-env
	klayout -zz -r scripts/build_gds.py -rd cells="$(CELLS)" -rd out=build/gds

schematic: check-env
	bash scripts/netlist.sh $(SCHEMATICS)

signoff: gds schematic
	signoff run signoff/tincup_cells.toml

sizing: check-env
	$(MAKE) -C sizing

test: gds schematic
	$(PYTHON) -m pytest -q tests
	$(MAKE) sizing
	signoff run signoff/tincup_cells.toml

clean:
	rm -rf build
