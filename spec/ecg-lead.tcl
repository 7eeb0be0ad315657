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
# chopped amplifier (lib/wuchop/noise.tcl computes it; its tests hold the sums below).
#
#   With the choppers held in one phase the CCIA is a static capacitive-feedback amplifier; ngspice
#   .noise gives its input-referred density S(f) (V^2/Hz), flicker of the input pair included, and
#   the noise gain (Cin + Cfb + Cp)/Cin of the OTA's own noise included.
#   Running, the input chopper modulates the signal to fchop and the output chopper demodulates it;
#   the OTA's noise sees only the output chopper, a multiplication by a +-1 square wave
#       m(t) = sum over odd k of (4 / (pi k)) sin(2 pi k fchop t).
#   A stationary noise times m(t) has the time-averaged density (one-sided)
#       S_chop(f) = sum over odd k of  (2 / (pi k))^2 [ S(k fchop - f) + S(k fchop + f) ],
#   whose weights add to 2 (8/pi^2) (pi^2/8) = 1: a white density passes unchanged. The pair's
#   1/f noise near DC moves to fchop (and is filtered); what lands at f = 10 Hz is the static
#   density around the odd harmonics of fchop. So the row's figure is
#       noise_chop = sqrt( S_chop(10 Hz) ),  S read at k fchop +- 10 Hz from the static .noise,
#   harmonics k <= 15 summed and the rest of the weight taken at S(15 fchop) (white there).
#   The chopper folding factor F = S_chop(10 Hz) / S(fchop + 10 Hz) is printed beside it: for a
#   1/f corner fk below fchop, S = Sw (1 + fk/f) gives F = (1 + 0.853 fk/fchop) / (1 + fk/fchop),
#   between 0.85 and 1 (0.853 = (8/pi^2)(7/8) zeta(3)); reading S(fchop) alone is conservative.
#   The static S(10 Hz) is printed too: it is the unchopped figure (ota1's is ~600 nV/rtHz).
#   Not in .noise, and so added by hand in the bench's report: the switches' sampled kT/C noise is
#   absent in a continuous-time CCIA (no sampling capacitor is reset), and the pseudo-resistors'
#   noise is shaped by Cin into a 1/f^2 below ~0.01 Hz (BSIM4 gives them almost none: see
#   ../shared/notes/toolchain.md): both are below the band that matters at 10 Hz.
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
    reason "chopped floor = ota1's static density at fchop (ota1/noise_10k: 46.5 nV/rtHz, ff 53.7) x noise gain (Cin+Cfb+Cp)/Cin ~ 1.02 x folding <= 1: ~55 nV/rtHz; 100 confirmed. Floor: 8 uA all in the pair, weak inversion, gm <= ID/(n UT): 2 x 2qID/gm^2 -> 10.4 nV/rtHz at -40 C"
    how ".noise with the choppers held static (bench-only DC servo nulls the offset, range capped); noise_chop = sqrt(sum over odd k of (2/(pi k))^2 [S(k fchop - 10) + S(k fchop + 10)]): see this file's header"
    brief "input-referred noise <= 100 nV/rtHz at 10 Hz, from .noise with the choppers held static (binding)"}

row offset {figure offset_residual unit uV max 20 abs 1 bmax 20 runs {tt ss ff mc post}
    reason "ota1's offset (sigma 0.5 mV) is chopped to fchop; residual from input-chopper charge-injection mismatch (1 % of 0.5 fC into Cin 10 pF: 0.5 uV an edge) and duty error (0.1 % x 0.5 mV): ~1 uV; 20 uV confirmed"
    how "transient: output averaged over an integer number of chop periods after settling, divided by the gain; mc: every sample of the fixed-seed tt_mm Monte Carlo held"
    brief "residual offset <= 20 uV over fixed-seed Monte Carlo (binding)"}

row cmrr {figure cmrr unit dB min 80 bmin 80 runs {tt ss ff mc post}
    reason "Cin mismatch turns common mode into a differential signal after the input chopper, where the output chopper moves it to fchop; what stays at 50 Hz is the input chopper's switch mismatch: > 110 dB by hand analysis; 80 dB confirmed"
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
