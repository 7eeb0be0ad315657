# The chopped noise at 10 Hz from a static spectrum (lib/wuchop/noise.tcl; the hand analysis is
# in spec/ecg-lead.tcl's header): the devices before the demodulating chopper folded, those after
# it read at 10 Hz, on spectra whose answer is known another way.

# spectrum FN ?TOP? -- {f v ...} on 40 points a decade from 1 Hz to TOP (default 10 MHz) of the
# density FN (V/rtHz).
proc spectrum {fn {top 1e7}} {
    set s {}
    set n [expr {int(round(40 * log10($top)))}]
    for {set i 0} {$i <= $n} {incr i} {
        set f [expr {10 ** ($i / 40.0)}]
        lappend s $f [apply $fn $f]
    }
    return $s
}

test noise-white-passes-unchanged {
    set r [::wuchop::noise::chopped [spectrum {f {expr {40e-9}}}] {} 20e3 10]
    expect {abs([dict get $r chop] / 40e-9 - 1) < 1e-9} "white 40 nV/rtHz stays 40: [dict get $r chop]"
    expect {abs([dict get $r factor] - 1) < 1e-9} "folding factor 1: [dict get $r factor]"
    expect {[dict get $r post] == 0} "no post-chopper part: [dict get $r post]"
}

# S = Sw (1 + fk/f): the sum over odd k of (4/(pi k)^2)(fk/(k fc - f) + fk/(k fc + f)) is, for
# f << fc, (8/pi^2)(fk/fc) sum 1/k^3 = (8/pi^2)(7/8) zeta(3) fk/fc = 0.8525 fk/fc: the chopped
# density is below the static one at fchop by the folding factor (1 + 0.8525 q)/(1 + q).
test noise-flicker-folds-by-zeta3 {
    set sw 40e-9
    expect {abs([::wuchop::noise::flicker_factor] - 0.85247) < 1e-4} "(8/pi^2)(7/8) zeta(3) = 0.85247: [::wuchop::noise::flicker_factor]"
    foreach {fk fc} {2e3 20e3 500 10e3 5e3 20e3} {
        set r [::wuchop::noise::chopped [spectrum [list f "expr {$sw * sqrt(1 + $fk / \$f)}"]] {} $fc 10]
        set q [expr {$fk / double($fc)}]
        set want [expr {$sw * sqrt(1 + 0.85247 * $q)}]
        expect {abs([dict get $r chop] / $want - 1) < 0.01} "fk $fk fc $fc: chopped [dict get $r chop] vs (1 + 0.8525 fk/fc) $want"
        set ff [expr {(1 + 0.85247 * $q) / (1 + $q)}]
        expect {abs([dict get $r factor] / $ff - 1) < 0.01} "folding factor [dict get $r factor] vs $ff"
        expect {[dict get $r factor] < 1} "reading S(fchop) alone is conservative"
        expect {[dict get $r static_f] > 3 * [dict get $r chop]} "the static 10 Hz density is the unchopped one: [dict get $r static_f]"
        # the closed form (the benches' second method) from the white and 1/f parts at fchop
        set c [::wuchop::noise::closed [expr {$sw ** 2}] [expr {$sw ** 2 * $q}] 0]
        expect {abs($c / [dict get $r chop] - 1) < 0.005} "closed form [format %.4g $c] vs the fold [format %.4g [dict get $r chop]]"
    }
}

# A factor of 2 in the weights, or a fold at the even harmonics, would move a tone-free step
# spectrum: white 20 nV above 30 kHz and 80 nV below; chopped at 20 kHz, the k = 1 terms (at
# 19.99 and 20.01 kHz) take the 80 nV, everything from k = 3 up takes 20 nV:
#   S = (8/pi^2) 80^2 + (1 - 8/pi^2) 20^2.
test noise-weights-are-the-square-wave-series {
    set r [::wuchop::noise::chopped [spectrum {f {expr {$f < 3e4 ? 80e-9 : 20e-9}}}] {} 20e3 10]
    set w1 [expr {8 / acos(-1) ** 2}]
    set want [expr {sqrt($w1 * 80e-9 ** 2 + (1 - $w1) * 20e-9 ** 2)}]
    expect {abs([dict get $r chop] / $want - 1) < 1e-3} "chopped [dict get $r chop] vs [format %.4g $want]"
}

# The post-chopper devices are read at 10 Hz, unfolded: a post spectrum with a 1/f corner at 1 kHz
# adds its 10 Hz density (10x its white level at f = 10 Hz: 1 + 1000/10 = 101 in power).
test noise-post-chopper-part-is-read-at-10-hz {
    set pre [spectrum {f {expr {40e-9}}}]
    set post [spectrum {f {expr {2e-9 * sqrt(1 + 1e3 / $f)}}}]
    set r [::wuchop::noise::chopped $pre $post 10e3 10]
    set want [expr {sqrt(40e-9 ** 2 + 2e-9 ** 2 * 101)}]
    expect {abs([dict get $r chop] / $want - 1) < 1e-3} "chopped [dict get $r chop] vs sqrt(pre^2 + post(10)^2) [format %.4g $want]"
    expect {abs([dict get $r post] / (2e-9 * sqrt(101)) - 1) < 1e-3} "post at 10 Hz: [dict get $r post]"
    expect {abs([dict get $r pre] / 40e-9 - 1) < 1e-9} "pre folded: [dict get $r pre]"
}

# The cut-off: the second stage's noise, referred to the input through the first-stage
# integrator, rises above the bandwidth (here a synthetic 50 nV/rtHz at 10 Hz rising as f/15 kHz:
# 139 nV at 110 kHz). Folded only where the chopper acts, the figure is the same at k 15 and
# k 199; the whole-spectrum fold (`whole_fold`) grows with the harmonics kept, and so fails the
# same test.
test noise-figure-is-independent-of-the-cut-off {
    set fc 10e3
    # pre: the first stage, white 48 nV with a 1/f corner at 2 kHz, flat at high frequency
    set pre [spectrum {f {expr {48e-9 * sqrt(1 + 2e3 / $f)}}}]
    # post: the second stage, rising through the integrator (its own 1/f below 100 Hz)
    set post [spectrum {f {expr {1e-9 * sqrt(1 + 100 / $f) + 130e-9 * $f / 1.1e5}}}]
    set tot {}
    foreach {f a} $pre {b} [lmap {x y} $post {set y}] { lappend tot $f [expr {sqrt($a * $a + $b * $b)}] }
    set a [::wuchop::noise::chopped $pre $post $fc 10 15]
    set b [::wuchop::noise::chopped $pre $post $fc 10 199]
    set d [expr {abs([dict get $b chop] / [dict get $a chop] - 1)}]
    expect {$d < 0.005} "split fold: k 15 [format %.4g [dict get $a chop]], k 199 [format %.4g [dict get $b chop]] ([format %.2f [expr {100 * $d}]] %)"
    set wa [::wuchop::noise::whole_fold $tot $fc 10 15]
    set wb [::wuchop::noise::whole_fold $tot $fc 10 199]
    set dw [expr {abs($wb / $wa - 1)}]
    expect {$dw > 0.1} "the whole-spectrum fold moves with the cut-off: k 15 [format %.4g $wa], k 199 [format %.4g $wb] ([format %.0f [expr {100 * $dw}]] %): it fails the test the split passes"
    expect {$wa > [dict get $a chop]} "the whole fold counts the rising tail: [format %.4g $wa] > [format %.4g [dict get $a chop]]"
}

test noise-frequencies-cover-the-fold {
    set fs [::wuchop::noise::frequencies 10e3 10 5]
    expect {[lmap x $fs {expr {round($x)}}] eq {10 9990 10010 29990 30010 49990 50010}} "10 Hz and k fchop -+ 10 for k 1 3 5: $fs"
}

test noise-refuses-outside-the-spectrum {
    expect_error {::wuchop::noise::chopped {1 1e-8 1e4 1e-8} {} 20e3 10} "*outside the simulated range*expected the*noise sweep to cover*"
    expect_error {::wuchop::noise::chopped [spectrum {f {expr 1e-8}}] {} 20e3 12e3} "*f = 12e3 Hz; expected 0 < f < fchop/2*"
}
