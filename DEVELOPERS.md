# wuchop: developers' guide

The binding text is the wuchop specification (mixed-signal platform group); the theory is Lin,
Wang, Bermak, "Analysis of Output Ripple Shape and Amplitude in Chopper Instrumentation
Amplifier" (Section II, eqs. (5)-(13)). Both are in `../shared/reference/` (`INDEX.md` lists them by
title: cite them by title and section, never by file name); tool facts and traps are in
`../shared/notes/toolchain.md`.

## Rules of the field
- Draw your own circuits: no kit macro copied, only sky130A processes, no ideal element in a
  signed-off block (ideal elements live only in benches and macromodels).
- Write as the field does: xschem or SPICE, ngspice control scripts, Magic Tcl or KLayout Python,
  Makefiles. wuchop itself is Tcl.
- Commit sources, small views, datasheets and short reports; never GDS, waveforms, extraction
  output or logs (all go to `build/`, which git ignores).
- A limit never changes. The specification's figures live in one place,
  `lib/wuchop/specification.tcl` (its rows with the specification's words, its conditions, every
  item it names, each with the part of the specification it comes from), and the loader refuses
  `spec/ecg-lead.tcl` when a row departs from it. Waive no rule.
- Anything the specification names that is not built or not met stays in ONE list that CI
  prints: `spec/unmet.txt` (rows `TABLE/ROW reason` or `TABLE/ROW@RUN,RUN reason`; items
  `KIND:NAME reason`). A failing or missing row, or an item neither built nor listed, fails CI; a
  listed one that is built and passes fails CI until it is removed. Reasons type no figure and
  cite no issue. No release while it holds anything but a row that analysis and three recorded
  attempts show out of reach (`make release`); from the first release on, a miss fails CI.
- Project files speak of the specification (never another name for it), name no issue (history
  lives in git log) and no kit or process that is not on this machine (a wrong kit is `nokit`).
  The README describes the product as it is; its figures are written from the run (`make readme`).
- Ask a package registry only for packages the project imports, never for another project's
  source or test data; what was refused is not asked for again by another name, route or site.
- Never tune for the build host (gcc 12.2 miscompiles under its native-arch flag). Never write into `$PDK_ROOT`: Magic needs `extract do local` and
  explicit save paths. Copy nothing from the kit into the repo.

## How work gets done
- One issue at a time; done when `bash .ci/run` is green on a fresh clone of main (2 cores).
- Bad input gets a clear error naming the file, the key and what was expected; outputs are
  written to a temporary name and renamed.
- One run folder per job under `build/`; `set num_threads=1` in every ngspice run; fixed seeds;
  limits by count, never by seconds. Test inputs the project writes go in `tests/cases/`,
  files from elsewhere in `tests/fixtures/`.
- An unknown or missing kit is `nokit: <name>`, never a silent pass; a test of a wrong kit uses
  the made-up name `nokit`.
- Every gate (spec, DRC, LVS, guard, PEX) is shown to fail on a planted fault, in a copy in a run
  folder, and to fail just past its limit while passing at it, on each side it has; a check over
  several runs, readings or samples fails with one item alone just past its limit (generated
  from the tables: `tests/test_spec.tcl`).
- A test runs at least one `expect` and never returns early: the harness fails it otherwise.

## Code style
- Tcl packages with namespaces; short procs whose names say what they return; one place per
  fact: the config schema (`lib/wuchop/schema.tcl`: the chip's targets), the sized design's roles
  (`::wuchop::design::roles`: every key `wuchop size` writes), the sizer's design choices with
  their reasons (`::wuchop::size::choices`), the gm/ID grid and its cross-check points
  (`::wuchop::gmid::grid`, `check_points`), the device lists (`::wuchop::xschem::ota1_devices`;
  the CCIA's cells each in its folder, `cells/NAME/cell.tcl`, called through `::wuchop::cells`), the device kinds of the cell writer
  (`::wuchop::xschem::kinds`), what the specification names (`lib/wuchop/specification.tcl`),
  the spec tables (`spec/ecg-lead.tcl`, the specification's rows;
  `spec/core.tcl`, `spec/ota1.tcl`, the sub-blocks) with the conditions each run is simulated at,
  the layout rule dict (`mag/ota1.tcl`), the ripple model's tolerances and options
  (`::wuchop::ripple`), the macromodel sweeps and agreement limits (`::wuchop::macro::sweeps`,
  `::wuchop::macro::tol`), the second measurements and their tolerances
  (`::wuchop::xcheck::methods`, `::wuchop::xcheck::tol`; the core's own in
  `::wuchop::corebench::methods`, `::wuchop::corebench::tol`).
- The CCIA is made of cells, one folder each (`cells/NAME/`: `cell.tcl` its pins and devices, or a
  top's instances, its design roles and sizing rule or its design choices with their reasons;
  `spec.tcl` its table; `bench.tcl` its decks and how each figure is read, with its second method
  and tolerance, `rel` or `abs`). The configuration's `cells` key names the chip's cells; the
  engine (`lib/wuchop/cells.tcl`, `cellbench.tcl`) calls each cell's procs by name and knows no
  cell. Every CCIA bench holds its `.op` against the design first (`::wuchop::cell::ccia::op`).
- Sizes are never typed: a configuration holds targets, `wuchop size` writes the design
  (`build/<run>/size/design.cfg`), every later step reads both (`::wuchop::design::sized`). A limit
  that depends on the chip is `@KEY` in its table (read from the configuration or the design).
  Tests share one sized design (`build/test-sized`, made by `make size RUN=test-sized`) and copy it
  into their own run folders (`seed JOB` in `tests/harness.tcl`); faults derive a copy
  (`::wuchop::design::derive`).
- Kit truth lives in `lib/wuchop/kit.tcl`: what each combined-library file sets
  (`::wuchop::kit::kinds`), the R/C corners a table may name (`rc_corners`), the kit resistors
  whose TC and noise ngspice drops, with where the kit declares them (`resistors`), the TC
  readings (`readings`) and the kit check's limits. A spec table's corner is a pair (`section`,
  `res`, `cap`, `temp`, `tc`, `why`); benches load `::wuchop::kit::run_models` and simulate
  temperature-true netlists (`::wuchop::kit::temperature_true`, `ktc_lines`, `retemp`), never the
  kit's files changed, never a number typed from them (read them: `::wuchop::kit::value`). A new
  kit resistor the cell writer draws fails the kit check until it has its `resistors` entry.
- A new spec row needs a second measurement in `::wuchop::xcheck::methods` (the core's: in
  `::wuchop::corebench::methods`): `wuchop xcheck` (and its test) fail on a row without one.
- Makefile targets are the interface to every step (`make kitcheck`, `make gmid`, `make size`,
  `make drc`, `make lvs`, `make pex`, `make sim`).
- A new step is a proc `::wuchop::cli::<step>` taking the option dict of `bin/wuchop`.
