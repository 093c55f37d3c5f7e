# sortedge-clock
SHELL := /bin/bash
PYTHON_BASE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all venv sim loop logic flow check test signoff margins datasheet plots line blocks rail clean

all: sim

# Python environment
$(VENV)/.ready: requirements.txt
	@echo "make: creating $(VENV)"
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.ready

# Main job: the whole loop at typical, run once more from its decay where it has not locked
sim: venv
	@echo "make: whole transistor loop at tt"
	$(PY) benches/dll.py whole --plot

# Two-run form at typical
loop: venv
	@echo "make: two-run loop form at tt"
	$(PY) benches/dll.py loop --corner tt

# Logic bench
logic: venv
	@echo "make: logic bench"
	$(PY) benches/logic.py

# Flow bench: the stock OpenROAD flow of the logic, routing violations and slack at slow and fast
flow: venv
	@echo "make: flow bench of the logic"
	$(PY) benches/flow.py

# Tests, then sign-off of every configuration
check: test signoff

test: venv
	@echo "make: measurement tests"
	$(PY) -m pytest -q tests

# The configurations run side by side, because the doubled-wire corner alone would otherwise add its loop
# bench's wall time after the others. Every ngspice run of both holds one of the tree's processor slots, so
# together they never run more simulations than cores. Each line of a run's output carries its name.
signoff: venv
	@mkdir -p build; rm -f build/signoff-*.code; status=0; names=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); names="$$names $$name"; \
	  echo "make: signoff run $$config"; \
	  ( signoff run $$config 2>&1 | tee build/signoff-$$name.log | sed -u "s/^/$$name: /"; \
	    echo $${PIPESTATUS[0]} > build/signoff-$$name.code ) & \
	done; \
	wait; \
	for name in $$names; do \
	  code=$$(cat build/signoff-$$name.code 2>/dev/null || echo missing); \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  echo "make: $$name ended with exit code $$code: $$last"; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ "$$code" = 0 ] || status=1; \
	done; \
	echo "make: pending items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# Margins of the doubled-wire rows, from the last signoff run of each configuration
# MARGINS_UNMEASURED names rows whose bench is not built, which the table then shows as not measured.
MARGINS_RUN ?= signoff run of each configuration
MARGINS_UNMEASURED ?=
margins: venv
	@echo "make: doubled-wire margins"
	$(PY) scripts/wire_margins.py --commit "$$(git rev-parse --short HEAD 2>/dev/null || echo 'not named')" \
	  --run "$(MARGINS_RUN)" --output doc/generated/wire_margins.rst \
	  $(if $(MARGINS_UNMEASURED),--unmeasured $(MARGINS_UNMEASURED))

# Every row with its worst corner, from the last signoff run of each configuration or the run under
# DATASHEET_RUNS. DATASHEET_UNMEASURED names rows whose bench is not built, which the table then shows as
# not measured.
DATASHEET_RUN ?= signoff run of each configuration
DATASHEET_RUNS ?= build/signoff
DATASHEET_COMMIT ?= $(shell git rev-parse --short HEAD 2>/dev/null || echo 'not named')
DATASHEET_UNMEASURED ?=
datasheet: venv
	@echo "make: datasheet rows"
	$(PY) scripts/spec_table.py --commit "$(DATASHEET_COMMIT)" --run "$(DATASHEET_RUN)" \
	  --base $(DATASHEET_RUNS)/dll/spec/values.csv --wire $(DATASHEET_RUNS)/dll_wire/spec/values.csv \
	  --output doc/generated/spec_rows.rst $(if $(DATASHEET_UNMEASURED),--unmeasured $(DATASHEET_UNMEASURED))

# Datasheet plots from the last signoff run of each configuration, by hand
# Generator: scripts/plots.py writes tuning_curves, dj_histogram, pi_sweep and wire_margin_moves in doc/plots.
# PLOTS_SIGNOFF names another run's signoff folder, PLOTS_RUN and PLOTS_COMMIT the run that made it.
PLOTS_SIGNOFF ?= build/signoff
PLOTS_RUN ?= signoff run of each configuration
PLOTS_COMMIT ?= $(shell git rev-parse --short HEAD 2>/dev/null || echo 'not named')
plots: venv
	@echo "make: datasheet plots from $(PLOTS_SIGNOFF)"
	$(PY) scripts/plots.py --signoff "$(PLOTS_SIGNOFF)" --run "$(PLOTS_RUN)" --commit "$(PLOTS_COMMIT)" \
	  --output doc/plots

# Design sweeps by hand
line: venv
	$(PY) benches/line.py --plot

# Held lines of the rail detector as whole transients, one corner after another, each run whatever the last gave
rail: venv
	@echo "make: rail detector held lines, full transients at tt, ss and ff"
	@status=0; \
	for corner in tt ss ff; do \
	  echo "make: rail detector held lines at $$corner"; \
	  $(PY) benches/rail_detect.py --full --corner $$corner || status=1; \
	done; \
	exit $$status

blocks: venv
	$(PY) benches/pfd_block.py
	$(PY) benches/cp_block.py
	$(PY) benches/comb_block.py
	$(PY) benches/fld_block.py
	$(PY) benches/spacing.py

clean:
	rm -rf build
