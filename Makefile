# ============================================================================
# Makefile  build, benches and tests of lontar-biquad
# ============================================================================

N      ?= 8
N0     ?= 8
CORNER ?= tt

VENV   := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/biquad.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all bode codes test codes-map layout extract model-check datasheet clean

all: $(PYTHON)

# ----------------------------------------------------------------------------
# python environment
# ----------------------------------------------------------------------------
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

# ----------------------------------------------------------------------------
# benches on transistors
# ----------------------------------------------------------------------------
# meas.simrun exits 0 once the run has printed every figure, whatever rows
# miss at a code pair they are not written for, and reads only its own run.
bode:
	python3 -m meas.simrun $(CONFIG) bode $(CORNER) n=$(N) n0=$(N0)

codes:
	python3 -m meas.simrun $(CONFIG) codes $(CORNER) n0=$(N0)

# ----------------------------------------------------------------------------
# tests
# ----------------------------------------------------------------------------
test: $(PYTHON)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# ----------------------------------------------------------------------------
# not built yet
# ----------------------------------------------------------------------------
codes-map layout extract model-check datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build spec
