# wuchop::linalg -- the few dense-matrix operations the ripple model needs (n <= 4).
# A matrix is a list of rows, a vector a list of numbers. Double precision throughout.
namespace eval ::wuchop::linalg {}

# ident N -- the N x N identity.
proc ::wuchop::linalg::ident {n} {
    set m {}
    for {set i 0} {$i < $n} {incr i} {
        set r {}
        for {set j 0} {$j < $n} {incr j} { lappend r [expr {$i == $j ? 1.0 : 0.0}] }
        lappend m $r
    }
    return $m
}

# mul A B -- the product A B.
proc ::wuchop::linalg::mul {a b} {
    set n [llength [lindex $b 0]]
    set out {}
    foreach ra $a {
        set r {}
        for {set j 0} {$j < $n} {incr j} {
            set s 0.0
            foreach x $ra rb $b { set s [expr {$s + $x * [lindex $rb $j]}] }
            lappend r $s
        }
        lappend out $r
    }
    return $out
}

# mulv A V -- the product A v.
proc ::wuchop::linalg::mulv {a v} {
    lmap ra $a { set s 0.0; foreach x $ra y $v { set s [expr {$s + $x * $y}] }; set s }
}

# add A B ?ALPHA? -- A + alpha B.
proc ::wuchop::linalg::add {a b {alpha 1.0}} {
    lmap ra $a rb $b { lmap x $ra y $rb { expr {$x + $alpha * $y} } }
}

# scale A S -- s A.
proc ::wuchop::linalg::scale {a s} { lmap r $a { lmap x $r { expr {$s * $x} } } }

# norm1 A -- the largest column sum of |a_ij|.
proc ::wuchop::linalg::norm1 {a} {
    set n [llength [lindex $a 0]]
    set best 0.0
    for {set j 0} {$j < $n} {incr j} {
        set s 0.0
        foreach r $a { set s [expr {$s + abs([lindex $r $j])}] }
        if {$s > $best} { set best $s }
    }
    return $best
}

# solve A B -- X with A X = B (B a matrix), by Gaussian elimination with partial pivoting;
# an error when A is singular.
proc ::wuchop::linalg::solve {a b} {
    set n [llength $a]
    set m [lmap ra $a rb $b { concat $ra $rb }]
    set w [llength [lindex $m 0]]
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set i $c} {$i < $n} {incr i} {
            if {abs([lindex $m $i $c]) > abs([lindex $m $p $c])} { set p $i }
        }
        if {abs([lindex $m $p $c]) < 1e-300} { error "singular matrix" }
        if {$p != $c} {
            set t [lindex $m $p]; lset m $p [lindex $m $c]; lset m $c $t
        }
        set piv [lindex $m $c $c]
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $c} continue
            set f [expr {[lindex $m $i $c] / $piv}]
            if {$f == 0} continue
            set ri [lindex $m $i]; set rc [lindex $m $c]
            lset m $i [lmap x $ri y $rc { expr {$x - $f * $y} }]
        }
    }
    lmap r $m i [lsearch -all $m *] {
        set piv [lindex $r $i]
        lmap x [lrange $r $n end] { expr {$x / $piv} }
    }
}

# expm A -- the matrix exponential e^A, by scaling and squaring with a Taylor series of
# order 18 on A/2^s, |A/2^s| <= 1/4 (truncation below 1e-22; exact for the stiff, decaying
# modes of the ripple model, which underflow to zero under squaring).
proc ::wuchop::linalg::expm {a} {
    set nrm [norm1 $a]
    set s 0
    if {$nrm > 0.25} { set s [expr {int(ceil(log($nrm / 0.25) / log(2)))}] }
    set as [scale $a [expr {pow(2.0, -$s)}]]
    set n [llength $a]
    set e [ident $n]
    set term [ident $n]
    for {set k 1} {$k <= 18} {incr k} {
        set term [scale [mul $term $as] [expr {1.0 / $k}]]
        set e [add $e $term]
    }
    for {set i 0} {$i < $s} {incr i} { set e [mul $e $e] }
    return $e
}
