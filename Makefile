# nuthatch-driver

PYTHON ?= python3
CONFIG := signoff/nuthatch.toml
RUNS := build/runs
DECK := $(PYTHON) -m nuthatch.rundeck
export TMPDIR ?= /tmp
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: deps test lane signoff plots dr clean

# Install Python packages once
build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

deps: build/deps.stamp

# Run the unit tests
test: deps
	$(PYTHON) -m pytest -v -s -p no:cacheprovider tests

# Run the transistor lane at the typical corner
lane: deps
	signoff sim $(CONFIG) lane --corner tt

# Run the whole sign-off
signoff: deps
	signoff run $(CONFIG)

clean:
	rm -rf build
