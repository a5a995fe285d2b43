VENV ?= .venv
PYTHON ?= python3
BIN := $(VENV)/bin
CIEL := PYTHONPATH=src $(BIN)/python -m ciel_bridge.cli

.PHONY: all draw test unit signoff clean

all: draw

$(BIN)/activate: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

draw: $(BIN)/activate
	$(CIEL) draw --design design/sar10.toml --build build

test: draw
	$(BIN)/python -m pytest -q
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/sar10.toml

unit: $(BIN)/activate
	$(BIN)/python -m pytest -q

signoff: draw
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/sar10.toml

clean:
	rm -rf build
