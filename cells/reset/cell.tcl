# reset -- the power-on and overload reset of the core's input nodes. While it holds, nfets tie
# the input nodes xp, xn to vcm and a transmission gate shorts outp to outn; it releases once,
# after the bias has started and the core has settled, and the rst pin (overload: the system sees
# the output saturated) asserts it again at any time and restarts its timer.
#
# Why: the input nodes' differential charge is conserved (the pseudo-resistors take seconds):
# without a reset a power-up with the clocks running leaves them displaced for good (the outputs
# at a rail). At the release the input nodes freeze Cfb x (the output difference then) onto
# themselves, which acts as an offset before the demodulator (extra ripple at fchop): the outputs
# are shorted while the reset holds, so that difference is the short's residue (under 2 mV), which
# freezes under 20 uV at x; the core has settled under the reset before it releases (the timer
# counts from the bias's start), so the release moves nothing but that. Synchronising the release
# to a chop edge was measured and does not help (the residue is the switches' charge injection).
#
# How: the timer current is a copy of the core's bias (a stack of long pfets on ibias, a few nA),
# which exists only once the bias has started; it charges CT (a MiM) from 0 V; a long-L inverter
# senses CT and its output `por` drives a pfet that pulls CT to vdd once it trips (one clean edge,
# then latched, no static current: CT at vdd, the stack at VDS 0). `por` OR `rst` (a NOR and an
# inverter) drives the switches; `rst` also empties CT (MRD), so the release follows one full timer
# delay after rst falls. The input nodes' switches sit in an isolated p-well (a deep n-well) tied
# to vcm: their drain junctions at x see 0 V, so they leak nothing into nodes whose pseudo-
# resistors are hundreds of Gohm (a substrate-tied nfet's junction at 0.2 V would pull x).
# Not handled: a supply drop-out that leaves CT charged does not re-arm the timer (the system
# pulses rst after a brown-out).
namespace eval ::wuchop::cell::reset {
    variable pins {vdd iopin vss iopin rst ipin xp iopin xn iopin outp iopin outn iopin vcm iopin ibias iopin}
    variable roles {}
    # The cell's sizes and why (W L um).
    variable choices {
        stack  {n 10 w 1 l 20 why "timer current: ten stacked pfets 1/20 um on ibias (the core's bias diode, 125 nA a 4/8 um finger): ~3.3 nA (2.9 ss, 3.5 ff), so ~C 0.9 V/I ~ 400 us from the bias's start; W 1 um: a 0.42 um / 20 um pfet stops ss -40 C simulations with a model error"}
        ct     {side 30 why "timer capacitor: one 30 um MiM square (~1.8 pF)"}
        sense  {w 0.42 l 2 why "the sensing inverter long (small crossing current while CT rises slowly)"}
        snap   {w 0.42 l 1 why "the pfet that pulls CT to vdd once por falls: positive feedback, one clean edge"}
        logic  {w 0.42 l 0.5 why "NOR (por, rst) and the inverter that drives the switches; MRD empties CT on rst"}
        x      {w 0.42 l 0.15 why "the input nodes' switches: least W, least charge injected at the release (the residue is their mismatch)"}
        out    {wn 1 wp 2 l 0.15 why "the output short: a TG at the output common mode (0.9 V), as the choppers'"}
    }
}

# title CFG -- the schematic's title.
proc ::wuchop::cell::reset::title {cfg} { return "reset: power-on and overload reset of [dict get $cfg chip] (written by wuchop)" }

# m W L -- the props of a one-finger MOS.
proc ::wuchop::cell::reset::m {w l} { return [dict create W $w L $l nf 1 mult 1] }

# devices CFG -- the timer (MC1..MCn, CT, MRD), the trip (MI1P/N, MFB), the OR (MNR*, MI2P/N) and
# the switches (MSP, MSN in the isolated p-well at vcm; MON/MOP the output TG).
proc ::wuchop::cell::reset::devices {cfg} {
    variable choices
    set c $choices
    set n [dict get $c stack n]
    set st [m [dict get $c stack w] [dict get $c stack l]]
    set d {}
    set from vdd
    for {set i 1} {$i <= $n} {incr i} {
        set to [expr {$i == $n ? "vc" : "c$i"}]
        lappend d MC$i pfet [dict create D $to G ibias S $from B vdd] $st
        set from $to
    }
    set a [dict get $c ct side]
    set lg [m [dict get $c logic w] [dict get $c logic l]]
    lappend d \
        CT    mim  {c0 vc c1 vss} [dict create W $a L $a MF 1] \
        MRD   nfet {D vc G rst S vss B vss} $lg \
        MI1P  pfet {D por G vc S vdd B vdd} [m [dict get $c sense w] [dict get $c sense l]] \
        MI1N  nfet {D por G vc S vss B vss} [m [dict get $c sense w] [dict get $c sense l]] \
        MFB   pfet {D vc G por S vdd B vdd} [m [dict get $c snap w] [dict get $c snap l]] \
        MNR1P pfet {D n1 G por S vdd B vdd} $lg \
        MNR2P pfet {D rstb G rst S n1 B vdd} $lg \
        MNR1N nfet {D rstb G por S vss B vss} $lg \
        MNR2N nfet {D rstb G rst S vss B vss} $lg \
        MI2P  pfet {D rsti G rstb S vdd B vdd} $lg \
        MI2N  nfet {D rsti G rstb S vss B vss} $lg \
        MSP   nfet {D xp G rsti S vcm B vcm} [m [dict get $c x w] [dict get $c x l]] \
        MSN   nfet {D xn G rsti S vcm B vcm} [m [dict get $c x w] [dict get $c x l]] \
        MON   nfet {D outp G rsti S outn B vss} [m [dict get $c out wn] [dict get $c out l]] \
        MOP   pfet {D outp G rstb S outn B vdd} [m [dict get $c out wp] [dict get $c out l]]
    return $d
}

# nodeset CFG -- the released state for the benches' .op (CT charged, the switches off).
proc ::wuchop::cell::reset::nodeset {cfg} { set v [dict get $cfg supply]; return [list vc $v por 0 rstb $v rsti 0] }
