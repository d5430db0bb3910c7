# luprox flow
BUILD   ?= build/cmake
LUPROX  := $(BUILD)/luprox
WORKERS ?= $(shell nproc)
export WORKERS

.PHONY: all help deps build sample sweep fit netlists liberty reports unit playback corner-playback validate validate-all own-checks signoff check

all: liberty

help:
	@echo "make              sample, sweep, fit from the BSIM4 defaults, netlists and the corner libraries, all under build/"
	@echo "make check        build, unit tests, the main job with the models refitted from tests/cases/fitted, own"
	@echo "                  checks and signoff run signoff/luprox.toml"
	@echo "make reports      fit from the defaults, refit once from the fit's models, copy those to tests/cases/fitted,"
	@echo "                  and rewrite the committed reports/fit.md, reports/refit.md, reports/playback.md,"
	@echo "                  reports/playback_hand_card.md, reports/step_study.md and reports/validation.md"
	@echo "make validate-all judge every table entry at every unseen point against ngspice, without CI's thinning"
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

# The main job fits from the BSIM4 defaults. make check sets FIT_FROM to refit the committed models on the fresh
# sweeps instead, and fails when the refit does not converge or moves a figure of reports/refit.md, the committed
# models' own report, by over 0.1 point
FIT_FROM ?=
fit: sweep
ifeq ($(FIT_FROM),)
	$(LUPROX) fit --workers $(WORKERS) --report build/reports/fit.md
else
	$(LUPROX) fit --workers $(WORKERS) --refit-from $(FIT_FROM) --report build/reports/fit.md
	python3 scripts/compare_fit.py build/reports/fit.md reports/refit.md
endif

netlists: build
	$(LUPROX) netlist --all

liberty: fit netlists
	$(LUPROX) liberty --all-corners --workers $(WORKERS)

# Committed reports, rewritten only here; the validation keeps every cell at the six corners to measure them.
# The refit from the fit's models goes on from the trust region at which the fit converged, and from the first
# radius where the models record none; the committed models are the refit's, and so is the radius that make
# check's refit goes on from
reports: sweep netlists
	$(LUPROX) fit --workers $(WORKERS) --report reports/fit.md
	rm -rf build/model-fit && cp -r build/model build/model-fit
	$(LUPROX) fit --workers $(WORKERS) --refit-from build/model-fit --report reports/refit.md
	cp build/model/nfet_01v8.json build/model/pfet_01v8.json tests/cases/fitted/
	$(LUPROX) playback $(CORNER_PLAYBACK) --report reports/playback.md
	$(LUPROX) playback $(PLAYBACK) --report reports/playback_hand_card.md
	$(LUPROX) step-study --corner fast_cold --workers $(WORKERS) --report reports/step_study.md
	$(LUPROX) liberty --all-corners --workers $(WORKERS)
	$(LUPROX) validate --every-cell --corners-only --plots --workers $(WORKERS) --report reports/validation.md

# Tests and checks
unit: build
	cd $(BUILD) && ctest --output-on-failure -j$(WORKERS)
	$(BUILD)/bsim4_bench

# The cells on a hand card in the solver and in ngspice, with the time per transient of each
PLAYBACK = --card tests/cases/cards/good_hand.spice --workers $(WORKERS)
playback: build
	$(LUPROX) playback $(PLAYBACK) --report build/reports/playback_hand_card.md

# Every arc of the cells at the six corners three ways: the solver and ngspice on the corner's card from the
# fitted model, and ngspice on the kit; any miss of a cell that the exclusions keep fails
CORNER_PLAYBACK = --all-corners --models build/model --workers $(WORKERS)
corner-playback: fit
	$(LUPROX) playback $(CORNER_PLAYBACK) --report build/reports/playback.md

# Every written table at the 34 unseen points against ngspice on the kit; an entry past 5% or 2 ps fails
validate: liberty
	$(LUPROX) validate --workers $(WORKERS) --report build/reports/validation.md

# The same on every entry of every table at every unseen point, without the thinning that fits CI's budget
validate-all: liberty
	$(LUPROX) validate --every-entry --workers $(WORKERS) --report build/reports/validation_all.md

own-checks: liberty corner-playback validate
	$(BUILD)/bsim4_jacobian_bench build $(WORKERS)
	bash sta/read_libraries.sh build/lib
	python3 scripts/check_pending.py signoff/pending
	python3 scripts/check_pinned_term.py tests/faults/length_cubic.patch build/model

signoff: own-checks
	signoff run signoff/luprox.toml -j $(WORKERS)

check:
	$(MAKE) FIT_FROM=tests/cases/fitted unit playback signoff
