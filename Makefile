# UMTILE top-level flow. Python generates; ngspice, magic, netgen and klayout check.
SHELL   := /bin/bash
PY_SYS  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.setup-done
JOBS    ?= $(shell nproc)
TOOLS   := ngspice magic netgen klayout

.PHONY: setup tools test bank devices spec drc lvs pex clean help

help:
	@echo "make bank   - build the bank, run every check and bench (long form) whatever one gives, write docs/datasheet.md, print the table; non-zero if a step failed"
	@echo "make test   - the test suite (short forms), as CI runs it"
	@echo "make setup  - venv with the pinned Python packages"
	@echo "make drc|lvs|pex GDS=f.gds CELL=top [NETLIST=f.spice] - sign-off of one layout"
	@echo "make spec   - print every spec row beside its limit and the brief's wording"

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
	$(PY) -m pytest -n $(JOBS) --dist loadfile -q -p no:cacheprovider --spec-hold tests

devices: tools setup
	$(PY) -m umtile.devices --form long --report docs/device_report.md

# make bank runs every step whatever an earlier one gave (scripts/step records
# each step's exit code and log under $(FLOW)), then writes the sign-off rows
# (umtile.signoff.ledger: DRC and LVS of the layouts signed off, the rows that
# fail on the extracted view), prints the specification table, writes the
# datasheet and, last, every step with why a failed one failed:
# exit status non-zero when a step failed (a check, a bench, or a measured spec
# row through `umtile.spec check`).  Results are cleared first, so the table
# shows only what this run measured.
BUILD     := $(or $(UMTILE_BUILD),build)
FLOW      ?= $(BUILD)/flow/bank
DATASHEET ?= docs/datasheet.md
STEP       = scripts/step $(FLOW)

# the results every step writes and the table reads: this run's own (not a
# folder UMTILE_RESULTS may name in the caller's environment, e.g. make test's)
bank: export UMTILE_RESULTS = $(abspath $(BUILD)/results)
bank: tools setup
	rm -rf $(BUILD)/results $(FLOW)
	@$(STEP) $(PY) -m umtile.devices --form long --report docs/device_report.md
	@$(STEP) $(PY) -m umtile.cells.gc3t_bench --form long --plot docs/gc3t_retention.png
	@$(STEP) $(PY) -m umtile.cells.gc3t_bench --form long --view extracted
	@$(STEP) $(PY) -m umtile.cells.sram6t_bench --form long --plot docs/sram6t_butterfly.png
	@$(STEP) $(PY) -m umtile.cells.areas
	@$(STEP) $(PY) -m umtile.periph.wwl_driver --form long
	@$(STEP) $(PY) -m umtile.periph.wwl_driver --form long --extracted
	@$(STEP) $(PY) -m umtile.periph.refresh_timer --form long --plot docs/refresh_interval.png
	@$(STEP) $(PY) -m umtile.periph.hold_loop --form long
	@$(STEP) $(PY) -m umtile.periph.hold_layout --extracted
	@$(STEP) $(PY) -m umtile.periph.sense_amp --form long
	@$(STEP) $(PY) -m umtile.periph.sense_amp --form long --extracted
	@$(STEP) $(PY) -m umtile.periph.rwl_driver
	@$(STEP) $(PY) -m umtile.periph.write_driver
	@$(STEP) $(PY) -m umtile.periph.write_driver --extracted
	@$(STEP) $(PY) -m umtile.periph.row_decoder
	@$(STEP) $(PY) -m umtile.periph.row_decoder --form long --extracted
	@$(STEP) $(PY) -m umtile.periph.timing --form long
	@$(STEP) $(PY) -m umtile.periph.timing --extracted
	@$(STEP) $(PY) -m umtile.bank --out $(BUILD)/bank --png docs/bank_layout.png
	@$(STEP) $(PY) -m umtile.bank.pattern --form long
	@$(STEP) $(PY) -m umtile.bank.pattern --form long --view extracted --corners tt
	@$(STEP) $(PY) -m umtile.bank.pattern --form short --view extracted --corners ss,ff --rows 0,5,10,15
	@$(STEP) $(PY) -m umtile.bank.standby --run-loop
	@$(STEP) $(PY) -m umtile.signoff.ledger
	@$(STEP) $(PY) -m umtile.spec check
	@$(STEP) $(PY) -m umtile.bank.datasheet --out $(DATASHEET) --flow $(FLOW)
	@$(PY) -m umtile.flow summary $(FLOW)

# Sign-off of any layout: make drc GDS=f.gds CELL=top; make lvs GDS=f.gds CELL=top NETLIST=f.spice; make pex GDS=f.gds CELL=top
drc: tools setup
	@test -n "$(GDS)" -a -n "$(CELL)" || { echo "usage: make drc GDS=file.gds CELL=topcell"; exit 2; }
	$(PY) -m umtile.signoff.drc $(GDS) $(CELL)

lvs: tools setup
	@test -n "$(GDS)" -a -n "$(CELL)" -a -n "$(NETLIST)" || { echo "usage: make lvs GDS=file.gds CELL=topcell NETLIST=file.spice"; exit 2; }
	$(PY) -m umtile.signoff.lvs $(GDS) $(CELL) $(NETLIST)

pex: tools setup
	@test -n "$(GDS)" -a -n "$(CELL)" || { echo "usage: make pex GDS=file.gds CELL=topcell"; exit 2; }
	$(PY) -m umtile.signoff.pex $(GDS) $(CELL)

spec: setup
	$(PY) -m umtile.spec check

clean:
	rm -rf build/results build/sim
