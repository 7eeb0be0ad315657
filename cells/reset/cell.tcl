# reset -- PROVISIONAL (framework test): switches on the rst pin.
namespace eval ::wuchop::cell::reset {
    variable pins {vdd iopin vss iopin rst ipin xp iopin xn iopin outp iopin outn iopin vcm iopin ibias iopin}
    variable roles {}
}
proc ::wuchop::cell::reset::title {cfg} { return "reset: power-on and overload reset of [dict get $cfg chip] (written by wuchop)" }
proc ::wuchop::cell::reset::devices {cfg} {
    return [list \
        MXP nfet {D xp G rst S vcm B vcm} {W 0.42 L 0.15 nf 1 mult 1} \
        MXN nfet {D xn G rst S vcm B vcm} {W 0.42 L 0.15 nf 1 mult 1} \
        MON nfet {D outp G rst S outn B vss} {W 0.42 L 0.15 nf 1 mult 1} \
        MRB nfet {D ibias G vss S ibias B vss} {W 0.42 L 0.15 nf 1 mult 1} \
        MVB pfet {D vdd G vdd S vdd B vdd} {W 0.42 L 0.15 nf 1 mult 1}]
}
