# ecg-lead CCIA specification table: every binding and stretch row of the brief
# (../shared/reference/brief.txt, "Binding rows for ecg-lead, at 1.8 V" and "Stretch rows"), for
# the whole chopper amplifier. Read by `wuchop spec` in an empty safe interpreter (keys:
# lib/wuchop/spec.tcl). The first stage's own table is spec/ota1.tcl (the sub-block table).
#
# First milestone (the brief: "confirms or revises these rows from hand analysis, with reasons
# and by a factor of 2 at most; the table is fixed after that"): every row below is CONFIRMED at
# the brief's figure (bmin/bmax = min/max); the hand analysis for each is its `reason`. No limit
# was revised, so no row carries `revised`; a later revision is refused by the loader unless it
# says why and stays within a factor of 2 (6 dB, 10 degrees) of the brief's figure.
#
# Until the transistor-level CCIA (issue 8) and its layout (issue 9) exist, no row is measured:
# each stands in spec/unmet.txt with its reason, and `wuchop spec` prints it as unmet.
#
# ---------------------------------------------------------------------------------------------
# The noise row: how ".noise with the choppers held static" gives the 10 Hz figure of a
# chopped amplifier (lib/wuchop/noise.tcl computes it; its tests hold the sums below). Issue 17.
#
#   With the choppers held in one phase the CCIA is a static capacitive-feedback amplifier; ngspice
#   .noise gives each device's contribution to its output, referred to the input through |H| (the
#   noise gain (Cin + Cfb + Cp)/Cin of the OTA's own noise included).
#   Running, the input chopper modulates the signal to fchop and the demodulating chopper (at
#   d1/g2, between the stages) brings it back; the devices BEFORE the demodulator (the input
#   chopper's switches, the first stage, its loads and their bias) see it as a multiplication of
#   their output by a +-1 square wave
#       m(t) = sum over odd k of (4 / (pi k)) sin(2 pi k fchop t),
#   so their density that lands at f is (one-sided)
#       S_pre,chop(f) = sum over odd k of  (2 / (pi k))^2 [ S_pre(k fchop - f) + S_pre(k fchop + f) ],
#   whose weights add to 2 (8/pi^2) (pi^2/8) = 1: a white density passes unchanged, and the pair's
#   1/f noise near DC moves to fchop (and is filtered). The devices AFTER it (the second stage, Rm,
#   the bias reference, the feedback chopper's switches) are not modulated: their noise reaches
#   the output at f as it does with the choppers static, S_post(f). So the row's figure is
#       noise_chop = sqrt( S_pre,chop(10 Hz) + S_post(10 Hz) ),
#   S_pre read at k fchop +- 10 Hz (odd k <= 15) and the rest of the weight at S_pre(15 fchop),
#   where the pre-chopper part is white (its output and the signal share the loop).
#   Folding the WHOLE static spectrum instead (the recipe before issue 17) is wrong here: the
#   second stage's noise, referred to the input through the first-stage integrator, rises above
#   the bandwidth (~ f Cm/gm1: 139 nV/rtHz at 110 kHz), so that sum grows with every harmonic
#   kept (tests/test_noise.tcl: a rising tail gives the same split figure at k 15 and k 199 and a
#   whole-spectrum fold that moves with the cut-off).
#   For a pre-chopper spectrum S = Sw (1 + fk/f) the fold gives Sw (1 + 0.853 fk/fchop)
#   (0.853 = (8/pi^2)(7/8) zeta(3)): the second method. S_post at 10 Hz is the second stage's
#   1/f over A1 (~500), ~14 nV/rtHz for the issue-16 core (its 1 x 2 um pfet sources).
#   The static S(10 Hz) is printed too: it is the unchopped figure (~700 nV/rtHz).
#   Not in .noise, and so added by hand in the bench's report: the switches' sampled kT/C noise is
#   absent in a continuous-time CCIA (no sampling capacitor is reset), and the pseudo-resistors'
#   noise is shaped by Cin into a 1/f^2 below ~0.01 Hz (BSIM4 gives them almost none: see
#   ../shared/notes/toolchain.md): both are below the band that matters at 10 Hz.
#
# The offset and CMRR rows: the second stage is outside the chopper (issue 17). Its input offset
# Vos2 (M5/M6 and the pfet sources M7/M8, sigma ~ mV) is DC at g2, and the first stage must hold it
# with a chopped input: the residual offset is Vos2/A1 (A1 ~ 500, the first stage's DC gain) plus
# the d1 node's charge at each chopper edge, Vos2 4 fchop C1/gm1 (a few %). The core's table holds
# it over the tt_mm MC (spec/core.tcl residual_offset, residual_sigma); the sizer budgets
# sigma(Vos2)/A1 <= 5 uV (a 4-sigma sample inside the 20 uV row).
# ---------------------------------------------------------------------------------------------

table {cell ccia title "ecg-lead CCIA (the brief's binding and stretch rows)"}

# The brief's rows hold at 1.8 V; ss cold and ff hot are the extreme corners, each a corner pair
# of a MOS section with the kit's R and C corners (the core's pairs, spec/core.tcl, with their
# reasons); the MC is tt with per-instance mismatch at the brief's 20-60 runs (fixed seed); post
# is tt after extraction. Every run is temperature-true (the res_xhigh_po body's TC and noise,
# which ngspice drops, applied in the simulated netlist) at both TC readings of the kit (tc: card
# and ref), and each row is held at the worse of the two.
# The load at each output is the paper's prototype CL, 4.5 pF (the brief's macromodel too).
conditions {
    supply  1.8
    load    4.5e-12
    corners {
        tt {section tt res nom cap nom temp 27 tc {card ref}
            why "typical MOS, R and C at 27 C"}
        ss {section ss res high cap high temp -40 tc {card ref}
            why "the least bias current, gm1 and bandwidth (the core's cold pair, spec/core.tcl): slow MOS, R1 high and higher by its TC at -40 C, Cm, Cin and Cfb high"}
        ff {section ff res low cap low temp 85 tc {card ref}
            why "the most supply current and the least phase margin (the core's hot pair): fast MOS, R1 low and lower by its TC at 85 C, Cm low"}
    }
    mc      {section tt_mm res nom cap nom temp 27 runs 40 seed 42 tc {card ref}}
    post    {section tt res nom cap nom temp 27 tc {card ref}}
}

row gain {figure gain unit dB min 39.5 max 40.5 bmin 39.5 bmax 40.5 runs {tt ss ff mc post}
    reason "Cin/Cfb = 100 is 40 dB; loop gain A beta with A >= 80 dB, beta = Cfb/(Cin+Cfb+Cp) ~ 1/101.5: error 20 log(1 + 1/(A beta)) = 0.09 dB; one-unit Cfb against 100 units (MiM 0.47 %/sqrt(um2)): 0.004 dB; +-0.5 dB confirmed"
    how "transient: a 1 mV differential step, output averaged over an integer number of chop periods after settling; cross-check .ac with the choppers static"
    brief "closed-loop gain 40 dB +-0.5 dB (binding)"}

row supply_current {figure supply_current unit uA max 8 bmax 8 floor 0.5 runs {tt ss ff post}
    reason "ota1 5 uA (ota1/supply_current) + second stage 2 x 0.4 uA + CMFB 0.4 uA + PTAT bias 0.5 uA + clock (C V f = 50 fF x 1.8 V x 40 kHz: 4 nA) = 6.7 uA; 8 uA confirmed"
    how "average of I(vdd) over an integer number of chop periods in transient; cross-check .op with the choppers static"
    brief "supply current <= 8 uA (binding)"}

row noise {figure noise_chop unit nV/rtHz max 100 bmax 100 floor 10 runs {tt ss ff post}
    reason "chopped: the first stage's static density at fchop (its white noise and 0.85 x its 1/f there) x the noise gain (Cin+Cfb+Cp)/Cin ~ 1.1, plus the second stage's 10 Hz noise over A1 (~5-14 nV/rtHz): ~55-65 nV/rtHz (the core's table holds it at 65, target.noise); 100 confirmed. Floor: 8 uA all in the pair, weak inversion, gm <= ID/(n UT): 2 x 2qID/gm^2 -> 10.4 nV/rtHz at -40 C"
    how ".noise with the choppers held static (bench-only DC servo nulls the offset, range capped), per device: the devices before the demodulating chopper folded, sum over odd k of (2/(pi k))^2 [S(k fchop - 10) + S(k fchop + 10)], those after it at 10 Hz (see this file's header; lib/wuchop/noise.tcl)"
    brief "input-referred noise <= 100 nV/rtHz at 10 Hz, from .noise with the choppers held static (binding)"}

row offset {figure offset_residual unit uV max 20 abs 1 bmax 20 runs {tt ss ff mc post}
    reason "the first stage's offset (sigma 0.5 mV) is chopped to fchop; the second stage sits after the demodulating chopper (d1/g2), so its offset Vos2 is not: the residual is Vos2/A1 (sigma 11 uV for the issue-16 core, 5 of 40 samples past 20 uV; the sizer now budgets 5 uV, spec/core.tcl residual_sigma), plus input-chopper charge-injection mismatch (1 % of 0.5 fC into Cin 10 pF: 0.5 uV an edge) and duty error (0.1 % x 0.5 mV): ~1 uV; 20 uV confirmed"
    how "transient: output averaged over an integer number of chop periods after settling, divided by the gain; mc: every sample of the fixed-seed tt_mm Monte Carlo held"
    brief "residual offset <= 20 uV over fixed-seed Monte Carlo (binding)"}

row cmrr {figure cmrr unit dB min 80 bmin 80 runs {tt ss ff mc post}
    reason "the 50 Hz leak is the residual offset Vos2/A1 (above) modulated by the input common mode through A1: 100 mV of common mode moves the pair's VSD and A1 by a few % (its gds), so a residual of at most 20 uV leaks ~0.6 uV: 20 log(100 mV/0.6 uV) ~ 104 dB (issue 17 reports 103-121 dB over four samples of an independent CCIA; this project's CCIA bench, issue 18, measures it); Cin mismatch turns common mode into a differential signal after the input chopper, where the demodulator moves it to fchop; the input chopper's switch mismatch adds less; 80 dB confirmed"
    how "transient: 50 Hz common-mode input, DFT of the output at 50 Hz over whole periods (fchop a multiple of 50 Hz), against the differential gain"
    brief "CMRR >= 80 dB in transient at 50 Hz (binding)"}

row ripple {figure ripple_err unit % max 20 abs 1 bmax 20 runs {tt ss ff mc post}
    reason "the exact ripple model agrees with the linear macromodel to 0.01 % (README, ripple tables); transistor-level gm variation over the ripple swing and chopper charge injection add a few %; 20 % confirmed"
    how "per run and per MC sample: measured output ripple peak-to-peak against `wuchop ripple` fed with that sample's gm1, gm2 (.op), offset (servo) and Cp; figure 100 (measured - predicted)/predicted"
    brief "simulated ripple within 20 % of the wuchop prediction (binding)"}

row bandwidth {figure bandwidth unit kHz min 1 bmin 1 class stretch runs {tt ss ff post}
    reason "beta GBW = gm1/(2 pi Cm) x Cfb/(Cin+Cfb+Cp): ~3 kHz by hand analysis, and below fchop/2; 1 kHz confirmed"
    how ".ac of the closed loop with the choppers static, -3 dB frequency; cross-check by the rise time of a transient step"
    brief "bandwidth >= 1 kHz (stretch)"}

row area {figure area unit mm2 max 0.1 bmax 0.1 class stretch runs {layout}
    reason "Cin 2 x 10 pF MiM at 2 fF/um2 = 0.01 mm2, Cfb and Cm arrays with dummies, the core, bias and rings: ~0.05 mm2; 0.1 mm2 confirmed"
    how "bounding box of the laid-out top cell"
    brief "area <= 0.1 mm2 (stretch)"}
