# wuchop

wuchop sizes and generates capacitively-coupled chopper instrumentation amplifiers (CCIA) on
SKY130. It is written in Tcl and drives ngspice 45, xschem 3.4, Magic 8.3 and netgen against
`$PDK_ROOT/sky130A`, with models from `libs.tech/combined/sky130.lib.spice`. The brief is in
`../shared/reference/brief.txt` and the working rules are in `DEVELOPERS.md`.

**Status: the spine and the ripple model.** One cell, `ota1`, goes through every sign-off gate.
`ota1` is the first stage of the ecg-lead two-stage Miller core, and the gates run from
configuration to post-layout. The ripple model (brief requirement 1) is code, `wuchop ripple`,
proven against ngspice on a linear macromodel over the brief's three sweeps (below). Later
issues widen this: the full CCIA, gm/ID sizing and the hand-over views.

## Set-up and the two commands

The `chip` machine kind already has every EDA tool and the kit. You need `tclsh` 8.6, ngspice,
xschem, magic, netgen, `$PDK_ROOT/sky130A`, for the ripple plots Debian's `gnuplot-nox` (ngspice's
`gnuplot` command calls it), and for `make png`, KLayout's Python. `.ci/run` installs
`gnuplot-nox` with apt-get when it is missing. `make tools` checks all of these and names anything
missing. A missing kit is reported as `nokit: sky130A`.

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
| `make xcheck` | every figure of the spec table, in every run, measured a second time by another analysis (below) | each pair within its written tolerance; a row without a second method fails |
| `make spec` | holds every figure against `spec/ota1.tcl` and prints the table and the unmet list | a failing row not in `spec/unmet.txt` |
| `make png` | a picture of the layout (KLayout) | - |
| `make ripple` | the ripple model against the macromodel: 22 ngspice transients (three sweeps and the paper's prototype) | closed forms within 5 % where valid, exact model within 2 %, the paper's trends |
| `make ripple-docs` | the same, and rewrites `docs/ripple.md`, `docs/ripple-*.png` and the tables below | as `make ripple` |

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
the servo's by the servo's own residual (0.35 uV at tt).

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
                      spec (checker), layout (Magic/netgen driver), cli, linalg,
                      ripple (the ripple model), macro (its macromodel benches and sweeps),
                      xcheck (every figure measured a second time)
mag/ota1.tcl          the Magic layout generator (rules dict, box helpers)
configs/*.cfg         per-chip configurations (key value, read in a safe interpreter)
spec/ota1.tcl         the ota1 spec table;  spec/unmet.txt  the unmet list
tests/                run.tcl, harness, test_*.tcl; tests/cases/ inputs the project writes
                      (tests/cases/ripple: the sweeps' configurations and decks)
docs/                 layout picture, ripple.md and the ripple plots
tools/                set-up check, layout picture
build/                every run's output (ignored by git: GDS, .ext, PEX netlists, logs, raw)
```
