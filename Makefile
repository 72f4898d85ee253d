# blunc: make signoff (the main job) and make test (the product code's tests).
# Both install the Python packages they need first. signoff, ngspice and the IHP kit
# (under $PDK_ROOT) are tools of the machine.

PYTHON ?= python3
CONFIG := signoff/blunc.toml
BENCH  ?= sp
CORNER ?= tt

.PHONY: all deps test signoff sim lock clean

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

clean:
	rm -rf build
