# reset specification table: the power-on and overload reset of the CCIA's input nodes
# (cells/reset/cell.tcl), read on the whole CCIA's start-up (cells/ccia/bench.tcl `pu`) and the
# CCIA's .op (cells/reset/bench.tcl). Read by `wuchop spec` in an empty safe interpreter (keys:
# lib/wuchop/spec.tcl).

table {cell reset title "power-on and overload reset of the input nodes (the CCIA's start-up)"}

# The chip's corner pairs (spec/ecg-lead.tcl, with their reasons there), each at both TC readings.
# The power-up: the supply, vcm, vocm and the inputs' common mode ramped from 0 V in each of
# `ramps` (s) with the clock running, `stop` s long; settled when the outputs' common mode and
# difference (chop-period averages) stay within `band_v` (V) and the supply current within `band`
# (relative) of their final values, the final values being the main bench's checked .op, and the input
# nodes within `band_x` (V) of vcm.
# The TC reading: card only (Rm, the only kit resistor whose TC the readings differ on, sets a zero near 0.3 MHz in the core; the start-up's milliseconds are the timer's and the loop's 0.1 ms: one reading).
conditions {
    supply  1.8
    load    4.5e-12
    powerup {ramps {10e-6 1e-3} stop 4.5e-3 band 0.02 band_v 0.01 band_x 0.02}
    corners {
        tt {section tt res nom cap nom temp 27 tc {card} why "typical MOS, R and C at 27 C"}
        ss {section ss res high cap high temp -40 tc {card} why "the least bias current: the timer's slowest, the core's slowest power-up"}
        ff {section ff res low cap low temp 85 tc {card} why "the most bias current: the timer's fastest, the least hold margin"}
    }
}

row startup {figure startup unit periods max 20 runs {tt ss ff}
    reason "the timer releases ~C Vtrip/I after the bias starts (1.8 pF x 0.9 V / 2.9 nA = 0.56 ms at the cold pair, after the supply's ramp at worst), the core has settled under the reset by then (its own power-up <= 0.5 ms: spec/core.tcl powerup), and the closed loop's own settling after the release is 10 tau = 10/(2 pi 1.5 kHz) ~ 1 ms: 20 chop periods (2 ms) after the ramp"
    how "the start-up decks (pu1, pu2: cells/ccia/bench.tcl pu_deck): chop periods from the ramp's end until the reset has released and the output common mode, difference and supply current (period averages) stay at their final values, which must be the main bench's checked .op; the worse ramp; second: one-period averages sliding with every sample"}

row releases {figure releases unit count min 1 max 1 runs {tt ss ff}
    reason "a reset that fires once: released exactly once after power-up (a second release would be a reset that re-fires in operation)"
    how "falling edges of the reset's drive through half the supply, in the start-up deck, the worse ramp; second: its rising edges"}

row hold_margin {figure hold_margin unit us min 0 runs {tt ss ff}
    reason "the reset must hold the input nodes until the core has settled under it (else the release freezes a transient's charge onto them): the timer counts ~0.3-0.7 ms from the bias's start, the core's common mode settles within its power-up (<= 0.5 ms) or, with a slow ramp, as the supply ends its ramp"
    how "the release time less the time the output common mode (period averages) settled, the worse ramp; second: from the output common mode's one-period averages sliding with every sample"}

row idd {figure idd unit nA max 20 floor 0.001 runs {tt ss ff}
    reason "after the release the timer's stack sits at VDS 0 (CT pulled to vdd) and every gate at a rail: junction leakage only, pA; 20 nA is 0.25 % of the specification's 8 uA supply row"
    how "the current the cell's devices draw from vdd at the CCIA's .op; second: the cell alone at the same .op, I(vdd)"}
