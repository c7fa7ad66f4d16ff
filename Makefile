CONFIG := signoff/kalsampleclock.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
SIGNOFF := PATH=$(abspath $(VENV))/bin:$$PATH signoff

.PHONY: all venv unit signoff test pending loop bench plots clean

all: test

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/ready

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	$(SIGNOFF) run -j 4 -v $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

# one bench at one corner while designing: make bench BENCH=vco_tune CORNER=ss
bench: venv
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole transistor loop at typical, run until settled (about 1.1 h of CPU), and its lock transient
loop: venv
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) doc/plots.py lock build/signoff/kalsampleclock.sim.loop/spec/loop/tt/loop/run.raw doc/lock_transient.png

# each sim clears the bench's run folder, so every corner's table is copied out first
TUNE_RUNS := build/signoff/kalsampleclock.sim.vco_tune/spec/vco_tune

plots: venv
	for corner in tt ss ff; do \
		$(SIGNOFF) sim $(CONFIG) vco_tune --corner $$corner || exit 1; \
		mkdir -p build/tuning/$$corner && cp $(TUNE_RUNS)/$$corner/tuning.csv build/tuning/$$corner/ || exit 1; \
	done
	$(PYTHON) doc/plots.py tune_corners doc/tuning_curves.png build/tuning/tt build/tuning/ss build/tuning/ff

clean:
	rm -rf build

# pll_ctrl: synthesis without latches, the plant's tests and the logic bench
logic: venv
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -p "read_slang rtl/*.sv; synth -top pll_ctrl; select -assert-none t:\$$dlatch t:\$$_DLATCH*"
	$(PYTHON) -m pytest -q tests/test_plant.py
	PATH=$(abspath $(VENV))/bin:$$PATH python3 tb/run_logic.py

.PHONY: logic
