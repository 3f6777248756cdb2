# sentry-ring: one Makefile that shows the flow.
#   make        -> deps, spec, calc, benches, spec check, ranking report (the main job)
#   make test   -> the test suite (CI short form); ends with "N passed, N failed"
# Generated files go under build/ (git-ignored); reports/ holds the committed reports.
SHELL := /bin/bash
TCLSH ?= tclsh
export JOBS ?= $(shell nproc 2>/dev/null || echo 2)

.PHONY: all help deps refs spec calc benches benches-long check ranking signoff test clean

all: deps spec calc benches check ranking ## main job: full comparison ending in reports/ranking.md

help: ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | column -t -s $$'\t'

deps: build/.deps ## install what is missing (numpy, gnuplot) and check $$PDK_ROOT and the kits
build/.deps: tools/deps.sh
	@./tools/deps.sh

refs: ## copy ../shared/refs into docs/refs unchanged (commit the copies)
	mkdir -p docs/refs && cp -p ../shared/refs/* docs/refs/ && cd docs/refs && for f in *; do cmp -s $$f ../../../shared/refs/$$f || { echo "refs: $$f differs"; exit 1; }; done

spec: ## print the specification table, the brief's figure beside each limit
	@$(TCLSH) spec/print.tcl

calc: ## release 1: loop calculator proofs, reports/sizing.md, estimated areas
	@$(TCLSH) tests/run.tcl tests/test_calc.tcl
	@$(TCLSH) calc/sizing.tcl reports/sizing.md
	@$(TCLSH) calc/record_area.tcl

benches: deps ## short form of every bench at the CI corners (results in build/results)
	@for b in $(wildcard blocks/*/bench.tcl); do echo "== $$b"; $(TCLSH) $$b ci || exit 1; done

benches-long: deps ## long form: all sign-off PVT corners and 30-run Monte Carlo; reports committed
	@for b in $(wildcard blocks/*/bench.tcl); do echo "== $$b"; $(TCLSH) $$b long || exit 1; done

check: ## specification check over every measured figure -> reports/spec-check.md
	@$(TCLSH) tcl/speccheck.tcl -report reports/spec-check.md

ranking: ## area ranking of the three rivals -> reports/ranking.md
	@$(TCLSH) tcl/ranking.tcl reports/ranking.md

signoff: ## layout DRC/LVS/PEX (release 3)
	@echo "signoff: layout flow not landed yet (release 3)"

test: deps ## the test suite (CI short form)
	@$(TCLSH) tests/run.tcl

clean: ## remove generated files
	rm -rf build
