# blunc: make signoff (the main job) and make test (the product code's tests).
# Both install the Python packages they need first. signoff, ngspice and the IHP kit
# (under $PDK_ROOT) are tools of the machine.

PYTHON ?= python3
CONFIG := signoff/blunc.toml
BENCH  ?= sp
CORNER ?= tt

.PHONY: all deps test signoff sim lock clean growth crossings

all: test signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

# One bench at one corner, while designing: make sim BENCH=noise CORNER=tt
sim: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock

# Once, outside CI: sp, noise and p1db with 20 % more gate capacitance at the RF devices.
growth: deps
	$(PYTHON) benches/growth.py

# Once, outside CI: the benches at the crossings of the ranges that the five corners leave out.
crossings: deps
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build

# Drawn blocks: make layout [LAYOUT_CELLS="blunc_core blunc_bias"] writes build/layout/CELL.gds and
# CELL.routes.json (route resistances), with the kit's PCells through KLayout's Python module (or
# klayout itself); make layout-png redraws doc/blunc_core.png from the GDS.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_CELLS ?= blunc_core
LAYOUT_RUN = $(if $(PYTHON_EXE),$(PYTHON_EXE) layout/blunc_core.py $* -o $@,klayout -zz -n sg13g2 -r layout/blunc_core.py -rd cell=$* -rd out=$@)

.PHONY: layout layout-png
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/blunc_core.py layout/floorplan.py $(wildcard blocks/*.spice)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(LAYOUT_RUN)

layout-png: build/layout/blunc_core.gds
	$(or $(PYTHON_EXE),python3) layout/png.py $< doc/blunc_core.png --size 900
