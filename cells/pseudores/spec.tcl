# pseudores table: the input nodes' pseudo-resistors to vcm (cells/pseudores/bench.tcl) in the
# CCIA's checked .op, at the chip's conditions (spec/ecg-lead.tcl's corner pairs; a MOS-only
# cell: the MOS section and temperature are what move it). Read by `wuchop spec` in an empty
# safe interpreter (keys: lib/wuchop/spec.tcl).

table {cell pseudores title "pseudo-resistors of the input nodes: small-signal R and DC error"}

# The TC reading: card only (no kit resistor in the cell; its R and the input nodes' DC, which no resistor's TC moves: one reading).
conditions {
    supply  1.8
    load    4.5e-12
    corners {
        tt {section tt res nom cap nom temp 27 tc {card}
            why "typical MOS, R and C at 27 C"}
        ss {section ss res high cap high temp -40 tc {card}
            why "the least bias current, gm1 and bandwidth (the core's cold pair, spec/core.tcl): slow MOS, R1 high and -40 C (the PTAT's VT ln(n)/R1 least), Cm, Cin and Cfb high"}
        ff {section ff res low cap low temp 85 tc {card}
            why "the most supply current and the least phase margin (the core's hot pair): fast MOS, R1 low and 85 C (the PTAT's VT ln(n)/R1 most), Cm low"}
    }
}

row r {figure r unit Gohm min 100 runs {tt ss ff}
    reason "with Cin + Cfb + Cp ~12.8 pF at x, 100 Gohm puts the high-pass corner at 1/(2 pi R C) = 0.12 Hz, under the ECG band; the figure is R at the .op with ngspice's gmin (1e-12 S) inside each junction: at tt and ss it reads gmin (~2 Tohm a pair, a lower bound of the device's), at ff 85 C the drain junction's leakage sets it (~0.26 Tohm): ff is the corner the minimum holds"
    how "the CCIA's .op: the devices in series, each 1/(gds + gbd), the worse side; second: one cell alone at vcm, .ac 1/Re(Y) at 0.1 Hz (two-point .dc at -+1 mV beside it), within 5 %"}

row dc_err {figure dc_err unit mV max 10 abs 1 runs {tt ss ff}
    reason "x is AC-coupled behind the input chopper: its DC is the pair's common mode, which has +-50 mV of headroom (vcm's accuracy); 10 mV is a fifth; the leaks the kit models at x are the reset's off switches and gmin, fA against Tohm: uV; a well at vdd (the fault) leaks pA and pulls x to the rail"
    how "max |v(x) - vcm| of both input nodes at the CCIA's .op (the .op check refuses a node more than 20 mV off before any figure is read); second: the same displacement through the cells' own devices, the sum of VDS(MB) - VDS(MA) (within 0.01 mV)"}
