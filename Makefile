export PDK_ROOT ?= /opt/pdk
# The shell may carry another kit's name in PDK; ngspice and the decks need this one.
export PDK := ihp-sg13g2

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all
.NOTPARALLEL:
.DELETE_ON_ERROR:

CELLS := LSDCVS_X1 LSDIO_X1 LSSLP_X1
CORNERS := typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C
CASES := WELLS_LH_MIN
CELLGEN := build/cellgen/cellgen
CELLBRUTE := build/cellgen/cellbrute
JOBS ?= $(shell nproc)
CONFIG := signoff/ivlift.toml
PYTHON := python3
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python)
comma := ,

GDS := $(CELLS:%=build/gds/%.gds)
LIBS := $(CORNERS:%=build/lib/ivlift_%.lib)

# Run a stage and print its elapsed time, keeping the stage's exit status
timed = start=$$SECONDS; status=0; ( $(2) ) || status=$$?; \
	echo "== $(1): $$((SECONDS - start)) s"; exit $$status

.PHONY: all check cellgen unit chartest brutetest drctest widths cells lib cases lef-update lib-update sizing crosscheck benchtest reference signoff pending

all: cellgen cells lib

# The pending list is printed even when signoff fails, and the failure is kept.
check: cellgen unit chartest brutetest drctest cells widths lib cases sizing crosscheck benchtest reference
	@$(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	exit $${status:-0}

# BUILD
cellgen:
	@$(call timed,cellgen,cmake -S . -B build/cellgen -DCMAKE_BUILD_TYPE=Release && cmake --build build/cellgen -j$(JOBS))

unit: cellgen
	@$(call timed,unit,ctest --test-dir build/cellgen --output-on-failure --no-tests=error \
		&& build/venv/bin/python -m unittest discover -s cellgen/tests -p 'test_*.py' -v)

chartest:
	@$(call timed,chartest,PYTHONPATH=char $(PYTHON) -m unittest discover -s char/tests -v)

# WIDTHS
# cellgen's proven width against cellbrute's on every cell of 8 devices or fewer;
# the library cells' own reports from `cells` are compared
brutetest:
	@$(call timed,brutetest,$(PYTHON) -m unittest discover -s cellbrute/tests -v)

widths: cellgen cells
	@$(call timed,widths,bash cellbrute/compare_all.sh)

# CELLS
cells: cellgen
	@$(call timed,cells,$(MAKE) --no-print-directory $(GDS))

# Devices folded beyond what their rows need, and where the search starts, by cell
FOLD_LSDCVS_X1 := --fold MN1=2
# The placement model of LSSLP_X1 leaves 33 to 37 sites undecided, so its search starts at
# 38 sites and proves nothing (doc/cellgen.md).
SEARCH_LSSLP_X1 := --min-sites 38

build/gds/%.gds build/lef/%.lef build/report/%.txt: cells/%.cdl $(CELLGEN)
	mkdir -p build/gds build/lef build/report build/solution
	$(CELLGEN) --cdl cells/$*.cdl $(FOLD_$*) $(SEARCH_$*) --solution-out build/solution/$*.sol \
		--gds build/gds/$*.gds --lef build/lef/$*.lef --report build/report/$*.txt

# LIBERTY
# Function and supplies only until the characteriser measures the tables.
lib:
	@$(call timed,lib,$(MAKE) --no-print-directory $(LIBS))

build/lib/ivlift_%.lib: char/ivlift_char/*.py lef/*.lef cells/*.cdl signoff/ivlift.limits.toml
	mkdir -p build/lib
	PYTHONPATH=char $(PYTHON) -m ivlift_char liberty --corner $* --out $@

# GEOMETRY CASES
# Drawn from tests/cases and judged by signoff's drawn checks alone, then the
# abutment stand-in: the kit deck on two stacked WELLS_LH_MIN, clean with their
# VDDH pins strapped and showing the well errors without the strap.
GEOMETRY_CASES := WELLS_LH_MIN BRUTE_INV WIDE_FINGER CROSS_FINGER LONG_LOAD HV_BESIDE

cases: cellgen
	@$(call timed,cases,$(MAKE) --no-print-directory $(GEOMETRY_CASES:%=build/cases/%.gds) \
		&& signoff run signoff/cases.toml --only drc$(comma)lvs$(comma)abutment \
		&& $(KLAYOUT_PYTHON) drc/abut_pair.py build/cases/WELLS_LH_MIN.gds build/abut/strapped \
		&& $(KLAYOUT_PYTHON) drc/abut_pair.py build/cases/WELLS_LH_MIN.gds build/abut/unstrapped --no-strap --expect NW.b1$(comma)NBL.c$(comma)NBL.d)

drctest:
	@$(call timed,drctest,$(PYTHON) -m unittest discover -s drc/tests -v)

# Each case is drawn from tests/cases/NAME.cdl and NAME.sol in lower case, but BRUTE_INV from via_pair.sol.
SOL_BRUTE_INV := via_pair
lower = $(shell echo '$(1)' | tr A-Z a-z)
case_cdl = tests/cases/$(call lower,$(1)).cdl
case_sol = tests/cases/$(or $(SOL_$(1)),$(call lower,$(1))).sol

.SECONDEXPANSION:
build/cases/%.gds: $$(call case_cdl,$$*) $$(call case_sol,$$*) $(CELLGEN)
	mkdir -p build/cases
	$(CELLGEN) --cdl $(call case_cdl,$*) --solution $(call case_sol,$*) \
		--gds $@ --lef build/cases/$*.lef --report build/cases/$*.txt

# Only a developer runs these, after a change to a cell, and commits the result.
lef-update: cells
	cp build/lef/*.lef lef/

lib-update: lib
	cp build/lib/*.lib lib/

# BENCHES
# LSDCVS_X1's own bench on its schematic at both corners
sizing:
	@$(call timed,sizing,bash benches/run_sizing.sh)

# The study's figures against hand sums and second simulations on the rc extractions, which
# crosscheck.py writes and the hand sum of leakage reads
crosscheck: cells
	@$(call timed,crosscheck,$(PYTHON) benches/crosscheck.py \
		&& $(PYTHON) benches/leakage_hand_sum.py --extracted build/crosscheck/extracted && $(PYTHON) benches/y_off_hand_sum.py)

benchtest:
	@$(call timed,benchtest,bash benches/tests/run_tests.sh && $(PYTHON) -m unittest discover -s benches/tests -p 'test_*.py')

# The same bench on the kit's sg13g2_LevelUp, against the delays the plan states for it
reference:
	@$(call timed,reference,bash benches/levelup_reference.sh)

# SIGNOFF
# The fault builds run inside signoff; their times are printed from its logs.
signoff:
	@$(call timed,signoff,signoff run $(CONFIG); status=$$?; \
	for log in build/signoff/ivlift/faults/*/build.log; do \
		grep -h '^== fault' "$$log" || echo "== fault $$(basename $$(dirname $$log)) build: no time in $$log"; \
	done; exit $$status)

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
