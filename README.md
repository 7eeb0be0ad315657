# wuchop

wuchop sizes and generates capacitively-coupled chopper instrumentation amplifiers (CCIA) on
SKY130. It is written in Tcl and drives ngspice 45, xschem 3.4, Magic 8.3 and netgen against
`$PDK_ROOT/sky130A`, with models from `libs.tech/combined/sky130.lib.spice`. The brief is in
`../shared/reference/brief.txt` and the working rules are in `DEVELOPERS.md`.

**Status: the spine.** One cell, `ota1`, goes through every sign-off gate. `ota1` is the first
stage of the ecg-lead two-stage Miller core, and the gates run from configuration to
post-layout. Later issues widen this spine: the full CCIA, the ripple model, gm/ID sizing and the
hand-over views.

## Set-up and the two commands

The `chip` machine kind already has every tool and the kit; nothing else is installed. You need
`tclsh` 8.6, ngspice, xschem, magic, netgen, `$PDK_ROOT/sky130A`, and for `make png`, KLayout's
Python. `make tools` checks all of these and names anything missing. A missing kit is reported as
`nokit: sky130A`.

```sh
make          # main job: ota1 of configs/ecg-lead.cfg through every gate, then the spec table
make test     # the tests (what CI runs: .ci/run); ends with "N passed, N failed"
```

`make` runs the following, in order. Each is a target of its own, and each fails the run on a
miss:

| target | what it does | gate |
|---|---|---|
| `make check` | reads `configs/ecg-lead.cfg` against the schema | any bad key, unit or value: error naming the file, the key and what was expected |
| `make sch` | writes `ota1.sch`; xschem netlists it in batch (`lvs_netlist 1`) | subckt, six pins and device sizes as configured |
| `make sim` | xschem bench `tb_ota1.sch`; ngspice at tt 27 C, ss -40 C, ff 85 C (one model load per corner) plus the 40-run `tt_mm` mismatch MC (seed 42) | - |
| `make layout` | `mag/ota1.tcl` draws ota1 in Magic | - |
| `make drc` | the kit's full deck, `drc(full)`, plus a guard-ring check | 0 errors; ring closed around the pair |
| `make lvs` | Magic extraction vs the xschem netlist in netgen | "Circuits match uniquely", no property errors, six pins |
| `make pex` | extraction with parasitic C (`cthresh 0`) | ngspice `.op` check |
| `make postsim` | the tt benches on the PEX netlist | - |
| `make spec` | holds every figure against `spec/ota1.tcl` and prints the table and the unmet list | a failing row not in `spec/unmet.txt` |
| `make png` | a picture of the layout (KLayout) | - |

Options:
- `CONFIG=configs/X.cfg` runs another chip.
- `RUN=name` writes into `build/name/` instead of `build/<chip>/`. Every run has its own folder, so
  several `make RUN=...` jobs can run at once.
- A single step runs directly: `tclsh bin/wuchop STEP -config FILE -run JOB`. Run `bin/wuchop` with
  no arguments for the list of steps.

## ota1 summary (ecg-lead, 1.8 V)

The figures below come from `make`. The runs are tt, ss -40 C and ff 85 C, a 40-run MC
(`tt_mm`, seed 42), and post-layout at tt with extracted C. `build/ecg-lead/results/summary.md`
writes this table anew on every run.

| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
|---|---|---|---|---|---|---|---|---|---|
| supply_current (uA) | ngspice | tt, ss, ff, post | 4.5 | 4.941 | - | 4.943 | 5.5 | 4.946 | Pass |
| dc_gain (dB) | ngspice | tt, ss, ff, post | 50 | 53.45 | - | 55.05 | - | 56.41 | Pass |
| ugf (MHz), CL 2 pF | ngspice | tt, ss, ff, post | 1.2 | 1.934 | - | 2.214 | - | 2.738 | Pass |
| noise_10 (nV/rtHz) | ngspice | tt, ss, ff, post | - | 538.6 | - | 611.4 | 830 | 658.8 | Pass |
| noise_1k (nV/rtHz) | ngspice | tt, ss, ff, post | - | 74.53 | - | 85.97 | 120 | 94.25 | Pass |
| noise_10k (nV/rtHz) | ngspice | tt, ss, ff, post | - | 38.1 | - | 46.49 | 67 | 53.5 | Pass |
| offset (uV), systematic | ngspice | tt, ss, ff, post | - | -5.858 | - | -4.231 | abs 50 | -3.224 | Pass |
| offset_mean (uV) | ngspice | mc | - | 147.6 | - | - | abs 290 | 147.6 | Pass |
| offset_sigma (uV) | ngspice | mc | - | 461.3 | - | - | 750 | 461.3 | Pass |
| sat_margin (mV) | ngspice | tt, ss, ff | 100 | 249.7 | - | 337.4 | - | 364.2 | Pass |

Layout results:
- DRC: 0 errors on `drc(full)`.
- LVS: "Circuits match uniquely", with no property errors.
- Size: 88.2 x 33.8 um (2986 um2).
- Input balance after extraction: C(inp) 42.76 fF and C(inn) 42.66 fF, a mismatch of 0.10 fF
  (0.23 %) against a 1.07 fF limit (max(2.5 %, 0.5 fF)). The `pex` step checks this, and it
  must be rechecked once Cin is sized.

Each limit has a one-line hand-analysis reason in `spec/ota1.tcl`, and the brief figure it serves
is printed beside the table. The unmet list is `spec/unmet.txt`. It is empty, and it is printed
on every run.

![ota1 layout](docs/ota1-layout.png)

## The layout

The layout has four device rows:
- the bias diode and the 4:1 tail, in their own n-tap ring;
- the input pair, a row of single fingers in ABBA order (common centroid for nf a multiple of 4),
  with dummies at both ends and an n-tap guard ring to vdd. Above the pair, the input tracks run
  vdd, inp, inn, vdd-shield, so both inputs have the same neighbours;
- the nfet mirror load, inside a p-tap ring to vss.

Routing uses li, m1, m2 and m3. The pins are m2 ports, in the order vdd vss inp inn out ibias.

## Planted faults (tests/test_faults.tcl)

Each fault is applied to a copy in its own run folder, never to the sources. Each test passes
only if the gate catches its fault:

| fault | how it is planted | caught by |
|---|---|---|
| a net opened in the layout | `wuchop layout -fault open` (m3 column of `out` cut) | LVS |
| a spacing cut below the rule | `-fault spacing` (met1 0.07 um from a strap) | DRC (met1.2) |
| input pair at a quarter width, layout | `-fault narrow` | LVS property error |
| input pair at a quarter width, config | derived config, `ota1.pair.w` / 4 | spec: noise_10, offset_sigma |
| an extra stub on inp only | `-fault inpstub` (40 um m2 stub) | PEX input balance |
| guard ring removed | `-fault noguard` | guard ring check (and DRC) |
| a configuration limit crossed | derived config, ibias 1.5 uA | spec: supply_current |
| a wrong size or a lost pin in the netlist | edited netlist copy | schematic netlist check |
| malformed configurations | `tests/cases/bad-*.cfg` (13 cases) | config reader |
| unknown or missing kit | `tests/cases/nokit-sky130b.cfg`, `PDK_ROOT` unset | `nokit: <name>` |

## Files

```
bin/wuchop            command line (one step a call)
lib/wuchop/           the Tcl package: util, schema (the one config schema), config, kit,
                      xschem (schematic writer, ota1 device list), sim (benches, corners, MC),
                      spec (checker), layout (Magic/netgen driver), cli
mag/ota1.tcl          the Magic layout generator (rules dict, box helpers)
configs/*.cfg         per-chip configurations (key value, read in a safe interpreter)
spec/ota1.tcl         the ota1 spec table;  spec/unmet.txt  the unmet list
tests/                run.tcl, harness, test_*.tcl; tests/cases/ inputs the project writes
tools/                set-up check, layout picture
build/                every run's output (ignored by git: GDS, .ext, PEX netlists, logs, raw)
```
