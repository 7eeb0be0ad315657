# The ripple model (lib/wuchop/ripple.tcl) against closed-form limits and against ngspice on the
# linear macromodel (lib/wuchop/macro.tcl): the specification's sweeps (acceptance a), their
# trends, the committed cases and report, the command line on a sized design, and the faults
# that must fail.

set ::rp_base {gm1 20e-6 cm 10e-12 cin 10e-12 cfb 100e-15 fchop 20e3 vos 8e-3}

# --------------------------------------------------------------------------- command line

# The unit each figure is printed in (SI; "-" for a ratio, a word or a flag), written here
# independently of lib/wuchop/ripple.tcl; an input's is its option's unit.
set ::rp_units {tau s tcp s ratio - regime - tri V rc V sq V step V closed V exact V valid -
    stepflag - tau2 s lag - gain - esterr - k -}

# rp_parse OUT -- dict key -> {value unit} of `wuchop ripple`'s output; every line must be
# `key value unit` (fails the test otherwise).
proc rp_parse {out} {
    set got [dict create]
    foreach line [split [string trim $out] \n] {
        expect {[llength $line] == 3} "a line of three fields, key value unit: '$line'"
        dict set got [lindex $line 0] [lrange $line 1 2]
    }
    return $got
}

# rp_units_hold GOT -- every printed key carries its unit: a figure's from ::rp_units, an
# input's from its option.
proc rp_units_hold {got} {
    dict for {k vu} $got {
        lassign $vu v u
        if {[dict exists $::rp_units $k]} {
            set want [dict get $::rp_units $k]
        } else {
            expect {[dict exists $::wuchop::ripple::options $k]} "printed key $k is a figure or an input"
            set want [lindex [dict get $::wuchop::ripple::options $k] 0]
        }
        expect {$u eq $want} "$k printed in '$u', expected '$want'"
    }
    foreach k [dict keys $::rp_units] { expect {[dict exists $got $k]} "figure $k printed" }
}

test ripple-cli-prints-every-key {
    lassign [sh bin/wuchop ripple -gm1 84.1667uS -cm 50p -cin 10pF -cfb 100f -fchop 20kHz -vos 8mV \
        -gm2 40u -cl 4.5p -ro1 10Meg -ro2 10Mohm] rc out
    expect {$rc == 0} "exit 0: $out"
    set pu [rp_parse $out]
    rp_units_hold $pu
    set got [dict map {k vu} $pu { lindex $vu 0 }]
    foreach k [::wuchop::ripple::keys] { expect {[dict exists $got $k]} "key $k printed" }
    foreach {k v} {gm1 84.1667e-6 cm 50e-12 cin 10e-12 cfb 100e-15 fchop 20e3 vos 8e-3 gm2 40e-6 cl 4.5e-12 ro1 10e6 ro2 10e6} {
        expect {[dict exists $got $k] && abs([dict get $got $k] / $v - 1) < 1e-6} "input $k printed in SI: [::wuchop::util::dget $got $k -]"
    }
    expect {[dict get $got regime] eq "triangular"} "regime triangular at tau/Tcp 2.4"
    expect {abs([dict get $got tau] - 6e-5) < 1e-9} "tau = Cm/gm1 (1 + Cin/Cfb) = 60 us: [dict get $got tau]"
    expect {abs([dict get $got tcp] - 2.5e-5) < 1e-12} "Tcp = 1/(2 fchop)"
    expect {abs([dict get $got tri] / (8e-3 * 84.1667e-6 * 2.5e-5 / 50e-12) - 1) < 1e-5} "tri = eq 8"
    expect {[dict get $got valid] == 1} "valid"
}

test ripple-cli-config-matches-options {
    lassign [sh bin/wuchop ripple -config tests/cases/ripple/gm2/gm2-408n.cfg] rc a
    expect {$rc == 0} "exit 0: $a"
    lassign [sh bin/wuchop ripple -gm1 631.25n -gm2 407.5n -ro1 10G -ro2 10G -cm 50p -rm 1.08542Meg \
        -cin 10p -cfb 100f -cp 0 -cl 4.5p -fchop 250 -vos 8m] rc b
    expect {$rc == 0 && $a eq $b} "same figures from the configuration and from options:\n$a\n---\n$b"
}

foreach {name args pattern} {
    missing  {-gm1 10u -cm 50p -cin 10p -cfb 100f -fchop 20k}           "*option -vos missing; expected*"
    zero     {-gm1 0 -cm 50p -cin 10p -cfb 100f -fchop 20k -vos 8m}     "*option -gm1: '0' is zero; expected a positive*"
    negative {-gm1 10u -cm -50p -cin 10p -cfb 100f -fchop 20k -vos 8m}  "*option -cm: '-50p' is negative; expected a positive*"
    suffix   {-gm1 10u -cm 50q -cin 10p -cfb 100f -fchop 20k -vos 8m}   "*option -cm: unit suffix 'q' in '50q' is not known; expected*F*"
    unit     {-gm1 10uF -cm 50p -cin 10p -cfb 100f -fchop 20k -vos 8m}  "*option -gm1: unit suffix 'uF'*expected*in S*"
    notnum   {-gm1 ten -cm 50p -cin 10p -cfb 100f -fchop 20k -vos 8m}   "*option -gm1: 'ten' is not a number*"
    unknown  {-gm1 10u -cm 50p -cin 10p -cfb 100f -fchop 20k -vos 8m -cx 1p} "*unknown option '-cx'; expected one of*"
    rmalone  {-gm1 10u -cm 50p -cin 10p -cfb 100f -fchop 20k -vos 8m -rm 1Meg} "*-rm given without -gm2*"
    chipopts {-config configs/ecg-lead.cfg -run test-sized -gm1 1u}    "*ecg-lead.cfg is a chip configuration*expected -run JOB and -vos V alone*-gm1 given*"
    macrovos {-config tests/cases/ripple/cm/cm-50p.cfg -vos 1m}         "*cm-50p.cfg is a macromodel configuration*expected no other option (-vos given)*"
    fault    {-config tests/cases/ripple/cm/cm-50p.cfg -fault nosuch}   "*option -fault: 'nosuch' is not a model fault*"
} {
    test ripple-cli-refuses-$name {
        lassign [sh bin/wuchop ripple {*}$args] rc out
        set want [expr {[string match "*unknown option*" $pattern] ? 2 : 1}]
        expect {$rc == $want} "exit $want (got $rc: $out)"
        expect {[string match $pattern $out]} "message '$out' matches '$pattern'"
    }
}

# A sized design (`wuchop ripple -run JOB`): the figures the sizer's report predicts for it,
# from the design file. The report's line (size/report.txt, step 6) gives offset, regime, pp
# and step; the design file's values, fed to the model here, give every figure.
test ripple-cli-sized-design-is-the-report {
    set d [sized_design]
    set dir [::wuchop::util::run_dir $::sized_job]
    set rep [::wuchop::util::read_file [file join $dir size report.txt]]
    expect {[regexp {ripple at Vos = ([0-9.]+) mV: (\S+), ([0-9.]+) mV pp \(step ([0-9.]+) mV\)} $rep -> rvos rreg rpp rstep]} \
        "the report predicts the ripple"
    lassign [sh bin/wuchop ripple -run $::sized_job] rc out
    expect {$rc == 0} "exit 0: $out"
    set pu [rp_parse $out]
    rp_units_hold $pu
    set got [dict map {k vu} $pu { lindex $vu 0 }]
    expect {abs([dict get $got vos] - $rvos * 1e-3) < 1e-12} "default offset [dict get $got vos] V is the report's $rvos mV"
    expect {[dict get $got regime] eq $rreg} "regime [dict get $got regime], the report's $rreg"
    # the report prints 2 (pp) and 3 (step) decimals of mV: equal within half its last digit, plus
    # the design file's 6 significant digits (a value on a rounding edge prints either way)
    expect {abs([dict get $got exact] * 1e3 - $rpp) <= 0.005 + 1e-5 * $rpp} "pp [dict get $got exact] V, the report's $rpp mV"
    expect {abs(abs([dict get $got step]) * 1e3 - $rstep) <= 0.0005 + 1e-5 * $rstep} "step [dict get $got step] V, the report's $rstep mV"
    # the design file's values (the sizer's ripple.* at tt, Cin and Cfb, the chip's fchop)
    set p [dict create gm1 [dict get $d ripple.gm1] gm2 [dict get $d ripple.gm2] cm [dict get $d ripple.cm] \
        rm [dict get $d ripple.rm] cin [dict get $d sized.cin] cfb [dict get $d sized.cfb] cp [dict get $d ripple.cp] \
        cl [dict get $d ripple.cl] ro1 [dict get $d ripple.ro1] ro2 [dict get $d ripple.ro2] fchop [dict get $d fchop] \
        vos [expr {$rvos * 1e-3}]]
    dict for {k v} $p {
        expect {[dict exists $got $k] && abs([dict get $got $k] - $v) <= 1e-5 * abs($v)} "input $k [::wuchop::util::dget $got $k -] is the design's $v"
    }
    set r [::wuchop::ripple::report $p]
    foreach k {tau tcp ratio tri rc sq step closed exact tau2 k} {
        expect {abs([dict get $got $k] - [dict get $r $k]) <= 1e-5 * abs([dict get $r $k])} "$k [dict get $got $k], from the design file [dict get $r $k]"
    }
    expect {[dict get $got valid] == [dict get $r valid]} "validity as the design file gives it"
}

# -vos: the model is linear in |Vos|: twice the offset, twice every ripple figure, either sign.
test ripple-cli-sized-design-at-an-offset {
    sized_design
    lassign [sh bin/wuchop ripple -config configs/ecg-lead.cfg -run $::sized_job] rc a
    lassign [sh bin/wuchop ripple -config configs/ecg-lead.cfg -run $::sized_job -vos -2mV] rc2 b
    expect {$rc == 0 && $rc2 == 0} "exit 0: $b"
    set a [dict map {k vu} [rp_parse $a] { lindex $vu 0 }]
    set b [dict map {k vu} [rp_parse $b] { lindex $vu 0 }]
    expect {[dict get $b vos] == -0.002} "offset -2 mV printed: [dict get $b vos]"
    foreach k {tri rc sq step closed exact} {
        expect {abs([dict get $b $k] / [dict get $a $k] - 2) < 1e-5} "$k doubles with the offset: [dict get $a $k] -> [dict get $b $k]"
    }
    lassign [sh bin/wuchop ripple -run $::sized_job -vos 0] rc out
    expect {$rc == 1 && [string match "*option -vos: zero offset gives no ripple*" $out]} "a zero offset refused: $out"
}

# A chip configuration whose run has no sized design is refused, naming the file and make size.
test ripple-cli-refuses-chip-config-without-design {
    set job test-ripple-nodesign
    file delete -force [file join $::ROOT build $job]
    lassign [sh bin/wuchop ripple -config configs/ecg-lead.cfg -run $job] rc out
    set want [file join $::ROOT build $job size design.cfg]
    expect {$rc == 1} "exit 1 (got $rc: $out)"
    expect {[string match "*a chip configuration holds no ripple design values*" $out]} "says why: $out"
    expect {[string first $want $out] >= 0} "names the design file expected, $want: $out"
    expect {[string match "*make size CONFIG=configs/ecg-lead.cfg RUN=$job*" $out]} "says to run make size: $out"
}

# --------------------------------------------------------------------------- model, no ngspice

# With an ideal second stage the exact model (matrix exponential) must give eq 10 exactly: an
# independent method for the same quantity.
test ripple-exact-equals-eq10-ideal-stage {
    foreach ratio {0.1 0.5 1 3 10} {
        set p [dict merge $::rp_base [list cm [expr {$ratio * 2.5e-5 * 20e-6 / 101.0}]]]
        set r [::wuchop::ripple::report $p]
        expect {abs([dict get $r exact] / [dict get $r rc] - 1) < 1e-6} \
            "tau/Tcp $ratio: exact [dict get $r exact] vs eq 10 [dict get $r rc]"
        expect {abs([dict get $r ratio] - $ratio) < 1e-9} "ratio reported $ratio"
    }
}

# The derived step combination (pp = settling(tau (1+k))/(1+k) + |step|) against the exact
# model in its quasi-static limit (fast second stage: gm2 1 mS, CL 0.1 pF), both signs of
# Rm - 1/gm2, in each regime.
test ripple-step-combination-quasistatic {
    foreach cm {1e-12 4.5e-12 40e-12} {
        foreach drm {-400e3 400e3} {
            set p [dict merge $::rp_base [list cm $cm gm2 1e-3 cl 0.1e-12 rm [expr {1e3 + $drm}]]]
            set r [::wuchop::ripple::report $p]
            set rc [expr {2 * 8e-3 * 101 * tanh(2.5e-5 / (2 * [dict get $r tau] * (1 + [dict get $r k])))}]
            set want [expr {$rc / (1 + [dict get $r k]) + abs([dict get $r step])}]
            expect {abs([dict get $r exact] / $want - 1) < 0.005} \
                "Cm $cm, Rm - 1/gm2 = $drm: exact [dict get $r exact] vs derived [format %.6g $want]"
            expect {abs([dict get $r step]) > 0.02 * [dict get $r exact]} "the step is a visible share"
            expect {($drm > 0) == ([dict get $r step] > 0)} "step sign follows Rm - 1/gm2"
        }
    }
}

test ripple-regime-bounds {
    lassign [::wuchop::ripple::bounds] rtri rsq
    set t $::wuchop::ripple::formtol
    foreach {r form} [list $rtri tri $rsq sq] {
        set p [dict merge $::rp_base [list cm [expr {$r * 2.5e-5 * 20e-6 / 101.0}]]]
        set c [::wuchop::ripple::closed $p]
        expect {abs([dict get $c $form] / [dict get $c rc] - 1 - $t) < 1e-6} "$form at its bound is formtol from eq 10"
    }
    foreach {r want} [list [expr {$rtri * 1.001}] triangular [expr {$rtri * 0.999}] rc-settling \
                           [expr {$rsq * 1.001}] rc-settling [expr {$rsq * 0.999}] square] {
        expect {[::wuchop::ripple::regime $r] eq $want} "tau/Tcp $r is $want"
    }
}

# The paper-prototype fact: gm2 921 nS, CL 4.5 pF, Tcp 25 us: eq 8 over-predicts by tens of %,
# and the closed form says it is not valid there.
test ripple-validity-names-the-second-stage {
    set p [dict merge $::rp_base {gm1 3e-6 cm 50e-12 gm2 921.3e-9 cl 4.5e-12}]
    set r [::wuchop::ripple::report $p]
    expect {[dict get $r valid] == 0} "not valid with CL'/gm2 = [dict get $r tau2] s against Tcp 25 us"
    expect {[dict get $r tri] > 1.2 * [dict get $r exact]} "eq 8 [dict get $r tri] over-predicts exact [dict get $r exact]"
    dict set p gm2 100e-6
    expect {[dict get [::wuchop::ripple::closed $p] valid] == 1} "valid with a 100x faster second stage"
}

# The waveform's shape (::wuchop::ripple::shape): with an ideal second stage the waveform is one
# pole, so the fit gives tau'/Tcp itself and the closed forms' regime.
test ripple-shape-of-a-one-pole-waveform {
    foreach ratio {0.1 0.5 1 3 10} {
        set p [dict merge $::rp_base [list cm [expr {$ratio * 2.5e-5 * 20e-6 / 101.0}]]]
        lassign [::wuchop::ripple::shape $p] reg got rms
        expect {abs($got / $ratio - 1) < 1e-3 && $rms < 1e-4} "tau/Tcp $ratio: the fit gives $got ($rms rms)"
        expect {$reg eq [dict get [::wuchop::ripple::closed $p] regime]} "tau/Tcp $ratio: shape $reg is the closed forms' regime"
    }
}

# --------------------------------------------------------------------------- agreement limits

# Every comparison limit: at the limit passes, one least step past fails, on both sides.
test ripple-agreement-limits-just-past {
    foreach k {closed exact} {
        set tol [dict get $::wuchop::macro::tol $k]
        foreach side {1 -1} {
            set at [expr {1.0 + $side * $tol * (1 - 1e-9)}]
            set past [expr {1.0 + $side * $tol * (1 + 1e-6)}]
            expect {[::wuchop::macro::agree $at 1.0 $tol]} "$k: model at the limit ($at) passes"
            expect {![::wuchop::macro::agree $past 1.0 $tol]} "$k: model just past the limit ($past) fails"
        }
    }
    expect {![::wuchop::macro::agree NaN 1.0 0.05]} "NaN fails"
    expect {![::wuchop::macro::agree 1.0 0.0 0.05]} "a zero simulated ripple fails"
}

# --------------------------------------------------------------------------- cases and sweeps

test ripple-cases-are-current {
    set dir [::wuchop::util::run_dir test-ripple-cases]
    file delete -force $dir
    lassign [sh bin/wuchop ripple-cases -cases $dir] rc out
    expect {$rc == 0} "ripple-cases: $out"
    set new [lsort [glob -directory $dir */*]]
    set old [lsort [glob -directory [file join $::ROOT tests cases ripple] */*]]
    expect {[llength $new] == [llength $old] && [llength $new] == 44} "22 points, cfg and deck each ([llength $new] vs [llength $old])"
    foreach f $new {
        set rel [file join [file tail [file dirname $f]] [file tail $f]]
        set c [file join $::ROOT tests cases ripple $rel]
        expect {[file exists $c] && [::wuchop::util::read_file $c] eq [::wuchop::util::read_file $f]} \
            "committed tests/cases/ripple/$rel equals what wuchop writes now (make ripple-cases)"
    }
}

test ripple-sweeps-hold {
    set t0 [::tcl::clock::milliseconds]
    lassign [sh bin/wuchop ripple-sweeps -run test-ripple -docs build/test-ripple/docs] rc out
    puts [lrange [split $out \n] end-3 end]
    expect {$rc == 0} "ripple-sweeps exit 0:\n$out"
    expect {[string match "*every check passed*" $out]} "every check passed"
    set ::rp_results [::wuchop::util::read_file [file join $::ROOT build test-ripple ripple results.tcl]]
    foreach sw {cm gm2 ratio proto} { expect {[dict exists $::rp_results $sw]} "sweep $sw ran" }
    expect {[llength [dict get $::rp_results ratio]] >= 13} "at least 13 points in tau/Tcp"
}

# Each closed form is proven somewhere: every regime and a visible step appear inside validity.
test ripple-sweeps-cover-every-form {
    set seen {}
    dict for {sw rows} $::rp_results {
        foreach r $rows {
            if {[dict get $r valid]} { lappend seen [dict get $r regime] }
            if {[dict get $r valid] && abs([dict get $r step]) > 0.05 * [dict get $r ngspice]} { lappend seen step }
        }
    }
    foreach g {triangular rc-settling square step} { expect {$g in $seen} "$g proven inside validity" }
}

# The committed report (docs/ripple.md, shown in the README) is what the sweeps give now.
test ripple-report-is-current {
    set fresh [::wuchop::util::read_file [file join $::ROOT build test-ripple docs ripple.md]]
    set doc [::wuchop::util::read_file [file join $::ROOT docs ripple.md]]
    expect {$fresh eq $doc} "docs/ripple.md is stale: run make ripple-docs"
    set readme [::wuchop::util::read_file [file join $::ROOT README.md]]
    expect {[regexp {<!-- ripple:begin -->\n(.*)<!-- ripple:end -->} $readme -> block]} "README has the ripple block"
    set body [string range $fresh [string first "\n\n" $fresh]+2 end]
    expect {[string trim $block] eq [string trim $body]} "README's ripple tables are the fresh report (make ripple-docs)"
    foreach tag {triangular rc-settling square step proto} {
        expect {[file exists [file join $::ROOT build test-ripple docs ripple-$tag.png]]} "plot $tag drawn"
        expect {[file exists [file join $::ROOT docs ripple-$tag.png]]} "plot $tag committed in docs/"
    }
}

# The plots' titles say what the waveform shows: inside validity the regime; the prototype
# (tau'/Tcp ~ 65 reads triangular, the second stage's lag makes it settle like an RC) is called
# by its shape with the closed forms declared not valid; a waveform no one-pole fits is said so.
test ripple-plot-titles-say-the-waveform {
    set rows [dict create]
    foreach sw {ratio proto} {
        set cfgs [::wuchop::macro::case_cfgs [::wuchop::macro::case_dir] $sw]
        foreach r [dict get $::rp_results $sw] { dict set rows [dict get $r name] [list [dict get $cfgs [dict get $r name]] $r] }
    }
    lassign [dict get $rows ratio-10] cfg r
    set t [join [::wuchop::macro::title $cfg $r] \n]
    expect {[string match "ratio-10: triangular ripple*" $t] && ![string match "*not valid*" $t]} "ratio-10: $t"
    lassign [dict get $rows proto-408n] cfg r
    expect {[dict get $r regime] eq "triangular" && ![dict get $r valid]} "proto-408n: the closed forms read triangular, not valid"
    set t [join [::wuchop::macro::title $cfg $r] \n]
    expect {[string match "proto-408n: rc-settling waveform*" $t]} "proto-408n is called by its shape: $t"
    expect {[string match "*closed forms not valid*" $t]} "proto-408n's title says the closed forms do not hold: $t"
    expect {![string match "proto-408n: triangular*" $t]} "proto-408n not called triangular: $t"
    lassign [dict get $rows proto-650n] cfg r
    set t [join [::wuchop::macro::title $cfg $r] \n]
    expect {[string match "proto-650n: no one-pole shape*" $t]} "proto-650n (the step's overshoot): $t"
}

# The plots draw the exact model as a line and the simulation as markers, fewer than its
# samples, with the simulated extremes among them.
test ripple-plots-model-line-simulation-markers {
    foreach tag {triangular rc-settling square step proto} {
        set d [file join $::ROOT build test-ripple ripple plots plot-$tag]
        set gp [::wuchop::util::read_file [file join $d ripple-$tag.gp]]
        expect {[regexp "\"ripple-$tag.data\" using 2:4 with lines" $gp]} "$tag: the model (column 4) as a line"
        expect {[regexp "\"ripple-$tag.markers\" using 1:2 with points" $gp]} "$tag: the simulation as points"
        set data [lmap l [split [string trim [::wuchop::util::read_file [file join $d ripple-$tag.data]]] \n] {
            expr {[string is double -strict [lindex $l 2]] ? [lindex $l 2] : [continue]}
        }]
        set marks [lmap l [split [string trim [::wuchop::util::read_file [file join $d ripple-$tag.markers]]] \n] { lindex $l 1 }]
        set m $::wuchop::macro::markers
        expect {[llength $marks] > $m && [llength $marks] <= $m + 5 && [llength $data] > 10 * [llength $marks]} \
            "$tag: [llength $marks] markers of [llength $data] samples"
        expect {[tcl::mathfunc::max {*}$marks] == [tcl::mathfunc::max {*}$data] && [tcl::mathfunc::min {*}$marks] == [tcl::mathfunc::min {*}$data]} \
            "$tag: the simulated extremes are marked"
    }
}

# The decks that ran carry the values their configurations declare (load, capacitors, gm,
# offset, clock, length, one thread).
test ripple-decks-ran-declared-values {
    foreach sw {cm gm2 ratio proto} {
        foreach {name cfg} [::wuchop::macro::case_cfgs [::wuchop::macro::case_dir] $sw] {
            set deck [::wuchop::util::read_file [file join $::ROOT build test-ripple ripple $name run.sp]]
            set per [expr {1.0 / [dict get $cfg fchop]}]
            foreach {re want what} [list \
                {\nCLp op 0 (\S+)} [dict get $cfg cl] CL \
                {\nCinp ap gp (\S+)} [dict get $cfg cin] Cin \
                {\nCfbp fp gp (\S+)} [dict get $cfg cfb] Cfb \
                {\nCmp \S+ op (\S+)} [dict get $cfg cm] Cm \
                {\nVos xp gp DC (\S+)} [dict get $cfg vos] Vos \
                {\nG1p 0 zp xp gn (\S+)} [expr {[dict get $cfg gm1] / 2}] gm1/2 \
                {\nG2p op 0 y1p y1n (\S+)} [expr {[dict get $cfg gm2] / 2}] gm2/2 \
                {\nVph1 ph1 0 PULSE\(\S+ \S+ \S+ \S+ \S+ \S+ (\S+)\)} $per period \
                {\ntran \S+ (\S+)} [expr {[dict get $cfg tran.periods] * $per}] length] {
                expect {[regexp $re $deck -> got]} "$name: $what in the deck"
                expect {abs($got / $want - 1) < 1e-5} "$name: $what ran $got, declared $want"
            }
            if {[dict get $cfg rm] > 0} {
                expect {[regexp {\nRmp y1p mp (\S+)} $deck -> got] && abs($got / [dict get $cfg rm] - 1) < 1e-5} "$name: Rm"
            }
            expect {[string match "*\nset num_threads=1\n*" $deck]} "$name: one thread"
        }
    }
}

# --------------------------------------------------------------------------- faults

# A model fed a fault must fail against the same ngspice results.
foreach {fault sweeps} {gm1x2 {cm ratio} stepsign gm2 dsign {gm2 proto} cpsign ratio} {
    test ripple-fault-model-$fault-fails {
        set sims [dict create]
        set all [dict create]
        foreach sw $sweeps {
            set cfgs [::wuchop::macro::case_cfgs [::wuchop::macro::case_dir] $sw]
            dict set all $sw $cfgs
            foreach r [dict get $::rp_results $sw] { dict set sims [dict get $r name] pp_last [dict get $r ngspice] }
        }
        set n 0
        foreach sw $sweeps {
            set good [::wuchop::macro::failures $sw [::wuchop::macro::rows [dict get $all $sw] $sims]]
            expect {![llength $good]} "without the fault $sw passes: $good"
            incr n [llength [::wuchop::macro::failures $sw [::wuchop::macro::rows [dict get $all $sw] $sims $fault]]]
        }
        expect {$n > 0} "model fault $fault caught by the comparison against ngspice"
    }
}

# The specification's Rm x4 fault (acceptance c) on the macromodel: the bench runs Rm x4, the model keeps the design's
# Rm: the ripple agreement fails. The model fed the faulty Rm agrees again (the fault, not
# noise, is what was caught).
test ripple-fault-rm-x4-fails-agreement {
    set src [file join [::wuchop::macro::case_dir] gm2 gm2-921n.cfg]
    set dir [::wuchop::util::run_dir test-ripple-rmx4]
    set good [::wuchop::config::load $src macro]
    set rm4 [expr {4 * [dict get $good rm]}]
    set dst [file join $dir gm2-rmx4.cfg]
    set text [::wuchop::util::read_file $src]
    regsub -line {^name .*$} $text "name          gm2-rmx4" text
    regsub -line {^rm .*$} $text "rm            [::wuchop::schema::fmt $rm4 ohm]" text
    ::wuchop::util::write_atomic $dst $text
    set bad [::wuchop::config::load $dst macro]
    set sims [::wuchop::macro::run [list gm2-921n [::wuchop::macro::deck $bad]] $dir 1]
    set rows [::wuchop::macro::rows [list gm2-921n $good] $sims]
    set r [lindex $rows 0]
    expect {![dict get $r ok_closed] && ![dict get $r ok_exact]} \
        "Rm x4 caught: closed err [dict get $r err_closed], exact err [dict get $r err_exact]"
    set rows [::wuchop::macro::rows [list gm2-921n $bad] $sims]
    expect {[dict get [lindex $rows 0] ok_exact] && [dict get [lindex $rows 0] ok_closed]} "the model fed Rm x4 agrees"
}

# A run too short to settle is refused, not measured.
test ripple-unsettled-run-fails {
    set cfg [lindex [::wuchop::macro::case_cfgs [::wuchop::macro::case_dir] ratio] end]
    dict set cfg tran.periods 8
    set dir [::wuchop::util::run_dir test-ripple-short]
    expect_error {::wuchop::macro::run [list ratio-12 [::wuchop::macro::deck $cfg]] $dir 1} "*ripple not settled after 8 periods*"
}

# The trend checks fail when the trend is broken (the sweep's rows reversed).
test ripple-trend-checks-fail-reversed {
    foreach sw {cm gm2 ratio} {
        set rows [dict get $::rp_results $sw]
        expect {[::wuchop::macro::trend $sw $rows] eq ""} "$sw trend holds"
        expect {[::wuchop::macro::trend $sw [lreverse $rows]] ne ""} "$sw trend reversed is caught"
    }
    set rows [dict get $::rp_results proto]
    set r0 [lindex $rows 0]; dict set r0 valid 1
    expect {[::wuchop::macro::trend proto [lreplace $rows 0 0 $r0]] ne ""} "a proto point called valid is caught"
}
