# ccia -- the whole capacitively-coupled chopper instrumentation amplifier, fully differential,
# after Fig. 1 of Lin, Wang, Bermak, "Analysis of Output Ripple Shape and Amplitude in Chopper
# Instrumentation Amplifier": the input chopper, Cin, the core (its first stage, the demodulating
# chopper at d1/g2, its Miller second stage), Cfb through the feedback chopper, the PTAT bias, the
# clock generator, the pseudo-resistors to vcm and the reset of the input nodes. A top: instances of
# the cells only (each from the kit's devices), written by wuchop as an xschem schematic and
# netlisted by xschem (::wuchop::cells::netlists).
#
# Pins: vdd, vss; inp, inn (the electrodes: any common mode the input chopper passes); outp, outn;
# clk, the clock in at 2 fchop (the clock generator divides it by 2 for an exact 50 % duty); rst,
# the overload reset in (active high; the power-on reset is made on chip); two references, each a
# pin with the impedance and accuracy it needs:
#   vcm   the input nodes' common mode (the pfet pair's gates, 0.2 V): it feeds the pseudo-resistors
#         (pA) and, while the reset holds, the input nodes' charge; source impedance <= 10 kohm
#         (the reset's settling, 12 pF in << 1 us), accuracy +-50 mV (the pair's headroom);
#   vocm  the outputs' common mode (0.9 V): gates only (the CMFB's sense pair), any impedance below
#         1 Mohm at fchop, accuracy +-50 mV (the output swing's centre).
namespace eval ::wuchop::cell::ccia {
    variable pins {vdd iopin vss iopin inp ipin inn ipin outp opin outn opin clk ipin rst ipin vcm iopin vocm ipin}
    variable roles {}
}

# title CFG -- the schematic's title.
proc ::wuchop::cell::ccia::title {cfg} { return "[dict get $cfg chip]: capacitively-coupled chopper instrumentation amplifier (written by wuchop)" }

# instances CFG -- the cells and how they meet. Every chopper is in phase: in phase 1 (straight)
# the input chopper passes inp -> ap, the demodulator d1p -> g2p and the feedback chopper outn ->
# fp, whose Cfb closes on xp (the core's inp: negative feedback, as outp -> inn in the core's own
# bench); in phase 2 all three cross, so the loop keeps its sign.
proc ::wuchop::cell::ccia::instances {cfg} {
    set ph {ph1 ph1 ph1b ph1b ph2 ph2 ph2b ph2b}
    return [list \
        xbias ptat {vdd vdd vss vss ibias ibias} \
        xcore core {vdd vdd vss vss inp xp inn xn d1p d1p d1n d1n g2p g2p g2n g2n outp outp outn outn vocm vocm ibias ibias} \
        xclk  clock {vdd vdd vss vss clk clk ph1 ph1 ph1b ph1b ph2 ph2 ph2b ph2b} \
        xchi  chopper [list vdd vdd vss vss in1 inp in2 inn out1 ap out2 an {*}$ph] \
        xchd  chopper [list vdd vdd vss vss in1 d1p in2 d1n out1 g2p out2 g2n {*}$ph] \
        xchf  chopper [list vdd vdd vss vss in1 outn in2 outp out1 fp out2 fn {*}$ph] \
        xarr  arrays {ap ap an an xp xp xn xn fp fp fn fn} \
        xprp  pseudores {a xp b vcm} \
        xprn  pseudores {a xn b vcm} \
        xrst  reset {vdd vdd vss vss rst rst xp xp xn xn outp outp outn outn vcm vcm ibias ibias} \
    ]
}
