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

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORES        ?= 2
EXTRACTED    := build/extract

.PHONY: all bode codes test codes-map weights300 layout layout-png rules extract model-check datasheet clean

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
# Both benches simulate the extracted ccii, so they draw it first, and the
# post step's python3 is the environment's through the PATH above.
bode: layout $(PYTHON)
	$(PYTHON) -m meas.simrun $(CONFIG) bode $(CORNER) n=$(N) n0=$(N0)

codes: layout $(PYTHON)
	$(PYTHON) -m meas.simrun $(CONFIG) codes $(CORNER) n0=$(N0)

# ----------------------------------------------------------------------------
# tests
# ----------------------------------------------------------------------------
test: $(PYTHON)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# ----------------------------------------------------------------------------
# drawn core
# ----------------------------------------------------------------------------
# The script reads the schematic, so it runs every time.
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/ccii.py

# The layout picture in doc/, a generated file committed with its script.
layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/png.py

# The project's own check of LU.b and the wide-metal spacing rule.
rules: layout $(PYTHON)
	$(PYTHON) layout/rules.py build/gds/ccii.gds

# DRC, LVS and area, then the benches of the extracted core: weights with 30
# mismatch samples at tt, and the follower loop at N = 15 at every corner.
# Every run is made and printed; a failed run or a missed row fails at the end.
extract: layout $(PYTHON)
	rm -rf $(EXTRACTED) && mkdir -p $(EXTRACTED)
	@status=0; \
	run() { name=$$1; shift; \
	  echo "== $$name: $$*"; \
	  "$$@" > $(EXTRACTED)/$$name.log 2>&1 || { status=1; echo "   FAILED"; }; \
	  grep -E "^(figures|FAIL|PASS|SIGNOFF|weights|loop|row)" $(EXTRACTED)/$$name.log | sed 's/^/   /'; }; \
	run drc_lvs signoff run signoff/ccii.toml -j $(CORES) --only drc,lvs,pex --out $(EXTRACTED)/drc_lvs; \
	run weights signoff sim $(CONFIG) weights -j $(CORES) --corner tt --samples 30 --out $(EXTRACTED)/weights; \
	for c in tt slow fast; do \
	  run loop_$$c signoff sim signoff/ccii.toml loop -j $(CORES) --corner $$c --at n=15 --out $(EXTRACTED)/loop_$$c; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# conveyor model
# ----------------------------------------------------------------------------
build/osdi/dpccii.osdi: model/dpccii.va
	mkdir -p build/osdi
	openvaf $< -o $@

# The model bench at one corner: parameters from this corner's block benches
# on the extracted core, then f0 and Q of the model tile against the
# transistor tile at N = 1, 4 and 15, N0 = 8, as a table.
model-check: layout build/osdi/dpccii.osdi $(PYTHON)
	$(PYTHON) -m meas.modelcheck $(CONFIG) $(CORNER)

# The codes map: the model tile at all 225 code pairs and the transistor
# tile at four check pairs, at one corner. Outside CI: it takes minutes.
codes-map: layout build/osdi/dpccii.osdi $(PYTHON)
	rm -rf build/codes_map/$(CORNER) build/codes_map_run/$(CORNER)
	signoff sim benches/codes_map.toml codes_map --corner $(CORNER) -j 1 \
	  --out build/codes_map_run/$(CORNER)
	$(PYTHON) -m meas.codesmap --show build/codes_map/$(CORNER)

# The 300-sample weights run at tt, which the datasheet quotes.
weights300: layout $(PYTHON)
	rm -rf $(W300)
	signoff sim $(CONFIG) weights --corner tt --samples 300 -j $(CORES) --out $(W300)

# ----------------------------------------------------------------------------
# datasheet
# ----------------------------------------------------------------------------
# doc/datasheet.md and doc/plots are generated from the runs. Runs that are
# missing are made first: both sign-off runs and the codes map at tt. The
# 300-sample run is quoted where build/runs/weights300 holds one.
SIGNOFF_RUNS ?= build/signoff
W300         ?= build/runs/weights300
DATASHEET    ?= doc/datasheet.md
PLOTS        ?= doc/plots

datasheet: layout build/osdi/dpccii.osdi $(PYTHON)
	test -f $(SIGNOFF_RUNS)/biquad/report.json || signoff run signoff/biquad.toml
	test -f $(SIGNOFF_RUNS)/ccii/report.json || signoff run signoff/ccii.toml
	test -f build/codes_map/tt/codes_map.csv || $(MAKE) codes-map CORNER=tt
	$(PYTHON) -m meas.datasheet --signoff $(SIGNOFF_RUNS) --codes-map build/codes_map \
	  $(if $(wildcard $(W300)/spec/values.csv),--weights300 $(W300)) \
	  --out $(DATASHEET) --plots $(PLOTS)

clean:
	rm -rf build spec
