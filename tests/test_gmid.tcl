# gm/ID tables: the lookup on the committed fixture (a slice of the tt 27 C table,
# tests/cases/gmid/tt_27.tcl, written by `wuchop gmid-fixture` from a full sweep), its clear
# errors outside the table, and the cross-check of the table's promise by single devices sized
# from it and simulated alone (within 5 %; gm/gds within 10 %, also in the saturation knee),
# which must fail when the promise is wrong: a table of another corner, or gds read linearly
# across the knee between the coarse VDS points (a table of those points alone).

set ::fixture [file join $::ROOT tests cases gmid tt_27.tcl]

test gmid-fixture-is-a-table-of-the-declared-corner {
    set t [::wuchop::gmid::load $::fixture]
    expect {[dict get $t section] eq "tt" && [dict get $t temp] == 27} "fixture is tt 27 C: [dict get $t section] [dict get $t temp]"
    expect {[dict get $t kit] eq "sky130A"} "kit sky130A"
    set g [dict get $t grid]
    expect {[dict size [dict get $t curves]] > 10 && [dict size [dict get $t noise]] > 4} "curves and noise: [dict size [dict get $t curves]], [dict size [dict get $t noise]]"
    # noise at the coarse noise_vds only, each on a curve of the table
    set nv [dict get $g noise_vds]
    set stray [lmap k [dict keys [dict get $t noise]] {expr {[dict exists $t curves $k] && [lsearch -real $nv [lindex $k 3]] >= 0 ? [continue] : $k}}]
    expect {![llength $stray]} "every noise key a curve's at a noise VDS ($nv): [lrange $stray 0 3]"
    expect {[lindex [dict get $g L] 0] == 0.15 && [lindex [dict get $g L] end] >= 20} "L from the minimum to at least 20 um: [dict get $g L]"
    expect {[llength [dict get $g W]] >= 3} "a few W"
    # VDS from 0.15 V, at most 50 mV apart in the knee (to 0.4 V), noise on a subset spanning it
    set v [dict get $g vds]
    expect {[lindex $v 0] <= 0.15 && [lindex $v end] >= 1.3} "VDS 0.15 .. 1.3 V: $v"
    set gaps [lmap a [lrange $v 0 end-1] b [lrange $v 1 end] {expr {$b <= 0.4 + 1e-9 ? $b - $a : [continue]}}]
    expect {[tcl::mathfunc::max {*}$gaps] <= 0.05 + 1e-9} "VDS steps in the knee at most 50 mV: $gaps"
    expect {[lindex $nv 0] == [lindex $v 0] && [lindex $nv end] == [lindex $v end] && [llength $nv] < [llength $v]} "noise VDS a coarse subset spanning the grid: $nv"
}

# A lookup returns what the sizer asks of a table: gm/ID, ID/W, gm/gds, fT, Cgg/W, VDSAT and the
# noise at 10 Hz, 1 kHz and fchop, consistent with each other.
test gmid-lookup-quantities {
    set t [::wuchop::gmid::load $::fixture]
    set p [::wuchop::gmid::point $t pfet 8 4 0.5 17]
    foreach k {vgs id gm gds cgg cdd cgdo vdsat jd cgg_w gm_gds ft fl10 fl1k flchop white} {
        expect {[dict exists $p $k] && [string is double -strict [dict get $p $k]] && [dict get $p $k] > 0} "$k present and positive: [::wuchop::util::dget $p $k none]"
    }
    # the gate-drain capacitance: BSIM4's intrinsic cgd (signed: ~0 in saturation) and the
    # overlap cgdo that ngspice's cgd leaves out; their sum is a small part of Cgg
    expect {[dict exists $p cgd] && [string is double -strict [dict get $p cgd]]} "cgd present: [::wuchop::util::dget $p cgd none]"
    set cgd [expr {[dict get $p cgd] + [dict get $p cgdo]}]
    expect {$cgd > 0 && $cgd < 0.1 * [dict get $p cgg]} "Cgd = cgd + cgdo in (0, Cgg/10) in saturation: $cgd of [dict get $p cgg]"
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
    vds-below   {pfet 8 4 0.1 17}   "*VDS (V) 0.1 is outside the table (0.15 .. 1.3)*"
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

# The cross-check: the fixture's check points, simulated alone at tt 27 C: ID, gm and VDSAT
# within 5 %, gm/gds within 10 % (also the two knee cases where linear gds misses most, checked at
# every table).
test gmid-table-promise-holds-in-simulation {
    set t [::wuchop::gmid::load $::fixture]
    set rows [::wuchop::gmid::check $t [::wuchop::util::run_dir test-gmid]]
    puts -nonewline [::wuchop::gmid::check_text $rows]
    set n 0
    dict for {kind pts} $::wuchop::gmid::check_points { incr n [llength $pts] }
    expect {$n >= 12 && [llength $rows] == 4 * $n} "$n points x {id gm vdsat gm_gds}: [llength $rows]"
    foreach r $rows {
        expect {[dict get $r ok]} "[dict get $r kind] [dict get $r nf] x [dict get $r wf] / [dict get $r l] at [dict get $r vds] V [dict get $r q]: [format %+.2f [expr {100 * [dict get $r err]}]] %"
        expect {[dict get $r tol] == ([dict get $r q] eq "gm_gds" ? $::wuchop::gmid::check_gds_tol : $::wuchop::gmid::check_tol)} "[dict get $r q] held to its own limit: [dict get $r tol]"
    }
    foreach kind {nfet pfet} {
        set qs [lmap r $rows {expr {[dict get $r kind] eq $kind ? [dict get $r q] : [continue]}}]
        expect {[llength [lsearch -all $qs gm_gds]] >= 6} "$kind: gm/gds at six points or more"
        # points in the knee: between the grid's VDS points, below 0.6 V
        set knee [lmap r $rows {expr {[dict get $r kind] eq $kind && [dict get $r q] eq "gm_gds" && [dict get $r vds] < 0.6
            && [lsearch -real [dict get $t grid vds] [dict get $r vds]] < 0 ? $r : [continue]}}]
        expect {[llength $knee] >= 3} "$kind: three knee points or more off the VDS grid: [llength $knee]"
    }
    # the two knee cases: ss pfet 14 x 1 um / 2 um at 0.4 V (gm/ID 8), tt pfet 4 x 2 um / 1.7 um at 0.3 V
    foreach {nf wf l vds} {14 1 2 0.4  4 2 1.7 0.3} {
        set hit [lmap r $rows {expr {[dict get $r kind] eq "pfet" && [dict get $r nf] == $nf && [dict get $r wf] == $wf
            && [dict get $r l] == $l && [dict get $r vds] == $vds && [dict get $r q] eq "gm_gds" ? $r : [continue]}}]
        expect {[llength $hit] == 1} "the knee case pfet $nf x $wf um / $l um at $vds V is a check point"
    }
}

# ... and fails when the promise is wrong: the tt table's promises simulated at ss -40 C.
test gmid-cross-check-catches-a-wrong-table {
    set t [::wuchop::gmid::load $::fixture]
    set rows [::wuchop::gmid::check $t [::wuchop::util::run_dir test-gmid-wrong] ss -40]
    set bad [lmap r $rows {expr {[dict get $r ok] ? [continue] : $r}}]
    expect {[llength $bad] >= 3} "tt promises at ss -40 C: [llength $bad] of [llength $rows] off by more than 5 %"
}

# The planted fault: gds read linearly between the coarse VDS points (the noise_vds points alone:
# 0.2 0.5 0.9 1.3 V and the low end), across the saturation knee. The cross-check fails on
# gm/gds, at the two knee cases among others; ID, gm and VDSAT are not what is wrong.
test gmid-cross-check-catches-linear-gds-across-the-knee {
    set t [::wuchop::gmid::load $::fixture]
    set was $::wuchop::gmid::interp
    set ::wuchop::gmid::interp coarse
    try {
        set rows [::wuchop::gmid::check $t [::wuchop::util::run_dir test-gmid-coarse]]
    } finally {
        set ::wuchop::gmid::interp $was
    }
    puts -nonewline [::wuchop::gmid::check_text [lmap r $rows {expr {[dict get $r ok] ? [continue] : $r}}]]
    set bad [lmap r $rows {expr {[dict get $r ok] || [dict get $r q] ne "gm_gds" ? [continue] : $r}}]
    expect {[llength $bad] >= 4} "linear gds across the knee: [llength $bad] gm/gds promises off by more than 10 %"
    foreach {nf wf l vds} {14 1 2 0.4  4 2 1.7 0.3} {
        set hit [lmap r $bad {expr {[dict get $r nf] == $nf && [dict get $r wf] == $wf && [dict get $r l] == $l && [dict get $r vds] == $vds ? $r : [continue]}}]
        expect {[llength $hit] == 1} "the knee case pfet $nf x $wf um / $l um at $vds V fails with linear gds"
    }
    expect {$::wuchop::gmid::interp eq $was} "the lookup is restored: $::wuchop::gmid::interp"
}

# The lookup reads gds on the cubic through four VDS points (in log) and the rest linearly:
# weights that sum to one, reproduce a cubic exactly, and give the point alone on the grid.
test gmid-vds-stencils {
    set g {0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 0.9 1.1 1.3}
    foreach x {0.16 0.33 0.45 0.8 1.25} {
        foreach how {linear cubic} {
            set s [::wuchop::gmid::stencil $g $x test $how]
            set sum 0.0; set m1 0.0; set mk 0.0
            # the cubic reproduces x^3 (a quadratic at the grid's ends: x^2)
            set k [expr {$x < 0.2 || $x > 1.1 ? 2 : 3}]
            foreach {v w} $s { set sum [expr {$sum + $w}]; set m1 [expr {$m1 + $w * $v}]; set mk [expr {$mk + $w * $v ** $k}] }
            expect {abs($sum - 1) < 1e-12 && abs($m1 - $x) < 1e-12} "$how at $x: weights sum to 1 and reproduce x: $s"
            if {$how eq "cubic"} {
                expect {abs($mk - $x ** $k) < 1e-12} "cubic at $x reproduces x^$k: $mk"
                expect {[llength $s] == 2 * ($k + 1)} "cubic at $x on [expr {$k + 1}] points: $s"
            }
        }
    }
    expect {[::wuchop::gmid::stencil $g 0.5 test cubic] eq {0.5 1.0}} "on a grid point: that point alone"
    expect_error {::wuchop::gmid::stencil $g 0.1 test} "*VDS (V) 0.1 is outside the table (0.15 .. 1.3)*"
}

# The noise is read on its own coarse VDS points, each at its own curve's VGS for the gm/ID
# asked: the same whichever way the curves are read between VDS points, and between the noise at
# the two noise points around VDS.
test gmid-noise-on-its-coarse-vds {
    set t [::wuchop::gmid::load $::fixture]
    set was $::wuchop::gmid::interp
    # a check point: the fixture holds what its lookup touches, read either way
    lassign [lindex [dict get $::wuchop::gmid::check_points pfet] 1] wf nf l vds gmid
    set p [::wuchop::gmid::point $t pfet $wf $l $vds $gmid]
    set ::wuchop::gmid::interp coarse
    try { set q [::wuchop::gmid::point $t pfet $wf $l $vds $gmid] } finally { set ::wuchop::gmid::interp $was }
    foreach k {fl10 fl1k flchop white} {
        expect {abs([dict get $p $k] / [dict get $q $k] - 1) < 1e-9} "$k the same read either way: [dict get $p $k] [dict get $q $k]"
    }
    expect {abs([dict get $p gmid] / $gmid - 1) < 0.01 && abs([dict get $p vgs] - [dict get $q vgs]) < 0.02} "the same gm/ID and about the same VGS: [dict get $p vgs] [dict get $q vgs]"
    # the noise lies between the noise at the two noise VDS around (L on the grid's two around)
    set g [dict get $t grid]
    lassign [::wuchop::gmid::stencil [dict get $g noise_vds] $vds test] va wa vb wb
    lassign [::wuchop::gmid::bracket [dict get $g L] $l L test 1] li lj
    foreach k {white fl1k} {
        set ends {}
        foreach v [list $va $vb] {
            foreach li_ [list $li $lj] {
                set key [list pfet $wf [lindex [dict get $g L] $li_] $v]
                set c [::wuchop::gmid::curve_at $t $key $gmid]
                lappend ends [dict get [::wuchop::gmid::noise_at $t $key [dict get $c vgs]] $k]
            }
        }
        expect {[dict get $p $k] >= 0.999 * [tcl::mathfunc::min {*}$ends] && [dict get $p $k] <= 1.001 * [tcl::mathfunc::max {*}$ends]} "$k within its noise points' values: [dict get $p $k] in $ends"
    }
}

# The limits themselves on both sides: exactly at each passes, the next double past it fails
# (ID, gm, VDSAT at check_tol; gm/gds at its own check_gds_tol).
test gmid-check-tolerance-edges {
    set tol $::wuchop::gmid::check_tol
    foreach {err want} [list $tol 1 [expr {-$tol}] 1 [::wuchop::spec::next_after $tol 1] 0 [::wuchop::spec::next_after [expr {-$tol}] -1] 0] {
        expect {[::wuchop::gmid::within $err] == $want} "err $err against $tol: ok $want"
        expect {[::wuchop::gmid::within $err id] == $want} "id: err $err against $tol: ok $want"
    }
}

test gmid-check-gds-tolerance-edges {
    set tol $::wuchop::gmid::check_gds_tol
    expect {$tol == 0.10 && $tol != $::wuchop::gmid::check_tol} "gm/gds held to its own 10 %: $tol"
    foreach {err want} [list $tol 1 [expr {-$tol}] 1 [::wuchop::spec::next_after $tol 1] 0 [::wuchop::spec::next_after [expr {-$tol}] -1] 0] {
        expect {[::wuchop::gmid::within $err gm_gds] == $want} "gm/gds: err $err against $tol: ok $want"
    }
    # ... and not lent to the others: ID at the gm/gds limit fails
    expect {![::wuchop::gmid::within $tol id]} "id at $tol fails (its limit is $::wuchop::gmid::check_tol)"
}
