# ----------------------------------------------------------------------------
# Makefile    gm/ID and switch tables for sizing
# ----------------------------------------------------------------------------

BUILD  ?= ../build/sizing
PYTHON ?= python3

.PHONY: all clean

all:
	$(PYTHON) tables.py --build $(BUILD)

clean:
	rm -rf $(BUILD)
