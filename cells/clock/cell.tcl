# clock -- PROVISIONAL (framework test): divide-by-2 and non-overlap.
namespace eval ::wuchop::cell::clock {
    variable pins {vdd iopin vss iopin clk ipin ph1 opin ph1b opin ph2 opin ph2b opin}
    variable roles {}
}
proc ::wuchop::cell::clock::title {cfg} { return "clock: two-phase non-overlapping clock of [dict get $cfg chip] (written by wuchop)" }
proc ::wuchop::cell::clock::inv {name in out {w 0.42} {l 0.15} {wp 0.84}} {
    return [list MN$name nfet [dict create D $out G $in S vss B vss] [dict create W $w L $l nf 1 mult 1] \
                 MP$name pfet [dict create D $out G $in S vdd B vdd] [dict create W $wp L $l nf 1 mult 1]]
}
proc ::wuchop::cell::clock::tg {name a b gn gp} {
    return [list MN$name nfet [dict create D $b G $gn S $a B vss] {W 0.42 L 0.15 nf 1 mult 1} \
                 MP$name pfet [dict create D $b G $gp S $a B vdd] {W 0.84 L 0.15 nf 1 mult 1}]
}
proc ::wuchop::cell::clock::nor2 {name a b out} {
    return [list MNA$name nfet [dict create D $out G $a S vss B vss] {W 0.42 L 0.15 nf 1 mult 1} \
                 MNB$name nfet [dict create D $out G $b S vss B vss] {W 0.42 L 0.15 nf 1 mult 1} \
                 MPA$name pfet [dict create D m$name G $a S vdd B vdd] {W 1.68 L 0.15 nf 1 mult 1} \
                 MPB$name pfet [dict create D $out G $b S m$name B vdd] {W 1.68 L 0.15 nf 1 mult 1}]
}
proc ::wuchop::cell::clock::devices {cfg} {
    set d {}
    lappend d {*}[inv C1 clk ckb] {*}[inv C2 ckb ck]
    # master: TG1 d->m1 while ck low; I1 m1->m2; I2 m2->m1f; TG2 m1f->m1 while ck high
    lappend d {*}[tg T1 s1 m1 ckb ck] {*}[inv I1 m1 m2] {*}[inv I2 m2 m1f] {*}[tg T2 m1f m1 ck ckb]
    # slave: TG3 m2->s1 while ck high; I3 s1->q; I4 q->s1f; TG4 s1f->s1 while ck low
    lappend d {*}[tg T3 m2 s1 ck ckb] {*}[inv I3 s1 q] {*}[inv I4 q s1f] {*}[tg T4 s1f s1 ckb ck]
    lappend d {*}[inv Q1 q qb]
    # non-overlap: ph1x = NOR(qb, ph2 delayed), ph2x = NOR(q, ph1 delayed)
    lappend d {*}[nor2 N1 qb e2 p1x] {*}[nor2 N2 q e1 p2x]
    lappend d {*}[inv B1 p1x ph1b] {*}[inv B2 ph1b ph1] {*}[inv B3 p2x ph2b] {*}[inv B4 ph2b ph2]
    foreach k {1 2} {
        lappend d {*}[inv D${k}a ph$k d${k}a 0.42 4 0.42] {*}[inv D${k}b d${k}a d${k}b 0.42 4 0.42] \
                  {*}[inv D${k}c d${k}b d${k}c 0.42 4 0.42] {*}[inv D${k}d d${k}c e$k 0.42 4 0.42]
    }
    return $d
}
