# clock specification table: the two-phase non-overlapping clock (cells/clock/cell.tcl) driving
# the CCIA's three choppers' gates (cells/clock/bench.tcl). Read by `wuchop spec` in an empty safe
# interpreter (keys: lib/wuchop/spec.tcl).

table {cell clock title "two-phase non-overlapping clock generator (divide-by-2 of the clock pin)"}

# The chip's corner pairs (spec/ecg-lead.tcl, with their reasons there), each at both TC readings.
# The TC reading: card only (no kit resistor in the cell, and no row of it that a resistor's TC moves: one reading).
conditions {
    supply  1.8
    load    4.5e-12
    corners {
        tt {section tt res nom cap nom temp 27 tc {card} why "typical MOS, R and C at 27 C"}
        ss {section ss res high cap high temp -40 tc {card} why "slow MOS, cold: the slowest delay"}
        ff {section ff res low cap low temp 85 tc {card} why "fast MOS, hot: the fastest delay, the most leakage"}
    }
}

row nonoverlap {figure nonoverlap unit ns min 50 max 250 runs {tt ss ff}
    reason "both phases' switches off between phases, so a chopper never shorts its two inputs (an overlap shorts the input pins through the input chopper and the outputs through the feedback chopper): the delay chain's ~100 ns (two L 20 um pfets onto an L 4 um gate) at every corner, with room for mismatch; at most 0.5 % of the 50 us half period, while the nodes float"
    how "threshold definition: a phase is on while ph > 0.4 V or phb < vdd - 0.4 V (either device of a TG conducting); the least gap over every transition of two chop periods; second: the 50 % crossings"}

row duty {figure duty unit % min 49.5 max 50 runs {tt ss ff}
    reason "the divide-by-2 makes each half period exactly one clk period; each phase loses the non-overlap (0.1 us in 50 us: 0.2 %) and nothing else"
    how "each phase's on time (threshold definition) over the chop period, the farther from 50 % of the two; second: the 50 % crossings"}

row match {figure match unit % max 0.05 runs {tt ss ff}
    reason "the two phases' on times equal (the chopped offset's average is zero only then: a 0.05 % mismatch leaves 0.05 % of the first stage's offset unchopped, ~0.25 uV for a 0.5 mV offset)"
    how "|on1 - on2| over the period (threshold definition); second: the 50 % crossings"}

row freq_err {figure freq_err unit % max 0.01 abs 1 runs {tt ss ff}
    reason "fchop is exactly clk/2: a divider that misses or adds a toggle is off by 50 % or more; 0.01 % is the waveform's time resolution"
    how "phase 1's period against 2/f(clk) over two chop periods; second: phase 2's period"}

row idd {figure idd unit nA max 10 floor 0.01 runs {tt ss ff}
    reason "C V f of the three choppers' gates (~7 fF a line at 10 kHz: ~1 nA) plus the delay chains' charging (~3 nA) and the pfets' leakage at L 0.25 um (0.5 nA at ff 85 C): 0.1 % of the specification's 8 uA row"
    how "I(vdd) averaged over the last two chop periods (trapezoids of the waveform); second: ngspice's own average (meas) over the same periods"}
