PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim check test layout signoff sweep amplitude crossings plain-stage osc-window square plots datasheet clean

all: sim

sim:
	signoff sim signoff/sopxo.toml osc --corner tt

check: test layout signoff

layout:
	$(PYTHON_EXE) layout/draw.py build/gds

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

sweep:
	$(PYTHON) scripts/sweep.py

amplitude:
	$(PYTHON) scripts/amplitude.py

crossings:
	$(PYTHON) scripts/crossings.py

plain-stage:
	$(PYTHON) scripts/plain_stage.py

osc-window:
	$(PYTHON) scripts/osc_window.py

square:
	$(PYTHON) scripts/square.py

plots:
	$(PYTHON) scripts/plots.py

# electrical characteristics of doc/datasheet.md from the last signoff run of signoff/sopxo.toml
datasheet:
	$(PYTHON) scripts/characteristics.py build/signoff/sopxo $$(git rev-parse --short HEAD)

clean:
	rm -rf build .pytest_cache
