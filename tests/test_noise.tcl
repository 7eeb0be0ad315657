# The chopped noise at 10 Hz from a static spectrum (lib/wuchop/noise.tcl; the hand analysis is
# in spec/ecg-lead.tcl's header): the folded sum on spectra whose answer is known another way.

# spectrum FN -- {f v ...} on 40 points a decade from 1 Hz to 1 MHz of the density FN (V/rtHz).
proc spectrum {fn} {
    set s {}
    for {set i 0} {$i <= 240} {incr i} {
        set f [expr {10 ** ($i / 40.0)}]
        lappend s $f [apply $fn $f]
    }
    return $s
}

test noise-white-passes-unchanged {
    set r [::wuchop::noise::chopped [spectrum {f {expr {40e-9}}}] 20e3 10]
    expect {abs([dict get $r chop] / 40e-9 - 1) < 1e-9} "white 40 nV/rtHz stays 40: [dict get $r chop]"
    expect {abs([dict get $r factor] - 1) < 1e-9} "folding factor 1: [dict get $r factor]"
}

# S = Sw (1 + fk/f): the sum over odd k of (4/(pi k)^2)(fk/(k fc - f) + fk/(k fc + f)) is, for
# f << fc, (8/pi^2)(fk/fc) sum 1/k^3 = (8/pi^2)(7/8) zeta(3) fk/fc = 0.8525 fk/fc: the chopped
# density is below the static one at fchop by the folding factor (1 + 0.8525 q)/(1 + q).
test noise-flicker-folds-by-zeta3 {
    set sw 40e-9
    foreach {fk fc} {2e3 20e3 500 10e3 5e3 20e3} {
        set r [::wuchop::noise::chopped [spectrum [list f "expr {$sw * sqrt(1 + $fk / \$f)}"]] $fc 10]
        set q [expr {$fk / double($fc)}]
        set want [expr {$sw * sqrt(1 + 0.85247 * $q)}]
        expect {abs([dict get $r chop] / $want - 1) < 0.01} "fk $fk fc $fc: chopped [dict get $r chop] vs (1 + 0.8525 fk/fc) $want"
        set ff [expr {(1 + 0.85247 * $q) / (1 + $q)}]
        expect {abs([dict get $r factor] / $ff - 1) < 0.01} "folding factor [dict get $r factor] vs $ff"
        expect {[dict get $r factor] < 1} "reading S(fchop) alone is conservative"
        expect {[dict get $r static_f] > 3 * [dict get $r chop]} "the static 10 Hz density is the unchopped one: [dict get $r static_f]"
    }
}

# A factor of 2 in the weights, or a fold at the even harmonics, would move a tone-free step
# spectrum: white 20 nV above 30 kHz and 80 nV below; chopped at 20 kHz, the k = 1 terms (at
# 19.99 and 20.01 kHz) take the 80 nV, everything from k = 3 up takes 20 nV:
#   S = (8/pi^2) 80^2 + (1 - 8/pi^2) 20^2.
test noise-weights-are-the-square-wave-series {
    set r [::wuchop::noise::chopped [spectrum {f {expr {$f < 3e4 ? 80e-9 : 20e-9}}}] 20e3 10]
    set w1 [expr {8 / acos(-1) ** 2}]
    set want [expr {sqrt($w1 * 80e-9 ** 2 + (1 - $w1) * 20e-9 ** 2)}]
    expect {abs([dict get $r chop] / $want - 1) < 1e-3} "chopped [dict get $r chop] vs [format %.4g $want]"
}

test noise-refuses-outside-the-spectrum {
    expect_error {::wuchop::noise::chopped {1 1e-8 1e4 1e-8} 20e3 10} "*outside the simulated range*expected the*noise sweep to cover*"
    expect_error {::wuchop::noise::chopped [spectrum {f {expr 1e-8}}] 20e3 12e3} "*f = 12e3 Hz; expected 0 < f < fchop/2*"
}
