# wuchop

wuchop sizes and generates capacitively-coupled chopper instrumentation amplifiers (CCIA) on
SKY130. It is written in Tcl and drives ngspice 45, xschem 3.4, Magic 8.3 and netgen against
`$PDK_ROOT/sky130A`, with models from `libs.tech/combined/sky130.lib.spice`. The binding text is
the wuchop specification (mixed-signal platform group), beside this repository in
`../shared/reference/` with the papers it cites (`INDEX.md` lists them by title); the working
rules are in `DEVELOPERS.md`.

**What is built today.** The ripple model of the specification's first requirement, as code
(`wuchop ripple`), proven against ngspice on a linear macromodel over the specification's three
sweeps. gm/ID tables swept from the kit and checked by devices sized from them. The sizer: the
two-stage Miller core of the CCIA and its PTAT bias, sized from the configuration's targets and
closed by simulating what it sized at the silicon's corners (corner pairs of MOS, R and C;
temperature-true resistors), with a table of its own (`spec/core.tcl`). The first stage alone
(`ota1`) through every sign-off gate: schematic, benches, layout, full DRC, guard ring, LVS,
extraction and post-layout benches (`spec/ota1.tcl`). The whole CCIA drawn from transistors, one
folder a cell under `cells/` (the core, its bias, the choppers, the clock generator, the MiM arrays,
the pseudo-resistors, the reset, and the top, an xschem schematic written by wuchop), with its
operating point checked, its gain, supply current and start-up measured at tt and both corner
pairs, and each cell's own rows. The specification's own table for the ecg-lead CCIA
(`spec/ecg-lead.tcl`), held exactly. **What is not built yet** stands in one list,
`spec/unmet.txt`, with every row, cell, layout, view, fault, configuration and block of the
specification that does not exist or pass yet (below: the CCIA's noise, offset, CMRR, ripple and
bandwidth benches and its Monte Carlo, its layout and sign-off, the hand-over views, most of the
CCIA's planted faults, neural-lfp, the next blocks).

## Set-up and the two commands

The `chip` machine kind already has every EDA tool and the kit. wuchop needs `tclsh` 8.6 with
tcllib, ngspice, xschem, magic, netgen, awk, `$PDK_ROOT/sky130A`, and for the ripple plots Debian's
`gnuplot-nox` (wuchop runs it on the data ngspice writes); `make png` also needs KLayout's Python.
`tools/setup.sh` installs the Debian packages (tcl, tcllib, gawk, make, gnuplot-nox) with apt-get
when they are missing, then checks the EDA tools and the kit and names whatever is missing (a
missing kit is `nokit: sky130A`). On a fresh machine:

```sh
bash tools/setup.sh && make        # main job: ecg-lead through every gate, then the three spec tables
bash tools/setup.sh && make test   # the tests (what CI runs: .ci/run); ends with "N passed, N failed"
```

On 2 cores the main job takes about 14 minutes (the CCIA's benches about 10 of them) and the tests
about 32 minutes (measured on this machine kind; CI allows 60).

`make` runs the following, in the order of their dependencies; each is a target of its own, and
each fails the run on a miss:

| target | what it does | gate |
|---|---|---|
| `make tools` | checks the EDA tools and the kit | a missing tool or kit is named |
| `make check` | reads `configs/ecg-lead.cfg` against the schema | any bad key, unit or value: error naming the file, the key and what was expected |
| `make kitcheck` | kit truth: every kit resistor the design draws, as a lone strip at -40, 27 and 85 C, as the flow simulates it (temperature-true) against the TC its model card declares, at each corner pair and both TC readings (`build/<run>/kit/check.txt`) | R off its card by more than 0.5 %, the added body noise off 4kTR by more than 1 % |
| `make gmid` | the gm/ID tables: one ngspice process (one model load) per kit section and temperature, `make -j` up to `nproc` at once; each table checked by single devices sized from it | ID, gm or VDSAT off its promise by more than 5 %, gm/gds by more than 10 % |
| `make size` | the sizer: targets and tables to every device (`build/<run>/size/design.cfg`, `report.txt`), closed by simulating the sized core with its bias at the corner pairs, temperature-true | a target missed that `spec/unmet.txt` does not hold at that run; the supply at the hottest pair, by hand (x the bias's spread) or simulated, past the budget less its 10 % margin |
| `make sch` | writes `ota1.sch` from the sized design; xschem netlists it in batch (`lvs_netlist 1`) | subckt, six pins and device sizes as sized |
| `make sim` | xschem bench `tb_ota1.sch`; ngspice at the corners `spec/ota1.tcl` declares plus its `tt_mm` mismatch MC; the core with its PTAT bias at the corner pairs of `spec/core.tcl`, each at both TC readings, with its power-up and its MC | a configuration whose supply, load or MC count and seed differ from the table's conditions |
| `make ccia` | the chip's cells (`cells/`) written and netlisted by xschem (the top hierarchical), then every cell's benches and the CCIA's at the corner pairs of `spec/ecg-lead.tcl` (below: "The CCIA") | the `.op` held against the core's before any figure; the chop period of every transient |
| `make layout` | `mag/ota1.tcl` draws ota1 in Magic | - |
| `make drc` | the kit's full deck, `drc(full)`, plus a guard-ring check | 0 errors; ring closed around the pair and on the pair's bulk net (vdd) alone |
| `make lvs` | Magic extraction vs the xschem netlist in netgen, and a finger check on the extraction | "Circuits match uniquely", no property errors, each of the six pins matched to itself; every device with the schematic's nf fingers of W/nf by L |
| `make pex` | extraction with parasitic C (`cthresh 0`) | ngspice `.op` check; the input pair's capacitance balance |
| `make postsim` | the tt benches on the PEX netlist | - |
| `make xcheck` | every figure of the sub-block tables, in every run, measured a second time by another analysis (below) | each pair within its written tolerance; a row without a second method fails |
| `make ripple` | the ripple model against the macromodel: 22 ngspice transients (three sweeps and the paper's prototype) | closed forms within 5 % where valid, exact model within 2 %, the paper's trends |
| `make spec` | holds every figure against `spec/ota1.tcl`, `spec/core.tcl`, the cells' tables (`cells/*/spec.tcl`) and `spec/ecg-lead.tcl`, and every item the specification names against its gate; prints the tables with the specification's figures, the items and the unmet list | a failing or missing row, or an item neither built nor listed, not in `spec/unmet.txt`; a listed row or item that is met; any NaN or sub-floor figure |

Other targets, which `make` does not run:

| target | what it does |
|---|---|
| `make setup` | `tools/setup.sh`: the Debian packages when missing, then `make tools` |
| `make test` | the tests (what CI runs) |
| `make unmet` | prints the unmet list grouped by kind with counts (as CI does) |
| `make readme` | `make spec`, then writes this README's generated blocks (the three tables, the sized design, the unmet list) from the run |
| `make release` | `make spec`, then cuts a release: refused while the unmet list holds anything but rows out of reach (below); writes `spec/release.txt` |
| `make png` | a picture of the layout (KLayout) |
| `make ripple-docs` | `make ripple`, and rewrites `docs/ripple.md`, `docs/ripple-*.png` and the ripple tables below |
| `make clean` | removes `build/` |

Options:
- `CONFIG=configs/X.cfg` runs another chip.
- `RUN=name` writes into `build/name/` instead of `build/<chip>/`. Every run has its own folder, so
  several `make RUN=...` jobs can run at once.
- A single step runs directly: `tclsh bin/wuchop STEP -config FILE -run JOB`; `wuchop help` lists
  the steps and their options.

## The specification

The specification's rows, its conditions and every item it names live in one place,
`lib/wuchop/specification.tcl`, each with the specification's words and the part it comes from
("Binding rows for ecg-lead, at 1.8 V", "Stretch rows", "Requirements" 1-5, "Acceptance" a-c, "Next
release", the CI paragraph). A test reads the specification itself and derives every row's figure,
side and class again from its words.

**The tables.** `make spec` holds the figures against three tables, and
`build/<chip>/results/summary.md` writes their summaries anew on every run:
- `spec/ecg-lead.tcl`, the specification's table for the whole CCIA: every binding row
  (closed-loop gain, supply current, input noise at 10 Hz, residual offset over the Monte Carlo,
  CMRR at 50 Hz, ripple against the `wuchop ripple` prediction) and both stretch rows (bandwidth,
  area), each held at tt, both extreme corner pairs, the Monte Carlo and after extraction (the area
  on the layout). A limit never changes: the loader refuses the table when a row's limit, side,
  unit or class differs from the specification's figure, when a row or one of its runs is missing,
  when a limit is read from the configuration, or when the table's conditions (1.8 V, CL 4.5 pF, a
  fixed-seed Monte Carlo of 20 to 60 runs, tt and two extreme corners) are not the specification's.
- `spec/core.tcl`, the sub-block table of the sized two-stage core with its PTAT bias.
- `spec/ota1.tcl`, the sub-block table of the first stage alone.

A limit of a sub-block table that depends on the chip is written `@KEY` and read from the
configuration or its sized design when the table is checked (`@target.pm`, `@sized.gm1`): the
target lives in one place. The specification's table takes no such limit, so no configuration
can loosen it.

Each table declares the conditions its runs are simulated at (`conditions`: supply, load, the
corners with their kit sections and temperature, the MC's section, count and seed, post-layout).
A corner is a **corner pair**: its MOS section (`section`), its R and C corners (`res`, `cap`:
nom, low or high, the kit's `parameters_res_<R>` and `parameters_cap_<C>` files), its temperature,
the TC readings its results are held at (`tc`, below) and why it is the block's worst case
(`why`); the core's table also declares its power-up (`powerup`: the supply ramps, the run's
length and the settling band). `wuchop sim` takes its corners from there, refuses a configuration
whose supply, load or MC count and seed differ, and tests read back from the decks that ran what
they actually loaded (the fet, res and cap parameter files of the model file, the temperature, the
TC reading and every body factor the deck set, supply, load, Cin, the MC's count and seed, the
power-up's ramps, length and start from 0 V), and catch planted decks that ran otherwise.

The statuses:

| status | when | gates |
|---|---|---|
| pass | inside every limit (at the limit passes) | - |
| FAIL | past a limit; or below the row's physical `floor`, or NaN or infinite (a broken bench: fails even if listed unmet) | yes |
| missing | no result, no such figure, or a stale result (made from another configuration or design, at other conditions than the table declares, or a post-layout result whose netlist or layout changed since) | yes |
| unmet | a FAIL or missing of a row that `spec/unmet.txt` lists | no, but no release while the list holds it |
| miss | a stretch row past its limit: printed | no |

A row is held at every run it names, every TC reading and every Monte Carlo sample: the worst
decides, and the table names the reading and sample it came from.

**The unmet list** (`spec/unmet.txt`, printed by CI grouped by kind with counts: `make unmet`) holds
everything the specification names that is not built or not met yet, each with its reason, and is
empty only when all of it is:
- rows: `TABLE/ROW reason`, or `TABLE/ROW@RUN,RUN reason` to hold the row at those runs only (the
  row failing at another run fails);
- items: `KIND:NAME reason`, KIND one of cell, layout, view, fault, config, model, block. An item is
  built when its evidence exists in the repository (`built` in `lib/wuchop/specification.tcl`: a
  cell's folder, a view's writer, a fault's plant) and passes when its gate does (`held`: a table,
  some rows, a result file its step writes, or its configuration reading).

`wuchop spec` fails when a row fails or an item is neither built nor listed (or built, unlisted and
failing), and when a listed row or item is built and passes ("met: remove it from the list").
Reasons type no figure (numbers come from the run) and cite no issue. A row that analysis and
three recorded attempts show out of reach may carry, on indented lines, `attempt COMMIT what was
tried` (commits of this repository) and `best VALUE UNIT`, which must be the last run's figure;
only such a row may stand at a release: `make release` refuses while the list holds anything else,
and once a release is cut (`spec/release.txt`) every other entry fails `wuchop spec`.

<!-- unmet:begin -->
```
  row (8):
    ecg-lead/gain@mc,post: not measured at these runs: the CCIA's mismatch Monte Carlo and its extracted layout do not exist yet
    ecg-lead/supply_current@mc,post: not measured at these runs: the CCIA's mismatch Monte Carlo and its extracted layout do not exist yet
    ecg-lead/noise: not measured: needs the CCIA's static .noise bench with the chopper folding (lib/wuchop/noise.tcl)
    ecg-lead/offset: not measured: needs the chopped CCIA transient and its tt_mm Monte Carlo; the core's part, its second stage's offset over A1, is held by spec/core.tcl residual_offset
    ecg-lead/cmrr: not measured: needs the CCIA's common-mode transient bench
    ecg-lead/ripple: not measured: needs the CCIA's transient and its measured gm1, gm2, offset fed to `wuchop ripple`
    ecg-lead/bandwidth: not measured (stretch): needs the CCIA's closed-loop .ac bench
    ecg-lead/area: not measured (stretch): the CCIA is not laid out yet
  cell (1):
    cell:ccia: built, not passing: the top is held by the whole ecg-lead table, whose noise, offset, CMRR, ripple and bandwidth benches, Monte Carlo and layout come later
  layout (8):
    layout:ecg-lead: not built: the CCIA is not laid out whole in Magic Tcl
    layout:input-pair: not built: the common-centroid pair with dummies exists in ota1's layout only, not in the CCIA's
    layout:mim-arrays: not built: no common-centroid MiM arrays yet
    layout:guard-rings: not built: the guard ring exists around ota1's pair only, not in the CCIA's layout
    layout:drc: not built: no CCIA layout to check (ota1 passes the full deck)
    layout:lvs: not built: no CCIA layout to compare (ota1 matches)
    layout:extraction: not built: no CCIA layout to extract (ota1 is extracted)
    layout:post-table: not built: no extracted CCIA to simulate against the table
  view (4):
    view:symbol: not built: no xschem symbol of the CCIA yet
    view:lef: not built: no LEF yet
    view:verilog-a: not built: no Verilog-A model (gain, noise and the ripple model) compiled by OpenVAF yet
    view:datasheet: not built: no datasheet yet
  fault (8):
    fault:rm-x4: not built: no CCIA ripple bench to fail; the ripple model predicts the change (the sizing report's step 6)
    fault:input-quarter: not built: planted on ota1 and the core (tests/test_faults.tcl, test_size.tcl), not yet on the CCIA's noise and offset rows
    fault:cfb-open: not built: the opened feedback net must fail LVS too, and the CCIA has no layout yet (its gain bench exists)
    fault:guard-ring: not built: the ring removal fails ota1's guard check; no CCIA layout yet
    fault:mis-sized: not built: a key device mis-sized is planted on ota1 and the core only
    fault:short: not built: a net shorted is planted in ota1's layout only
    fault:open: not built: a net opened is planted in ota1's layout only
    fault:spacing: not built: a spacing cut is planted in ota1's layout only
  config (1):
    config:neural-lfp: not built: no neural-lfp configuration or table yet
  block (3):
    block:ripple-reduction: not built: next release
    block:ping-pong: not built: next release
    block:stimulator: not built: after the next release
  33 entries
```
<!-- unmet:end -->

**The noise row.** The specification asks for the 10 Hz input noise "from .noise with the
choppers held static". The header of `spec/ecg-lead.tcl` derives how: the demodulating chopper
sits at d1/g2, between the stages, so it multiplies by a square wave only what the devices BEFORE
it put out (the first stage, its loads and their bias; the input chopper's switches in the CCIA).
Their input-referred density that lands at 10 Hz is
S_pre,chop(10) = sum over odd k of (2/(pi k))^2 [S_pre(k fchop - 10) + S_pre(k fchop + 10)]; the
weights add to 1, the pair's 1/f noise leaves the band. The devices AFTER it (the second stage,
Rm, the bias reference) are not modulated and are read at 10 Hz, where the second stage's 1/f
reaches the input over the first stage's gain A1. So noise_chop = sqrt(S_pre,chop(10) +
S_post(10)), from ngspice's per-device .noise contributions at 10 Hz and k fchop -+ 10 Hz (odd k
<= 15, the rest of the weight at 15 fchop, where the pre-chopper part is white). Folding the whole
static spectrum would also fold the second stage's noise, whose input-referred density rises above
the bandwidth (it is referred through the first-stage integrator, ~ f Cm/gm1): that sum grows
with every harmonic kept. `lib/wuchop/noise.tcl` computes the split, and `tests/test_noise.tcl`
holds it on spectra with known answers and shows it independent of the cut-off on a spectrum with
a rising tail, where the whole-spectrum fold moves. The sizer designs for the same split
(`target.noise`).

### The tables at ecg-lead

Written from the run by `make readme` (`wuchop readme`); a test holds them against the run's
`results/summary.md`.

**ecg-lead CCIA, the specification's rows** (the limits marked "= specification" are its figures):

<!-- spec:ecg-lead:begin -->
| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | ngspice | tt, ss, ff, mc, post | 39.5 (= specification) | 39.93 | - | 39.97 | 40.5 (= specification) | 39.98 | Unmet |
| supply_current (uA) | ngspice | tt, ss, ff, mc, post | - | 3.461 | - | 4.646 | 8 (= specification) | 5.969 | Unmet |
| noise (nV/rtHz) | ngspice | tt, ss, ff, mc, post | - | - | - | - | 100 (= specification) | - | Unmet |
| offset (uV) | ngspice | tt, ss, ff, mc, post | - | - | - | - | abs 20 (= specification) | - | Unmet |
| cmrr (dB) | ngspice | tt, ss, ff, mc, post | 80 (= specification) | - | - | - | - | - | Unmet |
| ripple (%) | ngspice | tt, ss, ff, mc, post | - | - | - | - | abs 20 (= specification) | - | Unmet |
| bandwidth (kHz, stretch) | ngspice | tt, ss, ff, mc, post | 1 (= specification) | - | - | - | - | - | Unmet |
| area (mm2, stretch) | magic | layout | - | - | - | - | 0.1 (= specification) | - | Unmet |
<!-- spec:ecg-lead:end -->

**core** (sub-block): the sized two-stage core with its PTAT bias. The runs are the corner pairs of
`spec/core.tcl`, each temperature-true at both TC readings (the table's value is the worse of the
two): tt 27 C; ss MOS with high R and high C at -40 C (the least current, gm1 and bandwidth); ff
MOS with low R and low C at 85 C (the most current, the least phase margin). CL is 4.5 pF on each
output and the bias is the PTAT reference itself; tt measures gm1 again at -40 and 85 C for the
drift row. The residual offset rows hold the `tt_mm` Monte Carlo (per-instance mismatch of every
device, the PTAT's too).

<!-- spec:core:begin -->
| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
|---|---|---|---|---|---|---|---|---|---|
| gm1 (uS) | ngspice | tt, ss, ff | 19.79 (@sized.gm1) | 22.53 | - | 23.48 | 28.2 (@sized.gm1_max) | 25.54 | Pass |
| gm1_drift (%) | ngspice | tt | - | 1.063 | - | 1.063 | 5 | 1.063 | Pass |
| gm2 (uS) | ngspice | tt, ss, ff | 1.814 (@sized.gm2) | 1.974 | - | 2.125 | - | 2.283 | Pass |
| pm (deg) | ngspice | tt, ss, ff | 60 (@target.pm) | 88.53 | - | 90.12 | - | 91.63 | Pass |
| pm_cm (deg) | ngspice | tt, ss, ff | 60 (@target.pm) | 61.76 | - | 88.74 | - | 109.4 | Pass |
| loop_gain (dB) | ngspice | tt, ss, ff | 38.73 (@sized.loop_gain) | 62.9 | - | 63.53 | - | 63.53 | Pass |
| noise (nV/rtHz) | ngspice | tt, ss, ff | - | 54.66 | - | 59.79 | 65 (@target.noise) | 61.71 | Pass |
| supply_current (uA) | ngspice | tt, ss, ff | - | 3.457 | - | 4.641 | 8 (@sized.idd) | 5.963 | Pass |
| sat_margin (mV) | ngspice | tt, ss, ff | 50 | 140.6 | - | 149.8 | - | 150.5 | Pass |
| out_cm (mV) | ngspice | tt, ss, ff | - | -5.357 | - | 3.048 | abs 50 | 11.51 | Pass |
| bandwidth (Hz, stretch) | ngspice | tt, ss, ff | 1000 (@sized.bw) | 1274 | - | 1547 | - | 1943 | Pass |
| bias_pm (deg) | ngspice | tt, ss, ff | 60 | 80.75 | - | 81.62 | - | 82.36 | Pass |
| powerup (us) | ngspice | tt, ss, ff | - | 135.7 | - | 208.2 | 500 | 335.9 | Pass |
| residual_offset (uV) | ngspice | mc | - | 6.966 | - | - | abs 20 | 6.966 | Pass |
| residual_sigma (uV) | ngspice | mc | - | 2.805 | - | - | 5 | 2.805 | Pass |
<!-- spec:core:end -->

**ota1** (sub-block): the first stage alone at the same corner pairs (it has no kit resistor or
capacitor, so its R/C corners change nothing), its `tt_mm` Monte Carlo, and post-layout at tt with
extracted C.

<!-- spec:ota1:begin -->
| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
|---|---|---|---|---|---|---|---|---|---|
| supply_current (uA) | ngspice | tt, ss, ff, post | 2.812 (@sized.ota1_idd_min) | 3.116 | - | 3.116 | 3.438 (@sized.ota1_idd_max) | 3.116 | Pass |
| dc_gain (dB) | ngspice | tt, ss, ff, post | 50 | 52.66 | - | 53.8 | - | 54.93 | Pass |
| ugf (MHz) | ngspice | tt, ss, ff, post | 1.2 | 1.364 | - | 1.552 | - | 1.905 | Pass |
| noise_10 (nV/rtHz) | ngspice | tt, ss, ff, post | - | 607.7 | - | 696.6 | 830 | 752.9 | Pass |
| noise_1k (nV/rtHz) | ngspice | tt, ss, ff, post | - | 85.24 | - | 100.1 | 120 | 111 | Pass |
| noise_10k (nV/rtHz) | ngspice | tt, ss, ff, post | - | 45.64 | - | 57.04 | 67 | 66.75 | Pass |
| offset (uV) | ngspice | tt, ss, ff, post | - | -1.148 | - | -0.9057 | abs 50 | -0.7137 | Pass |
| offset_mean (uV) | ngspice | mc | - | 172.4 | - | - | abs 290 | 172.4 | Pass |
| offset_sigma (uV) | ngspice | mc | - | 521.7 | - | - | 750 | 521.7 | Pass |
| sat_margin (mV) | ngspice | tt, ss, ff | 100 | 283.6 | - | 376.6 | - | 409 | Pass |
<!-- spec:ota1:end -->

Each limit has a one-line hand-analysis reason in its table.

## Sizing: `make size` (`wuchop size`)

The sizer turns the configuration's targets into every device of the two-stage Miller core and
its PTAT bias, and the capacitors the CCIA will need. Its inputs:
- the configuration: `target.gain`, `target.noise` (the chopped input density at 10 Hz with the
  noise gain, at every corner pair: the first stage folded, the second stage at 10 Hz over A1),
  `target.bw`, `target.pm` (both loops), and `vcm`, `vocm`, `fchop`;
- the chip's tables: the load CL and the supply budget (the `supply_current` row) of
  `spec/ecg-lead.tcl`, the static 10 Hz noise limit of the first stage (`ota1/noise_10`), the
  residual offset budget (`core/residual_sigma`) and the core MC's count;
- the gm/ID tables of the run (below), or a folder of them (`-tables DIR`).

It writes `build/<run>/size/design.cfg` (every device's W, L and fingers, every resistor and
capacitor, the figures the core's table holds: `sized.gm1`, `sized.gm2`..., and the values the
ripple model is fed: `ripple.gm1` ... `ripple.ro2`) in the
configuration's own syntax, checked against its schema when read back, and `report.txt`, the
hand-analysis chain with its numbers. Every later step reads the configuration merged with this
design; a configuration changed since the sizing makes the design stale, and every step refuses
it naming both files. The chain (its comments are in `lib/wuchop/size.tcl`):

1. **Noise -> gm1 and the first stage.** Sv = NG^2 2 [Sv1 + (gm3/gm1)^2 Sv3]_fold + S_post, the
   chopped figure at 10 Hz: each first-stage density folded as the chopper leaves it (white +
   0.8525 x its 1/f at fchop, `noise::flicker_factor`), S_post the second stage's 10 Hz density
   over A1^2 (step 5: a first pass leaves it a share of the target's power, a second takes the
   first pass's hand figure). At a fixed gm/ID and L a device's gate-referred density scales as
   1/ID, so ID1 follows in closed form from the table's one-finger density and current. The
   pair's L is the shortest length whose 1/f corner is below fchop/2 and whose static 10 Hz noise
   meets `ota1/noise_10`; the loads are long and in strong inversion. The gm1 this needs at tt is
   `sized.gm1`, the core's gm1 row's minimum at every pair. The current is then checked at each
   corner pair with the bias's current there (`spread`: (T/T_tt) R1(tt)/R1(pair, T), R1 at the
   pair's R corner and TC, read from the kit) and raised until every pair meets both the noise
   target and that gm1.
2. **Bias:** the tail mirrors the bias diode (the same finger for every pfet mirror: a finger's W
   sets its current per um, so they never mix; the finger is long enough that the second stage's
   pfet sources, which are such fingers, meet the offset budget of step 5b), ibias from the PTAT
   (every branch but the tail is a multiple of its eighth); fingers rounded up (the pair's to a
   multiple of 4).
3. **Gain -> Cin/Cfb** = G:1 units of one MiM square, the smallest with Cin >= Cp/(NG - 1 - 1/G).
   Cp is the pair's input capacitance with its Miller-multiplied Cgd: |Cgg + Cgd A1(f)|, A1(f) =
   gm1/(gds1 + gds3 + j 2 pi f Cm), Cgd the table's intrinsic plus overlap part, taken at DC (what
   the DC loop gain sees), at the bandwidth and at fchop (the noise gain); two passes, the first Cm
   from Cgg alone.
4. **Bandwidth -> Cm** = beta gm1/(2 pi BW) in MiM units, beta at the bandwidth; tau/Tcp =
   fchop/(pi BW) follows.
5. **Phase margin -> gm2.** Both loops are one integrator G/(s Cm) with the output pole gm2/CL':
   the differential loop (G = beta gm1) and the common-mode loop (the CMFB drives a quarter of the
   first-stage loads, G_cm from the table's gm's of the CMFB chain, no 1/beta), which is the one
   that sets gm2. Rm (`res_xhigh_po`) moves with its own R corner and TC while gm2 follows the
   bias: Rm is drawn so that at no pair it falls below 1/gm2, so its zero leads everywhere; the
   second stage takes the least current for which every pair keeps the target + 2 deg.
5b. **Offset -> the second stage's size.** The demodulating chopper sits at d1/g2, so the second
   stage's input offset Vos2 is outside it and reaches the input as Vos2 (1/A1 + 4 fchop C1/gm1),
   with sigma(Vos2) = sqrt(2) sqrt(sVT5^2 + (gm7/gm5)^2 sVT7^2) from the kit's own VT mismatch
   terms (read from its `_mm` files) at the drawn sizes. The second stage's nfet takes the first
   finger of `choice n2 fingers` whose residual sigma times the MC's sampling margin, 1 +
   2/sqrt(2 (n - 1)), stays inside `core/residual_sigma`; none fitting is an error naming each.
6. **Rm** as `res_xhigh_po` segments; the ripple model (`lib/wuchop/ripple.tcl`) predicts the
   ripple at a 1 mV offset with this Rm and with Rm x 4 (the specification's planted fault).
7. **PTAT:** I = VT ln 8 / R1 per branch (ibias/8), R1 on `res_high_po` (below).
8. **Supply current** against the budget at the hottest pair: every branch mirrors the PTAT, whose
   current there is the spread's; the design holds a 10 % margin under the budget by hand
   (`choice idd`), a hard gate, and again on the simulated figure.

Then the sizer **closes the design by simulation**: it simulates the sized core with its PTAT bias
at the corner pairs, temperature-true at both TC readings, holds gm1, gm2, both phase margins, the
noise, the supply current and the PTAT's current against the targets, and re-sizes with the
corrections what it measured gives (more current for noise, more gm2 for phase margin, R1 for the
bias current), at most 3 rounds. A miss then stands only where `spec/unmet.txt` holds its row at
that run; any other fails the step, naming it.

**ecg-lead, sized** (written from `build/ecg-lead/size/design.cfg` by `make readme`; the chain's
numbers are in `report.txt`):

<!-- design:begin -->
| role | what | sized |
|---|---|---|
| ibias | bias current the PTAT reference sinks out of the core's ibias pin | 500nA |
| ota1.pair | input pair M1, M2 (pfet_01v8; pair.nf fingers each, common centroid) | 8 x 8 um / 4 um (pfet) |
| ota1.pair.dummies | dummy fingers at each end of the pair's row | 1 |
| ota1.load | first-stage load of each side (ota1: its mirror M3, M4; the core: fixed plus CMFB-driven parts) | 4 x 1 um / 20 um (nfet) |
| ota1.tail | tail source MT (a mirror of the bias diode, same finger) | 21 x 4 um / 8 um (pfet) |
| ota1.bias | bias diode MB that takes ibias | 4 x 4 um / 8 um (pfet) |
| core.ldc | fingers of each first-stage load driven by the CMFB (the rest sit on nb) | 1 |
| core.nb | nfet diode nb that biases the fixed loads and the CMFB tails (the loads' L) | 1 x 0.76 um / 20 um (nfet) |
| core.pnb | pfet mirror of the bias diode that feeds nb | 2 x 4 um / 8 um (pfet) |
| core.n2 | second-stage common-source nfets M5, M6 (gm2) | 1 x 2 um / 16 um (nfet) |
| core.p2 | second-stage pfet sources M7, M8 (mirrors of the bias diode) | 1 x 4 um / 8 um (pfet) |
| core.cs | CMFB sense nfets MS1..MS4 (differential-difference pair) | 4 x 4 um / 1 um (nfet) |
| core.ct | CMFB tails MCT1, MCT2 (mirrors of nb) | 1 x 0.76 um / 20 um (nfet) |
| core.cp | CMFB pfet diodes MPX, MPY and the mirror MPZ | 1 x 1 um / 2 um (pfet) |
| core.cz | CMFB Z diode MNZ that drives the loads' CMFB parts | 1 x 0.76 um / 20 um (nfet) |
| core.cm | Miller capacitor of each side: n MiM units of side w | 17 x 25 um square |
| core.rm | nulling resistor of each side: n res_xhigh_po segments of w x l in series | 2 x 0.35 um x 39.915 um |
| cap.in | input capacitor Cin of each side: n units of the array's unit | 100 x 8 um square |
| cap.fb | feedback capacitor Cfb of each side: n units of the same unit | 1 x 8 um square |
| ptat.r | PTAT resistor R1 (VT ln N / I on res_high_po): n segments of w x l | 22 x 0.35 um x 38.345 um |
| ptat.n | PTAT emitter ratio N (pnp_05v5_W3p40L3p40, m = N against m = 1) | 8 |
| ptat.mp | PTAT branch sources MP1, MP2 and the output-branch source MP5 (one finger each per unit current) | 1 x 4 um / 10 um (pfet) |
| ptat.mpu | PTAT branch sources: fingers of ptat.mp each (branch current = mpu units) | 1 |
| ptat.amp | PTAT amplifier pair MN3, MN4 (nfet_01v8_lvt) | 4 x 10 um / 2 um (nfet_lvt) |
| ptat.ml | PTAT amplifier mirror load MP3, MP4 | 1 x 1 um / 10 um (pfet) |
| ptat.mt | PTAT half-branch nfet finger: the amplifier's tail MN5 (one), the output diode MN6 (two), the sink MN7 (2 x out) | 1 x 1 um / 8 um (nfet) |
| ptat.out | PTAT output: ibias = out x the branch current (MN7 has 2 x out fingers of ptat.mt) | 8 |
| ptat.cc | PTAT compensation MiM at vg (to vdd): the loop's dominant pole | 1 x 30 um square |
| ptat.su | PTAT start-up: MSU lifts vs while x is low | 1 x 0.42 um / 8 um (pfet) |
| ptat.sd | PTAT start-up: MSD, the diode on vs that ratios the kick and the hold | 1 x 4 um / 2 um (nfet) |
| ptat.sk | PTAT start-up: the kick MS1 that pulls vg down (a ratioed current) | 1 x 0.42 um / 3 um (nfet) |
| ptat.sx | PTAT start-up: MSX, a 2x copy of the branch current that lifts x | 1 x 8 um / 10 um (pfet) |
| ptat.sh | PTAT start-up: MXD, which holds x low while vs is high | 1 x 0.42 um / 10 um (nfet) |
| ptat.sr | PTAT start-up: MS3 (gate vn), which pulls vs to 0 once the output branch runs | 2 x 1 um / 8 um (nfet) |
| ptat.cx | PTAT start-up: CX on x (to vss), which holds x low during any supply ramp | 1 x 7 um square |
| chop.n | chopper TG nfet (each of the four TGs of every chopper) | 1 x 1 um / 0.15 um (nfet) |
| chop.p | chopper TG pfet (each of the four TGs of every chopper) | 1 x 2 um / 0.15 um (pfet) |
| pr | pseudo-resistor device (pfet_01v8, gate = source = its own n-well) | 1 x 0.42 um / 1 um (pfet) |
| pr.n | back-to-back pairs of pseudo-resistor devices in series, each side | 1 |
<!-- design:end -->

**The core** (`cells/core/cell.tcl` and `cells/ptat/cell.tcl`, the cells' device lists; xschem
schematics `core.sch`, `ptat.sch` written by the generic cell writer of `lib/wuchop/xschem.tcl`): fully differential,
pins `vdd vss inp inn d1p d1n g2p g2n outp outn vocm ibias`. The first stage's outputs d1 and the
second stage's inputs g2 are separate pins: the chopper sits between them in the CCIA (the Miller
integrator wraps the second stage alone). One continuous CMFB loop senses the outputs with an
nfet differential-difference pair (gates only: no load on the high-impedance outputs) against
`vocm` and drives a quarter of the first-stage loads; both stages' common modes are then set by
one loop that the same Cm compensates.

**The bias** (`ptat`): two pnp_05v5 (1 and 8 units) fed by equal pfet sources, an lvt-nfet
amplifier that forces their emitter nodes equal (its inputs sit at VBE, where a pfet pair has no
headroom at the hot pair; its tail half a branch), CC (a MiM) at its output as the loop's dominant
pole, and an output mirror that sinks ibias = 8 branches out of the core's bias diode.
- **R1 in `res_high_po`.** The current is VT ln 8/R1; the pair in moderate inversion (gm/ID 17)
  wants ID ~ T^0.85 for a flat gm, that is R1 ~ T^0.15, +5e-4/K near 300 K: `res_high_po`'s own
  body TC (+0.514e-3, tnom 30 C, which ngspice applies itself; the libs.ref model declares the
  same) gives it. `res_xhigh_po`'s negative TC would double the PTAT's T instead.
- **The spread.** R1 still moves with its process corner, so the bias current at the cold pair is
  well under tt's and at the hot pair well over (the kit's values, step 1), which the sizer
  designs for.
- **A start-up that fires once.** At power-up CX (a MiM) holds node x low, so MSU (gate x) lifts vs
  through the diode MSD; MS1 (gate vs) pulls the amplifier's output down with a ratioed ~0.1 uA
  (not a rail-to-rail kick), and MXD (gate vs) keeps x low. As the branch current comes, MSX (a 2x
  copy of a branch, gate vg) lifts x: MSU turns off and MS3 (gate vn) pulls vs to 0. At the
  operating point MSU, MS1 and MXD sit at VGS 0 (their currents pA), and only MXD, gated by the vs
  that MS3 holds at 0, could pull x down again.
- **Its loop** (a negative path through R1 and Q2, a positive one through Q1): Middlebrook double
  injection at the amplifier's output (`::wuchop::core::ptat_break`, put into the bench's copy of
  the netlist only); current injection alone is the second method.

**The core's benches** (`lib/wuchop/corebench.tcl`, one ngspice process a corner): the core and the
PTAT in the closed loop they will serve (Cin and Cfb of the sized design as ideal bench
capacitors, CL on each output), with loop-breaking elements in the d1/g2 gap. Each figure is
measured twice by different analyses: gm1, gm2 by `.op` and by the `.ac` short-circuit
transconductance; the loop gain and both phase margins by Middlebrook's double injection in the
gap, again by series injection at the outputs and by a two-pole hand formula from the `.op`
(differential), and by inverting the closed common-mode response (CMFB); the noise by `.noise`
and by the output noise over |H| of a separate `.ac`; the supply current and the output common
mode by `.op` and by a transient; the bandwidth by `.ac` and by the rise time of a step; gm1 over
temperature by `.op` and `.ac` at -40, 27 and 85 C (`option temp`, after the body factor of that
temperature: `alterparam` and `reset`). Each corner pair runs once for each TC reading, on
temperature-true copies of the netlists in its own folder (`build/<run>/sim/core-<pair>.<reading>/`).

**The chopped noise** (`fold_points`, `fold_parse`): in the same deck a `.noise` at 10 Hz and at k
fchop -+ 10 Hz for odd k up to 15, each with ngspice's per-device summary, writes every device's
output contribution; the parser splits the device totals (their squares must add to the output
noise within 1e-6, or a device was missed) into those before the demodulating chopper and those
after it (`::wuchop::core::noise_post`: the second stage M5-M8, Rm with its body's noise element,
the whole PTAT), refers each to the input through that point's |H| and folds
(`::wuchop::noise::chopped`). The second measurement is the closed form: the pre-chopper devices'
white and 1/f parts at fchop (ngspice's `id`/`1overf` split) as white + 0.8525 x 1/f, plus the post
part at 10 Hz, each over |H| of the separate `.ac`s.

**The residual offset** (`offset_circuit`, `offset_control`, `offset_parse`; one ngspice process
for the core table's `mc` run): core + PTAT on the kit's `tt_mm` section, `setseed` then
`mc_source` for each sample. Two bench servos hold both stages at their balance points: the input
servo drives the input difference until d1p = d1n, the gap servo drives g2 - d1 until outp = outn.
Then Vos2 = v(g2p, g2n) and A1 = |v(d1p, d1n)/v(inp, inn)| from an `.ac` at 1 mHz, and each
sample's residual is Vos2/A1. Second: with the gap servo off, a three-point `.dc` of the gap finds
where outp - outn crosses 0, and with the input servo off a three-point `.dc` of the input gives A1
as the slope; and Pelgrom on the sigma: the kit's VT mismatch terms at M5's and M7's drawn sizes
with gm7/gm5 and A1 the samples' means.

**The power-up** (`::wuchop::corebench::powerup_deck`, its own process beside each core deck):
core + PTAT from 0 V (`uic`), the supply, vocm and the input common mode ramped at each of the
table's ramps (one copy of the circuit a ramp, one transient), Cin, Cfb and CL as in the closed
loop, the inputs' DC path a bench resistor to the ramped common mode (the CCIA's pseudo-resistors
take seconds). The figure is the slowest copy's time, after its ramp ended, from which the supply
current stays within the band of the `.op` value to the end; a copy that never settles, whose
nodes leave the rails by more than a junction's drop (a spurious solution), or whose start-up kick
still carries over 1 % of a branch at the `.op`, counts the whole run. Gear at reltol 1e-4: at the
default 1e-3 gear's error control can step over a relaxing start-up and damp it away. The second
measurement runs the same ramps at half the time step with trtol 1.

## The CCIA: `make ccia` (`wuchop ccia`, `cells/`)

The whole amplifier, drawn from the kit's transistors and capacitors: fully differential, after
Fig. 1 of Lin, Wang, Bermak, "Analysis of Output Ripple Shape and Amplitude in Chopper
Instrumentation Amplifier". One folder a cell under `cells/`, each with its device list
(`cell.tcl`: pins, devices, its sizes or design choices with their reasons), its table
(`spec.tcl`) and its benches (`bench.tcl`); the engine (`lib/wuchop/cells.tcl`, `cellbench.tcl`)
knows no cell and calls each cell's procs by name. The configuration's `cells` key names the
chip's cells, the top among them, so a designer adding a cell touches its folder and that key.

| cell | what it is | its rows (table) |
|---|---|---|
| `core` | the two-stage Miller core (sized by `make size`) | `spec/core.tcl` |
| `ptat` | its PTAT bias | `spec/core.tcl` (gm1 over temperature, its loop, its power-up) |
| `chopper` | four transmission gates (nfet 1/0.15 um, pfet 2/0.15 um): straight on phase 1, crossed on phase 2; three of them, all in phase: the input chopper, the demodulator between the first stage's output d1 and the Miller node g2 (the triangular ripple forms only there), the feedback chopper between the outputs and Cfb | on-resistance of each chopper at its own operating voltages |
| `clock` | the two-phase non-overlapping clock from the clock pin at 2 fchop: a positive-edge flip-flop of static NAND gates divides by 2 (an exact 50 % duty), two cross-coupled NORs make the phases, each released a delay (~100 ns: two L 20 um pfets charging an L 4 um gate) after the other's has fallen | non-overlap, duty, match of the phases, frequency, current |
| `arrays` | Cin and Cfb of each side as `cap_mim_m3_1` unit arrays of one square (Cin/Cfb a ratio of unit counts), each array one instance whose mismatch scales with its whole area | Cin/Cfb against the gain, the noise gain |
| `pseudores` | the input nodes' common mode: a back-to-back pair of pfets (0.42/1 um), each with its gate, source and n-well on one net (a well at vdd leaks into a node of hundreds of Gohm and pulls it by volts) | small-signal R, the input nodes' DC error |
| `reset` | the power-on and overload reset of the input nodes (below) | start-up, one release, hold margin, current |
| `ccia` | the top: instances of the cells only, written by wuchop as an xschem schematic and netlisted by xschem (hierarchical; its LVS netlist has kit devices only) | the specification's table, `spec/ecg-lead.tcl` |

**Pins.** vdd, vss; inp, inn; outp, outn; clk (2 fchop: 20 kHz for ecg-lead); rst (overload reset,
active high; the power-on reset is on chip); two references, each a pin with what it needs: vcm
(the input nodes' 0.2 V: it feeds the pseudo-resistors, pA, and the input nodes' charge while the
reset holds: source impedance under 10 kohm, accuracy 50 mV) and vocm (the outputs' 0.9 V: gates
only, impedance under 1 Mohm at fchop, accuracy 50 mV).

**The reset and how it is released.** The input nodes conserve their differential charge (the
pseudo-resistors take seconds): a power-up without a reset leaves them displaced for good, both
outputs at a rail. While the reset holds, nfets tie xp and xn to vcm (in an isolated p-well tied
to vcm, so their drain junctions sit at 0 V and leak nothing into the input nodes) and a
transmission gate shorts outp to outn. It holds from power-up until a timer has run: a copy of the
core's bias current (ten stacked 1/20 um pfets on its bias line, ~3 nA, which exists only once the
bias has started) charges a 1.8 pF MiM; a long inverter trips and a pfet snaps the capacitor to vdd
(one clean edge, then no static current). So the reset releases once, ~0.3-0.7 ms after the bias
starts, when the core has settled under it; the rst pin (a NOR with the timer) asserts it at any
time and empties the capacitor, so the release follows one full timer delay later. At the release
the input nodes freeze Cfb x (the output difference then) onto themselves, an offset before the
demodulator; with the outputs shorted that difference is the short's residue. Releasing at a chop
edge was tried on an independent deck and does not help (the residue is the switches' charge
injection), so the release is not synchronised. Not handled: a supply drop-out that leaves the
timer's capacitor charged does not re-arm it (the system pulses rst after a brown-out).

**The benches** (one ngspice process a deck, one thread each, every deck at the chip's corner pairs
and the TC readings each table declares; `build/<run>/sim/ccia-<pair>.<reading>/<cell>.<deck>/`):
- **The operating point, checked before anything is reported.** The main deck first settles the
  CCIA by a power-up from 0 V with the clock pin held (the circuit's own start-up, not a homotopy,
  picks the bias's state and the divider's), writes the settled node voltages (`wrnodev`),
  loads the bench and computes its `.op` from them as nodesets; its transient starts from them as
  initial conditions (`uic`: a transient that computes its own initial `.op` has failed Newton at
  the first clock edge). A bench-only servo at the Miller
  nodes g2 (an integrator of outp - outn) holds the output difference at 0 in the `.op` and fades
  out within 1 us of the transient (the input nodes freeze beta x Vout otherwise). The `.op` is
  refused unless the bias current is the core bench's own `.op` at that run and reading (within 2
  %), the supply current is the core's plus the other cells' static share (-20 nA .. +0.5 uA), the
  input nodes sit at vcm (20 mV), the output common mode at vocm (50 mV), the output difference
  under 5 mV and every clock phase at a rail with one phase on. A plain Newton `.op` lands on the
  bias's zero-current state: refused (a test plants it).
- **Gain:** a +1 mV then -1 mV differential input after the first millisecond, the output difference
  averaged over the last 5 chop periods of each level, both polarities (they must agree in sign);
  the chop period of the transient is checked to be 1/fchop (a divider that missed or doubled a
  toggle refuses the run). Second: `.ac` at 10 Hz with the choppers static.
- **Supply current:** I(vdd) averaged over 5 whole chop periods before the steps, the clock
  generator included. Second: the `.op` with the choppers static plus the clock generator's own
  average current (its C V f, from the clock's bench).
- **Start-up** (the reset's table): the CCIA from 0 V (`uic`), the clock running from t = 0, at a
  10 us and a 1 ms ramp, a deck each: chop periods from the ramp's end until the reset has
  released and the outputs and the supply current (chop-period averages) stay at their final
  values, which must be the main bench's checked `.op`. Second: one-period averages sliding with every
  sample.
- **The cells' rows:** each chopper's on-resistance as 1/(gds_n + gds_p) of the TGs that are on at the
  CCIA's `.op`, with each device's diffusion resistance in series (second: one chopper alone, `.dc`
  at +-1 mV about the same voltage); the clock's non-overlap as the time both phases' switches are
  off (a phase on while ph > 0.4 V or phb < vdd - 0.4 V; second: the 50 % crossings) with the
  three choppers' gates as its load; the arrays' ratio by `.ac` admittance (second: a transient
  charge divider) and the noise gain with the pair's Cgg (second: the kit's MiM model by hand);
  the pseudo-resistors' R from the `.op` (second: one cell alone, `.ac` at 0.1 Hz); the reset's
  current from the CCIA's `.op` (second: the cell alone at the same bias).
- **Numerics the benches hold to** (each found on these decks): gear at reltol 1e-4 with trtol 1; the
  clock pin a PWL with a corner every 1 ns through each edge and every 20 ns for 200 ns after it
  (each corner a breakpoint: a step across an edge at tmax 2 us lets a flip-flop land in its other
  state); the transient at ngspice's default abstol and vntol (the `.op`'s tighter ones let gear
  step past the rails at a clock edge).

`wuchop xcheck` holds every figure of these tables against its second method, each with its own
tolerance (`rel` or `abs` in the bench), and fails on a figure without one.

**Planted faults of the CCIA** (`tests/test_ccia.tcl`, `tests/test_cells.tcl`), each in its own run
folder: the clock's phases overlapping (the non-overlap delay removed in a copy of the top
netlist) fails the clock's non-overlap row; the reset removed (its switches' gates tied off) fails
the start-up row; the pseudo-resistors' wells at vdd are refused by the `.op` check (the input
nodes pulled off vcm); a spurious `.op` (the bias's zero state) is refused before any figure; a
feedback array of two units fails the arrays' ratio row.

### The cells' tables at ecg-lead

Written from the run by `make readme`, as the tables above.

**chopper**

<!-- spec:chopper:begin -->
| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
|---|---|---|---|---|---|---|---|---|---|
| ron_in (kohm) | ngspice | tt, ss, ff | - | 1.039 | - | 1.118 | 10 | 1.133 | Pass |
| ron_dm (kohm) | ngspice | tt, ss, ff | - | 1.779 | - | 2.09 | 100 | 2.72 | Pass |
| ron_fb (kohm) | ngspice | tt, ss, ff | - | 3.954 | - | 10.28 | 100 | 72.17 | Pass |
<!-- spec:chopper:end -->

**clock**

<!-- spec:clock:begin -->
| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
|---|---|---|---|---|---|---|---|---|---|
| nonoverlap (ns) | ngspice | tt, ss, ff | 50 | 112.4 | - | 120 | 250 | 126.9 | Pass |
| duty (%) | ngspice | tt, ss, ff | 49.5 | 49.87 | - | 49.88 | 50 | 49.89 | Pass |
| match (%) | ngspice | tt, ss, ff | - | 0.0001563 | - | 0.0001988 | 0.05 | 0.0002426 | Pass |
| freq_err (%) | ngspice | tt, ss, ff | - | -1.11e-14 | - | -1.11e-14 | abs 0.01 | 1.367e-10 | Pass |
| idd (nA) | ngspice | tt, ss, ff | - | 4.383 | - | 4.867 | 10 | 6.316 | Pass |
<!-- spec:clock:end -->

**arrays**

<!-- spec:arrays:begin -->
| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
|---|---|---|---|---|---|---|---|---|---|
| ratio_err (%) | ngspice | tt, ss, ff | - | 0 | - | 0 | abs 1 | 2.22e-14 | Pass |
| noise_gain (x) | ngspice | tt, ss, ff | - | 1.077 | - | 1.081 | 1.1 | 1.089 | Pass |
<!-- spec:arrays:end -->

**pseudores**

<!-- spec:pseudores:begin -->
| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
|---|---|---|---|---|---|---|---|---|---|
| r (Gohm) | ngspice | tt, ss, ff | 100 | 262 | - | 1968 | - | 2000 | Pass |
| dc_err (mV) | ngspice | tt, ss, ff | - | 0 | - | 0.001 | abs 10 | 0.001 | Pass |
<!-- spec:pseudores:end -->

**reset**

<!-- spec:reset:begin -->
| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
|---|---|---|---|---|---|---|---|---|---|
| startup (periods) | ngspice | tt, ss, ff | - | 3.9 | - | 4.9 | 20 | 7.098 | Pass |
| releases (count) | ngspice | tt, ss, ff | 1 | 1 | - | 1 | 1 | 1 | Pass |
| hold_margin (us) | ngspice | tt, ss, ff | 0 | 38.42 | - | 163.8 | - | 314.8 | Pass |
| idd (nA) | ngspice | tt, ss, ff | - | 0.01188 | - | 0.01197 | 20 | 0.02801 | Pass |
<!-- spec:reset:end -->

## Kit truth: `make kitcheck` (`wuchop kitcheck`, `lib/wuchop/kit.tcl`)

The corners are the silicon's, not the simulator's. Two things the kit's ngspice models leave out
are put back in the benches (never in `$PDK_ROOT`), and a check holds them.

**The resistor's temperature coefficient and noise.** The body of `sky130_fd_pr__res_xhigh_po`
(Rm) is a voltage-dependent expression resistor in the combined library; ngspice runs it as a
behavioural source, which drops its `.model resbody` card's TC and its thermal noise (only the
heads keep theirs): a lone strip in ngspice alone barely moves between -40 and 85 C. Every
simulated netlist is made temperature-true (`::wuchop::kit::temperature_true`; the schematic and
the LVS netlist stay as drawn):
- the body's length becomes L0 + (L - L0) k, with L0 read from the model's own equation, so the
  body scales by k = 1 + tc1 (T - tnom) + tc2 (T - tnom)^2, a deck parameter that each deck sets
  for its temperature (`.param`) and again for each later temperature (`alterparam`, `reset`,
  `option temp`: the tt run's drift `.op`s at -40 and 85 C);
- a noise-only element adds the body's 4kTR: a resistor of the body's value, shorted by a 0 V
  source whose current a CCCS puts across the strip with the gain Rb/(Rb + Rh) (the Norton form of
  the body's noise through the heads). It adds nothing at DC or in any `.ac`.

The TC has two readings in the kit, and they bound the truth: `card`, the combined library's own
card, tc1 = -1.47e-3 - 5e-7 rs at the corner's sheet resistance rs, tc2 2.7e-6, tnom 25 C; and
`ref`, the kit's libs.ref model (what `libs.tech/ngspice` loads), tc1 -1.47e-3, tc2 2.7e-6 on its
body instance. Both are read from the kit's files, not typed. Every core run is simulated at both,
and every row is held at the worse of the two.

`sky130_fd_pr__res_high_po` (R1 of the PTAT) is the other kind (`kind native` in
`::wuchop::kit::resistors`): its body and head are plain model resistors (rsh l/w), whose card's
TC and 4kTR ngspice applies itself; its libs.ref card names the same values. The benches leave it
as drawn, and the kit check holds ngspice's run to the card (heads + body x the card's factor,
from the kit's own rsh and the strip's weff and leff).

**Corner pairs.** The combined library's tt/ss/ff/sf/fs sections load nominal R and C; only
ll/hh/hl/lh move them, with tt MOS. A corner pair is a MOS section with the R and C corners of
another: its model file (`build/<run>/models/<section>+r<R>+c<C>.spice`) is the MOS section's
lines with the res, cap and rescap `.include` lines of the section that has those corners, every
file the kit's own. The spec tables declare the pairs with their reasons:

| run | MOS | R | C | temperature | why |
|---|---|---|---|---|---|
| tt | tt | nom | nom | 27 C | typical; its drift `.op`s at -40 and 85 C with each reading's TC |
| ss | ss | high | high | -40 C | the least current, gm1 and bandwidth: R1 high and the PTAT's VT ln(n)/R1 least, Cm high |
| ff | ff | low | low | 85 C | the most current, the least phase margin: R1 low and the PTAT's current most, Cm low |

**The kit check** runs with the tables (`make gmid` depends on it): for every kit resistor the
cell writer can draw (`res_xhigh_po`, `res_high_po`), lone strips of each width the gm/ID tables
measure at 10 and 40 um, at each corner pair and each reading, as the flow simulates them (the
same netlist transform, `.param` at 27 C and `alterparam` at -40 and 85 C), against the kit alone
and the card (`build/<run>/kit/check.txt`). It fails when a strip is off its reading's R by more
than 0.5 % or its noise off 4kTR by more than 1 %. With the TC left out (`wuchop kitcheck -fault
notc`, the planted fault) every xhigh_po strip fails at -40 and 85 C at every pair. Its limits are
held at their edges on a synthetic log, and the TC law is ngspice's own (a kit-free resistor with
each reading's card, at -40, 27 and 85 C, against `::wuchop::kit::factor`). The MiM's model
(`cap_mim_m3_1`) declares no TC, so nothing is dropped there.

**MiM mismatch.** The `_mm` sections draw each `cap_mim_m3_1`'s mismatch as
sw_mm_cmim/sqrt(wc lc mult) relative (wc = W + dw; sw_mm_cmim, dw read from the kit,
`::wuchop::kit::mim_sigma`), and ngspice's `m=` multiplies a unit without dividing its draw: an
array of n units must carry `mult=n`. The kit's xschem symbol writes `MF=` and `m=` only, so the
cell writer gives every MiM instance its own `format=` (the symbol's, read at run time, with
`mult=@MF` appended; xschem 3.4 honours an instance's format for the simulation netlist and keeps
the symbol's `lvs_format` for LVS); the netlist check holds `mult=` in the simulation form.
`tests/test_mim.tcl` holds every MiM role's sigma to that law in a 1000-sample `tt_mm` Monte Carlo
(seed 17), within 4/sqrt(2(n-1)).

## gm/ID tables: `make gmid`

One ngspice process, one model load, per kit section and temperature: the core table's corners,
which the sizer reads, and tt at -40 and 85 C and sf and fs at 27 C for the designer; `make gmid`
runs them at once, as many as `nproc`. Each table (`build/<run>/gmid/<section>_<temp>.tcl`, a Tcl
dict) holds, for nfet_01v8 and pfet_01v8, a grid of L, finger W, VDS (fine through the saturation
knee) and VGS: ID, gm, gds, Cgg, Cdd, the gate-drain Cgd (BSIM4's intrinsic `cgd` and the overlap
`cgdo`: ngspice's `cgd` leaves the overlap out), VDSAT, VTH (so gm/ID, ID/W, gm/gds, fT and
Cgg/W), and the gate-referred noise at 10 Hz, 1 kHz and fchop (flicker) and the white density,
from ngspice's per-device noise summary over gm^2, at a coarser subset of points. A swept device
has 4 fingers (at the skewed corners a finger's current depends on how many fingers share its
device). The same run measures `res_xhigh_po` strips and MiM squares. The grids are in
`::wuchop::gmid::grid`.

The lookup (`::wuchop::gmid::point`) interpolates linearly in VDS, except gds, read as log(gds)
on the cubic through the four grid points around VDS (gds falls steeply across the saturation
knee), as a power law in L and linearly in VGS along gm/ID (or current density); noise on its own
coarse VDS bracket; it refuses anything outside the table with the table, what was asked and the
range. After each sweep, devices sized from the table (several fingers, L and VDS between the
grid's values, strong to weak inversion, half of them in the knee; `::wuchop::gmid::check_points`)
are simulated alone; their ID, gm and VDSAT must be what the table promised within 5 % and their
gm/gds within 10 % (`check_gds_tol`).

`tests/cases/gmid/tt_27.tcl` is a committed slice of the tt 27 C table: exactly the curves the
sizer (nominal table only) and the cross-check read (`wuchop gmid-fixture` writes it), so the
tests size without a sweep; sized from it and from the full tt table alone, the design is the same
key by key (a test holds this). The planted fault `::wuchop::gmid::interp coarse` reads the table
on coarse VDS points only, gds linear across the knee: the check fails.

## The cross-check of every figure

`wuchop xcheck` (`make xcheck`, before `make spec`) measures each figure of `spec/ota1.tcl` a
second time in the same run: the same kit section, temperature, supply, load and ota1 netlist,
but its own SPICE bench without the servo (inn swept by `.dc` to where out reaches the bench's
replica level). It prints the pairs, writes `build/<run>/xcheck/report.txt` and
`results/ota1/xcheck.tcl`, and fails on any pair outside its tolerance. Each tolerance is a
named value in `lib/wuchop/xcheck.tcl` with its one-line reason.

| figure | second measurement | tolerance |
|---|---|---|
| supply_current | mean of the supply current over a 1 us transient at DC | 2 reltol |
| dc_gain | the `.dc` slope at the balance point | 0.05 dB |
| ugf | gm1 into CL + C(out), with the mirror's doublet gm3 / C(xl) from the `.op` capacitances, solved for \|H\| = 1 | 5 % |
| noise_10, _1k, _10k | the `.noise` output over \|H\| of a separate `.ac`; and 2 Sv1 + 2 (gm3/gm1)^2 Sv3 from M1 and M3 alone at their bias | 1 %; 2 % |
| offset | the `.dc` balance point | servo residual + the main `.op`'s convergence + 0.05 uV |
| offset_mean, offset_sigma, every MC sample | the same seed's 40 samples again, each by the `.dc` crossing; the draws are checked by each sample's supply current | as offset; 1e-4 |
| offset_sigma | Pelgrom with the kit's own VT mismatch terms (read from its model files) and gm3/gm1 of the tt `.op` | 3/sqrt(2(n-1)) + 5 % |
| offset_mean | the tt systematic offset | 3 sigma/sqrt(n) |
| sat_margin | \|V(D) - V(S)\| from node voltages minus vdsat; the same worst device | reltol x supply + 0.3 mV |

The ota1 bench's `.op` runs at reltol 1e-5 and vntol 1e-8, written in the netlist (the MC's
`mc_source` reloads it for every sample), and its servo at 1e-8 S: at ngspice's defaults the `.op`
and the servo leave a residual as large as ota1's own systematic offset, and a doubled offset
would pass its cross-check.

The core's figures (`spec/core.tcl`) carry their second measurements in their own results: each
was measured by a second analysis in the same run (above, "The core's benches"), and `wuchop
xcheck` holds each pair to the core's tolerances (`::wuchop::corebench::tol`, each with its
reason). Tests plant a doubled PM, a doubled gm1, a sign-flipped output common mode, a doubled
chopped noise, the whole-spectrum fold in its place, a doubled loop gain, a doubled drift, the
best device's margin for the worst, every residual sample sign-flipped and a doubled residual
sigma: each fails its pair and nothing else.

## The ripple model

`wuchop ripple` gives, for any CCIA design, the regime and the peak-to-peak output ripple, after
Lin, Wang, Bermak, "Analysis of Output Ripple Shape and Amplitude in Chopper Instrumentation
Amplifier" (Section II, eqs. (5)-(13)). Every option takes an SI prefix and, optionally, its unit
(`50p`, `50pF`, `1.2Meg`, `1.2Mohm`):

```sh
tclsh bin/wuchop ripple -gm1 84.17u -cm 50p -cin 10p -cfb 100f -fchop 20k -vos 8m \
                        -gm2 40u -cl 4.5p -ro1 10Meg -ro2 10Meg        # or: -config MACRO.cfg
```

Or on a sized design: `tclsh bin/wuchop ripple -config configs/ecg-lead.cfg -run JOB ?-vos 1m?` (or
`-run JOB` alone) reads `build/JOB/size/design.cfg`: the `ripple.*` values the sizer fed the model
at tt, Cin and Cfb, and fchop. The default offset is the sizing report's 1 mV; without a sized
design the step says to run `make size`. `wuchop help` (`-h`, `--help`) prints every step's
options.

It prints the inputs, then the figures, one `key value unit` line each (SI; `-` for a ratio,
word or flag):
- `tau` is (Cm/gm1)(1 + (Cin + Cp)/Cfb) (eq. (5)), `tcp` is 1/(2 fchop) (eq. (6)), and `ratio` is tau/tcp.
- `regime` is triangular, rc-settling or square.
- `tri`, `rc`, `sq` and `step` are eqs. (8), (10), (11) and (13) as the paper writes them.
- `closed` is the regime's closed form with the step included.
- `exact` is the periodic steady state of the full linear model.
- `valid` is 1 when the closed form can be trusted.
- `stepflag` is 1 when the step exceeds 5 % of the ripple.
- `tau2`, `lag`, `gain`, `esterr` and `k` are the terms of the validity estimate.

The header of `lib/wuchop/ripple.tcl` writes down each of the following:
- **Step plus settling.** This combination is derived in the code. The settling ripple is
  taken with tau(1+k) and scaled by 1/(1+k), plus |step|, where k = gm1 (Rm - 1/gm2) Cfb/(Cin + Cfb + Cp).
- **Regime bounds.** A form is used while it stays within 3 % of eq. (10): triangular at
  tau/Tcp >= 1.66, square at tau/Tcp <= 0.237.
- **Validity.** The estimate covers the second stage's lag CL'/gm2 against Tcp, the finite loop
  gain and the form's own error. The closed form is valid when that estimate is 4 % or less.
- **Exact model.** It is a matrix exponential over one half period, solved for the
  antiperiodic steady state, with no time stepping.

The macromodel benches found one effect the paper leaves out. At each chop event the feedback
chopper swaps the charged Cfb plates between the outputs, so the output steps by
(CL - c)/(CL + c), where c = Cfb(1 - beta). The exact model includes it.

The benches are a fully differential macromodel: VCCS gm1 and gm2, Ro1, Ro2, Cm, Rm, Cin, Cfb,
CL = 4.5 pF, an 8 mV offset source, and ideal-switch choppers at the input, in the feedback and
at the first-stage output.
- Each point runs from rest for enough chop periods that its slowest mode has decayed.
- The ripple is measured on the last period. A run whose last two periods differ by more than
  0.1 % is refused.
- Every configuration and deck is in `tests/cases/ripple/<sweep>/`. Rerun any point by hand with
  `ngspice -b <point>.spice`.

The tables below are written by `make ripple-docs`, and a test holds them to a fresh run.

<!-- ripple:begin -->
Ripple model against the linear macromodel (ngspice transient), written by `wuchop ripple-sweeps`.
Regimes on tau'/Tcp: triangular >= 1.66, square <= 0.237 (a form within 3.0 % of eq 10). Limits: closed form within 5.0 % where valid (an error in parentheses is outside validity and not held); exact periodic steady state within 2.0 % everywhere; ripple repeated within 0.1 % over the last two periods.

#### Sweep cm: Cm 50, 25, 12.5 pF: triangular to RC-settling

| point | tau/Tcp | regime | tri eq8 (V) | rc eq10 (V) | sq eq11 (V) | step eq13 (V) | closed (V) | valid | exact (V) | ngspice (V) | closed err | exact err | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cm-50p | 2.4 | triangular | 0.3367 | 0.3319 | 1.616 | 0 | 0.3367 | yes | 0.32834 | 0.32834 | +2.54% | +0.001% | pass |
| cm-25p | 1.2 | rc-settling | 0.6733 | 0.6369 | 1.616 | 0 | 0.6369 | yes | 0.63216 | 0.63215 | +0.75% | +0.001% | pass |
| cm-12p5 | 0.6 | rc-settling | 1.347 | 1.103 | 1.616 | 0 | 1.103 | yes | 1.0997 | 1.0997 | +0.26% | +0.001% | pass |

#### Sweep gm2: gm2 921.3, 649.6, 407.5 nS at Rm = 1.0854 Mohm: the step ripple grows

| point | tau/Tcp | regime | tri eq8 (V) | rc eq10 (V) | sq eq11 (V) | step eq13 (V) | closed (V) | valid | exact (V) | ngspice (V) | closed err | exact err | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gm2-921n | 4 | triangular | 0.202 | 0.201 | 1.616 | -2.8e-08 | 0.202 | yes | 0.20015 | 0.20014 | +0.93% | +0.002% | pass |
| gm2-650n | 4 | triangular | 0.202 | 0.201 | 1.616 | -0.0046 | 0.2077 | yes | 0.20269 | 0.20271 | +2.49% | -0.010% | pass |
| gm2-408n | 4 | triangular | 0.202 | 0.201 | 1.616 | -0.0139 | 0.2194 | yes | 0.21135 | 0.21137 | +3.82% | -0.008% | pass |

#### Sweep ratio: tau/Tcp from 0.1 to 10: all three regimes

| point | tau/Tcp | regime | tri eq8 (V) | rc eq10 (V) | sq eq11 (V) | step eq13 (V) | closed (V) | valid | exact (V) | ngspice (V) | closed err | exact err | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ratio-00 | 0.1 | square | 8.879 | 1.776 | 1.776 | 0 | 1.776 | yes | 1.7734 | 1.7734 | +0.15% | -0.000% | pass |
| ratio-01 | 0.147 | square | 6.05 | 1.772 | 1.776 | 0 | 1.776 | yes | 1.7698 | 1.7698 | +0.35% | -0.000% | pass |
| ratio-02 | 0.215 | square | 4.122 | 1.742 | 1.776 | 0 | 1.776 | yes | 1.7399 | 1.7399 | +2.08% | -0.000% | pass |
| ratio-03 | 0.316 | rc-settling | 2.809 | 1.632 | 1.776 | 0 | 1.632 | yes | 1.6288 | 1.6288 | +0.19% | +0.001% | pass |
| ratio-04 | 0.464 | rc-settling | 1.913 | 1.407 | 1.776 | 0 | 1.407 | yes | 1.4017 | 1.4017 | +0.36% | +0.000% | pass |
| ratio-05 | 0.681 | rc-settling | 1.303 | 1.111 | 1.776 | 0 | 1.111 | yes | 1.1042 | 1.1042 | +0.60% | +0.001% | pass |
| ratio-06 | 1 | rc-settling | 0.8879 | 0.8206 | 1.776 | 0 | 0.8206 | yes | 0.81399 | 0.81398 | +0.82% | +0.001% | pass |
| ratio-07 | 1.47 | rc-settling | 0.605 | 0.5826 | 1.776 | 0 | 0.5826 | yes | 0.57685 | 0.57685 | +1.00% | +0.000% | pass |
| ratio-08 | 2.15 | triangular | 0.4122 | 0.4049 | 1.776 | 0 | 0.4122 | yes | 0.40039 | 0.40039 | +2.94% | +0.001% | pass |
| ratio-09 | 3.16 | triangular | 0.2809 | 0.2786 | 1.776 | 0 | 0.2809 | yes | 0.27521 | 0.27521 | +2.07% | +0.002% | pass |
| ratio-10 | 4.64 | triangular | 0.1913 | 0.1906 | 1.776 | 0 | 0.1913 | yes | 0.18813 | 0.18813 | +1.68% | +0.002% | pass |
| ratio-11 | 6.81 | triangular | 0.1303 | 0.1301 | 1.776 | 0 | 0.1303 | yes | 0.12839 | 0.12839 | +1.52% | +0.001% | pass |
| ratio-12 | 10 | triangular | 0.08879 | 0.08872 | 1.776 | 0 | 0.08879 | yes | 0.087522 | 0.087521 | +1.45% | +0.001% | pass |

#### Sweep proto: the paper's prototype at 20 kHz: closed forms outside their validity

| point | tau/Tcp | regime | tri eq8 (V) | rc eq10 (V) | sq eq11 (V) | step eq13 (V) | closed (V) | valid | exact (V) | ngspice (V) | closed err | exact err | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| proto-921n | 67.3 | triangular | 0.012 | 0.012 | 1.616 | -1.33e-07 | 0.012 | no | 0.0085744 | 0.0085744 | (+39.95%) | +0.000% | pass |
| proto-650n | 67.3 | triangular | 0.012 | 0.012 | 1.616 | -0.0221 | 0.03442 | no | 0.019794 | 0.019794 | (+73.89%) | -0.000% | pass |
| proto-408n | 67.3 | triangular | 0.012 | 0.012 | 1.616 | -0.0685 | 0.08151 | no | 0.050868 | 0.050868 | (+60.24%) | +0.000% | pass |

Worst error inside validity: triangular 3.82 %; rc-settling 1.00 %; square 2.08 %; exact 0.01 %
<!-- ripple:end -->

The plots compare the simulated ripple with the exact model over the last two periods: the model
is a line, the simulation markers (with its extremes). Each title gives the regime the waveform
shows and the three figures; outside validity (the prototype) it gives the waveform's fitted
shape and why the closed forms fail.

![triangular](docs/ripple-triangular.png) ![rc-settling](docs/ripple-rc-settling.png)
![square](docs/ripple-square.png) ![step](docs/ripple-step.png)
![prototype](docs/ripple-proto.png)

## The layout

`mag/ota1.tcl` draws every device itself (no kit generator, no kit cell) in three device rows:
- the bias row: the bias diode MB and the tail MT (a mirror of it, the same finger), in their own
  n-tap ring;
- the input pair, a row of single fingers in ABBA order (common centroid for nf a multiple of 4),
  with dummies at both ends and an n-tap guard ring to vdd. The guard check holds the ring
  closed (a flood fill from each gate) and on vdd alone (Magic's `getnode` on every tap).
  Above the pair, the input tracks run vdd, inp, inn, vdd-shield, so both inputs have the
  same neighbours;
- the nfet mirror load M3, M4, inside a p-tap ring to vss.

Routing uses li, m1, m2 and m3. The pins are m2 ports, in the order vdd vss inp inn out ibias. The
`drc`, `lvs` and `pex` steps print the error count, the match and the input balance; the rules are
one dict in `mag/ota1.tcl`, a comment per value.

![ota1 layout](docs/ota1-layout.png)

The picture (`make png`) names every net beside the cell, each device on its fingers (found by
extracting the GDS and matching the sized device list), and each device's fingers x W/L.

## Planted faults

The tests (`tests/test_faults.tcl`, `test_gates_drc.tcl`, `test_gates_lvs.tcl`, `test_spec.tcl`,
`test_kit.tcl`, `test_flow.tcl`, `test_size.tcl`, `test_noise.tcl`, `test_gmid.tcl`, `test_mim.tcl`,
`test_xcheck.tcl`) apply each fault to a copy in its own run folder, never to the sources. Each
test passes only if the gate catches its fault. The gates are also held at their limits: one
manufacturing grid step (5 nm) under a rule fails with that rule's name, and exactly at the rule
passes (the `-at` faults, controls with 0 errors); one step past a tolerance fails and the last
step inside passes (the `-in` faults). Rule values come from the rules dict in `mag/ota1.tcl`. The
CCIA's own faults so far (the clock's phases overlapping, the reset removed, the pseudo-resistors'
wells at vdd, a spurious operating point, a two-unit Cfb) are in "The CCIA" above; the
specification's faults that need the CCIA's layout, ripple, noise and offset benches stand in the
unmet list.

| fault | how it is planted | caught by |
|---|---|---|
| a net opened in the layout | `wuchop layout -fault open` (m3 column of `out` cut) | LVS |
| metal1 spacing one step under the rule | `-fault spacing` (m1 probe 0.135 um above the load ring's vss strap) | DRC (met1.2); `spacing-at` (0.14 um) passes |
| poly spacing one step under the rule | `-fault polyspace` (poly probe 0.205 um beside the first load gate's endcap) | DRC (poly.2); `polyspace-at` (0.21 um) passes |
| metal1 width one step under the rule | `-fault m1width` (m1 tab 0.135 um wide on the load ring's vss strap) | DRC (met1.1); `m1width-at` (0.14 um) passes |
| input pair at a quarter width, layout | `-fault narrow` | LVS property error |
| pair finger w one grid step past netgen's W tolerance, above and below | `-fault wplus`, `wminus` (8.085, 7.92 um for 8 um) | LVS property error on M1, M2 |
| pair L one grid step past netgen's L tolerance, above and below | `-fault lplus`, `lminus` (4.045, 3.96 um for 4 um) | LVS property error on M1, M2 |
| controls: the last grid step inside the W and L tolerance | `-fault wplus-in`, `wminus-in`, `lplus-in`, `lminus-in` (8.08, 7.925, 4.04, 3.965 um) | none: LVS must pass |
| pair nf doubled at half the finger w (same total W) | `-fault fingers` | LVS finger check (netgen matches) |
| inp shorted to inn | `-fault short` (metal2 bridge between the two input tracks) | LVS: pins shorted |
| inp and inn swapped | `-fault swap` (the two port labels exchanged) | LVS: pins crossed |
| input pair at a quarter width (the specification's fault, on ota1 and the core) | derived design, `ota1.pair.w` / 4 | spec: ota1 noise_10, offset_sigma; core noise (chopped, 10 Hz) at tt |
| an extra stub on inp only | `-fault inpstub` (m2 stub, `-stub UM`, default 40 um) | PEX input balance; stubs sized for 1.2x the limit fail and 0.8x pass |
| input balance at its limit | synthetic netlists: mismatch at the limit, and 1 aF past | at passes, past fails (relative and 0.5 fF floor) |
| guard ring removed | `-fault noguard` | guard ring check (and DRC) |
| a gap of one contact pitch in the guard ring | `-fault guardgap` (0.34 um of tap cut across the ring) | guard ring check, naming the gap |
| guard ring on the wrong net | `-fault guardnet` (the ring's strap moved to the inp track) | guard ring check: found {inp vdd}, expected vdd |
| a design value past a limit | derived design, ibias 1.5 x the sized 0.5 uA | spec: ota1 supply_current |
| noise target halved | derived configuration: the sizer gives a pair over twice as wide and fails the budget; the old design simulated against the halved target | sizer (over the budget); core noise row |
| CL doubled at the same gm2 | the core's benches at 9 pF | core pm_cm (the CMFB loop) at the hot pair |
| the card's TC left out of the temperature runs | `wuchop kitcheck -fault notc` (body factor 1 at every temperature) | kit check: every strip at -40 and 85 C at every pair |
| the kit check's limits (0.5 % R, 1 % noise) | synthetic logs: the last value inside and the next past, above and below | at passes, past fails |
| nominal resistors at an extreme corner | a copy of the cold pair's deck loading the kit's own ss section | deck read-back: "loads res 'nom', declared 'high'" |
| the TC left out, the other reading's factor, a strip not temperature-true, the drift `.op`s at the 27 C factor | copies of the decks the flow ran, each with one edit | deck read-back, naming the factor the reading gives or the strips |
| a corner pair the kit lacks, R without C, an unknown R corner or TC reading | model files asked for them; spec table copies | kit and spec loader errors naming what the kit has |
| a row failing at a run its unmet entry does not name | checker on generated results | FAIL there, unmet at the named runs; met at its runs: "remove it" |
| PTAT resistor R1 at a quarter | derived design, `ptat.r.l` / 4 | core gm1 at -40, 27 and 85 C |
| a bias with R1 in `res_xhigh_po` at the hot pair | core and PTAT netlists with R1 in `res_xhigh_po` and a latching start-up (`tests/cases/bias/`) in place of the design's, temperature-true at ff + low R/C, 85 C | core supply_current |
| that PTAT after a 1 us supply ramp | the same netlists, power-up at tt with the 1 us ramp | core powerup (still relaxing: never settles) and bias_pm |
| a start-up that keeps firing | derived design: the hold MXD at 4 / 0.5 um overpowers the release MSX | core powerup (latched on) |
| a power-up that ran otherwise | copies of the power-up decks: a ramp changed, the length changed, the transients started from the .op | deck read-back, naming the ramps, the length or uic |
| a gm/ID table point outside the table | L 30 um, VDS 1.5 V, W 3 um, gm/ID 60 and 0.5, a curve not in the fixture | lookup error naming the table and the range |
| a wrong gm/ID table | the tt table's promises simulated at ss -40 C | the table cross-check (5 %); its limit held at and past on both sides |
| missing or stale tables, a missing, stale or broken design | removed folder, fchop changed, the configuration changed after sizing, off-grid, odd fingers, wrong unit, out of range | sizer and design reader, naming the file and key |
| a wrong size or a lost pin in the netlist | edited netlist copy | schematic netlist check |
| malformed configurations | `tests/cases/bad-*.cfg` | config reader |
| every limit of the spec tables, each side (min, max, abs) | value at the limit and one least step past (`spec::next_after`), generated from the tables (the core's read from the sized design) | spec checker: pass at, FAIL (stretch: miss) past |
| a figure below its floor, NaN or infinite | generated for every row | spec checker: FAIL even if listed unmet |
| a stale or missing result | another configuration, a changed layout, no post run | spec checker: missing |
| a listed row or item that is met | unmet list copy; an item's evidence planted in a copy of the tree | spec step fails: "met: remove it from the list" |
| an item neither built nor listed; built, unlisted and failing | the same, each kind of gate (table, rows, result, configuration) | spec step fails naming the item |
| a limit of the specification's table moved | every ecg-lead row's limit one least step either way, a side, unit, class or run changed, a row removed, a limit read from the configuration, other conditions | the table's loader, naming the row, the limit found and the specification's figure |
| one item alone past its limit | every (row, run, TC reading, MC sample) of every table alone just past each term of the verdict, the rest at the limit | spec checker: FAIL (stretch: miss) there and nowhere else, the reading and sample named |
| a row out of reach whose best figure is not the run's; a release with other entries | unmet list copies | spec step; `wuchop release` refuses |
| a test that returns early or asserts nothing | inner test file in a run folder | the harness (`tests/test_harness.tcl`) |
| unknown or missing kit | `tests/cases/nokit.cfg` (the made-up kit `nokit`), `PDK_ROOT` unset | `nokit: <name>` |
| a small second stage | derived design: every pfet mirror on 1 um / 2 um fingers and the second stage's nfet on 1 um / 8 um, the finger counts kept | core residual_sigma and residual_offset over the MC |
| the whole static spectrum folded | a pre-chopper spectrum and a second stage's rising tail; the core's noise_chop replaced by its whole fold | the cut-off test (k 15 against k 199 moves > 10 %, the split < 0.5 %); xcheck: noise_chop's closed form |
| gds linear across the saturation knee | `::wuchop::gmid::interp coarse`: the table read on 0.2/0.5/0.9/1.3 V points only | the table check's gm/gds (10 %); the limit held at and past on both sides |
| a MiM array netlisted without mult= | a copy of the test cell's simulation netlist, mult= dropped from every MiM line | MiM mismatch MC: the arrays' sigma far above the kit's law (single units unchanged); the netlist check names mult |
| a doubled chopped noise, every residual sample sign-flipped, a doubled residual sigma | copies of the flow's core results | xcheck: that pair alone fails |
| the clock's phases overlapping | a copy of the CCIA's netlist, the phase generator's delayed inputs tied to vss | clock nonoverlap |
| the reset removed | a copy of the CCIA's netlist, the reset's switches' gates tied off | reset startup (the outputs end off the .op) |
| the pseudo-resistors' wells at vdd | a copy of the CCIA's netlist, every pseudo-resistor device's bulk on vdd | the CCIA's .op check (input nodes pulled off vcm) |
| a spurious operating point | the CCIA's .op without its settling power-up, started at the bias's zero state | the CCIA's .op check (the bias current), before any figure |
| a feedback array of two units | derived design, `cap.fb.n` 2 | arrays ratio_err |
| a CCIA deck that ran otherwise | copies of the cold pair's main deck at 27 C, with 2 pF on one output | deck read-back, naming the temperature or the loads |

The tolerance cases are derived, not typed: the tolerance is read from the kit's netgen setup
(`tolerance {w 0.01} {l 0.01}` for the MOS devices) and the sizes from the configuration.
netgen compares the merged total W of parallel fingers and refuses a property when
2 |a - b| / (a + b) exceeds the tolerance, so the edges are not symmetric. Because netgen merges
fingers and ignores nf, the `lvs` step also groups the extracted transistors into the devices of
the one device list and checks each device's finger count and each finger's W and L against the
schematic's nf, W/nf and L, within the same tolerance.

## Files

```
bin/wuchop            command line (one step a call; `wuchop help` lists them)
lib/wuchop/           the Tcl package: util, schema (the one config schema), config, kit (the
                      kit's folders, corner pairs, its parameters read from its files, the
                      temperature-true netlist, the kit check), specification (what the
                      specification names: its rows, conditions and items, in one place),
                      spec (tables, unmet list and checker), readme (the README's generated
                      blocks), xschem (schematic writer: ota1's device list and the generic cell
                      writer), sim (benches, MC), noise (chopped noise: the devices before the
                      demodulating chopper folded, those after it at 10 Hz), layout (Magic/netgen
                      driver), cli, linalg, ripple (the ripple model), macro (its macromodel
                      benches and sweeps), xcheck (every figure measured a second time), gmid
                      (the gm/ID tables and their lookup), design (the sized design file and its
                      role table), size (the sizer and its closing loop), core (the core and PTAT
                      cells' netlists and runs), corebench (the core's benches), cells (the
                      cells a chip is made of: each cell's procs called by name, the top's
                      hierarchical schematic), cellbench (the cells' and the top's benches run
                      in one pool, their results, their second methods)
cells/NAME/           one folder a cell of the CCIA (core, ptat, chopper, clock, arrays, pseudores,
                      reset, ccia): cell.tcl (pins, devices or instances, sizes), spec.tcl (its
                      table), bench.tcl (its benches and their second methods)
mag/ota1.tcl          the Magic layout generator (rules dict, box helpers)
configs/*.cfg         per-chip configurations: targets (key value, read in a safe interpreter)
spec/ecg-lead.tcl     the specification's table for the ecg-lead CCIA (binding and stretch rows)
spec/core.tcl         the sized core's sub-block table (limits from the configuration and design)
spec/ota1.tcl         the ota1 sub-block table; each table declares its run conditions
spec/unmet.txt        the one unmet list (rows and items not built or met yet)
tests/                run.tcl, harness, test_*.tcl; tests/cases/ inputs the project writes
                      (ripple: the sweeps' configurations and decks; gmid: the tt table slice;
                      corebench and bias: hand netlists of the core and the PTAT for the benches'
                      tests; nokit.cfg and bad-*.cfg: configurations that must be refused)
docs/                 layout picture, ripple.md and the ripple plots
tools/                set-up (setup.sh: Debian packages, then the tool check), layout picture
build/                every run's output (ignored by git: gm/ID tables, designs, GDS, .ext,
                      PEX netlists, logs, raw)
```
