# Jorvel: sixteen-phase clock PLL on SKY130

PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
CONFIG := signoff/jorvel.toml
FIT_CORNERS := tt ss_hot ff_cold
SWEEP_SETTINGS := none_n3_p5 r1k5_n3_p5 r1k_n3_p5 r700_n3_p5 r1k_n4_p7 r3k_i3k_n3_p5 r5k_i3k_n3_p5 r5k_i5k_n3_p5 \
  r3k_i5k_n3_p5 n_r5k_i3k_n3_p5 n_r5k_i5k_n3_p5 n_r3k_i3k_n3_p5 n_r5k_i3k_n4_p7 n_r5k_i3k_n3_p5_xp2 \
  n_r8k_i2k_n3_p5_xp2 n_r5k_i5k_n4_p7_xp2 wide s3_r3k_i3k s3_r5k_i3k t3_r5k_i3k t3_r5k_i5k t4_r5k_i3k
SPREAD_SETTINGS := $(foreach seed,1 2 3 4 5,chosen_spread$(seed) chosen_inner_spread$(seed) wide_spread$(seed))
DECKS := ldo startup osc ring_release divider pfd pump filter loop_behavioural

.PHONY: help setup test lock tune fits logic core plots signoff lock-check gds layout-plot temperature ring-mismatch phase-sweep $(DECKS)

help:
	@echo "make lock      transistor loop locking at N = 12, corner $(CORNER); plots doc/plots/lock_transient.png"
	@echo "make tune      tuning curves of all bands and phase noise by source, corner $(CORNER); plots in doc/plots"
	@echo "make setup     installs the Python packages and Icarus where they are missing"
	@echo "make test      unit tests of the measurements and the loop equations"
	@echo "make fits      blocks bench at tt, ss_hot and ff_cold; regenerates the logic bench's fit files"
	@echo "make logic     logic bench: RTL sequencer around the behavioural loop, and the reset test"
	@echo "make flow      logic through the stock OpenROAD flow on sky130hd, slack and violations (about 6 minutes)"
	@echo "make core      ring core with its buffer load, top band at corner $(CORNER)"
	@echo "make gds       ring core layout, build/gds/ring.gds"
	@echo "make temperature  band held from -40 to 125 C at tt, ss_hot and ff_cold (about 10 to 15 minutes a corner)"
	@echo "make ring-mismatch  spacing change from each group of ring devices moved by its sigma(VTH), corner $(CORNER) (about 10 minutes)"
	@echo "make phase-sweep  averaging rings and phase buffer on ten mismatch samples at ss_hot and ff_cold (about 80 minutes)"
	@echo "make crossings  each block's shortest bench at ss_cold, ff_hot, ss_hot_rclow and ff_cold_rchigh, table in doc/crossings.rst (about 40 minutes)"
	@echo "make layout-plot  picture of the ring core layout, doc/plots/ring_layout.png"
	@echo "make signoff   every bench at every corner, both configurations, through signoff"
	@echo "make <deck>    one block testbench at tt: $(DECKS)"

# SET-UP
setup:
	tools/setup.sh

# TESTS
test: setup
	$(PYTHON) -m pytest -q tests

# MAIN JOBS
lock: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out build/sim/loop_$(CORNER)
	$(PYTHON) -m jorvel.plots lock build/sim/loop_$(CORNER) doc/plots/lock_transient.png
	@echo "lock run folders in build/sim/loop_$(CORNER), plot in doc/plots/lock_transient.png"

tune:
	$(SIGNOFF) sim $(CONFIG) blocks --corner $(CORNER) --out build/sim/blocks_$(CORNER)
	$(PYTHON) -m jorvel.plots tuning build/sim/blocks_$(CORNER) doc/plots/tuning_curves.png
	$(PYTHON) -m jorvel.plots noise build/sim/blocks_$(CORNER) doc/plots/phase_noise.png
	@echo "tuning run folders in build/sim/blocks_$(CORNER), plots in doc/plots/tuning_curves.png and doc/plots/phase_noise.png"

# signoff sim exits 1 while any row of the bench is missed or not yet measured, so a corner counts as run when the
# bench has written its fit into a fresh folder.
fits:
	@for corner in $(FIT_CORNERS); do \
	  rm -rf build/sim/blocks_$$corner; \
	  $(SIGNOFF) sim $(CONFIG) blocks --corner $$corner --out build/sim/blocks_$$corner; \
	  cp build/sim/blocks_$$corner/spec/blocks/$$corner/fit.json tests/cases/fit_blocks_$$corner.json || exit 1; \
	  $(PYTHON) -m jorvel.svfit tests/cases/fit_blocks_$$corner.json benches/logic/fit_$$corner.svh || exit 1; \
	done
	@echo "fits in tests/cases/fit_blocks_*.json, logic bench parameters in benches/logic/fit_*.svh"

logic:
	$(SIGNOFF) sim $(CONFIG) logic --out build/sim/logic
	@echo "logic bench run in build/sim/logic"

# The folder flow/ holds the design files, so the target must be phony.
.PHONY: flow
flow:
	$(SIGNOFF) sim $(CONFIG) flow --out build/sim/flow
	@echo "flow bench run in build/sim/flow, flow results in build/flow"

core:
	$(SIGNOFF) sim signoff/ring.toml core --corner $(CORNER) --out build/sim/core_$(CORNER)
	@echo "core run in build/sim/core_$(CORNER)"

gds:
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/ring.py build/gds/ring.gds

layout-plot: gds
	$(LAYOUT_PYTHON) layout/plot.py build/gds/ring.gds doc/plots/ring_layout.png

temperature:
	@for corner in $(FIT_CORNERS); do \
	  $(SIGNOFF) sim sweeps/temperature.toml temperature --corner $$corner --out build/sim/temperature_$$corner; \
	done
	@echo "temperature runs in build/sim/temperature_*"

# The phases bench runs at least two samples; the ring's groups are compared with sample 1. Its exit status is
# ignored because signoff sim exits 1 on the missed phase_spacing rows; a phases run that did not finish leaves
# no sample run, and the ring_mismatch bench then fails.
ring-mismatch:
	rm -rf build/sim/phases_$(CORNER)_mismatch build/sim/ring_mismatch_$(CORNER)
	-$(SIGNOFF) sim $(CONFIG) phases --corner $(CORNER) --samples 2 --out build/sim/phases_$(CORNER)_mismatch
	$(SIGNOFF) sim sweeps/ring_mismatch.toml ring_mismatch --corner $(CORNER) --out build/sim/ring_mismatch_$(CORNER)
	@echo "table in build/sim/ring_mismatch_$(CORNER)/spec/ring_mismatch/$(CORNER)/ring_mismatch.json, run log beside it in command.log"

# The rings' own unit spread is read from runs without mismatch, each unit moved by its own draw.
phase-sweep: setup
	$(PYTHON) tools/phase_sweep.py --corners ss_hot,ff_cold $(SWEEP_SETTINGS)
	$(PYTHON) tools/phase_sweep.py --corners tt --out build/sweep/phase_average_tt none n_r5k_i5k_n3_p5
	$(PYTHON) tools/phase_sweep.py --corners ss_hot --samples 0 --out build/sweep/unit_spread $(SPREAD_SETTINGS)
	@echo "tables in build/sweep/phase_average/table.txt, build/sweep/phase_average_tt/table.txt and build/sweep/unit_spread/table.txt"

# Each bench runs alone at each crossing, three runs at a time, so that every run's table carries signoff's own
# verdict at that crossing. signoff sim exits 1 on a missed row, which is a finding here and does not stop the
# rest. A run that left no table fails in tools/crossings.py. The enable run at ff_cold_rchigh and the release run
# at ff_hot reach signoff's 30-minute time-out, so the queue starts them first.
CROSSINGS := ff_cold_rchigh ff_hot ss_cold ss_hot_rclow
CROSSING_BENCHES := enable release window phases filter core vreg

.PHONY: crossings
crossings:
	rm -rf build/sim/crossings
	@mkdir -p build/sim/crossings
	@start=$$(date +%s); \
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo "$$bench $$corner"; done; done | \
	  xargs -P 3 -L 1 sh -c '$(SIGNOFF) sim sweeps/crossings.toml $$0 --corner $$1 -j 1 \
	    --out build/sim/crossings/$$0_$$1 > build/sim/crossings/$$0_$$1.log 2>&1; echo "$$0 at $$1: exit $$?"'; \
	$(PYTHON) tools/crossings.py --commit "$$(git describe --always --dirty=' with uncommitted changes')" --minutes $$(( ($$(date +%s) - start) / 60 ))
	@echo "runs in build/sim/crossings, table in doc/crossings.rst"

signoff:
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/ring.toml
	@echo "reports in build/signoff/jorvel/report.json and build/signoff/ring/report.json"

# BLOCK TESTBENCHES
$(DECKS):
	@mkdir -p build/bench/$@
	@cp benches/spiceinit build/bench/$@/.spiceinit
	cd build/bench/$@ && ngspice -b $(CURDIR)/benches/$@.sp > $@.log 2>&1
	@grep -E "^[A-Za-z_][A-Za-z0-9_]* *= " build/bench/$@/$@.log || true
	@echo "log in build/bench/$@/$@.log"
