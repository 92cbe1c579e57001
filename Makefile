PYTHON3 ?= python3
PYTHON := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAGES := stage180 stage90 stage45 stage22 stage11
RUNS := build/signoff

.PHONY: all typ corners stages test clean

all: test

.venv/ready: requirements.txt
	$(PYTHON3) -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# STATES AT TYPICAL
typ: .venv/ready
	signoff sim signoff/islaps.toml states --corner typ --samples 0
	mkdir -p build/typ
	cp $(RUNS)/islaps.sim.states/spec/states/typ/state_*.s2p build/typ/
	$(PYTHON) -m islaps.states --tables build/typ

# STATES AT EVERY CORNER, WITH MISMATCH
corners: .venv/ready
	signoff sim signoff/islaps.toml states

# EACH STAGE ALONE, BOTH STATES
stages: .venv/ready
	for stage in $(STAGES); do signoff sim signoff/islaps.toml $$stage --corner typ --samples 0 || exit 1; done
	$(PYTHON) -m islaps.isolated $(RUNS) --corner typ

test: .venv/ready
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	$(PYTHON) -m islaps.report build/signoff/islaps/spec/values.csv
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
