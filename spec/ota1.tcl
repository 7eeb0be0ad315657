# ota1 specification table: the sub-block table of the ecg-lead first stage. Read by `wuchop spec`
# in an empty safe interpreter (keys: lib/wuchop/spec.tcl). The CCIA's own table, the brief's rows,
# is spec/ecg-lead.tcl; this one holds the first stage that serves it.
#
# Limits were set from hand analysis BEFORE the circuit was simulated, and are not tuned to it.
# Design point (configs/ecg-lead.cfg): 1.8 V, vcm 0.2 V, ibias 1 uA, tail 4:1 (4 uA, 2 uA a side),
# pair pfet W 8x10 um / L 4 um, load nfet W 2x2 um / L 20 um, CL 2 pF.
# Device figures used below: single-device ngspice characterization at 2 uA (tt 27 C / ss -40 C /
# ff 85 C), as a gm/ID table gives them; pair at VSD 0.4 V (its VSD in ota1 is 0.3-0.5 V):
#   pair  pfet 80/4 : gm1 34.6 / 43.4 / 29.9 uS   gds1 38 / 39 / 40 nS   |VGS| 1.13 / 1.26 / 1.02 V
#                     gate noise 285 / 245 / 312 nV/rtHz @10 Hz; 33 / 28 / 37 @1 kHz; 19.7 / 16.0 / 22.7 @10 kHz
#   load  nfet 4/20 : gm3 12.9 / 15.4 / 11.6 uS   gds3 33 / 39 / 30 nS    VGS 0.83 / 0.86 / 0.81 V
#                     gate noise 877 / 823 / 902 nV/rtHz @10 Hz; 137 / 126 / 144 @1 kHz; 70.6 / 60.9 / 78.4 @10 kHz
#   gm3/gm1 = 0.374 / 0.355 / 0.388.  Avt (kit mismatch): pfet 5.856 mV um, nfet 3.356 mV um.
# Input-referred noise of the 5-transistor OTA: Sv = 2 Sv1 + 2 (gm3/gm1)^2 Sv3.
# History (first milestone): the noise limits were first set at 1200 / 170 / 90 nV/rtHz from
# device noise that the characterization bench had taken sqrt(2) too high (its gate was driven
# by a noisy diode copy). The same formula and the same +25 % on corrected device data give the
# limits below (tighter, not looser). offset_mean was 500 uV for 10 runs; with mc.runs raised
# to 40 (the brief's 20-60 runs; 10 runs could not tell a 2x sigma) the same formula gives 290 uV. dc_gain kept its 50 dB: corrected for the pair's real VSD
# (0.4 V, not 0.7 V) the hand estimate is 52.7 dB at ff, so its allowance is now -2.7 dB, not -6 dB.

table {cell ota1 title "ota1, first stage of the ecg-lead Miller core (sub-block table)"}

# What every run is simulated at: the brief's binding rows are at 1.8 V; ss cold and ff hot are
# the extreme corners (slowest and fastest, lowest and highest leakage), loaded as the same corner
# pairs as the core's (spec/core.tcl: ota1 has no kit resistor or capacitor, and no TC reading to
# hold); the MC is tt with
# per-instance mismatch (tt_mm) at the brief's 20-60 runs, fixed seed; post-layout is tt.
# `wuchop sim` takes its corners from here; the configuration's supply, bench.cl, mc.runs and
# mc.seed must agree with it (checked by `wuchop spec`; a test reads the decks that ran).
conditions {
    supply  1.8
    load    2e-12
    corners {
        tt {section tt res nom cap nom temp 27 why "typical"}
        ss {section ss res high cap high temp -40 why "slowest and coldest (the core's cold pair: ota1 draws no kit R or C, so its R/C corner only keeps the pair one)"}
        ff {section ff res low cap low temp 85 why "fastest and hottest, most leakage (the core's hot pair)"}
    }
    mc      {section tt_mm res nom cap nom temp 27 runs 40 seed 42}
    post    {section tt res nom cap nom temp 27}
}

# Physical floors (a value below is a broken bench): the supply current cannot fall below ibias
# itself (1 uA through the bias diode); the input noise cannot fall below the pair's channel
# noise at the most transconductance its current can give: weak inversion, 2 uA a device,
# gm <= ID/(n UT) = 2u/(1.3 x 20.1 mV) = 77 uS at -40 C, Sv = 2 x 2qID/gm^2 -> 14.7 nV/rtHz
# at -40 C (19 at 27 C); the floor 10 nV/rtHz stays below that with margin for n.

row supply_current {figure supply_current unit uA min @sized.ota1_idd_min max @sized.ota1_idd_max floor 1.0 runs {tt ss ff post}
    reason "ibias (1 + tail:bias fingers), as sized (issue 7: 1 uA + 13 x 0.25 uA = 4.25 uA for ecg-lead); +-10 % for tail/bias VDS mismatch (CLM); ota1 share of the 8 uA CCIA budget"
    brief "CCIA supply current <= 8 uA (binding, 1.8 V)"}

row dc_gain {figure dc_gain unit dB min 50 runs {tt ss ff post}
    reason "gm1/(gds2+gds4) = 34.6u/(38n+33n) = 53.7 dB (ss 54.9, ff 52.7); -2.7 dB allowance for gds at the real VDS"}

row ugf {figure ugf unit MHz min 1.2 runs {tt ss ff post}
    reason "gm1/(2 pi CL) = 2.8 MHz (ff 2.4); /2 for the mirror doublet (gm3/(2 pi Cxl) = 12.9u/(2 pi 0.9p) ~ 2.3 MHz)"}

row noise_10 {figure noise_10 unit nV/rtHz floor 10 max 830 runs {tt ss ff post}
    reason "flicker: sqrt(2*285^2 + 2*(0.374*877)^2) = 614 (ff 663); +25 % for gm3/gm1 and VDS at the real bias"
    brief "CCIA 100 nV/rtHz at 10 Hz is met only chopped (see noise_10k); unchopped ota1 flicker is ~10x it"}

row noise_1k {figure noise_1k unit nV/rtHz floor 10 max 120 runs {tt ss ff post}
    reason "16kT/3gm1 (1+gm3/gm1) = 29 nV thermal; with flicker sqrt(2*33^2 + 2*(0.374*137)^2) = 86 (ff 95); +25 %"}

row noise_10k {figure noise_10k unit nV/rtHz floor 10 max 67 runs {tt ss ff post}
    reason "chopped floor at fchop >= 10 kHz: sqrt(2*19.7^2 + 2*(0.374*70.6)^2) = 46.5 (ff 53.7); +25 %"
    brief "CCIA input noise <= 100 nV/rtHz at 10 Hz (binding): ota1 at fchop is its main term"}

row offset {figure offset unit uV max 50 abs 1 runs {tt ss ff post}
    reason "systematic: servo holds out at a replica diode; 10 % replica current error = 0.2u/gm3 = 15 mV at out, /A (480) = 32 uV"}

row offset_mean {figure offset_mean unit uV max 290 abs 1 runs {mc}
    reason "mc.runs 40: sampling error of the mean 3 sigma/sqrt(runs) = 3*0.50 mV/sqrt(40) = 0.24 mV, plus systematic (<= 50 uV)"}

row offset_sigma {figure offset_sigma unit uV max 750 runs {mc}
    reason "Pelgrom: sqrt(2) sqrt((5.856/sqrt(320))^2 + (0.374*3.356/sqrt(80))^2) mV = 0.50 mV; x1.5 (40-run sample sigma +-22 % at 2 sigma)"
    brief "CCIA residual offset <= 20 uV after chopping (binding): ota1 offset sets the ripple"}

row sat_margin {figure sat_margin unit mV min 100 runs {tt ss ff}
    reason "worst |VDS|-|VDSAT|: tail at ss VSD = 1.8-0.2-1.26 = 0.34 V, VDSAT ~0.12 V: 0.22 V; pair VSD = 0.2+1.02-0.81 = 0.41 V at ff; keep >= 0.1 V"}
