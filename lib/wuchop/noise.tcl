# wuchop::noise -- the 10 Hz noise of a chopped amplifier from its static .noise (the
# specification's row: "input-referred noise at most 100 nV/rtHz at 10 Hz, from .noise with the
# choppers held static"), folded only where the chopper acts. The hand analysis is written in
# spec/ecg-lead.tcl's header; in short:
#
# The demodulating chopper of the CCIA sits at d1/g2: it multiplies what the devices BEFORE it
# put out (the first stage, its loads and their bias, the input chopper's switches) by a +-1 square
# wave, sum over odd k of (4/(pi k)) sin(2 pi k fchop t), so their density that lands at f is
#     S_pre,chop(f) = sum over odd k of (2/(pi k))^2 [S_pre(k fchop - f) + S_pre(k fchop + f)]
# (one-sided densities in V^2/Hz, input-referred; the weights add to 1: a white density passes
# unchanged). The devices AFTER it (the second stage, Rm, the bias reference) are not modulated:
# their noise reaches the output at f as it does with the choppers static, S_post(f). So
#     S_chop(f) = S_pre,chop(f) + S_post(f).
# Folding the whole static spectrum instead (`whole_fold`, kept as the contrast) folds the
# second stage's noise too, whose input-referred density rises above the bandwidth (it is
# referred through the first-stage integrator, ~ f Cm / gm1): that sum grows without bound with
# the harmonics kept.
# The pre-chopper part is flat at high frequency (its output and the signal share the loop), so
# its sum converges: harmonics up to kmax are summed and the rest of the weight is taken at
# S_pre(kmax fchop).
namespace eval ::wuchop::noise {
    # harmonics summed explicitly; the rest of the weight is taken at S_pre(kmax fchop), where
    # the pre-chopper part is white (the pair's 1/f corner is far below 15 fchop)
    variable kmax 15
}

# weight K -- the weight of odd harmonic K in the folded sum, each side: (2/(pi K))^2.
proc ::wuchop::noise::weight {k} {
    return [expr {4.0 / (acos(-1) ** 2 * $k * $k)}]
}

# flicker_factor -- what the fold does to a 1/f density: sum over odd k of 2 (2/(pi k))^2 / k,
# i.e. (8/pi^2)(7/8) zeta(3) = 0.8525 (f << fchop): S_chop = white + 0.8525 flicker(fchop).
# Summed to k = 9999 (the tail past it is below 1e-8 of the sum).
proc ::wuchop::noise::flicker_factor {} {
    variable _ff
    if {![info exists _ff]} {
        set s 0.0
        for {set k 1} {$k < 10000} {incr k 2} { set s [expr {$s + 2 * [weight $k] / $k}] }
        set _ff $s
    }
    return $_ff
}

# density SPECTRUM F -- the density (V/rtHz) of SPECTRUM, a list {f1 v1 f2 v2 ...} in rising f
# (V/rtHz), at F: log-log interpolation between points; an error outside the spectrum.
proc ::wuchop::noise::density {spec f} {
    set n [expr {[llength $spec] / 2}]
    if {$n < 2} { ::wuchop::util::die "noise spectrum: expected at least two {f v} points, got $n" }
    set f0 [lindex $spec 0]; set fn [lindex $spec end-1]
    if {$f < $f0 * (1 - 1e-9) || $f > $fn * (1 + 1e-9)} {
        ::wuchop::util::die "noise spectrum: $f Hz is outside the simulated range $f0..$fn Hz; expected the\
            .noise sweep to cover every harmonic k fchop +- f that is summed"
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set fa [lindex $spec [expr {2 * $i}]]; set va [lindex $spec [expr {2 * $i + 1}]]
        set fb [lindex $spec [expr {2 * $i + 2}]]; set vb [lindex $spec [expr {2 * $i + 3}]]
        if {$fb <= $fa} { ::wuchop::util::die "noise spectrum: frequencies must rise ($fa then $fb Hz)" }
        if {$f <= $fb * (1 + 1e-9)} {
            if {$f <= $fa} { return $va }
            if {$va <= 0 || $vb <= 0} { return [expr {$va + ($vb - $va) * ($f - $fa) / ($fb - $fa)}] }
            set x [expr {log($f / $fa) / log($fb / $fa)}]
            return [expr {exp(log($va) + $x * (log($vb) - log($va)))}]
        }
    }
    return [lindex $spec end]
}

# check_f FCHOP F -- error unless 0 < F < FCHOP/2 (the band the fold is written for).
proc ::wuchop::noise::check_f {fchop f} {
    if {$f <= 0 || $f >= $fchop / 2.0} {
        ::wuchop::util::die "chopped noise: f = $f Hz; expected 0 < f < fchop/2 = [expr {$fchop / 2.0}] Hz"
    }
}

# fold SPECTRUM FCHOP F ?KMAX? -- the density (V^2/Hz) that a chopper at FCHOP moves to F from
# SPECTRUM (V/rtHz): odd harmonics up to KMAX summed, the rest of the weight at S(KMAX FCHOP).
proc ::wuchop::noise::fold {spec fchop f {kmax ""}} {
    if {$kmax eq ""} { set kmax $::wuchop::noise::kmax }
    check_f $fchop $f
    set s 0.0; set wsum 0.0
    for {set k 1} {$k <= $kmax} {incr k 2} {
        set w [weight $k]
        set a [density $spec [expr {$k * $fchop - $f}]]
        set b [density $spec [expr {$k * $fchop + $f}]]
        set s [expr {$s + $w * ($a * $a + $b * $b)}]
        set wsum [expr {$wsum + 2 * $w}]
    }
    set top [density $spec [expr {$kmax * $fchop}]]
    return [expr {$s + (1.0 - $wsum) * $top * $top}]
}

# frequencies FCHOP F ?KMAX? -- the frequencies (Hz, rising) at which `chopped` reads its
# spectra: F and k FCHOP -+ F for odd k up to KMAX (what a bench's .noise must cover).
proc ::wuchop::noise::frequencies {fchop f {kmax ""}} {
    if {$kmax eq ""} { set kmax $::wuchop::noise::kmax }
    check_f $fchop $f
    set out [list $f]
    for {set k 1} {$k <= $kmax} {incr k 2} { lappend out [expr {$k * $fchop - $f}] [expr {$k * $fchop + $f}] }
    return $out
}

# chopped PRE POST FCHOP F ?KMAX? -- the chopped density at F of an amplifier whose static
# input-referred spectrum is PRE (the devices before the demodulating chopper) plus POST (those
# after it), each a list {f v ...} (V/rtHz; POST may be empty): dict chop (V/rtHz), pre (the folded
# pre-chopper part, V/rtHz), post (POST at F, V/rtHz), static_f (PRE and POST at F: the unchopped
# figure), static_fchop (PRE and POST at FCHOP + F), factor (the pre part's folding factor,
# S_pre,chop(F)/S_pre(FCHOP + F)), kmax.
proc ::wuchop::noise::chopped {pre post fchop f {kmax ""}} {
    if {$kmax eq ""} { set kmax $::wuchop::noise::kmax }
    set sp [fold $pre $fchop $f $kmax]
    set po [expr {[llength $post] ? [density $post $f] ** 2 : 0.0}]
    set at {{spec x} { expr {[llength $spec] ? [::wuchop::noise::density $spec $x] ** 2 : 0.0} }}
    set pf [expr {[density $pre [expr {$fchop + $f}]] ** 2}]
    return [dict create chop [expr {sqrt($sp + $po)}] pre [expr {sqrt($sp)}] post [expr {sqrt($po)}] \
        static_f [expr {sqrt([apply $at $pre $f] + $po)}] \
        static_fchop [expr {sqrt($pf + [apply $at $post [expr {$fchop + $f}]])}] \
        factor [expr {$sp / $pf}] kmax $kmax]
}

# whole_fold SPECTRUM FCHOP F ?KMAX? -- the contrast the reports print: the WHOLE static
# spectrum folded as if every device sat before the chopper (V/rtHz). It depends on KMAX
# wherever the spectrum rises (the second stage's tail).
proc ::wuchop::noise::whole_fold {spec fchop f {kmax ""}} {
    return [expr {sqrt([fold $spec $fchop $f $kmax])}]
}

# closed WHITE FLICKER POST -- the second method of the chopped density (V/rtHz): the
# pre-chopper part as white plus 1/f at fchop, WHITE and FLICKER their densities there (V^2/Hz),
# folded in closed form (white passes, 1/f takes `flicker_factor`), plus POST (V^2/Hz at f).
proc ::wuchop::noise::closed {white flicker post} {
    return [expr {sqrt($white + [flicker_factor] * $flicker + $post)}]
}
