VENV ?= .venv
PYTHON ?= python3
BIN := $(VENV)/bin
CIEL := PYTHONPATH=src $(BIN)/python -m ciel_bridge.cli
SIGNOFF := PATH=$(abspath $(BIN)):$$PATH signoff
SPEC := specs/sar10.toml
DESIGN := design/sar10.toml
EXTRACTION := design/sar10.extraction.toml
EXTRACTED := build/signoff/sar10/netlists/cdac.spice
PASSES := 6
WORKERS ?= 2
# Tests are spread by file, so that one worker owns the characterise tests, which rewrite build/kit, and each
# layout fixture is drawn once.
PYTEST := $(BIN)/python -m pytest -q -n $(WORKERS) --dist loadfile
STAMPS := build/stamps

.PHONY: all kit design draw redraw size test unit signoff probes power study clean

all: draw

$(BIN)/activate: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

kit: | $(BIN)/activate
	mkdir -p $(STAMPS) && date +%s > $(STAMPS)/kit
	$(CIEL) characterise

design: kit
	$(CIEL) size $(SPEC)

draw: design
	$(CIEL) draw --design $(DESIGN) --build build

# draws the committed design file as it stands, for faults that patch it
redraw: | $(BIN)/activate
	$(CIEL) draw --design $(DESIGN) --build build

# Ca FIXED POINT
# Each pass draws the sized design, extracts it and sizes again from the extraction.
# It stops once sizing writes the same design file, so Ca has moved by less than one grid step.
size: kit
	mkdir -p build/size
	$(CIEL) size $(SPEC)
	for pass in $$(seq 1 $(PASSES)); do \
	  $(CIEL) draw --design $(DESIGN) --build build || exit 1; \
	  $(SIGNOFF) run signoff/sar10.toml --only pex > build/size/pex.log || { cat build/size/pex.log; exit 1; }; \
	  $(CIEL) annotate $(EXTRACTED) --write $(EXTRACTION) || exit 1; \
	  $(CIEL) size $(SPEC) --out build/size/next.toml || exit 1; \
	  if cmp -s build/size/next.toml $(DESIGN); then echo "size: fixed point after $$pass passes"; exit 0; fi; \
	  cp build/size/next.toml $(DESIGN); \
	done; \
	echo "size: no fixed point in $(PASSES) passes"; exit 1

# STAGE STAMPS
# .ci/run reads the start of the kit, pytest and the sign-off from $(STAMPS).
# The sizing test is left out here, because `draw` has just sized the design and .ci/run compares that file with
# the committed one.
test: draw
	mkdir -p $(STAMPS) && date +%s > $(STAMPS)/pytest
	$(PYTEST) -m 'not sizing'
	date +%s > $(STAMPS)/signoff
	$(SIGNOFF) run signoff/sar10.toml

unit: | $(BIN)/activate
	$(PYTEST)

signoff: draw
	$(SIGNOFF) run signoff/sar10.toml

# Supply current of the extracted comparator at the bit cycle, 10 uA of bias included; not part of the sign-off.
# ngspice ends a batch run whose analyses are all in .control with an error, so the log is checked instead.
POWER_CORNERS := tt,tt,27,1.2 ss_hot,ss,125,1.08 ss_cold,ss,-40,1.08 ff_hot,ff,125,1.32 ff_cold,ff,-40,1.32

power: draw
	$(SIGNOFF) extract signoff/sar10.toml comparator > /dev/null
	for corner in $(POWER_CORNERS); do \
	  set -- $$(echo $$corner | tr , ' '); \
	  mkdir -p $(PROBE_DIR)/power_$$1 && cp $(SPICEINIT) $(PROBE_DIR)/power_$$1/ && echo "set num_threads=1" >> $(PROBE_DIR)/power_$$1/.spiceinit; \
	  printf '* comparator power at %s\n.lib cornerMOSlv.lib mos_%s\n.temp %s\n.param vdd=%s\n' $$1 $$2 $$3 $$4 > $(PROBE_DIR)/power_$$1/run.sp; \
	  tail -n +2 benches/probes/comparator_power.sp >> $(PROBE_DIR)/power_$$1/run.sp; \
	  (cd $(PROBE_DIR)/power_$$1 && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1); \
	  grep -q '^power_uw = ' $(PROBE_DIR)/power_$$1/run.log || { tail -20 $(PROBE_DIR)/power_$$1/run.log; exit 1; }; \
	  printf '%s: ' $$1; grep -h -E '^(average_ua|power_uw)' $(PROBE_DIR)/power_$$1/run.log | tr '\n' ' '; echo; \
	done

# the gm/ID plots of doc/comparator.rst
study: kit
	$(CIEL) study --out doc/figures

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
