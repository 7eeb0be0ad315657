# chopper -- a transmission-gate chopper of the CCIA: four TGs, straight (in1 -> out1, in2 -> out2)
# while phase 1 is on (nfet gates ph1, pfet gates ph1b), crossed (in1 -> out2, in2 -> out1) while
# phase 2 is on (ph2, ph2b); both off in the clock's non-overlap gap. The CCIA places three, all in
# phase (cells/ccia/cell.tcl): the input chopper (near vcm, in series with the source and Cin: its
# on-resistance's thermal noise adds at the input), the demodulator between the first stage's
# output d1 and the Miller node g2 (the triangular ripple forms only there: Lin, Wang, Bermak,
# "Analysis of Output Ripple Shape and Amplitude in Chopper Instrumentation Amplifier", Fig. 1),
# and the feedback chopper between the outputs and Cfb (near vocm).
namespace eval ::wuchop::cell::chopper {
    variable pins {vdd iopin vss iopin in1 iopin in2 iopin out1 iopin out2 iopin ph1 ipin ph1b ipin ph2 ipin ph2b ipin}
    variable roles {
        chop.n {mos nfet "chopper TG nfet (each of the four TGs of every chopper)"}
        chop.p {mos pfet "chopper TG pfet (each of the four TGs of every chopper)"}
    }
    # The TG's size and why (the chopper table, cells/chopper/spec.tcl, holds its on-resistance at
    # the three choppers' operating voltages against the limits these reasons give).
    variable choices {
        n {w 1 l 0.15 why "nfet 1 um / 0.15 um: at vcm (0.2 V) the input chopper is its nfet alone at VGS 1.6 V (~1 kohm: 4 nV/rtHz per switch, against the specification's 100 nV/rtHz); mid-rail (the feedback chopper near vocm, 0.9 V) pfet_01v8's |VT| ~1 V leaves the nfet alone again (~10 kohm, in series with Cfb ~0.12 pF: 1 ns against a 50 us half period); the least length, so the least charge injected at each edge"}
        p {w 2 l 0.15 why "pfet 2 um / 0.15 um (twice the nfet: its mobility): on near the rails above ~1.1 V, where the outputs swing (up to 1.3 V at the demodulator's d1)"}
    }
}

# title CFG -- the schematic's title.
proc ::wuchop::cell::chopper::title {cfg} { return "chopper: transmission-gate chopper of [dict get $cfg chip] (written by wuchop)" }

# size CFG D -- the TG's devices (chop.n, chop.p), from `choices`.
proc ::wuchop::cell::chopper::size {cfg d} {
    variable choices
    set out [dict create]
    foreach {role k} {chop.n n chop.p p} {
        dict set out $role.w [expr {[dict get $choices $k w] * 1e-6}]
        dict set out $role.l [expr {[dict get $choices $k l] * 1e-6}]
        dict set out $role.nf 1
    }
    return $out
}

# devices CFG -- the four TGs: MN1/MP1 in1-out1 and MN2/MP2 in2-out2 on phase 1, MN3/MP3 in1-out2
# and MN4/MP4 in2-out1 on phase 2.
proc ::wuchop::cell::chopper::devices {cfg} {
    set n [::wuchop::core::mos $cfg chop.n]
    set p [::wuchop::core::mos $cfg chop.p]
    set d {}
    foreach {k a b ph} {1 in1 out1 1 2 in2 out2 1 3 in1 out2 2 4 in2 out1 2} {
        lappend d MN$k nfet [dict create D $b G ph$ph S $a B vss] $n
        lappend d MP$k pfet [dict create D $b G ph${ph}b S $a B vdd] $p
    }
    return $d
}
