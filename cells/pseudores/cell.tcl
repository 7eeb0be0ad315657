# pseudores -- the input common-mode bias of one core input node: a MOS-bipolar pseudo-resistor
# from the node (a) to the vcm pin (b), pr.n back-to-back pairs of pfet_01v8 in series, each device
# with its gate, its source terminal and its own n-well on one net (never the well at vdd: a well at
# vdd puts its drain junction's reverse leakage, pA, into a node whose slope is hundreds of Gohm,
# and pulls it by volts). Around 0 V each device is an off pfet (VSG 0) one way and a diode-connected
# pfet with its well diode the other: tens of Gohm small-signal, so with Cin the input's high-pass
# corner lies far below the band; a displaced node (after a power-up) relaxes only over seconds,
# which the reset cell (cells/reset) takes care of. The top places one a side.
namespace eval ::wuchop::cell::pseudores {
    variable pins {a iopin b iopin}
    variable roles {
        pr     {mos pfet "pseudo-resistor device (pfet_01v8, gate = source = its own n-well)"}
        pr.n   {count 1 8 "back-to-back pairs of pseudo-resistor devices in series, each side"}
    }
    variable choices {
        dev {w 0.42 l 1 n 1 why "0.42 um / 1 um: from L 0.5 um up the small-signal R at 0 V hardly moves with L (the drain junction's leakage sets it, and it grows with W), and at L 0.15 it falls to 0.14 Gohm a pair at ff 85 C; measured 0.26 Tohm at ff 85 C (the worst corner: leakage), tens of Tohm at tt; one back-to-back pair each side: with 12.8 pF at x the high-pass corner is 0.04 Hz at ff 85 C"}
    }
}

# title CFG -- the schematic's title.
proc ::wuchop::cell::pseudores::title {cfg} { return "pseudores: input common-mode pseudo-resistor of [dict get $cfg chip] (written by wuchop)" }

# size CFG D -- the device and the pairs in series, from `choices`.
proc ::wuchop::cell::pseudores::size {cfg d} {
    variable choices
    return [dict create pr.w [expr {[dict get $choices dev w] * 1e-6}] pr.l [expr {[dict get $choices dev l] * 1e-6}] pr.nf 1 \
        pr.n [dict get $choices dev n]]
}

# devices CFG -- pr.n pairs from a to b: in each pair MA (gate, source and well on the pair's a-side
# net) and MB (gate, source and well on its b-side net), back to back through the pair's middle net.
proc ::wuchop::cell::pseudores::devices {cfg} {
    set p [::wuchop::core::mos $cfg pr]
    set n [dict get $cfg pr.n]
    set d {}
    set from a
    for {set i 1} {$i <= $n} {incr i} {
        set to [expr {$i == $n ? "b" : "n$i"}]
        lappend d MA$i pfet [dict create D m$i G $from S $from B $from] $p
        lappend d MB$i pfet [dict create D m$i G $to S $to B $to] $p
        set from $to
    }
    return $d
}
