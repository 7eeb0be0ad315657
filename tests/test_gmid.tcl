# gm/ID tables (issue 7): the lookup on the committed fixture (a slice of the tt 27 C table,
# tests/cases/gmid/tt_27.tcl, written by `wuchop gmid-fixture` from a full sweep), its clear
# errors outside the table, and the cross-check of the table's promise by single devices sized
# from it and simulated alone (within 5 %), which must fail when the promise is wrong.

set ::fixture [file join $::ROOT tests cases gmid tt_27.tcl]

test gmid-fixture-is-a-table-of-the-declared-corner {
    set t [::wuchop::gmid::load $::fixture]
    expect {[dict get $t section] eq "tt" && [dict get $t temp] == 27} "fixture is tt 27 C: [dict get $t section] [dict get $t temp]"
    expect {[dict get $t kit] eq "sky130A"} "kit sky130A"
    expect {[dict size [dict get $t curves]] > 10 && [dict size [dict get $t curves]] == [dict size [dict get $t noise]]} "curves with their noise"
    set g [dict get $t grid]
    expect {[lindex [dict get $g L] 0] == 0.15 && [lindex [dict get $g L] end] >= 20} "L from the minimum to at least 20 um: [dict get $g L]"
    expect {[llength [dict get $g vds]] >= 3 && [llength [dict get $g W]] >= 3} "a few VDS and W"
}

# A lookup returns what the issue asks of a table: gm/ID, ID/W, gm/gds, fT, Cgg/W, VDSAT and the
# noise at 10 Hz, 1 kHz and fchop, consistent with each other.
test gmid-lookup-quantities {
    set t [::wuchop::gmid::load $::fixture]
    set p [::wuchop::gmid::point $t pfet 8 4 0.5 17]
    foreach k {vgs id gm gds cgg vdsat jd cgg_w gm_gds ft fl10 fl1k flchop white} {
        expect {[dict exists $p $k] && [string is double -strict [dict get $p $k]] && [dict get $p $k] > 0} "$k present and positive: [::wuchop::util::dget $p $k none]"
    }
    expect {abs([dict get $p gmid] / 17.0 - 1) < 0.005} "gm/ID as asked (gm and ID each linear in VGS between 20 mV points): [dict get $p gmid]"
    expect {abs([dict get $p jd] - [dict get $p id] / 8e-6) < 1e-12} "ID/W consistent"
    expect {abs([dict get $p ft] - [dict get $p gm] / (2 * acos(-1) * [dict get $p cgg])) < 1e-6 * [dict get $p ft]} "fT = gm/(2 pi Cgg)"
    # flicker falls with frequency (1/f), white is white
    expect {[dict get $p fl10] > [dict get $p fl1k] && [dict get $p fl1k] > [dict get $p flchop]} "flicker 10 Hz > 1 kHz > fchop"
    expect {abs(log10([dict get $p fl10] / [dict get $p fl1k]) - 2) < 0.3} "about 1/f over two decades: [expr {log10([dict get $p fl10] / [dict get $p fl1k])}]"
    # white: ~ (8/3..2) kT / gm (gamma between 1/2 and 1 of 4kT/gm)
    set w [expr {[dict get $p white] * [dict get $p gm] / (4 * 1.380649e-23 * 300.15)}]
    expect {$w > 0.4 && $w < 1.2} "white noise gamma [format %.3f $w] (weak to strong inversion: 0.5..0.67)"
    # by current density: the same point
    set q [::wuchop::gmid::point_jd $t pfet 8 4 0.5 [dict get $p jd]]
    expect {abs([dict get $q gmid] / [dict get $p gmid] - 1) < 1e-3} "lookup by ID/W returns the same point: [dict get $q gmid]"
}

# Interpolation in L: a length between two grid lengths lies between their values.
test gmid-lookup-interpolates-in-l {
    set t [::wuchop::gmid::load $::fixture]
    set a [dict get [::wuchop::gmid::point $t pfet 8 2.8 0.5 17] jd]
    set b [dict get [::wuchop::gmid::point $t pfet 8 4 0.5 17] jd]
    set m [dict get [::wuchop::gmid::point $t pfet 8 3.3 0.5 17] jd]
    expect {($m - $a) * ($m - $b) < 0} "ID/W at L 3.3 between L 2.8 and 4: $a $m $b"
}

# Outside the table: a clear error naming the table, what was asked and the range.
foreach {name args pat} {
    l-above     {pfet 8 30 0.5 17}  "*L (um) 30 is outside the table (0.15 .. 20)*"
    vds-above   {pfet 8 4 1.5 17}   "*VDS (V) 1.5 is outside the table*"
    width       {pfet 3 4 0.5 17}   "*finger width 3 um is not a width of the table*"
    gmid-above  {pfet 8 4 0.5 60}   "*gm/ID 60 S/A is outside the table for pfet W=8 L=4*"
    gmid-below  {pfet 8 4 0.5 0.5}  "*gm/ID 0.5 S/A is outside the table*"
    kind        {jfet 8 4 0.5 17}   "*device kind 'jfet'*"
} {
    test gmid-lookup-outside-is-an-error-$name [string map [list @a $args @p $pat] {
        set t [::wuchop::gmid::load $::fixture]
        set msg [expect_error {::wuchop::gmid::point $t @a} "@p"]
        expect {[string match "*tt_27.tcl*" $msg]} "the error names the table: $msg"
    }]
}

test gmid-curve-not-in-the-fixture-is-an-error {
    set t [::wuchop::gmid::load $::fixture]
    # the fixture holds only the curves the sizer reads: another is refused, not guessed
    expect_error {::wuchop::gmid::point $t nfet 8 0.15 0.2 10} "*"
}

# The cross-check: the fixture's check points, simulated alone at tt 27 C, within 5 %.
test gmid-table-promise-holds-in-simulation {
    set t [::wuchop::gmid::load $::fixture]
    set rows [::wuchop::gmid::check $t [::wuchop::util::run_dir test-gmid]]
    puts -nonewline [::wuchop::gmid::check_text $rows]
    expect {[llength $rows] == 18} "3 points x 2 kinds x {id gm vdsat}: [llength $rows]"
    foreach r $rows {
        expect {[dict get $r ok]} "[dict get $r kind] [dict get $r nf] x [dict get $r wf] / [dict get $r l] [dict get $r q]: [format %+.2f [expr {100 * [dict get $r err]}]] %"
    }
    foreach kind {nfet pfet} {
        expect {[llength [lsearch -all -index 1 [lmap r $rows {list [dict get $r q] [dict get $r kind]}] $kind]] == 9} "$kind: three points"
    }
}

# ... and fails when the promise is wrong: the tt table's promises simulated at ss -40 C.
test gmid-cross-check-catches-a-wrong-table {
    set t [::wuchop::gmid::load $::fixture]
    set rows [::wuchop::gmid::check $t [::wuchop::util::run_dir test-gmid-wrong] ss -40]
    set bad [lmap r $rows {expr {[dict get $r ok] ? [continue] : $r}}]
    expect {[llength $bad] >= 3} "tt promises at ss -40 C: [llength $bad] of [llength $rows] off by more than 5 %"
}

# The 5 % limit itself on both sides: exactly at it passes, the next double past it fails.
test gmid-check-tolerance-edges {
    set tol $::wuchop::gmid::check_tol
    foreach {err want} [list $tol 1 [expr {-$tol}] 1 [::wuchop::spec::next_after $tol 1] 0 [::wuchop::spec::next_after [expr {-$tol}] -1] 0] {
        expect {[::wuchop::gmid::within $err] == $want} "err $err against $tol: ok $want"
    }
}
