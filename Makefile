PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PACKAGES := numpy scipy matplotlib pytest
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := rn trim osc sustain startup stability model devices enable ready disable logic flow

.PHONY: all setup sim sim-tt check test layout signoff sweep amplitude crossings plain-stage osc-window square plots datasheet clean flow disable-phase

all: sim

setup:
	$(PYTHON) -m pip install -q $(PACKAGES)

# one osc case: tt, 0.6 V core, 1.8 V I/O, R_S 60 ohm, middle trim code
sim: setup layout flow
	signoff sim signoff/sopxo.toml osc --corner tt --at vdd=0.6 --at vddio=1.8 --at rs=60 --at code=32 --at preload=1 --samples 0 --out build/sim

# every bench at tt, with the mismatch samples
sim-tt: setup layout flow
	signoff sim signoff/sopxo.toml $(TYPICAL_BENCHES) --corner tt --out build/sim-tt

check: test layout flow signoff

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

disable-phase: setup layout flow
	$(PYTHON) scripts/disable_phase.py

square: setup
	$(PYTHON) scripts/square.py

plots: setup
	$(PYTHON) scripts/plots.py

# electrical characteristics and the start-up plot of doc/datasheet.md from the last signoff run of signoff/sopxo.toml
datasheet: setup
	$(PYTHON) scripts/characteristics.py build/signoff/sopxo $$(git rev-parse --short HEAD)
	$(PYTHON) scripts/plots.py startup build/signoff/sopxo

FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
FLOW_WORK := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/sopxo_ctrl/base
FLOW_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
FLOW_STA = FLOW_RESULTS=$(FLOW_RESULTS) STA_SDC=$(CURDIR)/flow/sopxo_ctrl.sdc openroad -no_init -no_splash -exit

# the ctrl through ORFS from a clean start, each corner timed alone, then its SPICE netlists and register states
flow:
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)/sta
	/usr/bin/time -f "wall_s = %e\nuser_s = %U\nsystem_s = %S" -o $(FLOW_WORK)/run_time.txt \
		$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) finish
	cat $(FLOW_WORK)/run_time.txt
	STA_LIB=$(FLOW_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib STA_REPORT=$(FLOW_WORK)/sta/slow.rpt $(FLOW_STA) flow/sta.tcl
	STA_LIB=$(FLOW_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib STA_REPORT=$(FLOW_WORK)/sta/fast.rpt $(FLOW_STA) flow/sta.tcl
	FLOW_RESULTS=$(FLOW_RESULTS) LAYOUT_REPORT=$(FLOW_WORK)/sta/layout.rpt openroad -no_init -no_splash -exit flow/layout.tcl
	$(PYTHON) -m sopxo.flowreport
	$(PYTHON) -m sopxo.ctrlnet
	$(PYTHON) -m sopxo.ctrlstate

clean:
	rm -rf build .pytest_cache
