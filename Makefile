# sentry-ring: one Makefile that shows the flow.
#   make        -> deps, spec, calc, benches, spec check, ranking report (the main job)
#   make test   -> the test suite (CI short form); ends with "N passed, N failed"
# Generated files go under build/ (git-ignored); reports/ holds the committed reports.
SHELL := /bin/bash
TCLSH ?= tclsh
export JOBS ?= $(shell nproc 2>/dev/null || echo 2)

.PHONY: report release ci-time unmet strict jitter-report conditions
.PHONY: all help deps refs spec calc benches benches-long vco vco-long vco-fault vco-report loops loops-long loops-report jitter check ranking signoff signoff-pex signoff-test layout-report jitter-study test clean

all: deps spec calc benches ## main job: full comparison (the benches' short forms) ending in reports/ranking.md
	@# a rival failing a row is a result of the comparison, not a failure of the job: the
	@# spec check's verdict is printed and written, and the ranking and reports still follow
	-@$(MAKE) --no-print-directory check
	@$(MAKE) --no-print-directory report layout-report loops-report jitter-report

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
	@$(TCLSH) tests/run.tcl tests/test_2_calc.tcl
	@$(TCLSH) calc/sizing.tcl reports/sizing.md
	@$(TCLSH) calc/record_area.tcl

benches: deps ## the short form of every bench, all simulations at once (the suite's benches: tests/run.tcl); results in build/results
	-@$(TCLSH) tests/run.tcl

benches-long: vco-long vco-fault vco-report loops-long loops-report ## long form: sign-off corners, 30-run MC; reports committed

vco: deps ## VCO tuning coverage (CI corners, 3-run MC) and divider range, short form
	$(TCLSH) blocks/vco_csr3/bench.tcl ci
	$(TCLSH) blocks/vco_csr3/bench.tcl mc-ci
	$(TCLSH) blocks/div48/bench.tcl ci

VCO_FILES := blocks/vco_csr3/vco_csr3.spice blocks/vco_csr3/tb_tuning.sp
LOOP_FILES := $(foreach b,vco_csr3 div48 xor_pd nonoverlap mssf ssf pfd cp rcfilt loop_a loop_b loop_c,blocks/$(b)/$(b).spice) benches/loops/tb_loop.sp

vco-long: deps ## VCO over all 45 PVT corners, 30-run MC, divider at every corner; rows committed to reports/long/ with the netlists' sha256
	$(TCLSH) blocks/vco_csr3/bench.tcl long
	$(TCLSH) blocks/vco_csr3/bench.tcl mc-long
	$(TCLSH) blocks/div48/bench.tcl long
	$(TCLSH) tcl/longform.tcl commit vco_long "tclsh blocks/vco_csr3/bench.tcl long" $(VCO_FILES)
	$(TCLSH) tcl/longform.tcl commit vco_mc-long "tclsh blocks/vco_csr3/bench.tcl mc-long" $(VCO_FILES)

vco-fault: deps ## the planted VCO fault (stage XS2's ring pfet at half width) where the tuning row is tightest
	$(TCLSH) blocks/vco_csr3/bench.tcl fault

vco-report: ## reports/vco.md and its pictures from the long-form results
	$(TCLSH) blocks/vco_csr3/report.tcl reports/vco.md

loops: vco ## the three loops closed at transistor level at the CI corners: lock, spur, power, jitter, bandwidth (one transient each)
	$(TCLSH) benches/loops/bench.tcl ci

loops-long: deps ## the three loops at every sign-off corner (2 us record, three seeds at the CI corners), static phase error and capture range; rows committed to reports/long/
	$(TCLSH) benches/loops/bench.tcl long
	$(TCLSH) tcl/longform.tcl commit loops_long "tclsh benches/loops/bench.tcl long" $(LOOP_FILES)
	$(TCLSH) benches/loops/bench.tcl phase long
	$(TCLSH) benches/loops/bench.tcl capture long

loops-report: ## reports/loops.md and its pictures
	$(TCLSH) benches/loops/report.tcl reports/loops.md

jitter: deps ## jitter bench at tt (noise sizing, calibration, free-running VCO) -> reports/jitter.md; the loops' jitter rows come from `make loops`
	$(TCLSH) benches/jitter/bench.tcl ci
	$(TCLSH) benches/jitter/report.tcl reports/jitter.md

jitter-report: ## reports/jitter.md from the jitter bench's results
	$(TCLSH) benches/jitter/report.tcl reports/jitter.md

jitter-study: deps ## jitter design study at tt: 1/f off, VCO x4 and x8, loop_c settled longer -> reports/jitter_study.md (~35 min, 4 processes)
	$(TCLSH) benches/jitter/study.tcl run
	$(TCLSH) benches/jitter/study.tcl report reports/jitter_study.md

jitter-budget: ; $(TCLSH) calc/budget.tcl reports/jitter_budget.md ## jitter budget vs the loops' trnoise TIE at two VCO widths (data: tclsh benches/phase/budget_runs.tcl setup|free|loops, ~1 h) -> reports/jitter_budget.md
check: ## specification check over every measured figure -> reports/spec-check.md
	@$(TCLSH) tcl/speccheck.tcl -report reports/spec-check.md

ranking: ## area ranking of the three rivals -> reports/ranking.md
	@$(TCLSH) tcl/ranking.tcl reports/ranking.md

ci-time: deps ## where the loop benches' time goes: solver, step, saves and noise side by side on one loop deck and the floor deck -> reports/ci_time.md (~3 min, 9 processes)
	$(TCLSH) benches/loops/steptime.tcl reports/ci_time.md

report: ## reports/spec-check.md and reports/ranking.md from build/results (what CI compares)
	-@$(TCLSH) tcl/speccheck.tcl -report reports/spec-check.md -quiet 1
	@$(TCLSH) tcl/ranking.tcl reports/ranking.md

unmet: ## print the one list of unmet figures (spec/unmet.tcl)
	@$(TCLSH) tcl/release.tcl -list-only

conditions: ## what every bench applied (corner, temperature, supply, record, seeds) against spec/spec.tcl and spec/corners.tcl
	@$(TCLSH) tcl/conditions.tcl

strict: ## strict check: every FAIL listed in spec/unmet.tcl, no listed row passing, every unlisted item of spec/items.tcl proven (after make test)
	@$(TCLSH) tcl/speccheck.tcl -unmet spec/unmet.tcl -quiet 1

release: ## tag a release; refuses (prints the list) while spec/unmet.tcl holds a row
	@$(TCLSH) tcl/release.tcl

LAYOUT_BLOCKS := vco_csr3 div48

signoff: ## layout: draw, DRC (drc(full)), LVS, RC extraction and area of vco_csr3 and div48 -> build/layout/
	@for b in $(LAYOUT_BLOCKS); do echo "== $$b"; $(TCLSH) tcl/signoff.tcl $$b all || exit 1; done

signoff-pex: signoff ## VCO coverage and divider range re-simulated on the extracted netlists (CI corners)
	echo 'source tcl/signoff.tcl; signoff::pex vco_csr3 C' | $(TCLSH)
	$(TCLSH) blocks/vco_csr3/bench.tcl ci -netlist build/layout/vco_csr3/vco_csr3_pexc.spice -tag vco_pexc -dut vco_pexc
	$(TCLSH) blocks/vco_csr3/bench.tcl ci -netlist build/layout/vco_csr3/vco_csr3_pex.spice -tag vco_pex -dut vco_pex
	$(TCLSH) blocks/div48/bench.tcl ci -netlist build/layout/div48/div48_pex.spice -tag div_pex

layout-report: ## reports/layout.md: DRC/LVS/area and schematic vs extracted figures (after make vco signoff-pex)
	$(TCLSH) tcl/layout_report.tcl reports/layout.md

signoff-test: deps ## the layout tests only (tests/test_5_layout.tcl)
	@$(TCLSH) tests/run.tcl tests/test_5_layout.tcl

test: deps ## the test suite (CI short form)
	@$(TCLSH) tests/run.tcl

clean: ## remove generated files
	rm -rf build
