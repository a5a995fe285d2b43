VENV ?= .venv
PYTHON ?= python3
BIN := $(VENV)/bin
CIEL := PYTHONPATH=src $(BIN)/python -m ciel_bridge.cli

.PHONY: all draw test unit signoff probes clean

all: draw

$(BIN)/activate: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

draw: | $(BIN)/activate
	$(CIEL) draw --design design/sar10.toml --build build

test: draw
	$(BIN)/python -m pytest -q
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/sar10.toml

unit: | $(BIN)/activate
	$(BIN)/python -m pytest -q

signoff: draw
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/sar10.toml

clean:
	rm -rf build

# PROBES
# Short runs behind the second review's cases, at ff_hot; not part of the sign-off.
PROBE_DIR := build/probes
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

probes: draw
	mkdir -p $(PROBE_DIR)/node_b_return $(PROBE_DIR)/boost_turn_on
	cp $(SPICEINIT) $(PROBE_DIR)/node_b_return/
	cp $(SPICEINIT) $(PROBE_DIR)/boost_turn_on/
	printf '* node_b_return at ff_hot\n.lib cornerMOSlv.lib mos_ff\n.lib cornerCAP.lib cap_bcs\n.temp 125\n.include $(abspath build/netlist/cdac.spice)\n' > $(PROBE_DIR)/node_b_return/run.sp
	tail -n +2 benches/probes/node_b_return.sp >> $(PROBE_DIR)/node_b_return/run.sp
	printf '* boost_turn_on at ff_hot\n.lib cornerMOSlv.lib mos_ff\n.temp 125\n' > $(PROBE_DIR)/boost_turn_on/run.sp
	tail -n +2 benches/probes/boost_turn_on.sp >> $(PROBE_DIR)/boost_turn_on/run.sp
	cd $(PROBE_DIR)/node_b_return && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1
	cd $(PROBE_DIR)/boost_turn_on && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1
	grep -h -E '^(code return|pre-charge)' $(PROBE_DIR)/*/run.log
