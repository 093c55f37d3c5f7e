# sortedge-clock
SHELL := /bin/bash
PYTHON_BASE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all venv sim loop logic check test signoff margins line blocks rail clean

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

# Tests, then sign-off of every configuration
check: test signoff

test: venv
	@echo "make: measurement tests"
	$(PY) -m pytest -q tests

signoff: venv
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "make: signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  code=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF FAIL"*|"SIGNOFF ERROR"*) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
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
