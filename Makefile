# luprox flow
BUILD   ?= build/cmake
LUPROX  := $(BUILD)/luprox
WORKERS ?= $(shell nproc)
export WORKERS

.PHONY: all help deps build sample sweep fit netlists liberty reports unit playback own-checks signoff check

all: liberty

help:
	@echo "make              sample, sweep, fit, netlists and the corner libraries, all written under build/"
	@echo "make check        build, unit tests, the main job, own checks and signoff run signoff/luprox.toml"
	@echo "make reports      refit with the ablation study and rewrite the committed reports/fit.md and"
	@echo "                  reports/playback_hand_card.md"
	@echo "make WORKERS=N    parallel compile jobs, ngspice runs, fit threads, transients and tests (now $(WORKERS))"

deps:
	bash scripts/install-deps.sh

build: deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j$(WORKERS)

# Stages, each reading the files of the one before
sample: build
	$(LUPROX) sample

sweep: sample
	$(LUPROX) sweep --workers $(WORKERS)

fit: sweep
	$(LUPROX) fit --workers $(WORKERS) --report build/reports/fit.md

netlists: build
	$(LUPROX) netlist --all

liberty: fit netlists
	$(LUPROX) liberty --all-corners --workers $(WORKERS)

# Committed reports, rewritten only here
reports: sweep
	$(LUPROX) fit --workers $(WORKERS) --ablation --report reports/fit.md
	$(LUPROX) playback $(PLAYBACK) --report reports/playback_hand_card.md

# Tests and checks
unit: build
	cd $(BUILD) && ctest --output-on-failure -j$(WORKERS)
	$(BUILD)/model_eval_bench
	$(BUILD)/bsim4_bench

# The cells on a hand card in the solver and in ngspice, with the time per transient of each
PLAYBACK = --card tests/cases/cards/good_hand.spice --workers $(WORKERS)
playback: build
	$(LUPROX) playback $(PLAYBACK) --report build/reports/playback_hand_card.md

own-checks: liberty
	$(BUILD)/bsim4_jacobian_bench build $(WORKERS)
	bash sta/read_libraries.sh build/lib
	python3 scripts/check_pending.py signoff/pending
	python3 scripts/check_pinned_term.py tests/faults/length_cubic.patch build/model

signoff: own-checks
	signoff run signoff/luprox.toml -j $(WORKERS)

check: unit playback signoff
