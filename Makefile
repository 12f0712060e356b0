# ----------------------------------------------------------------------------
# Makefile    HUTCAL builds, simulations and sign-off
# ----------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS  := typical slow_cold fast_hot

export TMPDIR ?= /tmp

.PHONY: all packages rtl layout latchup sim check test loop sizing search-offsets search-trim-codes \
        crossed-corners logic flow model-nominal accuracy-sweep clean

all: rtl layout

# ============================================================================
# Python packages
# ============================================================================

# installed from PyPI only where one is missing, so the first make on a new
# machine does the whole set-up
PACKAGES := numpy scipy pytest gdstk klayout

packages:
	@$(PYTHON) -c "import numpy, scipy, pytest, gdstk, klayout.db" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# ============================================================================
# Logic
# ============================================================================

rtl: build/rtl/search_logic.vvp

build/rtl/search_logic.vvp: rtl/search_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# self-checking bench and reset test in Icarus
logic:
	$(PYTHON) tb/run.py

# the kit's OpenROAD flow, slow and fast corners
flow:
	bash flow/run.sh

# ============================================================================
# Layout
# ============================================================================

layout: build/layout/opamp1.gds build/layout/trim_dac.gds

build/layout/%.gds: layout/%.py | packages
	$(PYTHON) $<

# every part of N+ Activ within 20 um of a substrate tie, as the kit's rule
# LU.b is written; the kit's deck, which signoff runs, sees only whole shapes
latchup: layout
	$(PYTHON) layout/latchup.py build/layout/opamp1.gds build/layout/trim_dac.gds

# ============================================================================
# Simulation
# ============================================================================

# whole circuit at typical: bitstream mean against the resistor balance
sim: packages rtl layout
	$(SIGNOFF) sim signoff/hutcal.toml convert --corner typical

loop:
	$(PYTHON) model/loop.py

sizing:
	$(MAKE) -C sizing

# planted input offsets on the first integrator, every corner
search-offsets: rtl layout
	$(PYTHON) benches/sweep.py search-offsets --out doc/search_offsets.rst

# the search at the bridge's trim codes 0 and 15, fast_hot
search-trim-codes: rtl layout
	$(PYTHON) benches/sweep.py search-trim-codes --out doc/search_trim_codes.rst

# the short block benches at crossed corners, outside the sign-off; convert
# is the shortest bench of the comparator, clock_phases, fir_dac and bridge
crossed-corners: rtl layout
	$(SIGNOFF) sim benches/crossed.toml loops swing convert --samples 0 -j 6 --out build/crossed \
	  --corner slow_hot_low,fast_hot_low,fast_cold_high,slow_cold_fastpassive,fast_hot_slowpassive,slow_hot_high

# fixed polynomial and trim target from the nominal part at typical; the
# file is generated, and is committed with this target
model-nominal: rtl layout
	HUTCAL_WRITE_NOMINAL=$(CURDIR)/model/nominal.py \
	  $(SIGNOFF) sim signoff/hutcal.toml model --corner typical --samples 0 --out build/model_nominal

# the model over the resistor spread corners and the trim residual
accuracy-sweep: model-nominal
	$(PYTHON) model/accuracy_sweep.py --out doc/accuracy_sweep.rst

# ============================================================================
# Checks
# ============================================================================

test: packages
	$(PYTHON) -m pytest -q tests

check: packages rtl layout latchup test
	$(PYTHON) model/loop.py
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config || status=1; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

clean:
	rm -rf build
