PYTHON3 ?= python3
PYTHON := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAGES := stage180 stage90 stage45 stage22 stage11
BANKS := bank180 bank90 bank45 bank22 bank11
LAYOUTS := $(BANKS:%=build/layout/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
RUNS := build/signoff
FLOORPLAN_CIRCUITS ?= circuits
CORNER ?= typ

.PHONY: all typ corners stages model crossings p1db layout extract floorplan test slips datasheet clean

all: test

.venv/ready: requirements.txt
	$(PYTHON3) -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# DRAWN CORE
# The script reads every device size from the bank schematics, so they are prerequisites too.
# Magic waits at its prompt after a script error, so its input is closed. It then exits with 0,
# so the old GDS is removed first and the log is searched for the error.
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/banks.tcl $(BANKS:%=circuits/%.sp)
	mkdir -p build/layout
	rm -f $(LAYOUTS)
	LAYOUT_OUT=build/layout $(MAGIC) layout/banks.tcl < /dev/null > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	if grep '^Error' build/layout/magic.log; then rm -f $(LAYOUTS); exit 1; fi
	for bank in $(BANKS); do test -s build/layout/$$bank.gds || { tail -20 build/layout/magic.log; exit 1; }; done

extract: .venv/ready layout
	signoff run signoff/core.toml

# FLOORPLAN OF THE SHIFTER
floorplan: .venv/ready layout
	$(PYTHON) -m islaps.floorplan --circuits $(FLOORPLAN_CIRCUITS) --table --png doc/floorplan.png

# STATES AT TYPICAL
# Each parameter that a row varies with at = {...} is held at its nominal value, so every row is judged
# on the one nominal run. signoff sim exits 1 when a row misses, which must not hide the tables, so the
# reader decides: it fails unless all 32 state files of that run are there.
NOMINAL := strap=1 bank_load=0 coil_scale=1

typ: .venv/ready layout
	rm -rf build/typ
	signoff sim signoff/islaps.toml states --corner typ --samples 0 $(NOMINAL:%=--at %) --out build/typ \
		|| echo "signoff sim exited with status $$?, so some row missed or the run failed"
	$(PYTHON) -m islaps.states --tables build/typ/spec/states/typ*

# STATES AT EVERY CORNER, WITH MISMATCH
corners: .venv/ready layout
	signoff sim signoff/islaps.toml states

# EACH STAGE ALONE, BOTH STATES
stages: .venv/ready layout
	for stage in $(STAGES); do signoff sim signoff/islaps.toml $$stage --corner typ --samples 0 || exit 1; done
	$(PYTHON) -m islaps.isolated $(RUNS) --corner typ

# CASCADE MODEL AT TYPICAL
model: .venv/ready layout
	signoff sim signoff/islaps.toml model --corner typ --samples 0
	$(PYTHON) -m islaps.model --table $(RUNS)/islaps.sim.model/spec/model/typ

# STATES AT THE CROSSINGS, OUTSIDE CI
crossings: .venv/ready layout
	signoff sim crossings/islaps.toml states --samples 0 -j 2 --out build/crossings
	$(PYTHON) -m islaps.crossings build/crossings/spec/values.csv

# P1DB AT ONE CORNER
# The figures are printed whenever the run left its files, and make then stops on the run's status.
# signoff sim holds the row p1db at whichever corner it runs, so any corner under 10 dBm fails here.
p1db: .venv/ready layout
	rm -rf build/p1db/$(CORNER)
	signoff sim signoff/islaps.toml p1db --corner $(CORNER) --samples 0 -j 1 --out build/p1db/$(CORNER); \
	status=$$?; \
	mkdir -p build/p1db/$(CORNER); \
	git describe --always --abbrev=7 --dirty=" with uncommitted changes" > build/p1db/$(CORNER)/commit; \
	echo "p1db at $(CORNER), commit $$(cat build/p1db/$(CORNER)/commit)"; \
	$(PYTHON) -m islaps.p1db build/p1db/$(CORNER)/spec/p1db/$(CORNER) && exit $$status

test: .venv/ready layout
	$(PYTHON) -m pytest -q tests
	tests/slips/run.sh
	$(PYTHON) -m islaps.floorplan --check
	mkdir -p $(RUNS)
	git describe --always --abbrev=7 --dirty=" with uncommitted changes" > $(RUNS)/commit
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	$(PYTHON) -m islaps.report build/signoff/islaps/spec/values.csv
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# PLANTED SLIPS IN THE CODE, EACH ON A COPY
slips: .venv/ready layout
	tests/slips/run.sh

# DATASHEET FROM THE LAST RUNS
datasheet: .venv/ready
	$(PYTHON) -m islaps.datasheet $(RUNS)

clean:
	rm -rf build
