PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PACKAGES := numpy scipy matplotlib pytest
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := rn trim osc sustain startup stability model devices

.PHONY: all setup sim sim-tt check test layout signoff sweep amplitude crossings plain-stage osc-window square plots datasheet clean

all: sim

setup:
	$(PYTHON) -m pip install -q $(PACKAGES)

# one osc case: tt, 0.6 V core, 1.8 V I/O, R_S 60 ohm, middle trim code
sim: setup layout
	signoff sim signoff/sopxo.toml osc --corner tt --at vdd=0.6 --at vddio=1.8 --at rs=60 --at code=32 --at preload=1 --samples 0 --out build/sim

# every bench at tt, with the mismatch samples
sim-tt: setup layout
	signoff sim signoff/sopxo.toml $(TYPICAL_BENCHES) --corner tt --out build/sim-tt

check: test layout signoff

layout:
	$(PYTHON_EXE) layout/draw.py build/gds

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

sweep: setup
	$(PYTHON) scripts/sweep.py

amplitude: setup
	$(PYTHON) scripts/amplitude.py

crossings: setup
	$(PYTHON) scripts/crossings.py

plain-stage: setup
	$(PYTHON) scripts/plain_stage.py

osc-window: setup
	$(PYTHON) scripts/osc_window.py

square: setup
	$(PYTHON) scripts/square.py

plots: setup
	$(PYTHON) scripts/plots.py

# electrical characteristics of doc/datasheet.md from the last signoff run of signoff/sopxo.toml
datasheet: setup
	$(PYTHON) scripts/characteristics.py build/signoff/sopxo $$(git rev-parse --short HEAD)

clean:
	rm -rf build .pytest_cache
