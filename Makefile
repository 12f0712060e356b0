# ----------------------------------------------------------------------------
# Makefile    HUTCAL builds, simulations and sign-off
# ----------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS  := typical slow_cold fast_hot

export TMPDIR ?= /tmp

.PHONY: all rtl sim record check test loop sizing search-offsets search-trim-codes clean

all: rtl

# ============================================================================
# Logic
# ============================================================================

rtl: build/rtl/search_logic.vvp

build/rtl/search_logic.vvp: rtl/search_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ============================================================================
# Simulation
# ============================================================================

# whole circuit at typical: bitstream mean against the resistor balance
sim: rtl
	$(SIGNOFF) sim benches/long.toml convert --corner typical

# whole-circuit benches without the CI cap, for the recorded figures
record: rtl
	$(SIGNOFF) sim benches/long.toml search --corner typical,slow_cold,fast_hot --samples 0 -j 3 --out build/record_search
	$(SIGNOFF) sim benches/long.toml convert --corner typical --samples 0 -j 1 --out build/record_convert

loop:
	$(PYTHON) model/loop.py

sizing:
	$(MAKE) -C sizing

# planted input offsets on the first integrator, every corner
search-offsets: rtl
	$(PYTHON) benches/sweep.py search-offsets --out doc/search_offsets.rst

# the search at the bridge's trim codes 0 and 15, fast_hot
search-trim-codes: rtl
	$(PYTHON) benches/sweep.py search-trim-codes --out doc/search_trim_codes.rst

# ============================================================================
# Checks
# ============================================================================

test:
	$(PYTHON) -m pytest -q tests

check: rtl test
	$(PYTHON) model/loop.py
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config || status=1; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

clean:
	rm -rf build
