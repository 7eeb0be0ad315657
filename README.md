# wuchop

wuchop sizes and generates capacitively-coupled chopper instrumentation amplifiers (CCIA) on
SKY130. It is written in Tcl and drives ngspice 45, xschem 3.4, Magic 8.3 and netgen against
`$PDK_ROOT/sky130A`, with models from `libs.tech/combined/sky130.lib.spice`. The brief is in
`../shared/reference/brief.txt` and the working rules are in `DEVELOPERS.md`.

**Status: the spine, the ripple model and the brief's table.** One cell, `ota1`, goes through
every sign-off gate, each shown to fail just past its limit.
`ota1` is the first stage of the ecg-lead two-stage Miller core, and the gates run from
configuration to post-layout. The ripple model (brief requirement 1) is code, `wuchop ripple`,
proven against ngspice on a linear macromodel over the brief's three sweeps (below). The brief's
table for the ecg-lead CCIA is the spec; none of its rows is measured yet, and all stand in the
unmet list. Later issues widen this: the full CCIA, gm/ID sizing and the hand-over views.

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
| `make sch` | writes `ota1.sch`; xschem netlists it in batch (`lvs_netlist 1`) | subckt, six pins and device sizes as configured |
| `make sim` | xschem bench `tb_ota1.sch`; ngspice at the corners `spec/ota1.tcl` declares (tt 27 C, ss -40 C, ff 85 C; one model load per corner) plus the 40-run `tt_mm` mismatch MC (seed 42) | a configuration whose supply, load or MC count and seed differ from the table's conditions |
| `make layout` | `mag/ota1.tcl` draws ota1 in Magic | - |
| `make drc` | the kit's full deck, `drc(full)`, plus a guard-ring check | 0 errors; ring closed around the pair and on the pair's bulk net (vdd) alone |
| `make lvs` | Magic extraction vs the xschem netlist in netgen, and a finger check on the extraction | "Circuits match uniquely", no property errors, each of the six pins matched to itself; every device with the schematic's nf fingers of W/nf by L |
| `make pex` | extraction with parasitic C (`cthresh 0`) | ngspice `.op` check |
| `make postsim` | the tt benches on the PEX netlist | - |
| `make xcheck` | every figure of the spec table, in every run, measured a second time by another analysis (below) | each pair within its written tolerance; a row without a second method fails |
| `make spec` | holds every figure against `spec/ota1.tcl` (the sub-block) and `spec/ecg-lead.tcl` (the brief's rows), prints both tables with the brief's figures and the unmet list | a failing or missing row not in `spec/unmet.txt`; a listed row that is met; any NaN or sub-floor figure |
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

`make spec` holds the figures against two tables, and `build/<chip>/results/summary.md` writes
both summaries anew on every run:
- `spec/ecg-lead.tcl`, the brief's table for the whole CCIA: every binding row (closed-loop gain,
  supply current, input noise at 10 Hz, residual offset over the Monte Carlo, CMRR at 50 Hz,
  ripple against the `wuchop ripple` prediction) and both stretch rows (bandwidth, area). Each row
  names its runs, says how it will be measured, and carries the brief's figure (`bmin`/`bmax`).
  At this first milestone every limit is confirmed at the brief's figure from hand analysis (the
  `reason` of each row). A later revision would be refused unless it says why and stays within a
  factor of 2 (6 dB, 10 degrees) of the brief's figure, which is printed beside it.
- `spec/ota1.tcl`, the sub-block table of the first stage, which is what the flow measures today.

Each table declares the conditions its runs are simulated at (`conditions`: supply, load, the
corners with their kit section and temperature, the MC's section, count and seed, post-layout).
`wuchop sim` takes its corners from there, refuses a configuration whose supply, load or MC count
and seed differ, and a test reads back from the decks that ran what they actually loaded.

The statuses:

| status | when | gates |
|---|---|---|
| pass | inside every limit (at the limit passes) | - |
| FAIL | past a limit; or below the row's physical `floor`, or NaN or infinite (a broken bench: fails even if listed unmet) | yes |
| missing | no result, no such figure, or a stale result (made from another configuration, at other conditions than the table declares, or a post-layout result whose netlist or layout changed since) | yes |
| unmet | a FAIL or missing of a row that `spec/unmet.txt` lists | no, but no release while the list holds a row |
| miss | a stretch row past its limit: printed | no |

`spec/unmet.txt` is the one list of rows not yet met, `TABLE/ROW reason`, and CI prints it. Today it
holds every ecg-lead row, because the transistor-level CCIA (issue 8) and its layout (issue 9) do
not exist yet. A listed row that is measured and passes in every run is reported as "met, remove it
from the list", and the run fails until it is removed.

**The noise row.** The brief asks for the 10 Hz input noise "from .noise with the choppers held
static". The header of `spec/ecg-lead.tcl` derives how: the output chopper multiplies the
amplifier's own noise by a square wave, so the density that lands at 10 Hz is
S_chop(10) = sum over odd k of (2/(pi k))^2 [S(k fchop - 10) + S(k fchop + 10)], read from the
static spectrum. The weights add to 1. The pair's 1/f noise leaves the band, and what stays is the
static density around fchop times a folding factor between 0.85 and 1. `lib/wuchop/noise.tcl`
computes this, and `tests/test_noise.tcl` holds it on spectra with known answers (white, 1/f plus
white against the zeta(3) closed form, a step spectrum).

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

### ota1 (sub-block), ecg-lead, 1.8 V

The runs are tt 27 C, ss -40 C and ff 85 C, a 40-run MC (`tt_mm`, seed 42), and post-layout at
tt with extracted C.

| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
|---|---|---|---|---|---|---|---|---|---|
| supply_current (uA) | ngspice | tt, ss, ff, post | 4.5 | 4.941 | - | 4.943 | 5.5 | 4.946 | Pass |
| dc_gain (dB) | ngspice | tt, ss, ff, post | 50 | 53.45 | - | 55.05 | - | 56.41 | Pass |
| ugf (MHz) | ngspice | tt, ss, ff, post | 1.2 | 1.934 | - | 2.214 | - | 2.738 | Pass |
| noise_10 (nV/rtHz) | ngspice | tt, ss, ff, post | - | 538.6 | - | 611.4 | 830 | 658.8 | Pass |
| noise_1k (nV/rtHz) | ngspice | tt, ss, ff, post | - | 74.53 | - | 85.97 | 120 | 94.25 | Pass |
| noise_10k (nV/rtHz) | ngspice | tt, ss, ff, post | - | 38.1 | - | 46.49 | 67 | 53.5 | Pass |
| offset (uV) | ngspice | tt, ss, ff, post | - | -5.858 | - | -4.231 | abs 50 | -3.224 | Pass |
| offset_mean (uV) | ngspice | mc | - | 147.6 | - | - | abs 290 | 147.6 | Pass |
| offset_sigma (uV) | ngspice | mc | - | 461.3 | - | - | 750 | 461.3 | Pass |
| sat_margin (mV) | ngspice | tt, ss, ff | 100 | 249.7 | - | 337.4 | - | 364.2 | Pass |

Layout results:
- DRC: 0 errors on `drc(full)`.
- LVS: "Circuits match uniquely", with no property errors; the finger check finds every device
  with its configured fingers.
- Size: 88.2 x 33.8 um (2986 um2).
- Input balance after extraction: C(inp) 42.76 fF and C(inn) 42.66 fF, a mismatch of 0.10 fF
  (0.23 %) against a 1.07 fF limit (max(2.5 %, 0.5 fF)). The `pex` step checks this, and it
  must be rechecked once Cin is sized.

Each limit has a one-line hand-analysis reason in its table.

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
  with dummies at both ends and an n-tap guard ring to vdd. The guard check holds the ring
  closed (a flood fill from each gate) and on vdd alone (Magic's `getnode` on every tap).
  Above the pair, the input tracks run vdd, inp, inn, vdd-shield, so both inputs have the
  same neighbours;
- the nfet mirror load, inside a p-tap ring to vss.

Routing uses li, m1, m2 and m3. The pins are m2 ports, in the order vdd vss inp inn out ibias.

## Planted faults (tests/test_faults.tcl, test_gates_drc.tcl, test_gates_lvs.tcl, test_spec.tcl)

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
| pair finger w one grid step past netgen's W tolerance, above and below | `-fault wplus`, `wminus` (10.105, 9.9 um for 10 um) | LVS property error on M1, M2 |
| pair L one grid step past netgen's L tolerance, above and below | `-fault lplus`, `lminus` (4.045, 3.96 um for 4 um) | LVS property error on M1, M2 |
| controls: the last grid step inside the W and L tolerance | `-fault wplus-in`, `wminus-in`, `lplus-in`, `lminus-in` (10.1, 9.905, 4.04, 3.965 um) | none: LVS must pass |
| pair nf doubled at half the finger w (same total W) | `-fault fingers` | LVS finger check (netgen matches) |
| inp shorted to inn | `-fault short` (metal2 bridge between the two input tracks) | LVS: pins shorted |
| inp and inn swapped | `-fault swap` (the two port labels exchanged) | LVS: pins crossed |
| input pair at a quarter width, config | derived config, `ota1.pair.w` / 4 | spec: noise_10, offset_sigma |
| an extra stub on inp only | `-fault inpstub` (m2 stub, `-stub UM`, default 40 um) | PEX input balance; stubs sized for 1.2x the limit fail and 0.8x pass |
| input balance at its limit | synthetic netlists: mismatch at the limit, and 1 aF past | at passes, past fails (relative and 0.5 fF floor) |
| guard ring removed | `-fault noguard` | guard ring check (and DRC) |
| a gap of one contact pitch in the guard ring | `-fault guardgap` (0.34 um of tap cut across the ring) | guard ring check, naming the gap |
| guard ring on the wrong net | `-fault guardnet` (the ring's strap moved to the inp track) | guard ring check: found {inp vdd}, expected vdd |
| a configuration limit crossed | derived config, ibias 1.5 uA | spec: supply_current |
| a wrong size or a lost pin in the netlist | edited netlist copy | schematic netlist check |
| malformed configurations | `tests/cases/bad-*.cfg` (14 cases) | config reader |
| every limit of both spec tables, each side (min, max, abs) | value at the limit and one least step past (`spec::next_after`), generated from the tables | spec checker: pass at, FAIL (stretch: miss) past |
| a figure below its floor, NaN or infinite | generated for every row | spec checker: FAIL even if listed unmet |
| a stale or missing result | another configuration, a changed layout, no post run | spec checker: missing |
| a listed row that is met | unmet list copy | spec step fails: "met, remove it from the list" |
| a test that returns early or asserts nothing | inner test file in a run folder | the harness (`tests/test_harness.tcl`) |
| unknown or missing kit | `tests/cases/nokit-sky130b.cfg`, `PDK_ROOT` unset | `nokit: <name>` |

The tolerance cases are derived, not typed: the tolerance is read from the kit's netgen setup
(`tolerance {w 0.01} {l 0.01}` for the MOS devices) and the sizes from the configuration.
netgen compares the merged total W of parallel fingers and refuses a property when
2 |a - b| / (a + b) exceeds the tolerance, so the edges are not symmetric: 10.1 um passes and
9.9 um fails against 10 um. Because netgen merges fingers (7 fingers of 10 um and one of 10.8 um
still match W = 80) and ignores nf, the `lvs` step also groups the extracted transistors into
the devices of the one device list and checks each device's finger count and each finger's
W and L against the schematic's nf, W/nf and L, within the same tolerance.

## Files

```
bin/wuchop            command line (one step a call)
lib/wuchop/           the Tcl package: util, schema (the one config schema), config, kit,
                      xschem (schematic writer, ota1 device list), sim (benches, MC),
                      spec (tables and checker), noise (chopped noise from a static
                      spectrum), layout (Magic/netgen driver), cli, linalg,
                      ripple (the ripple model), macro (its macromodel benches and sweeps),
                      xcheck (every figure measured a second time)
mag/ota1.tcl          the Magic layout generator (rules dict, box helpers)
configs/*.cfg         per-chip configurations (key value, read in a safe interpreter)
spec/ecg-lead.tcl     the brief's table for the ecg-lead CCIA (binding and stretch rows)
spec/ota1.tcl         the ota1 sub-block table; each table declares its run conditions
spec/unmet.txt        the one unmet list (TABLE/ROW reason)
tests/                run.tcl, harness, test_*.tcl; tests/cases/ inputs the project writes
                      (tests/cases/ripple: the sweeps' configurations and decks)
docs/                 layout picture, ripple.md and the ripple plots
tools/                set-up (setup.sh: Debian packages, then the tool check), layout picture
build/                every run's output (ignored by git: GDS, .ext, PEX netlists, logs, raw)
```
