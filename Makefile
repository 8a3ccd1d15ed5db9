# UMTILE top-level flow. Python generates; ngspice, magic, netgen and klayout check.
SHELL   := /bin/bash
PY_SYS  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.setup-done
JOBS    ?= $(shell nproc)
TOOLS   := ngspice magic netgen klayout

.PHONY: setup tools test bank devices spec clean help

help:
	@echo "make bank   - build what the bank flow has, run its checks and benches (long form), print the datasheet table"
	@echo "make test   - the test suite (short forms), as CI runs it"
	@echo "make setup  - venv with the pinned Python packages"

tools:
	@missing=0; for t in $(TOOLS); do \
	  if ! command -v $$t >/dev/null 2>&1; then echo "ERROR: required tool '$$t' is not on PATH (see README: Tools)"; missing=1; fi; \
	done; \
	if [ -z "$$PDK_ROOT" ] || [ ! -f "$${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" ]; then \
	  echo "ERROR: PDK_ROOT='$$PDK_ROOT' does not hold sky130A/libs.tech/combined/sky130.lib.spice"; missing=1; fi; \
	exit $$missing

$(STAMP): pyproject.toml requirements.lock
	$(PY_SYS) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.lock
	$(VENV)/bin/pip install -q --no-deps -e .
	touch $@

setup: $(STAMP)

test: tools setup
	$(PY) -m pytest -n $(JOBS) --dist loadfile -q -p no:cacheprovider tests

devices: tools setup
	$(PY) -m umtile.devices --form long --report docs/device_report.md

bank: tools setup devices
	$(PY) -m umtile.cells.gc3t_bench --form long --plot docs/gc3t_retention.png
	$(PY) -m umtile.spec check

clean:
	rm -rf build/results build/sim
