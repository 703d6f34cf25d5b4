# ----------------------------------------------------------------------------
# Makefile    Build, views and checks of the uxel5v library
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
BUILD   := build
CONFIG  := signoff/uxel5v.toml

.PHONY: library cell views test signoff check pareto clean

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --upgrade pip==23.2.1
	$(PY) -m pip install --quiet --no-cache-dir -e ".[test]"
	touch $@

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

# Characterisation reruns only the cells and corners whose extracted netlist
# changed since their last result (JOBS=N sets the number of ngspice workers).

library: $(VENV)/.installed
	$(PY) -m uxel_sizer build --out $(BUILD)
	signoff extract $(CONFIG)
	$(PY) -m uxel_sizer characterise --out $(BUILD)
	$(PY) -m uxel_sizer liberty --out $(BUILD)
	$(PY) -m uxel_sizer verilog --out $(BUILD)

cell: $(VENV)/.installed
	@test -n "$(CELL)" || { echo "usage: make cell CELL=NAME"; exit 2; }
	$(PY) -m uxel_sizer build --out $(BUILD) $(CELL)

views: library
	$(PY) -m uxel_sizer views --out $(BUILD)

pareto:
	@echo "the sizing loop is not built yet (signoff/pending: release:sizing:loop)"; exit 2

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: $(VENV)/.installed
	$(PY) -m pytest -q tests

signoff: library
	signoff run $(CONFIG)

check: library test signoff

clean:
	rm -rf $(BUILD)
