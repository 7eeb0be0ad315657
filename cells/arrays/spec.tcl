# arrays table: Cin and Cfb of both sides as MiM unit arrays (cells/arrays/bench.tcl), at the
# chip's conditions (spec/ecg-lead.tcl's corner pairs: the C corner moves both arrays alike).
# Read by `wuchop spec` in an empty safe interpreter (keys: lib/wuchop/spec.tcl).

table {cell arrays title "Cin and Cfb MiM unit arrays: gain ratio and noise gain"}

# The TC reading: card only (MiM capacitors only; the ratio and the noise gain, which no resistor's TC moves: one reading).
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

row ratio_err {figure ratio_err unit % max 1 abs 1 runs {tt ss ff}
    reason "Cin/Cfb sets the gain (40 dB at 100): 1 % of ratio is 0.09 dB, a fifth of the specification's +-0.5 dB gain row; both arrays are units of one square, so the kit's C corner and the units' edge cancel in the ratio, and only a wrong unit count moves it"
    how ".ac at 1 kHz of each array alone, C = Im(Y)/(2 pi f), 100 (Cin/Cfb / 10^(target.gain/20) - 1), the worse side; second: a transient charge divider, a step on Cfb's plate with Cin's held, Cin/Cfb = (dV - dVx)/dVx (within 0.05 % points)"}

row noise_gain {figure noise_gain unit x max 1.1 runs {tt ss ff}
    reason "the sizer's choice ng: (Cin + Cfb + Cp)/Cin <= 1.1 multiplies the core's input noise by at most 1.1 (+0.8 dB); Cp is the input pair's Cgg (~0.95 pF against Cin 11.7 pF at tt: 1.09); the sizer picks Cin at nominal MiM, so the low C corner (ff: MiM ~13 % low) brings it to ~1.10"
    how "Cin and Cfb from the .ac of the arrays, Cp the input pair's Cgg in the CCIA's .op, the worse side; second: the kit's cap_mim_m3_1 carea at the drawn W, L and mult, times m, with the same Cp (within 0.1 %)"}
