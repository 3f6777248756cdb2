# sentry-ring

sentry-ring answers, with sized and laid-out circuits, whether an inductorless ring-VCO PLL can
replace the last inductor of a radio test chip (the LO), and which loop costs least area. Three
rivals are held to one specification (`spec/spec.tcl`) and ranked by area: (A) XOR phase
detector + master-slave sampling filter (type-I, after Kong/Razavi, `docs/refs/`), (B) the same
loop with a single sampling switch, (C) PFD + charge pump + second-order RC filter (type-II).
All drive one three-stage current-starved ring VCO (`blocks/vco_csr3`) and a divide-by-48
(`blocks/div48`) from a 20 MHz reference: 960 MHz out, SKY130 at 1.8 V (SG13G2 port later).

## What passes today (figures: reports/spec-check.md, reports/vco.md, reports/loops.md, reports/layout.md)

- vco_csr3: 960 MHz +-10 % covered at all 45 PVT corners (worst ss/-40/1.71, +13.04 %) and in all 30
  Monte Carlo runs (worst +42.19 %), schematic with the wiring estimate; RC-extracted at the CI corners
  it passes at tt and ff/-40 and misses at ss/125 (+7.60 %).
- div48 divides by 48 over the VCO's whole range, schematic and extracted.
- Every block and the three whole loops are DRC-clean (drc(full)) and LVS-matched (netgen).
- Power passes for all three loops at the CI corners (0.91..1.23 mW against 3 mW). Loop C locks at tt and
  ff/-40 in 1.40 us; its reference spur (read in a noise-off run from the locked point) is -67.2 dBc at tt and
  -55.8 dBc at ff/-40, its bandwidth 2.27 MHz at tt; loop B's drawn area (0.0206 mm2) is under 0.025 mm2.
- No rival meets every row, so there is no winner yet: `spec/unmet.tcl` lists what is not met or not built.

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

`make help` lists the other targets. `make test` plans every simulation the tests need and runs them
at once (`JOBS=N` ngspice processes, one thread each), then the tests read the results. Generated
files go to `build/` (git-ignored). A deck's 3600 s wall-clock limit is only a backstop: hitting it
stops the bench with an error, never a FAIL row; verdicts come from counts (simulated time, periods).

## Rerun one bench

    tclsh blocks/vco_csr3/bench.tcl ci -corners tt_27_1.80      # VCO tuning at one corner
    tclsh blocks/div48/bench.tcl ci                              # divider at the top and bottom of the range
    tclsh benches/loops/bench.tcl ci -loops loop_c -corners tt_27_1.80   # one loop, one corner (needs make vco)
    NOPLAN=1 tclsh tests/run.tcl tests/test_3_vco.tcl             # one test file
    make vco-long | make loops-long                              # long forms, committed to reports/long/

## Gates and cross-checks

Every gate has a case one step past its limit that must fail and one at the limit that must pass:
each spec row at its resolution (`res` in `spec/spec.tcl`; both sides of the supply window, the supply
a deck applies, the record and seeds a row is judged from: `tests/test_1b_spec_edges.tcl`); the DRC
rules the faults cut (met2.2, capm.2a, poly.2, diff/tap.3, 5 nm under the kit's value), the guard-ring
rules G1-G3 and its 1.2 um contact gap, the MIM centroid rule at one pitch +-5 nm, and LVS (open,
short, a transistor 5 nm off in W or L: netgen compares W and L exactly, `signoff::netgen_setup`):
`tests/test_8b_layout_edges.tcl`.
Every reported figure is measured a second, independent way (`tcl/xcheck.tcl`; tests `test_8c`..`test_8f`),
printed with its tolerance and the errors that tolerance catches (x2, /2, sign, min for max, a swapped
edge) in the table "Cross-checks" of `reports/spec-check.md`: spur and jitter on synthetic signals of known
level and on loop C locked at tt, KVCO, coverage, FoM, bandwidth, lock time, power, area and the
detectors' sense. Factor-2 errors planted in copies of the spur, jitter, KVCO, coverage and FoM
arithmetic fail their checks. A check that disagrees is an item of `spec/unmet.tcl` with its mechanism.

## The one list, the strict check, releases

`spec/unmet.tcl` holds every figure not met (row, dut, corners, last value, reason) and every item of
the brief not built or not shown (`spec/items.tcl` names each item's release and the test that proves
it). `.ci/run` prints it after every run. The strict check (`make strict`, `tests/test_9_check.tcl`)
fails on an unlisted FAIL or missing figure, a listed figure that passes, a listed item whose proof
passed and an unlisted item whose proof did not; a proof test that fails while its item is listed
reports `listed`. `make release` refuses while the list holds a row.

Each row is judged in its own conditions (`spec/spec.tcl`, field `at`, printed at the head of
`reports/spec-check.md`): tuning at 45 PVT corners and 30 Monte Carlo runs, bandwidth at every sign-off
corner, jitter over a 2 us record with three seeds, lock over a 2 us window. A CI figure taken in
shorter conditions is a screen (`jitter_0.4us`, `lock_1us`), never the row. Long-form figures live in
`reports/long/` with the sha256 of the netlists they ran; a changed netlist makes them stale.
`tcl/conditions.tcl` checks the corner, temperature, supply, record and seeds each figure's deck
applied. The supply row is a condition checked in every deck, not a measurement.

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

## CI

`./.ci/run` on a clean clone of 4590673, 8 cores: 210 passed, 0 failed in 1823 s (121.2 CPU-minutes).
The list holds 15 figures and 17 items.
