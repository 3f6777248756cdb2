# sentry-ring

sentry-ring answers, with sized and laid-out circuits, whether an inductorless ring-VCO PLL can
replace the last inductor of a radio test chip (the LO), and which loop costs least area. Three
rivals are held to one specification (`spec/spec.tcl`) and ranked by area: (A) XOR phase
detector + master-slave sampling filter (type-I, after Kong/Razavi, `docs/refs/`), (B) the same
loop with a single sampling switch, (C) PFD + charge pump + second-order RC filter (type-II).
All drive one three-stage current-starved ring VCO (`blocks/vco_csr3`) and a divide-by-48
(`blocks/div48`) from a 20 MHz reference: 960 MHz out, SKY130 at 1.8 V (SG13G2 port later).

What you get: the specification table with the brief's figure beside each limit, a Tcl loop
calculator and sizing report (`reports/sizing.md`), transistor-level benches over PVT corners
and Monte Carlo, the specification check (`reports/spec-check.md`) and the area ranking
(`reports/ranking.md`). Later releases add layout (DRC/LVS/PEX), the winner's hand-over views
and a datasheet.

## Two commands on a fresh machine

    make          # main job: specification, calculator, benches, spec check, ranking report
    make test     # the test suite (what .ci/run runs); ends with "N passed, N failed"

Both first run `make deps` (`tools/deps.sh`), which stops with one line naming all that is
missing (`$PDK_ROOT`, the SKY130 kit `${PDK:-sky130A}`, a program below) and installs, if missing:

| package | from | used for |
|---|---|---|
| numpy | PyPI (pip) | FFT and edge-timing arithmetic (spur, jitter benches) |
| gnuplot-nox | Debian (apt-get) | `gnuplot`: PNG plots in `reports/` |
| tcl | Debian (apt-get) | `tclsh` 8.6: benches, tests, reports |
| util-linux | Debian (apt-get) | `unshare`: ngspice in its own pid namespace (reproducible trnoise seeds) |
| coreutils, git | Debian (apt-get) | `sha256sum`, `git`: netlist checksums, release tags |

Expected on PATH, checked, not installed by the project: ngspice >= 45, magic, netgen, klayout,
python3 (or `$PYTHON`). `DEPS_CHECK_ONLY=1 ./tools/deps.sh` installs nothing, reports what is missing.
The charge pump's bias and the loop-C filter use `res_high_po_0p69`, the kit's fixed-width
(0.69 um) variant of res_high_po.
Every package named in the brief is served here; none is substituted.

`make help` lists the other targets. `make test` first runs every simulation the tests need, all
at once (`JOBS` wide, longest first; tests/run.tcl plans them by sourcing the tests in plan mode),
then the tests read the results; `make` (the main job) runs the same benches and writes every
report whose data they produce (spec-check, ranking, layout, loops, jitter). The long forms (all 45
PVT corners, 30-run Monte Carlo, the loops with the 2 us jitter record and three seeds) are
`make benches-long`; their reports are committed. Generated files go to `build/` (git-ignored).
`JOBS=N` limits parallel ngspice processes (default: the core count; each runs one thread). Verdicts come from
counts (simulated time, periods, iterations); the 3600 s wall-clock limit per deck is a backstop only: a run that
hits it stops the bench with an error naming the deck, never a FAIL row.
Every deck without a noise analysis runs with ngspice's KLU solver (set by `bench::deck`): the same
timepoints, iterations and figures as the default solver, about 1.1x faster; `make ci-time` measures
where a loop deck's time goes (solver, step, saved vectors, the trnoise breakpoints) side by side
(`reports/ci_time.md`).

## Unmet figures, the strict check, releases

Everything not met or not built is a row of ONE list, `spec/unmet.tcl`, of two kinds: a figure
(row, dut, corners, last value, reason) and an item of the brief (`spec/items.tcl`: a cell, view,
bench, fault or port, with its release and the test that proves it built). `.ci/run` prints both at
the end of every run, with the wall and CPU time. The strict check (`make strict`, the last tests in
`tests/test_9_check.tcl`) fails on a FAIL or missing figure that is not listed, on a listed figure
that now passes, on a listed item whose proof test passed, and on an unlisted item whose proof did
not pass. A proof test that fails while its item is listed is reported `listed`, neither passed nor
failed (a planted fault the design cannot show yet, say); unlisted, it fails. `make release`
refuses while the list holds a row of either kind.

Each row is judged in its own conditions (`spec/spec.tcl`, field `at`; the table heads
`reports/spec-check.md`): tuning at every PVT corner and a 30-run Monte Carlo, bandwidth at every
sign-off corner, jitter from a 2 us locked record with three seeds, lock over a 2 us window. A CI
figure taken in shorter conditions is a screen under its own name (`jitter_0.4us`, `lock_1us`),
printed, never judged as the row. The rows' long-form figures are committed in `reports/long/`
(`make benches-long`, `tcl/longform.tcl`) with the sha256 of every netlist and deck template they
ran; when one changes, those figures are stale and must be listed until the long form is re-run.
Every figure records what its deck applied (process, temperature, supply, record, seeds);
`tcl/conditions.tcl` (`make conditions`) holds it against `spec/spec.tcl` and `spec/corners.tcl`.
The supply row is a condition, not a measurement: every deck applies its corner's supply and the
check reads it from the deck (reading an ideal bench source back could not fail).
Planted-fault runs are recorded under their own device name (`loop_a+sw_x10`) and never reach the
spec check or the ranking. The strict test also fails when the committed reports/spec-check.md or
reports/ranking.md differ from what this run's data gives (`make report` rewrites them).

## Layout of the repository

- `spec/` the specification table (`spec.tcl`, each row's conditions in `at`), the corners (`corners.tcl`), what must be measured (`measured.tcl`), the brief's items and their proofs (`items.tcl`), the one list (`unmet.tcl`)
- `tcl/` the shared bench library (`bench.tcl`), the spec check (`speccheck.tcl`), the conditions check (`conditions.tcl`), the committed long form (`longform.tcl`), the ranking (`ranking.tcl`)
- `calc/` the loop calculator (release 1)
- `blocks/<name>/` one folder per block: netlist, NOTES.md (design reasons), benches:
  `vco_csr3` (3-stage current-starved ring, 4-bit coarse band code b3..b0, fine tune vcont),
  `div48` (TSPC /3 then four /2, 50 % duty), `xor_pd`, `nonoverlap`, `mssf`, `ssf`, `pfd`,
  `cp` (current-steering, follower-held dummy), `rcfilt`; the loop tops `loop_a`, `loop_b`, `loop_c`.
- `benches/` the benches that span blocks: `loops/` (closed-loop lock, spur, bandwidth, power, phase, capture) and `jitter/` (trnoise jitter).
- `tcl/faults.tcl` planted faults: netlist variants generated from the design by command
- `tests/` the runner (`run.tcl`), tests `test_*.tcl`, cases the project wrote (`cases/`), files from elsewhere (`fixtures/`)
- `docs/refs/` the thesis and course notes, copied unchanged by `make refs`; cited by file and line
- `reports/` generated reports, committed; `reports/long/` the long-form figures with their netlists' sha256

## Status (see the reports for every figure; what is not met is in spec/unmet.tcl)

- Release 1 (calculator, sizing, milestone-1 review and freeze): landed.
- Release 2 (schematic): the second VCO (vco_stage x3, 16x starver mirror, filtered bias; blocks/vco_csr3/NOTES.md),
  div48, and the three loops closed at transistor level. One transient per loop and CI corner gives
  lock, spur, power, jitter (trnoise on throughout) and, at typical, bandwidth (reports/loops.md,
  reports/jitter.md). The VCO's phase-noise FoM and the loops' jitter row are not met yet.
- Release 3 (layout): vco_csr3 (second design), div48, the seven loop blocks and the three whole
  loops are drawn in Magic Tcl from their netlists, DRC-clean on drc(full) and LVS-matched (netgen),
  with guard-ring and common-centroid MIM rule scripts and layout faults (reports/layout.md,
  blocks/*/LAYOUT.md, reports/layout_loop_*.png). RC extraction without the double-counted coupling
  C (tcl/pexcheck.tcl: RC vs C within 0.02 % per node). The RC-extracted VCO re-simulated at the CI
  corners; the loops are not yet re-simulated from their extracted tops. The ranking uses the drawn
  VCO + detector + filter bounding box (reports/ranking.md).
- Jitter budget and the static-phase-error finding: reports/jitter_budget.md, reports/phase_error.md (make jitter-budget).
- Loops re-sized to the second VCO with the calculator first (reports/sizing.md: measured KVCO per corner,
  the 10 MHz nb pole, loop C's sampling delay): mssf S1 1.68/3.36 um (tau1 12 ns), rcfilt R1 56.2 k, C1 8.16 pF
  (32 MIM units). At transistor level (reports/loops.md) loop C locks at tt and ff/-40 (1.40 us; spur -45.4 /
  -40.0 dBc, bandwidth 1.92 MHz at tt); the type-I loops A and B lock at no CI corner (under-damped at the
  centred band: 4.3 / 4.6 MHz with 5.3 / 7.6 dB peaking at tt). The second VCO's KVCO spread (62..277 MHz/V
  over the corners, 4.5:1) is the limit the calculator names; every unmet row is in spec/unmet.tcl with its figure.
- VCO long form (reports/long/, reports/vco.md): 960 MHz +-10 % covered at all 45 PVT corners (worst
  ss/-40/1.71, +13.04 %) and in all 30 Monte Carlo runs (worst +42.19 %), schematic with the wiring estimate.
  One band rule (vco::op_rule) gives the 960 MHz band, Vcont and KVCO to the tuning report, the loops, the
  noise sizing and the budget.
- Benches: loop decks start in a stated state (divider just after its output rose, loop C's PFD reset); trnoise
  decks run with a pid set by their seed, so a loop run is reproducible.
- `./.ci/run` on clean clones of 0482bcd (2026-12-17), two at once: on 6 cores (JOBS=6) 155 passed, 0 failed
  in 1012 s (16.9 min) and 74.6 CPU-minutes; pinned to 2 cores (JOBS=2) 155 passed, 0 failed in 2375 s
  (39.6 min) and 73.8 CPU-minutes. Four proof tests print "listed" (their items are in the list).
  The list holds 30 rows (spec/unmet.tcl: 15 figures, 15 items of the brief), so `make release` refuses.
