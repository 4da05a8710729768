# Jorvel: sixteen-phase clock PLL on SKY130

PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
CONFIG := signoff/jorvel.toml
DECKS := ldo startup osc ring_release divider pfd pump filter loop_behavioural

.PHONY: help test lock tune plots signoff lock-check $(DECKS)

help:
	@echo "make lock      transistor loop locking at N = 12, corner $(CORNER); plots doc/plots/lock_transient.png"
	@echo "make tune      tuning curves of all bands, corner $(CORNER); plots doc/plots/tuning_curves.png"
	@echo "make test      unit tests of the measurements and the loop equations"
	@echo "make signoff   every bench at every corner, through signoff"
	@echo "make <deck>    one block testbench at tt: $(DECKS)"

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# MAIN JOBS
lock:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out build/sim/loop_$(CORNER)
	$(PYTHON) -m jorvel.plots lock build/sim/loop_$(CORNER) doc/plots/lock_transient.png
	@echo "lock run folders in build/sim/loop_$(CORNER), plot in doc/plots/lock_transient.png"

tune:
	$(SIGNOFF) sim $(CONFIG) blocks --corner $(CORNER) --out build/sim/blocks_$(CORNER)
	$(PYTHON) -m jorvel.plots tuning build/sim/blocks_$(CORNER) doc/plots/tuning_curves.png
	@echo "tuning run folders in build/sim/blocks_$(CORNER), plot in doc/plots/tuning_curves.png"

signoff:
	$(SIGNOFF) run $(CONFIG)
	@echo "report in build/signoff/jorvel/report.json"

# BLOCK TESTBENCHES
$(DECKS):
	@mkdir -p build/bench/$@
	@cp benches/spiceinit build/bench/$@/.spiceinit
	cd build/bench/$@ && ngspice -b $(CURDIR)/benches/$@.sp > $@.log 2>&1
	@grep -E "^[A-Za-z_][A-Za-z0-9_]* *= " build/bench/$@/$@.log || true
	@echo "log in build/bench/$@/$@.log"
