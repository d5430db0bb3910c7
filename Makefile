# luprox flow
BUILD   ?= build/cmake
LUPROX  := $(BUILD)/luprox
WORKERS ?= $(shell nproc)

.PHONY: all deps build sample sweep fit netlists liberty unit own-checks signoff check

all: liberty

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
	$(LUPROX) fit --workers $(WORKERS)

netlists: build
	$(LUPROX) netlist --all

liberty: fit netlists
	$(LUPROX) liberty --all-corners --workers $(WORKERS)

# Tests and checks
unit: build
	cd $(BUILD) && ctest --output-on-failure -j2
	$(BUILD)/model_eval_bench

own-checks: liberty
	bash sta/read_libraries.sh build/lib
	python3 scripts/check_pending.py signoff/pending
	python3 scripts/check_pinned_term.py tests/faults/length_cubic.patch build/model

signoff: own-checks
	signoff run signoff/luprox.toml

check: unit signoff
