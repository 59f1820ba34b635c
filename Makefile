# link-muller: the user's entry point.  `make` builds the library, `make test` checks it.
NPROC   := $(shell nproc)
VENV    := build/venv
PY      := $(VENV)/bin/python
LIB     := build/lib
SOURCES := $(shell find link_muller -name '*.py')

export PDK_ROOT ?= /opt/pdk

.PHONY: all test png list clean library report audit vectors block adder adder32 bench times unmet release

# Every cell and every view: GDS, CDL, LEF, Verilog, Liberty (3 corners).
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

# Copy the built LEF and Liberty (and Verilog) into library/, the committed views.
library: all
	mkdir -p library
	rm -f library/link_muller_*.lib
	cp $(LIB)/link_muller.lef $(LIB)/link_muller_*.lib $(LIB)/link_muller.v $(LIB)/link_muller_blackbox.v library/

# reports/characterisation.md: our cells beside the kit-only C-element, bench calibration.
report: $(VENV)/.installed
	$(PY) -m link_muller report

# reports/audit.md: the committed Liberty (library/) against a bench that shares no code with the characteriser.
audit: $(VENV)/.installed
	$(PY) -m link_muller audit

# reports/block.md: lm_block (flows/block) through ORFS in build/block, DRC, LVS, STA, gate-level test bench.
block: all
	$(PY) -m link_muller block

# reports/adder.md: the dual-rail adder proof; lm_adder8 through ORFS in build/adder8/{ours,kit}.
adder: all
	$(PY) -m link_muller adder --bits 8

# reports/adder32.md: the same for the 32-bit adder (the paper's Adder15), not run by `make test`.
adder32: all
	$(PY) -m link_muller adder --bits 32

# reports/bench.md: the whole build's characterisation (every cell, every corner), core-seconds per table point.
bench: $(VENV)/.installed
	$(PY) -m link_muller bench

# reports/times.md: wall time of make and make test in a clean clone of HEAD on CORES cores each.
CORES ?= 8 2
times: $(VENV)/.installed
	$(PY) -m link_muller times $(CORES)

# build/release/link_muller-<version>.tar.gz: every view, the PCells, usage and reports, SHA256SUMS.
# Refused while unmet.toml holds a row.
release: $(VENV)/.installed
	$(PY) -m link_muller release

# The figures not yet met (unmet.toml), as a table.
unmet: $(VENV)/.installed
	@$(PY) -m link_muller unmet

# tests/cases/<cell>.vec: the input sequences of the extracted-vs-model check.
vectors: $(VENV)/.installed
	$(PY) -m link_muller vectors

# A PNG of each cell's layout: build/lib/png/<cell>.png
png: all
	mkdir -p $(LIB)/png
	for c in $$($(PY) -m link_muller list); do \
	  klayout -zz -rd gds=$(LIB)/gds/$$c.gds -rd cell=$$c -rd out=$(LIB)/png/$$c.png -r link_muller/render.py \
	  && echo "$$c png $(LIB)/png/$$c.png"; done

list: $(VENV)/.installed
	@$(PY) -m link_muller list

clean:
	rm -rf build
