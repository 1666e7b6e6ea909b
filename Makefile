export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all
.NOTPARALLEL:
.DELETE_ON_ERROR:

CELLS := LSDCVS_X1
CELLGEN := build/cellgen/cellgen
JOBS ?= $(shell nproc)
CONFIG := signoff/ivlift.toml

GDS := $(CELLS:%=build/gds/%.gds)

# Run a stage and print its elapsed time, keeping the stage's exit status
timed = start=$$SECONDS; status=0; ( $(2) ) || status=$$?; \
	echo "== $(1): $$((SECONDS - start)) s"; exit $$status

.PHONY: all check cellgen unit cells lef-update sizing signoff pending

all: cellgen cells

# The pending list is printed even when signoff fails, and the failure is kept.
check: cellgen unit cells
	@$(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	exit $${status:-0}

# BUILD
cellgen:
	@$(call timed,cellgen,cmake -S . -B build/cellgen -DCMAKE_BUILD_TYPE=Release && cmake --build build/cellgen -j$(JOBS))

unit: cellgen
	@$(call timed,unit,ctest --test-dir build/cellgen --output-on-failure --no-tests=error)

# CELLS
cells: cellgen
	@$(call timed,cells,$(MAKE) --no-print-directory $(GDS))

build/gds/%.gds build/lef/%.lef build/report/%.txt: cells/%.cdl tests/cases/%.sol $(CELLGEN)
	mkdir -p build/gds build/lef build/report
	$(CELLGEN) --cdl cells/$*.cdl --solution tests/cases/$*.sol \
		--gds build/gds/$*.gds --lef build/lef/$*.lef --report build/report/$*.txt

# Only a developer runs this, after a change to a cell, and commits the result.
lef-update: cells
	cp build/lef/*.lef lef/

sizing:
	@$(call timed,sizing,bash benches/run_sizing.sh)

# SIGNOFF
signoff:
	@$(call timed,signoff,signoff run $(CONFIG))

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
