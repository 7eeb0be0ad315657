# core specification table: the two-stage Miller core of the CCIA with its PTAT bias, as `wuchop
# size` sized it, simulated by `wuchop sim` (lib/wuchop/corebench.tcl) in the closed loop it will
# serve: Cin/Cfb from the sized design as ideal bench capacitors, CL on each output, d1 tied to g2
# (the chopper's place). Read by `wuchop spec` in an empty safe interpreter (keys:
# lib/wuchop/spec.tcl).
#
# The limits that depend on the chip are read from the configuration and its sized design
# (@KEY, one place each): the targets the sizer designed for (@target.*) and what its chain says
# the design needs (@sized.*: gm1 for the noise target, gm2 for both loops' phase margin, the loop
# gain for the gain-error budget, the supply budget of the chip's table). So a target changed
# in the configuration moves the row with it: halve target.noise and a design sized for the old
# target fails the noise row. Every row's figure is measured a second time by another analysis
# (wuchop xcheck, ::wuchop::xcheck::methods).

table {cell core title "two-stage Miller core with its PTAT bias (sub-block table, sized by wuchop size)"}

# The core runs at the chip's conditions: 1.8 V, CL 4.5 pF at each output (the specification's), the corners
# of the chip's table; the bias is the PTAT itself (no ideal current), so the corners see its
# current (~T/R1). The gm/ID tables are swept at these corners' MOS sections and temperatures too
# (plus tt at -40 and 85 C for the bias, and sf, fs at 27 C).
#
# The power-up (`powerup`): the supply, vocm and the input common mode ramped from 0 V in each of
# `ramps` (s), the run `stop` s long, settled when the supply current stays within `band` of its
# .op value (lib/wuchop/corebench.tcl powerup_deck): the bias must start once and hold.
#
# Corners are the silicon's (lib/wuchop/kit.tcl, `wuchop kitcheck`):
# - Corner pairs. The kit's ss/ff sections hold R and C at nominal; the extreme corners here are
#   pairs of a MOS section with the R and C corners of another (res/cap: the kit's
#   parameters_res_<R> and parameters_cap_<C> files), each chosen for the block's worst case with
#   its reason (why).
# - Temperature truth. ngspice drops the res_xhigh_po body's TC and thermal noise (Rm; R1 of the
#   PTAT is res_high_po, whose TC ngspice applies); every run applies them in its simulated netlist. The TC has two readings in the kit that
#   bound the truth (tc: card, the combined library's own .model card, -2.47e-3 at the nominal
#   sheet; ref, the libs.ref model, -1.47e-3): every run is simulated at both and each row is held
#   at the worse of the two.
conditions {
    supply  1.8
    load    4.5e-12
    powerup {ramps {1e-6 10e-6 100e-6 1e-3} stop 3e-3 band 0.01}
    corners {
        tt {section tt res nom cap nom temp 27 tc {card ref}
            why "typical MOS, R and C at 27 C; its drift .ops at -40 and 85 C (gm1 over temperature) with the resistors' TC of each reading"}
        ss {section ss res high cap high temp -40 tc {card ref}
            why "the least current, gm1 and bandwidth: slow MOS; R1 high (the PTAT's current is VT ln(n)/R1, and VT falls with T faster than R1's own +0.5e-3/K); Cm high (the bandwidth beta gm1/Cm falls, the ripple's tau rises); cold (VT and the current low, the CMFB tails' VDS least)"}
        ff {section ff res low cap low temp 85 tc {card ref}
            why "the most current and the least phase margin: fast MOS; R1 low and 85 C (VT ln(n)/R1 rises with T faster than R1's own TC: the PTAT's current, the supply and gm1 highest); Cm low (both loops' crossover gm/Cm highest against the fixed second pole)"}
    }
    mc      {section tt_mm res nom cap nom temp 27 runs 40 seed 42 tc {card}
             why "per-instance mismatch (the kit's _mm section) at the specification's 20-60 runs, fixed seed: the second stage's offset over A1; at 27 C both TC readings give Rm and R1 the same value within 0.5 %, and neither carries a differential DC current: one reading"}
}

row gm1 {figure gm1 unit uS min @sized.gm1 max @sized.gm1_max runs {tt ss ff}
    reason "the noise chain's gm1 at tt (ID1 from target.noise, at the pair's gm/ID), held at every pair: the bias current follows T/R1 with R1 at the pair's R corner (x0.726 at the cold pair, x1.309 at the hot, by hand from the kit) and the sizer raises the tail until the cold pair keeps it (gm = ID/(n UT): the R corner moves gm1, the temperature not); above 1.25x the sized value the tail current breaks the budget and the CMFB loop's G_cm grows"
    how ".op gm of M1 (one input device); second: the first stage's short-circuit transconductance from an .ac"}

row gm1_drift {figure gm1_drift unit % max 5 runs {tt}
    reason "5 %: the noise (~1/sqrt(gm1)) then moves 2.5 % and the bandwidth 5 % over -40..85 C, inside the margins the sizer keeps; with ID ~ T a weak-inversion gm is flat; the pair at gm/ID ~17 (moderate inversion) wants ID ~ T^0.85, which R1 in res_high_po (+0.514e-3/K: R1 ~ T^0.15) gives: hand ~ +-1 %; pure PTAT with a still R1 gave -1.5 / +2.7 %, xhigh_po's negative TC +-17 %"
    how "tt: .op at 27, -40 and 85 C (option temp), the largest |gm1(T)/gm1(27 C) - 1|; second: the same from the .ac transconductance"}

row gm2 {figure gm2 unit uS min @sized.gm2 runs {tt ss ff}
    reason "both loops need gm2 >= k G CL'/Cm for the target phase margin (the sizer's worst corner): differential G = beta gm1 (k 1.5), common mode G_cm of the CMFB chain (k ~1.7)"
    how ".op gm of M5; second: the second stage's short-circuit transconductance from an .ac"}

row pm {figure pm unit deg min @target.pm runs {tt ss ff}
    reason "differential loop at the CCIA's beta ~ 1/110: crossover beta gm1/(2 pi Cm) ~ 2 kHz against p2 = gm2/(2 pi CL') ~ 110 kHz: ~89 deg; 60 deg (target.pm) holds with a wide margin"
    how "Middlebrook double injection (voltage and current) in the d1/g2 gap, differential; PM at |T| = 1; second: 90 - atan(fc/p2) + atan(2 pi fc Cm (Rm - 1/gm2)) with p2 from the .op"}

row pm_cm {figure pm_cm unit deg min @target.pm runs {tt ss ff}
    reason "the CMFB loop has no 1/beta: crossover G_cm/(2 pi Cm) ~ 40 kHz against p2 ~ 110 kHz and pZ ~ 0.85 MHz: ~67 deg (hand, the sizer's report); this loop sets gm2, and a CL doubled at the same gm2 drops it ~12 deg"
    how "Middlebrook double injection in the d1/g2 gap, common mode; second: the closed common-mode loop's .ac peaking (or the overshoot of a vocm step), converted to a phase margin"}

row loop_gain {figure loop_gain unit dB min @sized.loop_gain runs {tt ss ff}
    reason "gain error 20 log(1 + 1/T) <= 0.1 dB (a fifth of the specification's +-0.5 dB) needs T >= 38.7 dB; hand: A0 = A1 A2 ~ 100 dB, beta ~ 1/110 (DC, the pair's Cgd Miller-multiplied): ~59 dB"
    how "the differential Middlebrook T at 1 mHz (its DC plateau); second: series voltage injection between each output and its Cfb"}

row noise {figure noise_chop unit nV/rtHz max @target.noise floor 10 runs {tt ss ff}
    reason "the chopped input noise at 10 Hz: the devices before the demodulating chopper at d1/g2 (the pair, its loads and their bias) folded: their white noise passes, their 1/f at fchop x 0.85; those after it (the second stage, Rm, the bias reference) at 10 Hz, the second stage's referred through A1 (~500); the sizer's chain puts it at or under target.noise at every corner (hand: 2 NG^2 [Sv1 + (gm3/gm1)^2 Sv3] folded + 2 NG^2 [Sv5 + (gm7/gm5)^2 Sv7](10 Hz)/A1^2); floor: the pair's channel noise at the whole budget in weak inversion (10.4 nV/rtHz at -40 C)"
    how ".noise of the closed loop, v(outp,outn) referred to the differential input through |H|, per device at 10 Hz and at k fchop -+ 10 Hz (odd k <= 15): the devices before the chopper folded (lib/wuchop/noise.tcl; the rest of the weight at 15 fchop), those after it at 10 Hz; the static figures at 10 Hz and at fchop and the whole-spectrum fold printed beside; second: the pre-chopper white and 1/f parts at fchop folded in closed form, |H| from separate .acs"}

row supply_current {figure idd unit uA max @sized.idd floor 0.5 runs {tt ss ff}
    reason "the chip's supply budget (its supply_current row) for core and bias; the sizer's branch sum ibias (1 + tail + second stage + CMFB + nb) + the PTAT's branches at tt (the sizing report's step 8), x (T/Ttt)(R1tt/R1) at the hot pair (T and R1's low corner, by hand from the kit's files): the sizer keeps that 10 % under the budget"
    how ".op supply current of core and PTAT; second: the mean over a short transient at DC"}

row sat_margin {figure sat_margin unit mV min 50 runs {tt ss ff}
    reason "every signal and bias device saturated by 50 mV (the CMFB tails are the tightest: vocm - VGS(sense) - VDSAT ~ 100 mV at ss -40 C, hand); the PTAT's start-up and guard devices are off or in triode by design and not held"
    how "worst |VDS| - VDSAT at the .op; second: |V(D) - V(S)| from node voltages minus vdsat, the same worst device"}

row out_cm {figure out_cm unit mV max 50 abs 1 runs {tt ss ff}
    reason "the CMFB's loop gain (~85 dB) holds the output common mode at vocm; 50 mV covers the sense pairs' systematic imbalance (~10 mV measured) and leaves the swing"
    how "(v(outp) + v(outn))/2 - vocm at the .op; second: the same at the end of a transient from the .op"}

row bandwidth {figure bw unit Hz min @sized.bw class stretch runs {tt ss ff}
    reason "beta gm1/(2 pi Cm) = target.bw (the configuration's) by construction, at or above the chip's bandwidth row (stretch)"
    how "closed-loop .ac, -3 dB of v(outp,outn) against its low-frequency gain; second: 0.35 over the 10-90 % rise time of a small differential step"}

row bias_pm {figure bias_pm unit deg min 60 runs {tt ss ff}
    reason "the PTAT's own loop (amplifier, pfet sources, the delta-VBE pair) must not ring or relax: 60 deg, as the core's loops; a dominant pole at the amplifier's output against the pnp and mirror nodes"
    how "Middlebrook double injection at the PTAT's loop-break point (the amplifier's output, lib/wuchop/core.tcl ptat_break), PM at |T| = 1; second: current injection alone into the load side of the break"}

row powerup {figure powerup unit us max 500 runs {tt ss ff}
    reason "the bias starts once and holds: after any supply ramp from 1 us to 1 ms (from 0 V, uic) the supply current is still to 1 % of its operating point within 0.5 ms of the supply reaching 1.8 V (a relaxing start-up or a wrong state never settles, and counts the whole run after its ramp); the PTAT itself settles in tens of us (a dominant pole at ~20-30 kHz, a kick of ~0.1 uA), then the core slews its Miller capacitors to vocm on the second stage's current (hand: Cm 25 pF x 0.9 V / 0.125 uA ~ 0.18 ms at tt, ~1.4x at ss -40 C); the CCIA's own inputs take seconds (pseudo-resistors): the bias must not be what the chip waits for"
    how "transients of core + PTAT from 0 V with the supply, vocm and the input common mode ramped in 1 us, 10 us, 100 us and 1 ms, 3 ms each: the slowest settling of the supply current to 1 % of the .op value after its ramp ended; no node may leave the rails; second: the same ramps simulated again at half the time step and trtol 1 (the PTAT's own output current settles in 30-60 us: kept in ctx)"}

row residual_offset {figure residual_offset unit uV max 20 abs 1 runs {mc}
    reason "the demodulating chopper sits at d1/g2: the second stage's offset Vos2 is outside it and reaches the CCIA's input as Vos2/A1 (the first stage's own offset is chopped away); every MC sample inside the specification's 20 uV residual offset (ecg-lead/offset), the whole of that row's budget: the input chopper's charge injection adds ~1 uV"
    how "tt_mm MC (40 samples, seed 42), two bench servos: the input's holds d1p = d1n, the gap's g2 - d1 holds outp = outn; Vos2 = v(g2p, g2n), A1 = |v(d1p, d1n)/v(inp, inn)| by .ac at 1 mHz; second: Vos2 where a .dc of the gap crosses outp = outn, A1 the .dc slope of d1 over the input"}

row residual_sigma {figure residual_sigma unit uV max 5 runs {mc}
    reason "the sizer's budget sigma(Vos2)/A1 <= 5 uV: a 4-sigma sample inside the specification's 20 uV; hand (Pelgrom, the kit's VT mismatch): sigma(Vos2) = sqrt(2) sqrt(sVT(M5)^2 + (gm7/gm5)^2 sVT(M7)^2) over A1 = gm1/(gds1 + gds3) ~ 500 (the sizing report's step 5b)"
    how "the sample sigma of the residual_offset samples; second: the same of the .dc samples, and Pelgrom with the kit's own VT mismatch terms at M5's and M7's drawn sizes, gm7/gm5 and A1 the samples' means"}
