# clock -- the chopper's two-phase non-overlapping clock, from transistors (nfet_01v8, pfet_01v8).
# clk, the chip's clock pin at 2 fchop, is divided by 2 in a positive-edge D flip-flop of static
# NAND gates (three set-reset latches, D = qb): q toggles on every clk rising edge, so each half
# period of q is exactly one clk period: fchop = clk/2 at 50 % duty whatever clk's duty. Static
# gates only, no transmission-gate latch: a transmission-gate master-slave pair depends on its two
# clock phases' skew (with one inverted clock both latches conduct for an inverter's delay, and a
# hold loop whose TG is just closing is disturbed by the other latch's change). Two cross-coupled NOR2
# make the phases: s1 = NOR(qb, d2), s2 = NOR(q, d1), each buffered twice (s -> phb -> ph: the pfet
# line switches first and the nfet line last on both edges, so ph falling is the last event of a
# turn-off). A phase may start only a delay after the other phase's ph has fallen: ph falling lifts
# x through two series pfets of the longest bin (gates at vss: they never switch, no C V f) onto
# the gate of a long nfet, which pulls d low; ph rising resets x through a minimum nfet. The
# non-overlap (both phases' switches off) is that delay, ~100 ns, nearly flat over the corners.
namespace eval ::wuchop::cell::clock {
    variable pins {vdd iopin vss iopin clk ipin ph1 opin ph1b opin ph2 opin ph2b opin}
    variable roles {}
    # The cell's sizes and why (W L um).
    variable choices {
        n      {w 0.42 l 0.15 why "logic nfets: the least device (the phase lines drive six chopper gates and the reset's: ~7 fF, ~1 ns edges)"}
        p      {w 0.42 l 0.25 why "logic pfets at L 0.25, not 0.15: a 0.42/0.15 pfet_01v8 leaks 3.1 nA off at ff 85 C against 42 pA at 0.25 (the cell's static current 22.6 nA -> 0.48 nA)"}
        inl    {l 1 why "the first input inverter long: a slow clk edge (1 us) through its window draws little crowbar current; it drives only the next inverter"}
        dly_p  {w 0.42 l 20 n 2 why "the delay's charging path: two series pfets of the longest bin at W 0.42 (bins end at L 20.2 um), gates at vss"}
        dly_n  {w 0.42 l 4 why "the delay's capacitor and threshold: the gate of an L 4 um nfet, charged through the pfet chain: ~100 ns at every corner (104-111 ns)"}
    }
}

# title CFG -- the schematic's title.
proc ::wuchop::cell::clock::title {cfg} { return "clock: two-phase non-overlapping clock of [dict get $cfg chip] (written by wuchop)" }

# dev KIND W L -- the props of a one-finger MOS.
proc ::wuchop::cell::clock::dev {w l} { return [dict create W $w L $l nf 1 mult 1] }

# inv NAME IN OUT ?NL? ?PL? -- an inverter MNAMEN / MNAMEP (L of the nfet and pfet: the logic's).
proc ::wuchop::cell::clock::inv {name in out {nl ""} {pl ""}} {
    variable choices
    if {$nl eq ""} { set nl [dict get $choices n l] }
    if {$pl eq ""} { set pl [dict get $choices p l] }
    return [list M${name}N nfet [dict create D $out G $in S vss B vss] [dev [dict get $choices n w] $nl] \
                 M${name}P pfet [dict create D $out G $in S vdd B vdd] [dev [dict get $choices p w] $pl]]
}

# tg NAME A B GN GP -- a transmission gate A-B (nfet gate GN, pfet gate GP).
proc ::wuchop::cell::clock::tg {name a b gn gp} {
    variable choices
    return [list M${name}N nfet [dict create D $a G $gn S $b B vss] [dev [dict get $choices n w] [dict get $choices n l]] \
                 M${name}P pfet [dict create D $a G $gp S $b B vdd] [dev [dict get $choices p w] [dict get $choices p l]]]
}

# nor NAME A B OUT -- a NOR2: pfets in series (A at vdd), nfets in parallel.
proc ::wuchop::cell::clock::nor {name a b out} {
    variable choices
    set n [dev [dict get $choices n w] [dict get $choices n l]]
    set p [dev [dict get $choices p w] [dict get $choices p l]]
    return [list M${name}PA pfet [dict create D ${name}m G $a S vdd B vdd] $p \
                 M${name}PB pfet [dict create D $out G $b S ${name}m B vdd] $p \
                 M${name}NA nfet [dict create D $out G $a S vss B vss] $n \
                 M${name}NB nfet [dict create D $out G $b S vss B vss] $n]
}

# nand NAME INPUTS OUT -- a NAND of the INPUTS: pfets in parallel, nfets in series (the first
# input at OUT).
proc ::wuchop::cell::clock::nand {name ins out} {
    variable choices
    set n [dev [dict get $choices n w] [dict get $choices n l]]
    set p [dev [dict get $choices p w] [dict get $choices p l]]
    set d {}
    set k 0; set from $out
    foreach a $ins {
        incr k
        lappend d M${name}P$k pfet [dict create D $out G $a S vdd B vdd] $p
        set to [expr {$k == [llength $ins] ? "vss" : "${name}n$k"}]
        lappend d M${name}N$k nfet [dict create D $from G $a S $to B vss] $n
        set from $to
    }
    return $d
}

# delay K -- phase K's delay: ph falling lifts x (the switch MDKAP, then the long chain) onto the
# long nfet MDKBN's gate, which pulls dK low; ph rising resets x (MDKAN).
proc ::wuchop::cell::clock::delay {k} {
    variable choices
    set n [dev [dict get $choices n w] [dict get $choices n l]]
    set p [dev [dict get $choices p w] [dict get $choices p l]]
    set d [list MD${k}AN nfet [dict create D x$k G ph$k S vss B vss] $n \
                MD${k}AP pfet [dict create D d${k}ar0 G ph$k S vdd B vdd] $p]
    set from d${k}ar0
    set np [dict get $choices dly_p n]
    for {set i 0} {$i < $np} {incr i} {
        set to [expr {$i == $np - 1 ? "x$k" : "d${k}ar[expr {$i + 1}]"}]
        lappend d MD${k}AR$i pfet [dict create D $to G vss S $from B vdd] [dev [dict get $choices dly_p w] [dict get $choices dly_p l]]
        set from $to
    }
    lappend d MD${k}BN nfet [dict create D d$k G x$k S vss B vss] [dev [dict get $choices dly_n w] [dict get $choices dly_n l]] \
              MD${k}BP pfet [dict create D d$k G x$k S vdd B vdd] $p
    return $d
}

# devices CFG -- input buffer (MI0, MI1), the flip-flop (MF1..MF6), the NORs (MG1, MG2), the
# buffers (MB, MC) and the delays (MD1, MD2).
proc ::wuchop::cell::clock::devices {cfg} {
    variable choices
    set d {}
    lappend d {*}[inv I0 clk n0 [dict get $choices inl l] [dict get $choices inl l]] {*}[inv I1 n0 ck]
    # a positive-edge D flip-flop of static NAND gates (three set-reset latches), D = qb: q
    # toggles on every rising edge of ck
    lappend d {*}[nand F1 {e4 e2} e1] {*}[nand F2 {e1 ck} e2] {*}[nand F3 {e2 ck e4} e3] {*}[nand F4 {e3 qb} e4]
    lappend d {*}[nand F5 {e2 qb} q] {*}[nand F6 {q e3} qb]
    lappend d {*}[nor G1 qb d2 s1] {*}[nor G2 q d1 s2]
    lappend d {*}[inv B1 s1 ph1b] {*}[inv C1 ph1b ph1] {*}[inv B2 s2 ph2b] {*}[inv C2 ph2b ph2]
    lappend d {*}[delay 1] {*}[delay 2]
    return $d
}

# nodeset CFG -- one stable state of the cell for the benches' .op (clk static): q low, so phase 2
# on and phase 1 off with its delay run out (x1 at vdd, d1 low). With the clock held a latch is a
# bistable loop, and a homotopy can land on its metastable point, or on both phases off.
proc ::wuchop::cell::clock::nodeset {cfg} {
    set v [dict get $cfg supply]
    return [list q 0 qb $v s1 0 s2 $v x1 $v d1 0 x2 0 d2 $v]
}
