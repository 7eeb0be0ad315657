# arrays -- Cin and Cfb of both sides as cap_mim_m3_1 unit arrays: Cin = cap.in.n units and Cfb =
# cap.fb.n units of one square (cap.in.w), so Cin/Cfb is a ratio of unit counts (the sizer's step
# 3: gain -> Cin/Cfb). Each array is one instance of n units (MF = m = mult = n), so the kit's
# mismatch of each instance scales with its whole area (sigma ~ 1/sqrt(area x mult)); the top plate
# (c0) of every unit sits on the core's input node x, the bottom plate on the chopper side.
namespace eval ::wuchop::cell::arrays {
    variable pins {ap iopin an iopin xp iopin xn iopin fp iopin fn iopin}
    variable roles {}
}

# title CFG -- the schematic's title.
proc ::wuchop::cell::arrays::title {cfg} { return "arrays: Cin and Cfb MiM unit arrays of [dict get $cfg chip] (written by wuchop)" }

# devices CFG -- CINP ap-xp, CINN an-xn (cap.in), CFBP fp-xp, CFBN fn-xn (cap.fb), all of the
# unit square cap.in.w.
proc ::wuchop::cell::arrays::devices {cfg} {
    set a [::wuchop::core::um $cfg cap.in.w]
    if {abs([dict get $cfg cap.fb.w] - [dict get $cfg cap.in.w]) > 1e-12} {
        ::wuchop::util::die "design: cap.fb.w [dict get $cfg cap.fb.w] differs from cap.in.w [dict get $cfg cap.in.w]: Cin and Cfb are units of one square" CELLS
    }
    set in [dict create W $a L $a MF [dict get $cfg cap.in.n]]
    set fb [dict create W $a L $a MF [dict get $cfg cap.fb.n]]
    return [list \
        CINP mim {c0 xp c1 ap} $in \
        CINN mim {c0 xn c1 an} $in \
        CFBP mim {c0 xp c1 fp} $fb \
        CFBN mim {c0 xn c1 fn} $fb]
}
