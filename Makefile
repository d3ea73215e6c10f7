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
bode: $(PYTHON)
	signoff sim $(CONFIG) bode --corner $(CORNER) --at n=$(N) --at n0=$(N0)

codes: $(PYTHON)
	signoff sim $(CONFIG) codes --corner $(CORNER) --at n0=$(N0)
	@$(PYTHON) -m meas.table $(firstword $(wildcard build/signoff/biquad.sim.codes/spec/codes/$(CORNER)_n0_*/post.log) missing-post-log)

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
