# ecg-lead CCIA specification table: the rows of the wuchop specification (mixed-signal platform
# group), sections "Binding rows for ecg-lead, at 1.8 V" and "Stretch rows", for the whole chopper
# amplifier. Read by `wuchop spec` in an empty safe interpreter (keys: lib/wuchop/spec.tcl).
#
# The specification's figures live in one place, lib/wuchop/specification.tcl (each row with the
# specification's words, its figure, side, unit and class, and the runs it is held at: the
# typical corner, two extreme corners, a 20-60 run fixed-seed Monte Carlo, after extraction).
# The loader refuses this table when a row's limit, side, unit or class differs from it, when a
# row is missing, when a limit is read from the configuration (@KEY), or when its conditions are
# not the specification's: a limit never changes. Each `reason` is the hand analysis that says
# the design can meet the row; the sub-block tables (spec/core.tcl, spec/ota1.tcl) hold the parts.
#
# Rows not measured yet stand in spec/unmet.txt with their reasons; `wuchop spec` prints them as
# unmet, and every item the specification names that is not built yet stands there too.
#
# ---------------------------------------------------------------------------------------------
# The noise row: how ".noise with the choppers held static" gives the 10 Hz figure of a
# chopped amplifier (lib/wuchop/noise.tcl computes it; tests/test_noise.tcl holds the sums below).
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
#   Folding the WHOLE static spectrum instead is wrong here: the second stage's noise, referred
#   to the input through the first-stage integrator, rises above the bandwidth (~ f Cm/gm1), so
#   that sum grows with every harmonic kept (tests/test_noise.tcl: a rising tail gives the same
#   split figure at k 15 and k 199 and a whole-spectrum fold that moves with the cut-off).
#   For a pre-chopper spectrum S = Sw (1 + fk/f) the fold gives Sw (1 + 0.853 fk/fchop)
#   (0.853 = (8/pi^2)(7/8) zeta(3)): the second method. S_post at 10 Hz is the second stage's
#   1/f over A1 (the first stage's DC gain).
#   The static S(10 Hz) is printed too: it is the unchopped figure.
#   Not in .noise, and so added by hand in the bench's report: the switches' sampled kT/C noise is
#   absent in a continuous-time CCIA (no sampling capacitor is reset), and the pseudo-resistors'
#   noise is shaped by Cin into a 1/f^2 below ~0.01 Hz (BSIM4 gives them almost none: see
#   ../shared/notes/toolchain.md): both are below the band that matters at 10 Hz.
#
# The offset and CMRR rows: the second stage is outside the chopper. Its input offset Vos2 (M5/M6
# and the pfet sources M7/M8) is DC at g2, and the first stage must hold it with a chopped input:
# the residual offset is Vos2/A1 (A1 the first stage's DC gain) plus the d1 node's charge at each
# chopper edge, Vos2 4 fchop C1/gm1. The core's table holds it over the tt_mm MC (spec/core.tcl
# residual_offset, residual_sigma); the sizer budgets sigma(Vos2)/A1 <= 5 uV (a 4-sigma sample
# inside the 20 uV row).
# ---------------------------------------------------------------------------------------------

table {cell ccia chip ecg-lead title "ecg-lead CCIA (the specification's binding and stretch rows)"}

# The specification's rows hold at 1.8 V; ss cold and ff hot are the extreme corners, each a
# corner pair of a MOS section with the kit's R and C corners (the core's pairs, spec/core.tcl,
# with their reasons); the MC is tt with per-instance mismatch at the specification's 20-60 runs
# (fixed seed); post is tt after extraction. Every run is temperature-true (the res_xhigh_po body's TC and noise,
# which ngspice drops, applied in the simulated netlist) at both TC readings of the kit (tc: card
# and ref), and each row is held at the worse of the two.
# The load at each output is the paper's prototype CL, 4.5 pF (the specification's macromodel,
# acceptance a).
conditions {
    supply  1.8
    load    4.5e-12
    corners {
        tt {section tt res nom cap nom temp 27 tc {card ref}
            why "typical MOS, R and C at 27 C"}
        ss {section ss res high cap high temp -40 tc {card ref}
            why "the least bias current, gm1 and bandwidth (the core's cold pair, spec/core.tcl): slow MOS, R1 high and -40 C (the PTAT's VT ln(n)/R1 least), Cm, Cin and Cfb high"}
        ff {section ff res low cap low temp 85 tc {card ref}
            why "the most supply current and the least phase margin (the core's hot pair): fast MOS, R1 low and 85 C (the PTAT's VT ln(n)/R1 most), Cm low"}
    }
    mc      {section tt_mm res nom cap nom temp 27 runs 40 seed 42 tc {card ref}}
    post    {section tt res nom cap nom temp 27 tc {card ref}}
}

row gain {figure gain unit dB min 39.5 max 40.5 runs {tt ss ff mc post}
    reason "Cin/Cfb = 100 is 40 dB; the gain error is 20 log(1 + 1/(A beta)) with A = A1 A2 (the core's loop_gain row holds A beta >= 38.7 dB: 0.1 dB); a one-unit Cfb against 100 units of MiM (sigma 0.47 %/sqrt(um2) at 7.5 um squares) moves it by 0.004 dB: inside +-0.5 dB"
    how "transient: a small differential step, output averaged over an integer number of chop periods after settling, both polarities; cross-check .ac with the choppers static"}

row supply_current {figure supply_current unit uA max 8 floor 0.5 runs {tt ss ff mc post}
    reason "the core with its PTAT bias is held 10 % under the row at the hot pair (spec/core.tcl supply_current: the branch sum ibias (1 + tail + second stage + CMFB + nb) + the PTAT's branches, x (T/Ttt)(R1tt/R1) at the pair); the choppers draw no static current and the clock generator C V f = 50 fF x 1.8 V x 2 fchop (20 kHz) = 2 nA"
    how "average of I(vdd) over an integer number of chop periods in transient, the clock generator included; cross-check .op with the choppers static plus the clock generator's C V f"}

row noise {figure noise_chop unit nV/rtHz max 100 floor 10 runs {tt ss ff mc post}
    reason "chopped: the first stage's white noise and 0.85 x its 1/f at fchop x the noise gain (Cin+Cfb+Cp)/Cin ~ 1.1, plus the second stage's 10 Hz noise over A1: the sizer designs the core for target.noise at every pair (the core's noise row), the rest of the row for the input switches (their on-resistance's 4kTR at the input: 5 kohm is 9 nV/rtHz) and parasitics. Floor: 8 uA all in the pair, weak inversion, gm <= ID/(n UT): 2 x 2qID/gm^2 -> 10.4 nV/rtHz at -40 C"
    how ".noise with the choppers held static (bench-only DC servo nulls the offset, range capped), per device: the devices before the demodulating chopper folded, sum over odd k of (2/(pi k))^2 [S(k fchop - 10) + S(k fchop + 10)], those after it at 10 Hz (see this file's header; lib/wuchop/noise.tcl); mc: every sample"}

row offset {figure offset_residual unit uV max 20 abs 1 runs {tt ss ff mc post}
    reason "the first stage's offset is chopped to fchop; the second stage sits after the demodulating chopper (d1/g2), so its offset Vos2 is not: the residual is Vos2/A1, budgeted by the sizer to sigma 5 uV (spec/core.tcl residual_sigma: a 4-sigma sample inside 20 uV), plus input-chopper charge-injection mismatch (1 % of 0.5 fC into Cin 10 pF: 0.5 uV an edge) and duty error (0.1 % of the first stage's sigma 0.5 mV: 0.5 uV)"
    how "transient: output averaged over an integer number of chop periods after settling, divided by the gain; mc: every sample of the fixed-seed tt_mm Monte Carlo held"}

row cmrr {figure cmrr unit dB min 80 runs {tt ss ff mc post}
    reason "the 50 Hz leak is the residual offset Vos2/A1 modulated by the input common mode through A1: 100 mV of common mode moves the pair's VSD and A1 by a few % (its gds), so a residual of at most 20 uV leaks ~0.6 uV: 20 log(100 mV/0.6 uV) ~ 104 dB; Cin mismatch turns common mode into a differential signal after the input chopper, where the demodulator moves it to fchop; the input chopper's switch mismatch adds less"
    how "transient: 50 Hz common-mode input, DFT of the output at 50 Hz over whole periods (fchop a multiple of 50 Hz), against the differential gain"}

row ripple {figure ripple_err unit % max 20 abs 1 runs {tt ss ff mc post}
    reason "the exact ripple model agrees with the linear macromodel within 2 % (make ripple, its tables in the README); transistor-level gm variation over the ripple swing and chopper charge injection add a few %"
    how "per run and per MC sample: measured output ripple peak-to-peak against `wuchop ripple` fed with that sample's gm1, gm2 (.op), offset (servo) and Cp; figure 100 (measured - predicted)/predicted"}

row bandwidth {figure bandwidth unit kHz min 1 class stretch runs {tt ss ff mc post}
    reason "beta GBW = gm1/(2 pi Cm) x Cfb/(Cin+Cfb+Cp): the sizer sets Cm for target.bw, above the row, and fchop/2 lies far above"
    how ".ac of the closed loop with the choppers static, -3 dB frequency; cross-check by the rise time of a transient step"}

row area {figure area unit mm2 max 0.1 class stretch runs {layout}
    reason "Cin 2 x 100 units of a 7.5 um MiM square (at a ~10 um pitch: 0.02 mm2 for both), Cfb and Cm arrays with dummies, the core, bias and rings: ~0.05 mm2"
    how "bounding box of the laid-out top cell"}
