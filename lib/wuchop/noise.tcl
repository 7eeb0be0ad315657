# wuchop::noise -- the 10 Hz noise of a chopped amplifier from its static .noise spectrum (the
# brief: "input-referred noise at 10 Hz, from .noise with the choppers held static"). The hand
# analysis is written in spec/ecg-lead.tcl's header; in short: the output chopper multiplies the
# amplifier's own noise by a +-1 square wave, sum over odd k of (4/(pi k)) sin(2 pi k fchop t), so
# the density that lands at f is
#     S_chop(f) = sum over odd k of (2/(pi k))^2 [S(k fchop - f) + S(k fchop + f)]
# (one-sided densities in V^2/Hz; the weights add to 1, so a white density passes unchanged).
namespace eval ::wuchop::noise {
    # harmonics summed explicitly; the rest of the weight is taken at S(kmax fchop), where the
    # spectrum is white (the pair's 1/f corner is far below 15 fchop)
    variable kmax 15
}

# weight K -- the weight of odd harmonic K in the folded sum, each side: (2/(pi K))^2.
proc ::wuchop::noise::weight {k} {
    return [expr {4.0 / (acos(-1) ** 2 * $k * $k)}]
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
            set x [expr {log($f / $fa) / log($fb / $fa)}]
            return [expr {exp(log($va) + $x * (log($vb) - log($va)))}]
        }
    }
    return [lindex $spec end]
}

# chopped SPECTRUM FCHOP F -- dict: chop (the chopped density at F, V/rtHz), static_f (the static
# density at F), static_fchop (at FCHOP + F), factor (the folding factor S_chop(F) / S(FCHOP + F)),
# and the harmonics summed. SPECTRUM as for `density`, from the static .noise.
proc ::wuchop::noise::chopped {spec fchop f} {
    variable kmax
    if {$f <= 0 || $f >= $fchop / 2.0} {
        ::wuchop::util::die "chopped noise: f = $f Hz; expected 0 < f < fchop/2 = [expr {$fchop / 2.0}] Hz"
    }
    set s 0.0; set wsum 0.0
    for {set k 1} {$k <= $kmax} {incr k 2} {
        set w [weight $k]
        set a [density $spec [expr {$k * $fchop - $f}]]
        set b [density $spec [expr {$k * $fchop + $f}]]
        set s [expr {$s + $w * ($a * $a + $b * $b)}]
        set wsum [expr {$wsum + 2 * $w}]
    }
    # the weight of the harmonics above kmax (1 - wsum), at the white level of S(kmax fchop)
    set top [density $spec [expr {$kmax * $fchop}]]
    set s [expr {$s + (1.0 - $wsum) * $top * $top}]
    set sf [density $spec [expr {$fchop + $f}]]
    return [dict create chop [expr {sqrt($s)}] static_f [density $spec $f] static_fchop $sf \
        factor [expr {$s / ($sf * $sf)}] kmax $kmax]
}
