# wuchop

wuchop sizes and generates capacitively-coupled chopper instrumentation amplifiers (CCIA) on
SKY130. It is written in Tcl and drives ngspice 45, xschem 3.4, Magic 8.3 and netgen against
`$PDK_ROOT/sky130A`, with models from `libs.tech/combined/sky130.lib.spice`. The brief is in
`../shared/reference/brief.txt` and the working rules are in `DEVELOPERS.md`.

**Status: the spine, the ripple model, the brief's table and the sizer.** wuchop sizes the
two-stage Miller core of the CCIA and its PTAT bias from the configuration's targets and gm/ID
tables it sweeps itself, and closes the sizing by simulating what it sized (`make size`, below).
Three tables hold the results: `ota1` (the first stage alone, through every sign-off gate, each
shown to fail just past its limit), `core` (the sized two-stage core with its bias, at three
corners and over temperature) and the brief's own table for the ecg-lead CCIA, whose rows are
not measured yet and stand in the unmet list. The corners are the silicon's (`make kitcheck`,
below): the extreme corners are corner pairs that move the kit's resistors and MiM with the MOS,
and every run applies the `res_xhigh_po` body's temperature coefficient and thermal noise, which
ngspice drops. The PTAT bias holds there (issue 16): R1 is `res_high_po`, whose own TC gives the
current the ~T^0.85 a moderate-inversion gm wants (gm1 within 1.0 % over -40..85 C), the sizer
designs every corner pair for the bias's real spread (T/R1 with R1's corner and TC, from the kit),
and a start-up that fires once; every core row passes at tt and both pairs, with the bias's own
loop stability and the power-up from 0 V at four supply ramps as rows. The core is sized for
chopping (issue 17): the second stage, which sits after the demodulating chopper, is budgeted
for its offset over the first stage's gain (a residual sigma of 2.8 uV over the 40-run MC, was
11.3), the noise is folded only where the chopper acts, and the gm/ID tables give gm/gds between
their VDS points within 10 % and the pair's Miller-multiplied Cgd. The ripple model (brief requirement 1) is code,
`wuchop ripple`, proven against ngspice on a linear macromodel over the brief's three sweeps.
Later issues widen this: the choppers and the whole CCIA, its layout, the hand-over views.

## Set-up and the two commands

The `chip` machine kind already has every EDA tool and the kit. wuchop needs `tclsh` 8.6 with
tcllib, ngspice, xschem, magic, netgen, awk, `$PDK_ROOT/sky130A`, and for the ripple plots Debian's
`gnuplot-nox` (ngspice's `gnuplot` command calls it); `make png` also needs KLayout's Python.
`tools/setup.sh` installs the Debian packages (tcl, tcllib, gawk, make, gnuplot-nox) with apt-get
when they are missing, then checks the EDA tools and the kit and names whatever is missing (a
missing kit is `nokit: sky130A`). On a fresh machine:

```sh
bash tools/setup.sh && make        # main job: ecg-lead through every gate, then both spec tables
bash tools/setup.sh && make test   # the tests (what CI runs: .ci/run); ends with "N passed, N failed"
```

`make` runs the following, in order. Each is a target of its own, and each fails the run on a
miss:

| target | what it does | gate |
|---|---|---|
| `make setup` | `tools/setup.sh`: Debian packages when missing, then `make tools` | a missing tool or kit is named |
| `make check` | reads `configs/ecg-lead.cfg` against the schema | any bad key, unit or value: error naming the file, the key and what was expected |
| `make kitcheck` | kit truth: every kit resistor the design draws, as a lone strip at -40, 27 and 85 C, as the flow simulates it (temperature-true) against the TC its model card declares, at each corner pair and both TC readings (`build/<run>/kit/check.txt`) | R off its card by more than 0.5 %, the added body noise off 4kTR by more than 1 % |
| `make gmid` | the gm/ID tables: one ngspice process (one model load) per kit section and temperature, `make -j` up to `nproc` at once; each table checked by single devices sized from it | ID, gm or VDSAT off its promise by more than 5 %, gm/gds by more than 10 % |
| `make size` | the sizer: targets and tables to every device (`build/<run>/size/design.cfg`, `report.txt`), closed by simulating the sized core with its bias at the corner pairs, temperature-true | a target missed that `spec/unmet.txt` does not hold at that run; the supply at the hottest pair, by hand (x the bias's spread) or simulated, past the budget less its 10 % margin |
| `make sch` | writes `ota1.sch` from the sized design; xschem netlists it in batch (`lvs_netlist 1`) | subckt, six pins and device sizes as sized |
| `make sim` | xschem bench `tb_ota1.sch`; ngspice at the corners `spec/ota1.tcl` declares (tt 27 C, the cold pair ss + high R/C at -40 C, the hot pair ff + low R/C at 85 C; one model load per corner) plus the 40-run `tt_mm` mismatch MC (seed 42); the core with its PTAT bias at the corner pairs of `spec/core.tcl`, each at both TC readings | a configuration whose supply, load or MC count and seed differ from the table's conditions |
| `make layout` | `mag/ota1.tcl` draws ota1 in Magic | - |
| `make drc` | the kit's full deck, `drc(full)`, plus a guard-ring check | 0 errors; ring closed around the pair and on the pair's bulk net (vdd) alone |
| `make lvs` | Magic extraction vs the xschem netlist in netgen, and a finger check on the extraction | "Circuits match uniquely", no property errors, each of the six pins matched to itself; every device with the schematic's nf fingers of W/nf by L |
| `make pex` | extraction with parasitic C (`cthresh 0`) | ngspice `.op` check |
| `make postsim` | the tt benches on the PEX netlist | - |
| `make xcheck` | every figure of the spec table, in every run, measured a second time by another analysis (below) | each pair within its written tolerance; a row without a second method fails |
| `make spec` | holds every figure against `spec/ota1.tcl` and `spec/core.tcl` (the sub-blocks) and `spec/ecg-lead.tcl` (the brief's rows), prints the tables with the brief's figures and the unmet list | a failing or missing row not in `spec/unmet.txt`; a listed row that is met; any NaN or sub-floor figure |
| `make png` | a picture of the layout (KLayout) | - |
| `make ripple` | the ripple model against the macromodel: 22 ngspice transients (three sweeps and the paper's prototype) | closed forms within 5 % where valid, exact model within 2 %, the paper's trends |
| `make ripple-docs` | the same, and rewrites `docs/ripple.md`, `docs/ripple-*.png` and the tables below | as `make ripple` |

Options:
- `CONFIG=configs/X.cfg` runs another chip.
- `RUN=name` writes into `build/name/` instead of `build/<chip>/`. Every run has its own folder, so
  several `make RUN=...` jobs can run at once.
- A single step runs directly: `tclsh bin/wuchop STEP -config FILE -run JOB`. Run `bin/wuchop` with
  no arguments for the list of steps.

## The specification

`make spec` holds the figures against three tables, and `build/<chip>/results/summary.md` writes
their summaries anew on every run:
- `spec/ecg-lead.tcl`, the brief's table for the whole CCIA: every binding row (closed-loop gain,
  supply current, input noise at 10 Hz, residual offset over the Monte Carlo, CMRR at 50 Hz,
  ripple against the `wuchop ripple` prediction) and both stretch rows (bandwidth, area). Each row
  names its runs, says how it will be measured, and carries the brief's figure (`bmin`/`bmax`).
  At this first milestone every limit is confirmed at the brief's figure from hand analysis (the
  `reason` of each row). A later revision would be refused unless it says why and stays within a
  factor of 2 (6 dB, 10 degrees) of the brief's figure, which is printed beside it.
- `spec/core.tcl`, the sub-block table of the sized two-stage core with its PTAT bias (below).
- `spec/ota1.tcl`, the sub-block table of the first stage alone, the cell that goes through every
  sign-off gate today.

A limit that depends on the chip is written `@KEY` and read from the configuration or its sized
design when the table is checked (`@target.pm`, `@sized.gm1`): the target lives in one place, and
a target changed in the configuration moves its row. The summaries print the key beside the value.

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
power-up's ramps, length and start from 0 V), and catch planted decks that ran otherwise (nominal
resistors at an extreme corner, the TC left out or swapped, a strip not made temperature-true, a
power-up ramp or length changed, a power-up from the `.op` instead of 0 V).

The statuses:

| status | when | gates |
|---|---|---|
| pass | inside every limit (at the limit passes) | - |
| FAIL | past a limit; or below the row's physical `floor`, or NaN or infinite (a broken bench: fails even if listed unmet) | yes |
| missing | no result, no such figure, or a stale result (made from another configuration or design, at other conditions than the table declares, or a post-layout result whose netlist or layout changed since) | yes |
| unmet | a FAIL or missing of a row that `spec/unmet.txt` lists | no, but no release while the list holds a row |
| miss | a stretch row past its limit: printed | no |

`spec/unmet.txt` is the one list of rows not yet met, `TABLE/ROW reason` (or `TABLE/ROW@RUN,RUN
reason`: the entry holds those runs only, and the row failing at another run fails), and CI prints
it. Today it holds every ecg-lead row, because the chopped CCIA (issue 8) and its layout (issue 9)
do not exist yet; no core or ota1 row is listed (issue 16 took the four bias rows out). A listed row that is
measured and passes at every run its entry names is reported as "met, remove it from the list",
and the run fails until it is removed.

**The noise row.** The brief asks for the 10 Hz input noise "from .noise with the choppers held
static". The header of `spec/ecg-lead.tcl` derives how (issue 17): the demodulating chopper sits
at d1/g2, between the stages, so it multiplies by a square wave only what the devices BEFORE it
put out (the first stage, its loads and their bias; the input chopper's switches in the CCIA).
Their input-referred density that lands at 10 Hz is
S_pre,chop(10) = sum over odd k of (2/(pi k))^2 [S_pre(k fchop - 10) + S_pre(k fchop + 10)]; the
weights add to 1, the pair's 1/f noise leaves the band. The devices AFTER it (the second stage,
Rm, the bias reference) are not modulated and are read at 10 Hz, where the second stage's 1/f
reaches the input over the first stage's gain A1. So noise_chop = sqrt(S_pre,chop(10) +
S_post(10)), from ngspice's per-device .noise contributions at 10 Hz and k fchop -+ 10 Hz (odd k
<= 15, the rest of the weight at 15 fchop, where the pre-chopper part is white). Folding the whole
static spectrum (the recipe before issue 17) also folds the second stage's noise, whose
input-referred density rises above the bandwidth (it is referred through the first-stage
integrator, ~ f Cm/gm1): that sum grows with every harmonic kept (68.3 nV/rtHz at k 15 for
today's tt core against the split's 60.3). `lib/wuchop/noise.tcl` computes the split, and
`tests/test_noise.tcl` holds it on spectra with known answers (white, 1/f plus white against the
zeta(3) closed form, a step spectrum, a post-chopper 1/f read at 10 Hz) and shows it independent
of the cut-off on a spectrum with a rising tail (k 15 and k 199 within 0.5 %) where the
whole-spectrum fold moves by more than 10 %. The sizer designs for the same split
(`target.noise`, 65 nV/rtHz for ecg-lead at every corner pair: 65 % of the brief's row).

### ecg-lead CCIA (the brief's rows): all unmet today

| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | ngspice | tt, ss, ff, mc, post | 39.5 (= brief) | - | - | - | 40.5 (= brief) | - | Unmet |
| supply_current (uA) | ngspice | tt, ss, ff, post | - | - | - | - | 8 (= brief) | - | Unmet |
| noise (nV/rtHz) | ngspice | tt, ss, ff, post | - | - | - | - | 100 (= brief) | - | Unmet |
| offset (uV) | ngspice | tt, ss, ff, mc, post | - | - | - | - | abs 20 (= brief) | - | Unmet |
| cmrr (dB) | ngspice | tt, ss, ff, mc, post | 80 (= brief) | - | - | - | - | - | Unmet |
| ripple (%) | ngspice | tt, ss, ff, mc, post | - | - | - | - | abs 20 (= brief) | - | Unmet |
| bandwidth (kHz, stretch) | ngspice | tt, ss, ff, post | 1 (= brief) | - | - | - | - | - | Unmet |
| area (mm2, stretch) | magic | layout | - | - | - | - | 0.1 (= brief) | - | Unmet |

### core (sub-block): the sized two-stage core with its PTAT bias, ecg-lead, 1.8 V

The runs are the corner pairs of `spec/core.tcl`, each temperature-true at both TC readings (the
table's value is the worse of the two): tt 27 C; ss MOS with high R and high C at -40 C (the least
current, gm1 and bandwidth); ff MOS with low R and low C at 85 C (the most current, the least
phase margin). CL is 4.5 pF on each output and the bias is the PTAT reference itself; tt measures
gm1 again at -40 and 85 C for the drift row. The residual offset rows (issue 17) hold the 40-run
`tt_mm` Monte Carlo (seed 42, per-instance mismatch of every device, the PTAT's too). Every row
passes at every pair and over the MC.

| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
|---|---|---|---|---|---|---|---|---|---|
| gm1 (uS) | ngspice | tt, ss, ff | 19.8 (@sized.gm1) | 22.53 | - | 23.48 | 28.2 (@sized.gm1_max) | 25.54 | Pass |
| gm1_drift (%) | ngspice | tt | - | 1.063 | - | 1.063 | 5 | 1.063 | Pass |
| gm2 (uS) | ngspice | tt, ss, ff | 1.808 (@sized.gm2) | 1.974 | - | 2.125 | - | 2.283 | Pass |
| pm (deg) | ngspice | tt, ss, ff | 60 (@target.pm) | 88.55 | - | 90.13 | - | 91.61 | Pass |
| pm_cm (deg) | ngspice | tt, ss, ff | 60 (@target.pm) | 61.82 | - | 88.81 | - | 109.5 | Pass |
| loop_gain (dB) | ngspice | tt, ss, ff | 38.73 (@sized.loop_gain) | 62.68 | - | 63.29 | - | 63.29 | Pass |
| noise (nV/rtHz) | ngspice | tt, ss, ff | - | 55.19 | - | 60.35 | 65 (@target.noise) | 62.27 | Pass |
| supply_current (uA) | ngspice | tt, ss, ff | - | 3.457 | - | 4.641 | 8 (@sized.idd) | 5.963 | Pass |
| sat_margin (mV) | ngspice | tt, ss, ff | 50 | 140.6 | - | 149.8 | - | 150.5 | Pass |
| out_cm (mV) | ngspice | tt, ss, ff | - | -5.357 | - | 3.048 | abs 50 | 11.51 | Pass |
| bandwidth (Hz, stretch) | ngspice | tt, ss, ff | 1000 (@sized.bw) | 1261 | - | 1532 | - | 1925 | Pass |
| bias_pm (deg) | ngspice | tt, ss, ff | 60 | 80.75 | - | 81.62 | - | 82.36 | Pass |
| powerup (us) | ngspice | tt, ss, ff | - | 135.5 | - | 207.8 | 500 | 336.8 | Pass |
| residual_offset (uV) | ngspice | mc | - | 6.966 | - | - | abs 20 | 6.966 | Pass |
| residual_sigma (uV) | ngspice | mc | - | 2.805 | - | - | 5 | 2.805 | Pass |

Before and after issue 17 (the worse TC reading; the residual offset over the same 40-run MC):

| figure | tt before / now | cold pair before / now | hot pair before / now | limit |
|---|---|---|---|---|
| residual offset sigma, Vos2/A1 (uV) | 11.25 (Pelgrom 11.31) / 2.80 (Pelgrom 3.19, the sizer 3.43) | - | - | 5 |
| worst residual sample (uV) | 25.1 (4 of 40 past 20) / 6.97 | - | - | 20 |
| noise, chopped at 10 Hz (nV/rtHz) | 59.7 / 60.3 | 54.5 / 55.2 | 62.1 / 62.3 | 65 |
| of which the first stage, folded / the second stage at 10 Hz | 58.1 / 13.7, now 60.1 / 5.1 | 53.1 / 12.5, now 55.0 / 4.6 | 60.0 / 16.1, now 62.0 / 6.0 | - |
| static at fchop (the row before issue 17) | 63.7 / 63.9 | 59.6 / 59.1 | 64.4 / 65.1 | - |
| whole static spectrum folded to k 15 (the old recipe) | 69.7 / 68.3 | 61.1 / 60.0 | 78.9 / 75.3 | - |
| static at 10 Hz (unchopped) | 741 / 753 | 695 / 707 | 757 / 767 | - |
| loop gain (dB): simulated / the sizer's estimate | 60.7 / 60.7 (right for the wrong reasons) now 63.3 / 62.7 | 60.6 / - now 63.0 | 59.8 / - now 62.7 | 38.7 |
| supply current (uA) | 4.79 / 4.64 | 3.58 / 3.46 | 6.15 / 5.96 | 8 |

The second stage's offset dropped 4x with its pfet sources on 4 um / 8 um fingers (every pfet
mirror of the bias diode now has that finger: kit sVT 1.04 mV against 4.14 at 1 um / 2 um, the
same W/L and inversion) and its nfet on 2 um / 16 um (sVT 0.64 mV against 1.44); its 1/f at 10 Hz
over A1 fell with it (13.7 -> 5.1 nV/rtHz). The first stage's tail went from 23 to 21 fingers:
the folded figure the sizer now designs for is 5 % under the static one at fchop it used to. For
the issue-15 core (tests/cases/bias, the issue's "today's core") the split gives 52.4 nV/rtHz at
tt for the first stage folded (the issue's independent figure: 52.3) and 54.2 with its second
stage's 13.8 nV/rtHz at 10 Hz; static 10 Hz 666 (the issue: 655).

Before and after issue 16, temperature-true at the pairs (the worse reading):

| figure | tt before / now | cold pair before / now | hot pair before / now | limit |
|---|---|---|---|---|
| gm1 (uS) | 29.07 / 25.08 | 21.68 / 24.22 (the need 27.04 / 20.81) | 38.84 / 27.15 | need .. 1.25 x sized |
| gm1 over -40..85 C (%) | 17.7 (card; ref 11.4) / 1.01 | - | - | 5 |
| noise at fchop (nV/rtHz) | 57.6 / 63.7 | 63.5 / 59.6 | 53.1 / 64.4 | 60 before, 65 now |
| supply current (uA) | 6.30 / 4.79 | 3.85 / 3.58 | 10.07 / 6.15 (23 % margin) | 8 |
| bias loop PM (deg) | 46.2 / 81.6 | - / 82.4 | 48.0 / 80.7 | 60 |
| power-up, 1 us ramp | relaxes (never settles) / 220 us | - / 362 us | - / 140 us | 500 us |

### ota1 (sub-block), ecg-lead, 1.8 V

The runs are tt 27 C, ss -40 C and ff 85 C (the same corner pairs as the core's: ota1 has no kit
resistor or capacitor, so its R/C corners change nothing), a 40-run MC (`tt_mm`, seed 42), and
post-layout at tt with extracted C. The sizes are the sizer's (the pair 8 x 8 um / 4 um, the
tail 21 fingers of the bias diode's 4 um / 8 um finger, ibias 0.5 uA); the supply current row
follows the sized tail.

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

Layout results (ota1 with the sized devices):
- DRC: 0 errors on `drc(full)`.
- LVS: "Circuits match uniquely", with no property errors; the finger check finds every device
  with its sized fingers.
- Size: 214.3 x 30.8 um (6610 um2; the bias row's 4 um / 8 um fingers since issue 17).
- Input balance after extraction: C(inp) 62.90 fF and C(inn) 62.71 fF, a mismatch of 0.20 fF
  (0.31 %) against a 1.57 fF limit (max(2.5 %, 0.5 fF)). The `pex` step checks this.

Each limit has a one-line hand-analysis reason in its table.

![ota1 layout](docs/ota1-layout.png)

## Sizing: `make size` (`wuchop size`)

The sizer turns the configuration's targets into every device of the two-stage Miller core and
its PTAT bias, and the capacitors the CCIA will need. Its inputs:
- the configuration: `target.gain` (40 dB), `target.noise` (65 nV/rtHz, the chopped input density
  at 10 Hz with the noise gain at every corner pair: the first stage folded, the second stage at
  10 Hz over A1, issue 17), `target.bw`
  (1.5 kHz), `target.pm` (60 deg, both loops), and `vcm`, `vocm`, `fchop`;
- the chip's tables: the load CL (4.5 pF) and the supply budget (the `supply_current` row, 8 uA) of
  `spec/ecg-lead.tcl`, the static 10 Hz noise limit of the first stage (`ota1/noise_10`), the
  residual offset budget (`core/residual_sigma`, 5 uV) and the core MC's count (40);
- the gm/ID tables of the run (below), or a folder of them (`-tables DIR`).

It writes `build/<run>/size/design.cfg` (every device's W, L and fingers, every resistor and
capacitor, and the figures the core's table holds: `sized.gm1`, `sized.gm2`...) in the
configuration's own syntax, checked against its schema when read back, and `report.txt`, the
hand-analysis chain with its numbers. Every later step reads the configuration merged with this
design; a configuration changed since the sizing makes the design stale, and every step refuses
it naming both files. The chain (its comments are in `lib/wuchop/size.tcl`):

1. **Noise -> gm1 and the first stage.** Sv = NG^2 2 [Sv1 + (gm3/gm1)^2 Sv3]_fold + S_post, the
   chopped figure at 10 Hz: each first-stage density folded as the chopper leaves it (white +
   0.8525 x its 1/f at fchop, `noise::flicker_factor`), S_post the second stage's 10 Hz density
   over A1^2 (step 5: a first pass leaves it 5 % of the target's power, a second takes the first
   pass's hand figure). At a fixed
   gm/ID and L a device's gate-referred density scales as 1/ID, so ID1 follows in closed form
   from the table's one-finger density and current. The pair's L is the shortest length whose 1/f
   corner is below fchop/2 and whose static 10 Hz noise meets `ota1/noise_10`; the loads are
   long (20 um) and in strong inversion. The gm1 this needs at tt is `sized.gm1`, the core's gm1
   row's minimum at every pair. The current is then checked at each corner pair with the bias's
   current there (`spread`: (T/T_tt) R1(tt)/R1(pair, T), R1 at the pair's R corner and TC, read
   from the kit: x0.726 at the cold pair, x1.309 at the hot one) and raised until every pair
   meets both the noise target and that gm1.
2. **Bias:** the tail mirrors the bias diode (the same finger, 4 um / 8 um for every pfet mirror
   since issue 17: a finger's W sets its current per um, so they never mix; 4/8 keeps 1/2's W/L and
   inversion at 16x its area, for the second stage's pfet sources, step 5b), ibias = 0.5 uA from the PTAT (every branch but the tail is
   a multiple of its eighth: at 1 uA the overhead alone, 3 uA, left no room for the tail under the
   hot pair's budget); fingers rounded up (the pair's to a multiple of 4).
3. **Gain -> Cin/Cfb** = 100:1 units of one MiM square, the smallest with Cin >= Cp/(NG - 1 - 1/G),
   NG = 1.1. Cp is the pair's input capacitance with its Miller-multiplied Cgd (issue 17):
   |Cgg + Cgd A1(f)|, A1(f) = gm1/(gds1 + gds3 + j 2 pi f Cm), Cgd the table's intrinsic plus
   overlap part: 3.46 pF at DC (A1 ~ 470: beta 1/130.6, what the DC loop gain sees), 1.24 pF at the
   bandwidth (beta 1/111.6), 0.98 pF at fchop (the noise gain) against the pair's Cgg 0.97 pF; two
   passes, the first Cm from Cgg alone. The loop gain's estimate (A0 from the tables' gds, beta at
   DC) is 62.7 dB against 63.3 simulated at tt; the issue-16 sizer read 60.7 dB against 60.7 only
   because a gds read across the saturation knee and the missing Miller term cancelled.
4. **Bandwidth -> Cm** = beta gm1/(2 pi BW) in 25 um MiM units, beta at the bandwidth; tau/Tcp = fchop/(pi BW) follows.
5. **Phase margin -> gm2.** Both loops are one integrator G/(s Cm) with the output pole gm2/CL':
   the differential loop (G = beta gm1, beta ~ 1/110) sits at ~89 deg; the common-mode loop (the
   CMFB drives a quarter of the first-stage loads, G_cm from the table's gm's of the CMFB chain,
   no 1/beta) is the one that sets gm2. Rm (`res_xhigh_po`) moves with its own R corner and TC
   while gm2 follows the bias: Rm is drawn so that at no pair it falls below 1/gm2 (the hot pair,
   R low and 85 C), so its zero leads everywhere, atan(2 pi fc Cm (Rm - 1/gm2)) >= 0; nb, the CMFB
   tails and its Z branch take as many bias units as keep nb's diode, at the loads' density, at
   least the kit's 0.42 um wide; the second stage takes the least current for which every pair
   keeps the target + 2 deg.
5b. **Offset -> the second stage's size** (issue 17). The demodulating chopper sits at d1/g2, so
   the second stage's input offset Vos2 is outside it and reaches the input as
   Vos2 (1/A1 + 4 fchop C1/gm1) (A1 the first stage's DC gain from the tables' gm and gds; the
   second term the d1 node's own capacitance charged at each chopper edge, 0.1-0.2 %), with
   sigma(Vos2) = sqrt(2) sqrt(sVT5^2 + (gm7/gm5)^2 sVT7^2) from the kit's own VT mismatch terms
   (read from its `_mm` files, `::wuchop::xcheck::vt_sigma`) at the drawn sizes. The second
   stage's nfet takes the first finger of `choice n2 fingers` (1/8, 2/16 um: W/L held, the same
   VGS) whose residual sigma times the MC's sampling margin, 1 + 2/sqrt(2 (n - 1)) (1.226 at 40
   runs), stays inside `core/residual_sigma` (5 uV, a 4-sigma sample inside the brief's 20 uV);
   none fitting is an error naming each. ecg-lead: 1/8 gives 5.26 uV (x1.226: 6.45, over), 2/16
   gives 3.43 uV (4.21 inside); the MC measures 2.80 uV.
6. **Rm** as `res_xhigh_po` segments (+21 % over 1/gm2 at tt, equal at the hot pair); the ripple
   model (`lib/wuchop/ripple.tcl`) predicts the ripple at a 1 mV offset with this Rm and with Rm x 4
   (the brief's planted fault).
7. **PTAT:** I = VT ln 8 / R1 per branch (ibias/8), R1 on `res_high_po` 0.35 um wide (below).
8. **Supply current** against the budget at the hottest pair: every branch mirrors the PTAT, whose
   current there is the spread's x1.309 of tt's (x1.193 from T alone). The design holds a 10 %
   margin under the budget by hand (`choice idd`), a hard gate, and again on the simulated
   figure.

Then the sizer **closes the design by simulation**: it simulates the sized core with its PTAT bias at
the corner pairs, temperature-true at both TC readings (the core's benches, below), holds gm1,
gm2, both phase margins, the noise, the supply current and the PTAT's current against the
targets, and re-sizes with the corrections what it measured gives (more current for noise, more
gm2 for phase margin, R1 for the bias current), at most 3 rounds. A current raise applies to the
current as built (the rounded tail) and is made only when the most current any run draws, raised
as much, stays in the budget less its margin; a round whose misses have no correction ends the
loop. The closing rounds run no power-up (no sizing step corrects it; `wuchop sim` runs it). A miss then stands only where `spec/unmet.txt` holds its row at
that run (the report says which); any other fails the step, naming it.

**ecg-lead, sized** (`build/ecg-lead/size/report.txt`; closed in one round: every target met by
the first sizing, the PTAT's 508 nA within the 2 % of R1's trim):

| device | role | sized |
|---|---|---|
| M1, M2 | input pair, pfet | 8 x 8 um / 4 um (a multiple of 4: ABBA), 1.33 uA each; gm1 23.5 uS at tt (needed 19.8) |
| M3, M4 (+C) | first-stage loads, nfet | 4 x 1 um / 20 um each, one finger of four on the CMFB |
| MT, MB | tail, bias diode | 21 and 4 fingers of 4 um / 8 um: 2.625 uA from ibias 0.5 uA |
| M5, M6 / M7, M8 | second stage nfet / pfet source | 1 x 2 um / 16 um / 1 x 4 um / 8 um, 0.125 uA a side; gm2 2.13 uS; residual offset sigma 3.43 uV by hand (step 5b) |
| CM1, CM2 | Miller capacitor | 17 MiM units of 25 um: 21.5 pF a side |
| RM1, RM2 | nulling resistor | 2 x `res_xhigh_po` 0.35 x 39.915 um = 588.4 kohm (1/gm2 at the hot pair) |
| Cin, Cfb | input, feedback (for the CCIA) | 100:1 units of a 7.5 um MiM square: 11.7 pF, 117 fF (Cp 0.98 pF at fchop, 3.46 pF at DC: noise gain 1.094) |
| MCT, MS, MPX/Y/Z, MNZ, MNB, MPNB | CMFB and the loads' bias | sense 4 x 4 um / 1 um; tails, nb, Z 0.76 um / 20 um at 0.25 uA; MPNB 2 bias fingers |
| PTAT | delta-VBE reference | pnp 1:8, R1 22 x `res_high_po` 0.35 x 38.345 um = 860.5 kohm, branches 62.5 nA, lvt pair 4 x 10 um / 2 um, CC 30 um MiM, start-up MSU/MSD/MS1/MSX/MXD/MS3 + CX |

Supply current at tt 4.59 uA by the sizer's sum (4.64 simulated); at the hot pair 6.02 uA by hand
(x1.309) and 5.96 uA simulated, 25 % under the 8 uA budget. The ripple model predicts, at a 1 mV
offset, a triangular ripple of 50.2 mV peak to peak, and 85.6 mV (+71 %) with Rm x 4: the brief's
planted fault clears the 20 % ripple row by a wide margin.

**The core** (`lib/wuchop/core.tcl`, the cells' device lists; xschem schematics `core.sch`,
`ptat.sch` written by the generic cell writer of `lib/wuchop/xschem.tcl`): fully differential,
pins `vdd vss inp inn d1p d1n g2p g2n outp outn vocm ibias`. The first stage's outputs d1 and the
second stage's inputs g2 are separate pins: the chopper sits between them in the CCIA (the Miller
integrator wraps the second stage alone). One continuous CMFB loop senses the outputs with an
nfet differential-difference pair (gates only: no load on the high-impedance outputs) against
`vocm` and drives a quarter of the first-stage loads; both stages' common modes are then set by
one loop that the same Cm compensates. A loop per stage would need a reference for node 1 whose
error moves the second stage's current (and gm2, and Rm gm2) exponentially, a second CMFB
amplifier and capacitance on node 1.

**The bias** (`ptat`, issue 16): two pnp_05v5 (1 and 8 units) fed by equal pfet sources (4 um /
10 um), an lvt-nfet amplifier that forces their emitter nodes equal (its inputs sit at VBE, 0.48 V
at ff 85 C, where a pfet pair has no headroom; its tail half a branch, mirrored from the output
diode), CC (a 30 um MiM, 1.85 pF) at its output as the loop's dominant pole, and an output mirror
that sinks ibias = 8 branches out of the core's bias diode.
- **R1 in `res_high_po`.** The current is VT ln 8/R1; the pair in moderate inversion (gm/ID 17)
  wants ID ~ T^0.85 for a flat gm, that is R1 ~ T^0.15, +5e-4/K near 300 K: `res_high_po`'s own
  body TC (+0.514e-3, tnom 30 C, which ngspice applies itself; the libs.ref model declares the
  same) gives it. `res_xhigh_po` (-2.47e-3 with the card's TC, -1.47e-3 with the ref's) doubled
  the PTAT's T instead: gm1 moved 17.7 %. Measured now: 1.0 % over -40..85 C (25.33 / 25.08 /
  24.95 uS at -40 / 27 / 85 C, tt), the same at both readings (R1 has one; Rm's moves nothing
  here); ibias 500.2 nA at tt, 377.3 at the cold pair, 637.2 at the hot pair.
- **The spread.** R1 still moves with its process corner (sheet 325 +45/-48 ohm/sq): the bias
  current at the cold pair is x0.726 of tt's and at the hot pair x1.309 by hand (the kit's
  values, step 1), which the sizer designs for: gm1 at the cold pair 24.2 uS above the 20.8 the
  noise needs, the supply at the hot pair 6.15 uA, 23 % under the budget.
- **A start-up that fires once.** At power-up CX (a 7 um MiM) holds node x low, so MSU (gate x)
  lifts vs through the diode MSD; MS1 (gate vs) pulls the amplifier's output down with a ratioed
  ~0.1 uA (not a rail-to-rail kick), and MXD (gate vs) keeps x low. As the branch current comes,
  MSX (a 2x copy of a branch, gate vg) lifts x: MSU turns off and MS3 (gate vn) pulls vs to 0.
  At the operating point MSU, MS1 and MXD sit at VGS 0 (their currents pA), and only MXD, gated
  by the vs that MS3 holds at 0, could pull x down again. The issue-15 cell relaxed: an unlimited
  kick (vg slammed to 0.25 V, 4 uA a branch), an amplifier whose tail grows with the overload and
  slews the current past zero, and a start-up released only by a ratio fight (27.9 nA static)
  that re-armed whenever the current sagged.
- **Its loop** (a negative path through R1 and Q2, a positive one through Q1): Middlebrook double
  injection at the amplifier's output (`::wuchop::core::ptat_break`, put into the bench's copy of
  the netlist only) gives 81.6 / 82.4 / 80.7 deg at tt / ss / ff, crossover 19-29 kHz; current
  injection alone reads within 0.4 deg, and a 0.1 nA current step shows no overshoot (PM >= 76 deg
  by the second-order relation). The issue-15 cell had 46-48 deg.

**The core's benches** (`lib/wuchop/corebench.tcl`, one ngspice process a corner): the core and the
PTAT in the closed loop they will serve (Cin and Cfb of the sized design as ideal bench
capacitors, CL on each output), with loop-breaking elements in the d1/g2 gap. Each figure is
measured twice by different analyses: gm1, gm2 by `.op` and by the `.ac` short-circuit
transconductance; the loop gain and both phase margins by Middlebrook's double injection in the
gap (the exact loop gain for any impedances), again by series injection at the outputs and by a
two-pole hand formula from the `.op` (differential), and by inverting the closed common-mode
response (CMFB); the noise by `.noise` and by the output noise over |H| of a separate `.ac`; the
supply current and the output common mode by `.op` and by a transient; the bandwidth by `.ac` and
by the rise time of a step; gm1 over temperature by `.op` and `.ac` at -40, 27 and 85 C
(`option temp`, after the body factor of that temperature: `alterparam` and `reset`). Each corner
pair runs once for each TC reading, on temperature-true copies of the netlists in its own folder
(`build/<run>/sim/core-<pair>.<reading>/`); the `.noise` also reports the bodies' 4kTR share of
the output noise power at fchop: Rm 1.9 % at tt (1.1-2.8 % over the pairs).

**The chopped noise** (issue 17; `fold_points`, `fold_parse`): in the same deck a `.noise` at 10 Hz
and at k fchop -+ 10 Hz for odd k up to 15, each with ngspice's per-device summary, writes every
device's output contribution (`wrdata`, `fold_<i>.txt` in the run folder); the parser splits the
device totals (each device's vector with its 1/f part beside it; their squares must add to the
output noise within 1e-6, or a device was missed) into those before the demodulating chopper and
those after it (`::wuchop::core::noise_post`: the second stage M5-M8, Rm with its body's noise
element, the whole PTAT), refers each to the input through that point's |H| and folds
(`::wuchop::noise::chopped`). The second measurement is the closed form: the pre-chopper
devices' white and 1/f parts at fchop (ngspice's `id`/`1overf` split) as white + 0.8525 x 1/f,
plus the post part at 10 Hz, each over |H| of the separate `.ac`s (0.13-0.25 % apart). The ctx
keeps the static 10 Hz figure (the unchopped one, ~750 nV/rtHz), the whole-spectrum fold (the
old recipe) and each pre-chopper device's share (at tt: the loads M3/M4 25 % each, the pair 17 %
each, the CMFB-driven loads 8 % each).

**The residual offset** (issue 17; `offset_circuit`, `offset_control`, `offset_parse`; one ngspice
process for the core table's `mc` run, `core-mc.card/`): core + PTAT on the kit's `tt_mm` section,
`setseed 42` then `mc_source` for each of the 40 samples. Two bench servos hold both stages at
their balance points: the input servo drives the input difference until d1p = d1n (the first
stage's own offset is taken up at the input), the gap servo drives g2 - d1 (E sources) until
outp = outn. Then Vos2 = v(g2p, g2n) and A1 = |v(d1p, d1n)/v(inp, inn)| from an `.ac` at 1 mHz,
and each sample's residual is Vos2/A1. Second: with the gap servo off, a three-point `.dc` of
the gap finds where outp - outn crosses 0 (a quadratic), and with the input servo off a
three-point `.dc` of the input gives A1 as the slope (0.01 uV apart); and Pelgrom on the sigma:
the kit's VT mismatch terms at M5's and M7's drawn sizes with gm7/gm5 and A1 the samples' means
(tolerance 3/sqrt(2(n - 1)) + 5 %: 12 % apart at ecg-lead). About 25 s for 40 samples (each
`.dc` point of this circuit takes ~60 ms of gmin stepping in the kit's hsa mode).

**The power-up** (`::wuchop::corebench::powerup_deck`, its own process beside each core deck,
`core-<pair>.<reading>.pu/`): core + PTAT from 0 V (`uic`), the supply, vocm and the input common
mode ramped in 1 us, 10 us, 100 us and 1 ms (one copy of the circuit a ramp, one transient, 3 ms),
Cin, Cfb and CL as in the closed loop, the inputs' DC path a 300 kohm bench resistor to the ramped
common mode (the CCIA's pseudo-resistors take seconds). The figure is the slowest copy's time,
after its ramp ended, from which the supply current stays within 1 % of the `.op` value to the
end; a copy that never settles, whose nodes leave the rails by more than a junction's drop (0.6
V: a spurious solution), or whose start-up kick still carries over 1 % of a branch at the `.op`,
counts the whole run. Gear at reltol 1e-4: at the default 1e-3, and at any time step down to 0.2
us, gear's error control stepped over the issue-15 PTAT's relaxation and damped it away (settled
in 70 us), where reltol 1e-4 (or trtol 1) shows it firing at 4..83 uA to the end. The second
measurement runs the same ramps at half the time step with trtol 1. Measured: 220 / 362 / 140 us
at tt / ss / ff (the PTAT itself, its output current, settles in 37 / 62 / 32 us; then the core
slews its Miller capacitors on the second stage's 125 nA), against 500 us.

## Kit truth: `make kitcheck` (`wuchop kitcheck`, `lib/wuchop/kit.tcl`)

The corners are the silicon's, not the simulator's. Two things the kit's ngspice models leave out
are put back in the benches (never in `$PDK_ROOT`), and a check holds them.

**The resistor's temperature coefficient and noise.** The body of `sky130_fd_pr__res_xhigh_po`
(Rm; R1 of the PTAT until issue 16) is a voltage-dependent expression resistor in the combined library; ngspice
runs it as a behavioural source, which drops its `.model resbody` card's TC and its thermal noise
(only the ~90 ohm heads keep theirs). A lone 0.69 x 40 um strip in ngspice alone: 126,175 /
126,180 / 126,167 ohm at -40 / 27 / 85 C. Every simulated netlist is made temperature-true
(`::wuchop::kit::temperature_true`; the schematic and the LVS netlist stay as drawn):
- the body's length becomes L0 + (L - L0) k, with L0 read from the model's own equation, so the
  body scales by k = 1 + tc1 (T - tnom) + tc2 (T - tnom)^2, a deck parameter that each deck sets
  for its temperature (`.param`) and again for each later temperature (`alterparam`, `reset`,
  `option temp`: the tt run's drift `.op`s at -40 and 85 C);
- a noise-only element adds the body's 4kTR: a resistor of the body's value, shorted by a 0 V
  source whose current a CCCS puts across the strip with the gain Rb/(Rb + Rh) (the Norton form of
  the body's noise through the heads). It adds nothing at DC or in any `.ac`.

The TC has two readings in the kit, and they bound the truth: `card`, the combined library's own
card, tc1 = -1.47e-3 - 5e-7 rs at the corner's sheet resistance rs (-2.47e-3 at 2000 ohm/sq,
-2.62e-3 at the high corner, -2.32e-3 at the low), tc2 2.7e-6, tnom 25 C; and `ref`, the kit's
libs.ref model (what `libs.tech/ngspice` loads), tc1 -1.47e-3, tc2 2.7e-6 on its body instance.
Both are read from the kit's files, not typed. Every core run is simulated at both, and every row
is held at the worse of the two.

`sky130_fd_pr__res_high_po` (R1 of the PTAT since issue 16) is the other kind (`kind native` in
`::wuchop::kit::resistors`): its body and head are plain model resistors (rsh l/w), whose card's
TC (+0.514e-3, tc2 1.22e-6, tnom 30 C) and 4kTR ngspice applies itself; its libs.ref card names
the same values (`tc1rpolybody`, set in `libs.tech/ngspice`). The benches leave it as drawn, and
the kit check holds ngspice's run to the card (heads + body x the card's factor, from the kit's
own rsh and the strip's weff and leff): a lone 0.35 x 40 um strip is 39,619 / 40,761 / 42,104 ohm
at -40 / 27 / 85 C, as the card says to 1e-6.

**Corner pairs.** The combined library's tt/ss/ff/sf/fs sections load nominal R and C; only
ll/hh/hl/lh move them, with tt MOS. A corner pair is a MOS section with the R and C corners of
another: its model file (`build/<run>/models/<section>+r<R>+c<C>.spice`) is the MOS section's
lines with the res, cap and rescap `.include` lines of the section that has those corners, every
file the kit's own. The spec tables declare the pairs with their reasons:

| run | MOS | R | C | temperature | why |
|---|---|---|---|---|---|
| tt | tt | nom | nom | 27 C | typical; its drift `.op`s at -40 and 85 C with each reading's TC |
| ss | ss | high (2300 ohm/sq) | high (MiM 2.23 fF/um2, +95 nm a side) | -40 C | the least current, gm1 and bandwidth: R1 high and higher still cold by its TC, Cm high |
| ff | ff | low (1700 ohm/sq) | low (MiM 1.78 fF/um2, -95 nm a side) | 85 C | the most current, the least phase margin: R1 low and lower still hot, Cm low |

**The kit check** runs with the tables (`make gmid` depends on it): for every kit resistor the
cell writer can draw (`res_xhigh_po`, `res_high_po`), lone strips of each width the gm/ID tables
measure (0.35, 0.69, 1.41 um; 0.35, 0.69 um) at 10 and 40 um, at each corner pair and each
reading, as the flow simulates them (the same netlist transform, `.param` at 27 C and
`alterparam` at -40 and 85 C), against the kit alone and the card. It fails when a strip is off
its reading's R by more than 0.5 % or its noise off 4kTR by more than 1 %. Measured: 180 rows (10
strips, 3 temperatures, 3 pairs, 2 readings), worst R error 0.0007 %, worst noise error 0.08 %.
The xhigh_po 0.69 x 40 um strip at the nominal pair:

| T | kit alone (ohm) | flow, card (ohm) | flow, ref (ohm) | noise, card (nV/rtHz) |
|---|---|---|---|---|
| -40 C | 126,175 | 147,841 | 139,652 | 43.63 |
| 27 C | 126,180 | 125,559 | 125,811 | 45.62 |
| 85 C | 126,167 | 108,719 | 116,279 | 46.37 |

With the TC left out (`wuchop kitcheck -fault notc`, the planted fault) every xhigh_po strip fails
at -40 and 85 C at every pair (36 rows; high_po's TC is ngspice's own and stays). Its limits are held at their edges on a synthetic log (the last
value inside passes, the next one past fails, above and below, for R and for noise), and the TC
law is ngspice's own (a kit-free resistor with each reading's card, at -40, 27 and 85 C, within
2e-5 of `::wuchop::kit::factor`). The MiM's model (`cap_mim_m3_1`) declares no TC (its capacitor
element has none), so nothing is dropped there; its C corners move it by about +-11 % (the pairs
above).

**MiM mismatch** (issue 17). The `_mm` sections draw each `cap_mim_m3_1`'s mismatch as
sw_mm_cmim/sqrt(wc lc mult) relative (wc = W + dw; sw_mm_cmim, dw read from the kit,
`::wuchop::kit::mim_sigma`), and ngspice's `m=` multiplies a unit without dividing its draw: an
array of n units must carry `mult=n`. The kit's xschem symbol writes `MF=` and `m=` only, so the
cell writer gives every MiM instance its own `format=` (the symbol's, read at run time, with
`mult=@MF` appended; xschem 3.4 honours an instance's format for the simulation netlist and keeps
the symbol's `lvs_format` for LVS, where the kit's netgen setup deletes a MiM's mult anyway); the
netlist check holds `mult=` in the simulation form. `tests/test_mim.tcl` holds every MiM role's
sigma to that law in a 1000-sample `tt_mm` Monte Carlo (seed 17), within 4/sqrt(2(n-1)) = 8.9 %:
Cin (100 x 7.5 um) 6.21e-5 against 6.14e-5, Cfb 6.24e-4 against 6.14e-4, CM (19 x 25 um) 4.25e-5
against 4.29e-5, Cin/Cfb 6.28e-4 against 6.17e-4. Without `mult=` (the planted fault) Cin's sigma
is 10.1x the law and the ratio's 1.44x.

## gm/ID tables: `make gmid`

One ngspice process, one model load, per kit section and temperature: the core table's corners
(tt 27, ss -40, ff 85 C), which the sizer reads, and tt at -40 and 85 C and sf and fs at 27 C for
the designer (the bias over temperature is held by simulation); `make gmid` runs them at once, as
many as `nproc`. Each table (`build/<run>/gmid/<section>_<temp>.tcl`, a Tcl
dict) holds, for nfet_01v8 and pfet_01v8, every L of 0.15 0.18 0.25 0.35 0.5 0.6 0.7 1 1.4 2 2.8
4 5.6 8 11 16 20 um, finger W of 1 2 4 8 um, VDS of 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 0.9 1.1
1.3 V (50 mV steps through the saturation knee, issue 17) and VGS from 0 to 1.8 V in 91 points: ID,
gm, gds, Cgg, Cdd, the gate-drain Cgd (BSIM4's intrinsic `cgd` and the overlap `cgdo`: ngspice's
`cgd` leaves the overlap out; their sum agreed with an AC gate-drain measurement within 0.1 %),
VDSAT, VTH (so gm/ID, ID/W, gm/gds, fT and Cgg/W), and the gate-referred noise at 10 Hz, 1 kHz and
fchop (flicker) and the white density, from ngspice's per-device noise summary (BSIM4's `1overf`
and channel `id` terms) over gm^2, at every third VGS point and at the VDS of `noise_vds` (0.15
0.2 0.5 0.9 1.3 V: a noise point costs ~20 .dc points and noise moves slowly with VDS). The pfets'
gates follow the nfets' inverted (one sweep serves both kinds). A swept device has 4 fingers (at the skewed corners a finger's current depends on how many
fingers share its device: 1 um fingers at ss carry 3.44 uA alone, 3.68 uA each in 8). The same run
measures `res_xhigh_po` strips (0.35, 0.69, 1.41 um wide) and MiM squares (4 to 30 um). The tables
are MOS tables: each is swept at a corner's MOS section and temperature with the section's own
(nominal) R and C, and its strips are ngspice's (the body's TC left out). The sizer reads strips
and squares from the nominal table alone, at 27 C, where the card's TC moves R by -0.5 %: inside
the closing loop's 2 % trim of R1; the corner pairs and the TC are held by the core's benches.

The lookup (`::wuchop::gmid::point`) interpolates linearly in VDS, except gds, read as log(gds)
on the cubic through the four grid points around VDS (gds falls up to 30x across the saturation
knee, VDSAT to ~3 VDSAT: on the old 0.2/0.5/0.9/1.3 V grid, linear in VDS, gm/gds was off by up to
+1061 % between the points; on a 25 mV reference sweep of all seven sets the new lookup is within
3.9 %, log(gds) linear between 50 mV points 9.6 %), as a power law in L and linearly in VGS along
gm/ID (or current density); noise on its own coarse VDS bracket; it refuses anything outside the
table with the table, what was asked and the range. After each sweep, 7 nfet and 8 pfet devices
sized from the table (several fingers, L and VDS between the grid's values, strong to weak
inversion, half of them in the knee, the issue's two among them: an ss pfet 14 x 1 um / 2 um at
0.4 V and gm/ID 8, +524 % before, and a tt pfet 4 x 2 um / 1.7 um at 0.3 V) are simulated alone;
their ID, gm and VDSAT must be what the table promised within 5 % and their gm/gds within 10 %
(`check_gds_tol`). Worst over the seven tables: ID 2.0 %, gm 1.4 %, VDSAT 0.8 %, gm/gds 6.4 % (ss,
pfet 8 x 8 um / 4.5 um at 0.175 V); the issue's two cases +0.55 % and +0.46 %. On ~600 random
off-grid points a table (L 0.5-20 um, gm/ID 5-20, half in the knee) gm/gds went from over 10 % at
~340 points to none past 10.2 %. Between grid lengths the kit's pfet gds is not monotonic in the
4-8 um bin at |VDS| >= 0.5 V (up to 39 % between L 4 and 5.6); the sizer reads grid lengths only.

Time of the whole set (seven tables with their checks), measured on this kind of machine: 64-70 s
on 2 cores (`taskset -c 0,1 make gmid NPROC=2`; 54 s before issue 17's finer grid, measured the
same day), each table ~13.5 s alone; a table is ~21 MB (loads in 0.45 s).

`tests/cases/gmid/tt_27.tcl` is a committed slice of the tt 27 C table: exactly the curves the
sizer (nominal table only) and the cross-check read (`wuchop gmid-fixture` writes it), so the
tests size without a sweep; sized from it and from the full tt table alone, the design is the same
key by key (a test holds this). The planted fault `::wuchop::gmid::interp coarse` reads the table
as before issue 17 (only the coarse VDS points, gds linear across the knee): the extended check
fails, the issue's two cases among its failures.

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

At ecg-lead every pair agrees: for example the UGF hand model is 1.0 to 1.2 % above the `.ac`
crossing at every run, the hand noise formula within 0.03 %, and the `.dc` offsets differ from
the servo's by the servo's own residual (0.04 uV at tt). The ota1 bench's `.op` runs at reltol
1e-5 and vntol 1e-8, written in the netlist (the MC's `mc_source` reloads it for every sample),
and its servo at 1e-8 S (DC gain 1e4; 1e-7 S lost the `.op` at ff): at ngspice's defaults and 1e-9
S the `.op` and the servo left 1.6 and 0.35 uV at the input, as large as ota1's 1.0 uV offset at
ss, and a doubled offset passed its cross-check.

The core's figures (`spec/core.tcl`) carry their second measurements in their own results: each
was measured by a second analysis in the same run (above, "The core's benches"), and `wuchop
xcheck` holds each pair to the core's tolerances (`::wuchop::corebench::tol`, each with its
reason): gm1, gm2 0.2 %; loop gain 0.05 dB; the differential PM 0.3 deg (series injection) and
0.5 deg (hand formula); the CMFB PM 0.3 deg (closed-loop inversion); the chopped noise 1 % (closed
form); supply current 0.1 %; the output common mode 0.1 mV; the saturation margin 0.5 mV; the
bandwidth 2 %; gm1 over temperature 0.02 %-points; every residual offset sample 0.05 uV (.dc),
their sigma 1 % (.dc) and 3/sqrt(2(n - 1)) + 5 % (Pelgrom). At ecg-lead all 132 pairs (ota1 and
core) agree. Tests plant a doubled PM, a doubled
gm1, a sign-flipped output common mode, a doubled chopped noise, the whole-spectrum fold in its
place, a doubled loop gain, a doubled drift, the best device's margin for the worst, every
residual sample sign-flipped and a doubled residual sigma: each fails its pair and nothing else.

## The ripple model

`wuchop ripple` gives, for any CCIA design, the regime and the peak-to-peak output ripple.
Every option takes an SI prefix and, optionally, its unit (`50p`, `50pF`, `1.2Meg`, `1.2Mohm`):

```sh
tclsh bin/wuchop ripple -gm1 84.17u -cm 50p -cin 10p -cfb 100f -fchop 20k -vos 8m \
                        -gm2 40u -cl 4.5p -ro1 10Meg -ro2 10Meg        # or: -config MACRO.cfg
```

It prints one `key value` line each, in SI units:
- `tau` is (Cm/gm1)(1 + (Cin + Cp)/Cfb) (eq 5), `tcp` is 1/(2 fchop) (eq 6), and `ratio` is tau/tcp.
- `regime` is triangular, rc-settling or square.
- `tri`, `rc`, `sq` and `step` are eqs 8, 10, 11 and 13 as the paper writes them.
- `closed` is the regime's closed form with the step included.
- `exact` is the periodic steady state of the full linear model.
- `valid` is 1 when the closed form can be trusted.
- `stepflag` is 1 when the step exceeds 5 % of the ripple.
- `tau2`, `lag`, `gain`, `esterr` and `k` are the terms of the validity estimate.

The header of `lib/wuchop/ripple.tcl` writes down each of the following:
- **Step plus settling.** This combination is derived in the code. The settling ripple is
  taken with tau(1+k) and scaled by 1/(1+k), plus |step|, where k = gm1 (Rm - 1/gm2) Cfb/(Cin + Cfb + Cp).
- **Regime bounds.** A form is used while it stays within 3 % of eq 10: triangular at
  tau/Tcp >= 1.66, square at tau/Tcp <= 0.237.
- **Validity.** The estimate covers the second stage's lag CL'/gm2 against Tcp, the finite loop
  gain and the form's own error. The closed form is valid when that estimate is 4 % or less.
- **Exact model.** It is a matrix exponential over one half period, solved for the
  antiperiodic steady state, with no time stepping.

The macromodel benches found one effect the paper leaves out. At each chop event the feedback
chopper swaps the charged Cfb plates between the outputs, so the output steps by
(CL - c)/(CL + c), where c = Cfb(1 - beta). That is 4.3 % with CL = 4.5 pF. The exact model
includes it and agrees with ngspice to 0.01 %.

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

The plots compare the simulated ripple with the exact model over the last two periods. The two
curves lie on top of each other; each title gives the three figures.

![triangular](docs/ripple-triangular.png) ![rc-settling](docs/ripple-rc-settling.png)
![square](docs/ripple-square.png) ![step](docs/ripple-step.png)
![prototype](docs/ripple-proto.png)

## The layout

The layout has four device rows:
- the bias diode and the tail (a mirror of it, the same 1 um finger), in their own n-tap ring;
- the input pair, a row of single fingers in ABBA order (common centroid for nf a multiple of 4),
  with dummies at both ends and an n-tap guard ring to vdd. The guard check holds the ring
  closed (a flood fill from each gate) and on vdd alone (Magic's `getnode` on every tap).
  Above the pair, the input tracks run vdd, inp, inn, vdd-shield, so both inputs have the
  same neighbours;
- the nfet mirror load, inside a p-tap ring to vss.

Routing uses li, m1, m2 and m3. The pins are m2 ports, in the order vdd vss inp inn out ibias.

## Planted faults (tests/test_faults.tcl, test_gates_drc.tcl, test_gates_lvs.tcl, test_spec.tcl, test_kit.tcl, test_flow.tcl, test_size.tcl, test_noise.tcl, test_gmid.tcl, test_mim.tcl, test_xcheck.tcl)

Each fault is applied to a copy in its own run folder, never to the sources. Each test passes
only if the gate catches its fault. The gates are also held at their limits: one manufacturing
grid step (5 nm) under a rule fails with that rule's name, and exactly at the rule passes (the
`-at` faults, controls with 0 errors); one step past a tolerance fails and the last step inside passes (the `-in` faults). Rule values come from the rules dict in `mag/ota1.tcl`.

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
| input pair at a quarter width (the brief's fault) | derived design, `ota1.pair.w` / 4 | spec: ota1 noise_10, offset_sigma; core noise (chopped, 10 Hz) at tt |
| an extra stub on inp only | `-fault inpstub` (m2 stub, `-stub UM`, default 40 um) | PEX input balance; stubs sized for 1.2x the limit fail and 0.8x pass |
| input balance at its limit | synthetic netlists: mismatch at the limit, and 1 aF past | at passes, past fails (relative and 0.5 fF floor) |
| guard ring removed | `-fault noguard` | guard ring check (and DRC) |
| a gap of one contact pitch in the guard ring | `-fault guardgap` (0.34 um of tap cut across the ring) | guard ring check, naming the gap |
| guard ring on the wrong net | `-fault guardnet` (the ring's strap moved to the inp track) | guard ring check: found {inp vdd}, expected vdd |
| a design value past a limit | derived design, ibias 1.5 x the sized 0.5 uA | spec: ota1 supply_current |
| noise target halved (issue 7) | derived configuration: the sizer gives a pair over twice as wide and fails the budget; the old design simulated against the halved target | sizer (over the budget); core noise row |
| CL doubled at the old gm2 (issue 7) | the core's benches at 9 pF | core pm_cm (the CMFB loop) at the hot pair |
| the card's TC left out of the temperature runs (issue 15) | `wuchop kitcheck -fault notc` (body factor 1 at every temperature) | kit check: every strip at -40 and 85 C at every pair |
| the kit check's limits (0.5 % R, 1 % noise) | synthetic logs: the last value inside and the next past, above and below | at passes, past fails |
| nominal resistors at an extreme corner (issue 15) | a copy of the cold pair's deck loading the kit's own ss section | deck read-back: "loads res 'nom', declared 'high'" |
| the TC left out, the other reading's factor, a strip not temperature-true, the drift `.op`s at the 27 C factor | copies of the decks the flow ran, each with one edit | deck read-back, naming the factor the reading gives or the strips |
| a corner pair the kit lacks, R without C, an unknown R corner or TC reading | model files asked for them; spec table copies | kit and spec loader errors naming what the kit has |
| a row failing at a run its unmet entry does not name | checker on generated results | FAIL there, unmet at the named runs; met at its runs: "remove it" |
| PTAT resistor at a quarter (issue 7; issue 16's R1, `res_high_po`) | derived design, `ptat.r.l` / 4 | core gm1 at -40, 27 and 85 C (ibias ~3.7x) |
| today's bias at the hot pair (issue 16) | the issue-15 core and PTAT netlists as wuchop wrote them (`tests/cases/bias/`, R1 in `res_xhigh_po`) in place of the design's, temperature-true at ff + low R/C, 85 C | core supply_current (10.07 uA against 8) |
| today's PTAT after a 1 us supply ramp (issue 16) | the same netlists, power-up at tt with the 1 us ramp to 0.6 ms | core powerup (still relaxing: never settles) and bias_pm (46 deg) |
| a start-up that keeps firing (issue 16) | derived design: the hold MXD at 4 / 0.5 um overpowers the release MSX | core powerup (latched on: the supply 17 uA against the .op's 4.8) |
| a power-up that ran otherwise (issue 16) | copies of the power-up decks: a ramp changed, the length changed, the transients started from the .op | deck read-back, naming the ramps, the length or uic |
| a gm/ID table point outside the table | L 30 um, VDS 1.5 V, W 3 um, gm/ID 60 and 0.5, a curve not in the fixture | lookup error naming the table and the range |
| a wrong gm/ID table | the tt table's promises simulated at ss -40 C | the table cross-check (5 %); its limit held at and past on both sides |
| missing or stale tables, a missing, stale or broken design | removed folder, fchop changed, the configuration changed after sizing, off-grid, odd fingers, wrong unit, out of range | sizer and design reader, naming the file and key |
| a wrong size or a lost pin in the netlist | edited netlist copy | schematic netlist check |
| malformed configurations | `tests/cases/bad-*.cfg` (13 cases) | config reader |
| every limit of the spec tables, each side (min, max, abs) | value at the limit and one least step past (`spec::next_after`), generated from the tables (the core's read from the sized design) | spec checker: pass at, FAIL (stretch: miss) past |
| a figure below its floor, NaN or infinite | generated for every row | spec checker: FAIL even if listed unmet |
| a stale or missing result | another configuration, a changed layout, no post run | spec checker: missing |
| a listed row that is met | unmet list copy | spec step fails: "met, remove it from the list" |
| a test that returns early or asserts nothing | inner test file in a run folder | the harness (`tests/test_harness.tcl`) |
| unknown or missing kit | `tests/cases/nokit-sky130b.cfg`, `PDK_ROOT` unset | `nokit: <name>` |
| today's second stage (issue 17) | derived design: every pfet mirror back on 1 um / 2 um fingers and the second stage's nfet on 1 um / 8 um, the finger counts kept | core residual_sigma (~11 uV against 5) and residual_offset (samples past 20 uV) over the 40-run MC |
| the whole static spectrum folded (the recipe before issue 17) | a pre-chopper spectrum and a second stage's rising tail; the core's noise_chop replaced by its whole fold | the cut-off test (k 15 against k 199 moves > 10 %, the split < 0.5 %); xcheck: noise_chop's closed form |
| gds linear across the saturation knee (issue 17) | `::wuchop::gmid::interp coarse`: the table read on the old 0.2/0.5/0.9/1.3 V points | the table check's gm/gds (10 %), the issue's two cases among its failures; the limit held at and past on both sides |
| a MiM array netlisted without mult= (issue 17) | a copy of the test cell's simulation netlist, mult= dropped from every MiM line | MiM mismatch MC: Cin's sigma 10.1x the kit's law, CM's 4.3x, Cin/Cfb 1.44x (single units unchanged); the netlist check names mult |
| a doubled chopped noise, every residual sample sign-flipped, a doubled residual sigma (issue 17) | copies of the flow's core results | xcheck: that pair alone fails |

The tolerance cases are derived, not typed: the tolerance is read from the kit's netgen setup
(`tolerance {w 0.01} {l 0.01}` for the MOS devices) and the sizes from the configuration.
netgen compares the merged total W of parallel fingers and refuses a property when
2 |a - b| / (a + b) exceeds the tolerance, so the edges are not symmetric: 8.08 um passes and
7.92 um fails against 8 um. Because netgen merges fingers (7 fingers of 10 um and one of 10.8 um
still match W = 80) and ignores nf, the `lvs` step also groups the extracted transistors into
the devices of the one device list and checks each device's finger count and each finger's
W and L against the schematic's nf, W/nf and L, within the same tolerance.

## Files

```
bin/wuchop            command line (one step a call)
lib/wuchop/           the Tcl package: util, schema (the one config schema), config, kit (the
                      kit's folders, corner pairs, its parameters read from its files, the
                      temperature-true netlist, the kit check),
                      xschem (schematic writer: ota1's device list and the generic cell writer),
                      sim (benches, MC), spec (tables and checker), noise (chopped noise: the
                      devices before the demodulating chopper folded, those after it at 10 Hz, from a
                      static spectrum), layout (Magic/netgen driver), cli, linalg,
                      ripple (the ripple model), macro (its macromodel benches and sweeps),
                      xcheck (every figure measured a second time), gmid (the gm/ID tables and
                      their lookup), design (the sized design file and its role table), size
                      (the sizer and its closing loop), core (the core and PTAT cells: device
                      lists, netlists, runs), corebench (the core's benches and their parser)
mag/ota1.tcl          the Magic layout generator (rules dict, box helpers)
configs/*.cfg         per-chip configurations: targets (key value, read in a safe interpreter)
spec/ecg-lead.tcl     the brief's table for the ecg-lead CCIA (binding and stretch rows)
spec/core.tcl         the sized core's sub-block table (limits from the configuration and design)
spec/ota1.tcl         the ota1 sub-block table; each table declares its run conditions
spec/unmet.txt        the one unmet list (TABLE/ROW reason, or TABLE/ROW@RUN,RUN reason)
tests/                run.tcl, harness, test_*.tcl; tests/cases/ inputs the project writes
                      (ripple: the sweeps' configurations and decks; gmid: the tt table slice;
                      corebench: hand netlists of the core and the PTAT for the bench's tests)
docs/                 layout picture, ripple.md and the ripple plots
tools/                set-up (setup.sh: Debian packages, then the tool check), layout picture
build/                every run's output (ignored by git: gm/ID tables, designs, GDS, .ext,
                      PEX netlists, logs, raw)
```
