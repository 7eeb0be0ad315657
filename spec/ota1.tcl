# ota1 specification table: the sub-block table of the ecg-lead first stage. Read by `wuchop spec`
# in an empty safe interpreter (keys: lib/wuchop/spec.tcl). The CCIA's own table, the
# specification's rows, is spec/ecg-lead.tcl; this one holds the first stage that serves it.
#
# The limits were set by hand analysis before the circuit was simulated and are not tuned to it;
# the reasons give that analysis at the sized design point (configs/ecg-lead.cfg through `wuchop
# size`: build/<run>/size/report.txt), whose inputs are the sizer's: the pair 8 fingers of 8 um /
# 4 um at gm/ID 17, the loads 4 fingers of 1 um / 20 um at gm/ID 6, ibias 0.5 uA into 4 bias
# fingers and a tail of 21 (2.625 uA, 1.31 uA a side), the bench's CL 2 pF and vcm 0.2 V at 1.8 V.
# Input-referred noise of the 5-transistor OTA: Sv = 2 Sv1 + 2 (gm3/gm1)^2 Sv3, each device's
# gate-referred density read from the gm/ID tables at its bias (the sizer's step 1).
# Avt (kit mismatch, its _mm files): pfet 5.856 mV um, nfet 3.356 mV um.
# Where the supply current depends on the sized design it is read from it (@sized.*).

table {cell ota1 title "ota1, first stage of the ecg-lead Miller core (sub-block table)"}

# What every run is simulated at: the specification's rows are at 1.8 V; ss cold and ff hot are
# the extreme corners (slowest and fastest, lowest and highest leakage), loaded as the same corner
# pairs as the core's (spec/core.tcl: ota1 has no kit resistor or capacitor, and no TC reading to
# hold); the MC is tt with
# per-instance mismatch (tt_mm) at the specification's 20-60 runs, fixed seed; post-layout is tt.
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
# and the tail's ideal mirror of it, 0.5 uA x (1 + 21/4) = 3.1 uA: the floor 1 uA is a third of
# that; the input noise cannot fall below the pair's channel noise at the most transconductance
# its current can give: weak inversion, 1.31 uA a device, gm <= ID/(n UT) = 1.31u/(1.3 x 20.1 mV)
# = 50 uS at -40 C, Sv = 2 x 2qID/gm^2 -> 18 nV/rtHz; the floor 10 nV/rtHz stays below it with
# margin for n.

row supply_current {figure supply_current unit uA min @sized.ota1_idd_min max @sized.ota1_idd_max floor 1.0 runs {tt ss ff post}
    reason "ibias (1 + tail:bias fingers), as sized: 0.5 uA x (1 + 21/4) = 3.125 uA for ecg-lead; +-10 % for tail/bias VDS mismatch (CLM)"
    serves supply_current}

row dc_gain {figure dc_gain unit dB min 50 runs {tt ss ff post}
    reason "A1 = gm1/(gds1 + gds3) from the tables at the sized bias: 467 (53.4 dB, the sizing report's step 5b); -3.4 dB for gds at the real VDS and the corners"}

row ugf {figure ugf unit MHz min 1.2 runs {tt ss ff post}
    reason "gm1/(2 pi CL) = 22.6u/(2 pi 2p) = 1.8 MHz; /1.5 for the mirror doublet (gm3 ~ 7.9 uS at gm/ID 6 into the mirror node's Cgg) and the output's own capacitance"}

row noise_10 {figure noise_10 unit nV/rtHz floor 10 max 830 runs {tt ss ff post}
    reason "flicker: 2 Sv1 + 2 (gm3/gm1)^2 Sv3 at 10 Hz from the tables at the sized bias = 703 nV/rtHz at tt (the sizing report's step 1, which takes the pair's shortest L that meets this row); +18 % for the corners (1/f highest at ff) and VDS at the real bias"
    serves noise}

row noise_1k {figure noise_1k unit nV/rtHz floor 10 max 120 runs {tt ss ff post}
    reason "the 10 Hz flicker /10 (1/f): 70 nV/rtHz; thermal sqrt(2 x 4kT 0.7/gm1 (1 + 0.35 gm3/gm1 terms)) = 38 nV/rtHz at gm1 22.6 uS: sqrt(70^2 + 38^2) = 80; +50 % for the corners and the loads' excess noise"}

row noise_10k {figure noise_10k unit nV/rtHz floor 10 max 67 runs {tt ss ff post}
    reason "the density at fchop 10 kHz (white + 1/f there) from the tables at the sized bias: the sizing report's first stage, 62.0 nV/rtHz chopped over its noise gain 1.094 = 56.7 at tt; +18 % for the corners (ff's gm1 current is higher but its 1/f too)"
    serves noise}

row offset {figure offset unit uV max 50 abs 1 runs {tt ss ff post}
    reason "systematic: the servo holds out at a replica diode; a 10 % replica current error, 0.13 uA/gm3 (7.9 uS) = 17 mV at out, over A1 (467) = 36 uV"}

row offset_mean {figure offset_mean unit uV max 290 abs 1 runs {mc}
    reason "mc.runs 40: the mean's sampling error 3 sigma/sqrt(40) with sigma 0.55 mV (offset_sigma's Pelgrom) is 0.26 mV, plus the systematic 36 uV: 0.30 mV; 290 uV holds the mean to 2.9 sigma of its estimate"}

row offset_sigma {figure offset_sigma unit uV max 750 runs {mc}
    reason "Pelgrom: sqrt(2) sqrt((5.856/sqrt(64 x 4))^2 + (0.35 x 3.356/sqrt(4 x 20))^2) mV = 0.55 mV (pair 8 x 8 um / 4 um, loads 4 x 1 um / 20 um); x1.36: the 40-run sample sigma 2 sigmas of its estimate high (1.226) and gm3/gm1 at the corners"
    serves offset}

row sat_margin {figure sat_margin unit mV min 100 runs {tt ss ff}
    reason "worst |VDS|-|VDSAT|: the tail at ss, VSD = 1.8 - vcm 0.2 - |VGS1| (~1.2 V at -40 C) = 0.4 V against VDSAT ~0.12 V: 0.28 V; the pair's VSD = vcm + |VGS1| - VGS5 (node 1 at the second stage's VGS, 0.655 V) ~ 0.5 V; keep >= 0.1 V"}
