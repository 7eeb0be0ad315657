# chopper table: the on-resistance of the CCIA's three choppers at their own operating voltages
# (cells/chopper/bench.tcl), each in the CCIA's checked .op, at the chip's conditions
# (spec/ecg-lead.tcl's corner pairs; a MOS-only cell: the MOS section and temperature are what
# move it). Read by `wuchop spec` in an empty safe interpreter (keys: lib/wuchop/spec.tcl).

table {cell chopper title "transmission-gate choppers: on-resistance at the CCIA's operating point"}

# The TC reading: card only (no kit resistor in the cell; the on-resistance at the .op, which no resistor's TC moves: one reading).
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

row ron_in {figure ron_in unit kohm max 10 runs {tt ss ff}
    reason "two switches of the input chopper sit in series with the source: 2 x 4kTR at 10 kohm is 20 nV/rtHz at 85 C, uncorrelated with the core's 65 (target.noise): sqrt(65^2 + 20^2) = 68, well inside the specification's 100 nV/rtHz row; at vcm (0.2 V) the TG is its nfet at VGS 1.6 V, ~1 kohm"
    how "the CCIA's .op (choppers static, its phase): each TG on, its nfet and pfet paths 1/gds + rsh (nrs + nrd) in parallel (the diffusion's series resistance lies outside BSIM4's gds), the largest; second: one chopper alone, .dc of its TG at the .op's voltage with +-1 mV across, R = dV/dI (within 5 %)"}

row ron_dm {figure ron_dm unit kohm max 100 runs {tt ss ff}
    reason "the demodulator at d1/g2 drives the Miller node, Cm ~21.5 pF: 100 kohm gives tau 2.2 us against the 50 us half period (23 tau), so the ripple's triangle forms at g2 as the ripple model assumes; mid-rail both devices are near threshold, so the limit is held where d1 sits"
    how "the CCIA's .op at d1/g2: each TG on, its nfet and pfet paths 1/gds + rsh (nrs + nrd) in parallel (the diffusion's series resistance lies outside BSIM4's gds), the largest; second: one chopper alone, .dc at the .op's voltage, +-1 mV across, R = dV/dI (within 5 %)"}

row ron_fb {figure ron_fb unit kohm max 100 runs {tt ss ff}
    reason "the feedback chopper drives Cfb ~0.12 pF: 100 kohm is 12 ns against 50 us; its 4kTR (45 nV/rtHz at 100 kohm, 85 C) reaches the input divided by Cin/Cfb = 100: 0.45 nV/rtHz; near vocm (0.9 V) the TG is weakest (both devices near threshold), ~10 kohm at tt"
    how "the CCIA's .op near vocm (outputs to fp, fn): each TG on, its nfet and pfet paths 1/gds + rsh (nrs + nrd) in parallel (the diffusion's series resistance lies outside BSIM4's gds), the largest; second: one chopper alone, .dc at the .op's voltage, +-1 mV across, R = dV/dI (within 5 %)"}
