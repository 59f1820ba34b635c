# link-muller: the user's entry point.  `make` builds the library, `make test` checks it.
NPROC   := $(shell nproc)
VENV    := build/venv
PY      := $(VENV)/bin/python
LIB     := build/lib
SOURCES := $(shell find link_muller -name '*.py')

export PDK_ROOT ?= /opt/pdk

.PHONY: all test png list clean

# GDS and CDL of every cell, one file each and the whole library in one.
all: $(LIB)/link_muller.gds

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

$(LIB)/link_muller.gds: $(VENV)/.installed $(SOURCES)
	$(PY) -m link_muller build --out $(LIB)

# Every check: rebuild, DRC alone and abutted, LVS, XOR against the kit, damaged copies.
test: $(VENV)/.installed
	$(PY) -m pytest -n $(NPROC) -p no:cacheprovider tests

# A PNG of each cell's layout: build/lib/png/<cell>.png
png: all
	$(PY) -m link_muller png --out $(LIB)

list: $(VENV)/.installed
	@$(PY) -m link_muller list

clean:
	rm -rf build
