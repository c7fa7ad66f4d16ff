CONFIG := signoff/kalsampleclock.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
SIGNOFF := PATH=$(abspath $(VENV))/bin:$$PATH signoff
# the benches share one pool of ngspice slots, a core each less the core of the whole transistor loop,
# so a job count of the cores keeps the machine busy without running more ngspice than cores
JOBS ?= $(shell nproc)

.PHONY: all venv unit gds layout signoff test pending loop bench plots clean

all: test

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/ready

unit: venv
	$(PYTHON) -m pytest -q tests

# the drawn VCO core: GDS, its own sign-off, and the extracted netlist with fingers folded
# back into devices, which both configurations simulate
LAYOUT_PYTHON ?= $(PYTHON_EXE)

VCO_GDS := build/layout/vco.gds
VCO_NETLIST := build/layout/vco.spice

$(VCO_GDS): layout/vco_core.py
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/vco_core.py $@

$(VCO_NETLIST): $(VCO_GDS) layout/merge_fingers.py signoff/vco_core.toml $(VENV)/ready
	$(SIGNOFF) extract signoff/vco_core.toml vco -D folded=
	$(PYTHON) layout/merge_fingers.py build/extracted/vco.spice $@
	$(LAYOUT_PYTHON) layout/snapshot.py $(VCO_GDS) doc/vco_layout.png

gds: $(VCO_GDS)

layout: $(VCO_NETLIST)

signoff: layout
	$(SIGNOFF) run -j 3 -v signoff/vco_core.toml
	$(SIGNOFF) run -j $(JOBS) -v $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

# one bench at one corner while designing: make bench BENCH=vco_tune CORNER=ss
bench: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole transistor loop at typical, run until settled (about 1.1 h of CPU), and its lock transient
loop: layout
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) doc/plots.py lock build/signoff/kalsampleclock.sim.loop/spec/loop/tt/loop/run.raw doc/lock_transient.png

# each sim clears the bench's run folder, so every corner's table is copied out first
TUNE_RUNS := build/signoff/kalsampleclock.sim.vco_tune/spec/vco_tune

plots: layout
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

# pll_ctrl through the stock OpenROAD flow, slow and fast corners in one run
flow:
	python3 flow/run.py

.PHONY: flow

# each block's shortest bench at the crossing corners of benches/crossings.toml, the benches that
# run the PFD, the pump and the trimmed reference beside the other blocks (pfd_cp, pump_sign, spur,
# cycles and the transistor loop), and realign_phases
# at slow and cold and at fast and hot with low supply, run once outside CI, a corner a job
# (make -k -j 4 crossings); every corner's printout is kept in build/crossings/CORNER.log and
# recorded in doc/crossings.md
CROSS_CORNERS := ss_cold ff_hot_low ss_bcs ff_wcs
CROSS_RELEASE_CORNERS := ss_cold ff_hot_low
CROSS_BENCHES := bias refbuf_trim doubler pfd cp cp_loop lpf div2_cml cml2cmos div16_tspc cmlbuf \
	sampler vtune_window realign vco_range divider_release pfd_cp pump_sign spur cycles loop

crossings: layout
	$(MAKE) $(CROSS_CORNERS:%=build/crossings/%.log)

build/crossings/%.log:
	mkdir -p build/crossings
	$(SIGNOFF) sim benches/crossings.toml $(CROSS_BENCHES) $(if $(filter $*,$(CROSS_RELEASE_CORNERS)),realign_phases) \
		--corner $* -j 2 --out build/crossings/$* > $@.part 2>&1; status=$$?; mv $@.part $@; exit $$status

.PHONY: crossings
