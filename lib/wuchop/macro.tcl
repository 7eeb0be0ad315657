# wuchop::macro -- the linear macromodel benches that prove the ripple model (the
# specification's acceptance a): a fully differential CCIA of ideal VCCS, R and C with
# ideal-switch choppers (a bench, not a block), written from a macromodel configuration (kind
# macro, schema in lib/wuchop/schema.tcl), run by ngspice in transient until the ripple
# repeats, and the specification's three sweeps (plus the paper's prototype, outside the closed
# forms' validity).
#
# Files:  tests/cases/ripple/<sweep>/<point>.cfg   the configuration of each point
#         tests/cases/ripple/<sweep>/<point>.spice the deck wuchop writes from it (rerun by hand:
#                                                  ngspice -b <point>.spice)
#         build/<job>/ripple/<sweep>/<point>/       the run folder (deck, log)
#         docs/ripple.md, docs/ripple-*.png         the sweep tables and the plots (ngspice
#                                                  writes the data, gnuplot draws them)
namespace eval ::wuchop::macro {
    # Ideal elements of the bench: switch on/off resistance (ohm), clock edge as a share of the
    # half period, the DC path of the floating input nodes (ohm; time constant ~1e4 s, far
    # beyond any run) and of the current-driven chopper nodes.
    variable bench {ron 1 roff 1e14 edge 1e-4 rbias 1e15}
    # Agreement limits: a closed form within 5 % inside its regime and validity (the
    # specification's acceptance a); the exact periodic steady state within 2 % everywhere; the
    # last two periods within 0.1 %.
    variable tol {closed 0.05 exact 0.02 settle 0.001}
    # Shared values of the macromodel points (SI). CL = 4.5 pF and Vos 8 mV (the specification's
    # acceptance a), Cin/Cfb = 100 (ecg-lead), Ro1 = Ro2 = 10 Mohm (loop gain > 60 dB everywhere).
    variable base {cin 10e-12 cfb 100e-15 cp 0 cl 4.5e-12 vos 8e-3 ro1 10e6 ro2 10e6}
    # The sweeps: name -> {title base-overrides varied-key values point-names}.
    #  cm:    Cm 50 -> 12.5 pF at gm1 84.17 uS, fchop 20 kHz: tau/Tcp = 2.4, 1.2, 0.6 crosses the
    #         triangular bound (1.66) into RC-settling. gm2 = 40 uS (Rm = 1/gm2) keeps the second
    #         stage fast: CL'/gm2 = 0.12 us, 0.5 % of Tcp.
    #  gm2:   the paper's gm2 (921.3, 649.6, 407.5 nS), Rm held at 1/921.3 nS = 1.0854 Mohm,
    #         Cm 50 pF, gm1 0.631 uS: triangular (tau/Tcp = 4). Ro1 = Ro2 = 10 Gohm for a loop
    #         gain above 100 dB at these small gm. With CL = 4.5 pF the second stage lags by
    #         CL'/gm2 = 5-11 us; fchop = 250 Hz (Tcp = 2 ms) keeps that lag (<= 3.1 %) within
    #         the closed forms' validity, so eq 13 is proven where it applies. The step can only
    #         be a few lag errors large: |step|/loss ~ R/(2 ln(2+R)), R = 2 (Cm/CL')(1 - gm2 Rm).
    #  ratio: tau/Tcp from 0.1 to 10 in 13 log-spaced points (Cm 0.45-45 pF at gm1 20 uS,
    #         fchop 20 kHz, Cp 1 pF so that G = 111 tests the Cp term): all three regimes.
    #  proto: the paper's prototype (20 kHz, Cm 50 pF, gm1 3 uS, Ro 10 Gohm) with its three gm2: the second
    #         stage lags 5-11 us against Tcp = 25 us, the closed forms are outside their
    #         validity (and off by 25-45 %); the exact model must still hold.
    variable sweeps {
        cm    {"Cm 50, 25, 12.5 pF: triangular to RC-settling"
               {gm1 84.1667e-6 gm2 40e-6 rm 25e3 fchop 20e3}
               cm {50e-12 25e-12 12.5e-12} {cm-50p cm-25p cm-12p5}}
        gm2   {"gm2 921.3, 649.6, 407.5 nS at Rm = 1.0854 Mohm: the step ripple grows"
               {gm1 0.63125e-6 cm 50e-12 rm 1.08542e6 fchop 250 ro1 10e9 ro2 10e9}
               gm2 {921.3e-9 649.6e-9 407.5e-9} {gm2-921n gm2-650n gm2-408n}}
        ratio {"tau/Tcp from 0.1 to 10: all three regimes"
               {gm1 20e-6 gm2 40e-6 rm 25e3 fchop 20e3 cp 1e-12}
               ratio {} {}}
        proto {"the paper's prototype at 20 kHz: closed forms outside their validity"
               {gm1 3e-6 cm 50e-12 rm 1.08542e6 fchop 20e3 ro1 10e9 ro2 10e9}
               gm2 {921.3e-9 649.6e-9 407.5e-9} {proto-921n proto-650n proto-408n}}
    }
    # Points per chop period in every transient; periods: enough for the slowest mode to fall
    # below 1e-5 (ln 1e5 = 11.5 time constants tau'), at least 8.
    variable points 2000
    # Markers of the simulated ripple in a plot (over two periods): few enough that the model's
    # line shows between them.
    variable markers 80
}

# params CFG -- the ripple model's parameter dict of a macromodel configuration.
proc ::wuchop::macro::params {cfg} {
    set p [dict create]
    foreach k {gm1 gm2 ro1 ro2 cm rm cin cfb cp cl fchop vos} { dict set p $k [dict get $cfg $k] }
    return $p
}

# points SWEEP -- list of {name params} of the points of SWEEP, params a complete dict.
proc ::wuchop::macro::points {sweep} {
    variable sweeps
    variable base
    if {![dict exists $sweeps $sweep]} {
        ::wuchop::util::die "unknown sweep '$sweep'; expected one of [join [dict keys $sweeps] {, }]"
    }
    lassign [dict get $sweeps $sweep] title over key values names
    set p [dict merge $base $over]
    set out {}
    if {$key eq "ratio"} {
        # 13 points, tau/Tcp = 10^(-1 + i/6): Cm = ratio Tcp gm1 / G
        set G [expr {1.0 + ([dict get $p cin] + [dict get $p cp]) / [dict get $p cfb]}]
        set tcp [expr {0.5 / [dict get $p fchop]}]
        for {set i 0} {$i <= 12} {incr i} {
            set r [expr {pow(10.0, -1.0 + $i / 6.0)}]
            set cm [format %.4g [expr {$r * $tcp * [dict get $p gm1] / $G}]]
            lappend out [format ratio-%02d $i] [dict merge $p [list cm $cm]]
        }
        return $out
    }
    foreach v $values n $names { lappend out $n [dict merge $p [list $key $v]] }
    return $out
}

# periods P -- the chop periods a point runs from rest: the slowest mode (tau') decays below
# 1e-5 and the last two periods remain to compare.
proc ::wuchop::macro::periods {p} {
    set q [::wuchop::ripple::derived $p]
    set n [expr {int(ceil(11.5 * [dict get $q taup] / (2 * [dict get $q tcp]))) + 2}]
    return [expr {max(8, $n)}]
}

# cfg_text NAME P -- the text of macromodel configuration NAME with values P.
proc ::wuchop::macro::cfg_text {name p {title ""}} {
    set units {gm1 S gm2 S ro1 ohm ro2 ohm cm F rm ohm cin F cfb F cp F cl F fchop Hz vos V}
    set t "# $name: ripple macromodel point[expr {$title ne "" ? " ($title)" : ""}]; written by `wuchop ripple-cases`.\n"
    append t "# Read by wuchop as a macromodel configuration (schema: lib/wuchop/schema.tcl, kind macro).\n"
    append t [format "%-13s %s\n" name $name]
    dict for {k u} $units {
        append t [format "%-13s %s\n" $k [::wuchop::schema::fmt [dict get $p $k] $u]]
    }
    append t [format "%-13s %s\n" tran.periods [periods $p]]
    variable points
    append t [format "%-13s %s\n" tran.points $points]
    return $t
}

# deck CFG ?EXTRA? ?DATA? -- the ngspice deck of macromodel configuration CFG (a dict as read).
# EXTRA is added before .control (the plot deck adds the model waveform there) and DATA, when
# set, is the data file the control script writes for the plot (`plot`); its columns: time (s),
# time into the last two periods (us), simulated and model output (mV).
proc ::wuchop::macro::deck {cfg {extra ""} {data ""}} {
    variable bench
    set p [params $cfg]
    dict with p {}
    set tcp [expr {0.5 / $fchop}]
    set per [expr {2 * $tcp}]
    set tr [expr {[dict get $bench edge] * $tcp}]
    set np [dict get $cfg tran.periods]
    set tmax [expr {$per / [dict get $cfg tran.points]}]
    set tstop [expr {$np * $per}]
    set t1 [expr {($np - 2) * $per}]
    set t2 [expr {($np - 1) * $per}]
    set g [format %.6g [expr {$gm1 / 2}]]
    set g2 [format %.6g [expr {$gm2 / 2}]]
    set name [dict get $cfg name]
    set d "* $name: linear CCIA macromodel for the ripple model (written by wuchop from $name.cfg)
* Fully differential; every element is one side. Ideal VCCS, switches and sources: a bench.
* Differential output od = v(op) - v(on); chop sign m = +1 while ph1 is high.
* clocks: ph1 high in the first half period, ph2 its complement (edges [n6 $tr] s)
Vph1 ph1 0 PULSE(0 1 0 [n6 $tr] [n6 $tr] [n6 [expr {$tcp - $tr}]] [n6 $per])
Vph2 ph2 0 PULSE(1 0 0 [n6 $tr] [n6 $tr] [n6 [expr {$tcp - $tr}]] [n6 $per])
.model chsw sw(vt=0.5 vh=0 ron=[dict get $bench ron] roff=[dict get $bench roff])
* inputs held at 0: the ripple comes from the offset alone
Vinp inp 0 0
Vinn inn 0 0
* input chopper
[chopper Si inp inn ap an]Cinp ap gp [n6 $cin]
Cinn an gn [n6 $cin]
"
    if {$cp > 0} { append d "Cpp gp 0 [n6 $cp]\nCpn gn 0 [n6 $cp]\n" }
    append d "Rbp gp 0 [dict get $bench rbias]
Rbn gn 0 [dict get $bench rbias]
* offset source at the first-stage input: v(xp) - v(gn) = vcm_diff + Vos
Vos xp gp DC [n6 $vos]
* first stage: each side gm1/2 of the differential input (gm1 of one device)
G1p 0 zp xp gn $g
G1n 0 zn gn xp $g
Rzp zp 0 [dict get $bench rbias]
Rzn zn 0 [dict get $bench rbias]
* demodulating chopper at the first-stage output
[chopper So zp zn y1p y1n]Ro1p y1p 0 [n6 $ro1]
Ro1n y1n 0 [n6 $ro1]
* Miller branches: node 1 - Rm - Cm - out
"
    if {$rm > 0} {
        append d "Rmp y1p mp [n6 $rm]\nRmn y1n mn [n6 $rm]\nCmp mp op [n6 $cm]\nCmn mn on [n6 $cm]\n"
    } else {
        append d "Cmp y1p op [n6 $cm]\nCmn y1n on [n6 $cm]\n"
    }
    append d "* second stage: gm2/2 of the differential node-1 voltage pulled from each output
G2p op 0 y1p y1n $g2
G2n on 0 y1n y1p $g2
Ro2p op 0 [n6 $ro2]
Ro2n on 0 [n6 $ro2]
"
    if {$cl > 0} { append d "CLp op 0 [n6 $cl]\nCLn on 0 [n6 $cl]\n" }
    append d "* feedback chopper and Cfb
[chopper Sf op on fp fn]Cfbp fp gp [n6 $cfb]
Cfbn fn gn [n6 $cfb]
$extra
.control
set num_threads=1
* $np chop periods from rest, at most [dict get $cfg tran.points] points a period; data kept for the last two
tran [n6 $tmax] [n6 $tstop] [n6 $t1] [n6 $tmax] uic
let od = v(op) - v(on)
meas tran max1 MAX od from=[n6 $t2] to=[n6 $tstop]
meas tran min1 MIN od from=[n6 $t2] to=[n6 $tstop]
meas tran max0 MAX od from=[n6 $t1] to=[n6 $t2]
meas tran min0 MIN od from=[n6 $t1] to=[n6 $t2]
let pp1 = max1 - min1
let pp0 = max0 - min0
echo @R pp_last \$&pp1
echo @R pp_prev \$&pp0
echo @R periods $np
"
    if {$data ne ""} {
        append d "let t_us = (time - [n6 $t1]) * 1e6
let simulated_mV = od * 1e3
let model_mV = v(vmodel) * 1e3
set wr_singlescale
wrdata $data t_us simulated_mV model_mV
"
    }
    append d "echo @R done 1\nquit\n.endc\n.end\n"
    return $d
}

# chopper NAME AP AN BP BN -- four ideal switches: AP-BP and AN-BN while ph1 is high, crossed
# (AP-BN, AN-BP) while ph2 is high.
proc ::wuchop::macro::chopper {name ap an bp bn} {
    set t ""
    foreach {s a b ph} [list a $ap $bp ph1 b $an $bn ph1 c $ap $bn ph2 d $an $bp ph2] {
        append t "$name$s $a $b $ph 0 chsw\n"
    }
    return $t
}

# n6 V -- V as ngspice reads it, 6 significant digits.
proc ::wuchop::macro::n6 {v} { return [format %.6g $v] }

# model_pwl CFG -- a PWL voltage source vmodel carrying the exact model's steady-state output
# over the two periods the deck keeps (for the plot beside the simulated ripple).
proc ::wuchop::macro::model_pwl {cfg} {
    set p [params $cfg]
    set per [expr {1.0 / [dict get $p fchop]}]
    set t1 [expr {([dict get $cfg tran.periods] - 2) * $per}]
    set w [::wuchop::ripple::waveform $p 200]
    set pts {}
    foreach rep {0 1} {
        foreach {t y} $w {
            if {$rep == 1 && $t == 0} continue
            lappend pts [format "%.9g %.6g" [expr {$t1 + $rep * $per + $t}] $y]
        }
    }
    set s "* the exact model's periodic steady state (wuchop::ripple::waveform), for the plot\nVmodel vmodel 0 PWL("
    set line ""
    foreach pt $pts {
        if {[string length $line] > 70} { append s $line "\n+ "; set line "" }
        append line "$pt "
    }
    append s [string trimright $line] ")\n"
    return $s
}

# run POINTS DIR NJOBS -- run the decks of POINTS (dict name -> deck text) in DIR/<name>, at
# most NJOBS at once. Returns dict name -> {pp_last pp_prev periods seconds}; a run that did
# not finish or did not settle is an error naming its log.
proc ::wuchop::macro::run {decks dir njobs} {
    variable tol
    set runs [dict create]
    dict for {name text} $decks {
        set d [file join $dir $name]
        ::wuchop::util::fresh_dir $d
        ::wuchop::util::write_atomic [file join $d run.sp] $text
        dict set runs $name $d
    }
    set done [::wuchop::sim::pool $runs $njobs]
    set out [dict create]
    dict for {name d} $runs {
        lassign [dict get $done $name] rc sec
        set log [file join $d ngspice.log]
        lassign [::wuchop::sim::parse_log $log] r
        foreach k {pp_last pp_prev periods} {
            if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]]} {
                ::wuchop::util::die "$log: no $k in the ngspice output (rc $rc)"
            }
        }
        set a [dict get $r pp_last]; set b [dict get $r pp_prev]
        if {!($a > 0) || abs($a - $b) > [dict get $tol settle] * $a} {
            ::wuchop::util::die "$log: ripple not settled after [dict get $r periods] periods:\
                last two periods [format %.6g $b] and [format %.6g $a] V differ by more than\
                [expr {100 * [dict get $tol settle]}] %; expected tran.periods raised"
        }
        dict set out $name [dict create pp_last $a pp_prev $b periods [dict get $r periods] seconds $sec]
    }
    return $out
}

# ---------------------------------------------------------------------------- cases

# case_dir ?DIR? -- the folder of the committed cases (tests/cases/ripple), or DIR.
proc ::wuchop::macro::case_dir {{dir ""}} {
    if {$dir eq ""} { return [file join [::wuchop::util::root] tests cases ripple] }
    return [file normalize $dir]
}

# write_cases DIR ?SWEEPS? -- write every point of SWEEPS as DIR/<sweep>/<point>.cfg and the
# deck wuchop makes of it, DIR/<sweep>/<point>.spice. Returns the number of points.
proc ::wuchop::macro::write_cases {dir {which ""}} {
    if {$which eq ""} { set which [dict keys $::wuchop::macro::sweeps] }
    set n 0
    foreach sw $which {
        set title [lindex [dict get $::wuchop::macro::sweeps $sw] 0]
        foreach {name p} [points $sw] {
            set cf [file join $dir $sw $name.cfg]
            ::wuchop::util::write_atomic $cf [cfg_text $name $p $title]
            set cfg [::wuchop::config::load $cf macro]
            ::wuchop::util::write_atomic [file join $dir $sw $name.spice] [deck $cfg]
            incr n
        }
    }
    return $n
}

# case_cfgs DIR SWEEP -- the configurations of SWEEP in DIR, in point order: {name cfg ...}.
proc ::wuchop::macro::case_cfgs {dir sweep} {
    set out {}
    foreach {name p} [points $sweep] {
        set cf [file join $dir $sweep $name.cfg]
        if {![file exists $cf]} {
            ::wuchop::util::die "$cf: case missing; expected it written by `wuchop ripple-cases` (make ripple-cases)"
        }
        lappend out $name [::wuchop::config::load $cf macro]
    }
    return $out
}

# ---------------------------------------------------------------------------- checks

# agree MODEL SIM TOL -- 1 when MODEL is within the fraction TOL of SIM (|MODEL/SIM - 1| <= TOL).
proc ::wuchop::macro::agree {model sim tol} {
    if {!($sim > 0) || !($model == $model)} { return 0 }
    return [expr {abs($model / $sim - 1.0) <= $tol}]
}

# rows SWEEP CFGS SIMS ?FAULT? -- one row dict per point: the model (with FAULT planted, if
# any) beside the simulated ripple, with errors and the per-point status.
proc ::wuchop::macro::rows {cfgs sims {fault ""}} {
    variable tol
    set out {}
    foreach {name cfg} $cfgs {
        set r [::wuchop::ripple::report [params $cfg] $fault]
        set ng [dict get $sims $name pp_last]
        dict set r name $name
        dict set r ngspice $ng
        dict set r err_closed [expr {[dict get $r closed] / $ng - 1}]
        dict set r err_exact [expr {[dict get $r exact] / $ng - 1}]
        set ok_e [agree [dict get $r exact] $ng [dict get $tol exact]]
        set ok_c [expr {![dict get $r valid] || [agree [dict get $r closed] $ng [dict get $tol closed]]}]
        dict set r ok_exact $ok_e
        dict set r ok_closed $ok_c
        lappend out $r
    }
    return $out
}

# trend SWEEP ROWS -- "" when the sweep shows the paper's trend, else what is wrong:
#   cm    triangular at Cm = 50 pF, RC-settling at 12.5 pF
#   gm2   |step| grows at every point, and so does the simulated ripple
#   ratio all three regimes, in order square -> rc-settling -> triangular as tau/Tcp rises
#   proto the closed forms are outside their validity at every point (the lag dominates)
proc ::wuchop::macro::trend {sweep rows} {
    set regs [lmap r $rows { dict get $r regime }]
    switch -- $sweep {
        cm {
            if {[lindex $regs 0] ne "triangular" || [lindex $regs end] ne "rc-settling"} {
                return "regimes [join $regs {, }]: expected triangular at 50 pF and rc-settling at 12.5 pF"
            }
        }
        gm2 {
            set prev -1; set prevng -1
            foreach r $rows {
                set s [expr {abs([dict get $r step])}]
                set ng [dict get $r ngspice]
                if {$s <= $prev || $ng <= $prevng} {
                    return "step [format %.4g $s] V or simulated ripple [format %.4g $ng] V at [dict get $r name] did not grow"
                }
                set prev $s; set prevng $ng
            }
        }
        ratio {
            set order {square rc-settling triangular}
            set last 0
            foreach g $regs {
                set i [lsearch $order $g]
                if {$i < $last} { return "regimes out of order along tau/Tcp: [join $regs {, }]" }
                set last $i
            }
            foreach g $order {
                if {$g ni $regs} { return "regime $g missing along tau/Tcp: [join $regs {, }]" }
            }
        }
        proto {
            foreach r $rows {
                if {[dict get $r valid]} { return "[dict get $r name]: closed form reported valid with CL'/gm2 = [format %.3g [dict get $r tau2]] s" }
            }
        }
    }
    return ""
}

# failures SWEEP ROWS -- the list of failed checks of a sweep (empty: the sweep passes).
proc ::wuchop::macro::failures {sweep rows} {
    variable tol
    set f {}
    foreach r $rows {
        set n [dict get $r name]
        if {![dict get $r ok_exact]} {
            lappend f "$n: exact [format %.5g [dict get $r exact]] V vs ngspice [format %.5g [dict get $r ngspice]] V\
                ([format %+.2f [expr {100 * [dict get $r err_exact]}]] %, limit [expr {100 * [dict get $tol exact]}] %)"
        }
        if {![dict get $r ok_closed]} {
            lappend f "$n: closed ([dict get $r regime]) [format %.5g [dict get $r closed]] V vs ngspice\
                [format %.5g [dict get $r ngspice]] V ([format %+.2f [expr {100 * [dict get $r err_closed]}]] %,\
                limit [expr {100 * [dict get $tol closed]}] % inside the regime and validity)"
        }
    }
    set t [trend $sweep $rows]
    if {$t ne ""} { lappend f "trend: $t" }
    return $f
}

# ---------------------------------------------------------------------------- report

# table SWEEP ROWS -- the Markdown table of a sweep.
proc ::wuchop::macro::table {sweep rows} {
    set t "| point | tau/Tcp | regime | tri eq8 (V) | rc eq10 (V) | sq eq11 (V) | step eq13 (V) | closed (V) | valid | exact (V) | ngspice (V) | closed err | exact err | status |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
        set st [expr {[dict get $r ok_exact] && [dict get $r ok_closed] ? "pass" : "FAIL"}]
        set ce [format %+.2f%% [expr {100 * [dict get $r err_closed]}]]
        if {![dict get $r valid]} { set ce "($ce)" }
        append t [format "| %s | %.3g | %s | %.4g | %.4g | %.4g | %.3g | %.4g | %s | %.5g | %.5g | %s | %+.3f%% | %s |\n" \
            [dict get $r name] [dict get $r ratio] [dict get $r regime] [dict get $r tri] [dict get $r rc] \
            [dict get $r sq] [dict get $r step] [dict get $r closed] [expr {[dict get $r valid] ? "yes" : "no"}] \
            [dict get $r exact] [dict get $r ngspice] $ce [expr {100 * [dict get $r err_exact]}] $st]
    }
    return $t
}

# report RESULTS -- the Markdown report of all sweeps (RESULTS: sweep -> rows), with the worst
# errors; deterministic (no run times), so that a rerun reproduces it byte for byte.
proc ::wuchop::macro::report {results} {
    variable tol
    variable sweeps
    lassign [::wuchop::ripple::bounds] rtri rsq
    set t "Ripple model against the linear macromodel (ngspice transient), written by `wuchop ripple-sweeps`.\n"
    append t "Regimes on tau'/Tcp: triangular >= [format %.3g $rtri], square <= [format %.3g $rsq] (a form within\
        [expr {100 * $::wuchop::ripple::formtol}] % of eq 10). Limits: closed form within\
        [expr {100 * [dict get $tol closed]}] % where valid (an error in parentheses is outside validity and not held);\
        exact periodic steady state within [expr {100 * [dict get $tol exact]}] % everywhere; ripple repeated within\
        [expr {100 * [dict get $tol settle]}] % over the last two periods.\n"
    set worst [dict create]
    dict for {sw rows} $results {
        append t "\n#### Sweep $sw: [lindex [dict get $sweeps $sw] 0]\n\n" [table $sw $rows]
        foreach r $rows {
            set e [expr {abs([dict get $r err_exact])}]
            if {$e > [::wuchop::util::dget $worst exact 0]} { dict set worst exact $e }
            if {[dict get $r valid]} {
                set g [dict get $r regime]
                set c [expr {abs([dict get $r err_closed])}]
                if {$c > [::wuchop::util::dget $worst $g 0]} { dict set worst $g $c }
            }
        }
    }
    append t "\nWorst error inside validity:"
    foreach g {triangular rc-settling square exact} {
        if {[dict exists $worst $g]} {
            append t " $g [format %.2f [expr {100 * [dict get $worst $g]}]] %[expr {$g eq "exact" ? "" : ";"}]"
        }
    }
    append t "\n"
    return $t
}

# ---------------------------------------------------------------------------- steps

# `wuchop ripple-cases ?-cases DIR?`: write the sweeps' configurations and decks.
proc ::wuchop::cli::ripple-cases {opts} {
    set dir [::wuchop::macro::case_dir [::wuchop::util::dget $opts -cases ""]]
    set n [::wuchop::macro::write_cases $dir]
    puts "ripple-cases: $n points in $dir"
}

# `wuchop ripple-sweeps ?-sweeps LIST? ?-cases DIR? ?-run JOB? ?-jobs N? ?-docs DIR? ?-readme F?`:
# run the decks of the committed cases, hold the model against them, write the report
# (build/JOB/ripple/report.md; with -docs also DIR/ripple.md and one plot per regime; with
# -readme the tables into F between <!-- ripple:begin --> and <!-- ripple:end -->).
# Fails (exit 1) when a check fails.
proc ::wuchop::cli::ripple-sweeps {opts} {
    set cases [::wuchop::macro::case_dir [::wuchop::util::dget $opts -cases ""]]
    set sweeps [::wuchop::util::dget $opts -sweeps [dict keys $::wuchop::macro::sweeps]]
    set job [dict get $opts -run]
    if {$job eq ""} { set job ripple }
    set dir [::wuchop::util::run_dir $job/ripple]
    set nj [::wuchop::util::dget $opts -jobs [::wuchop::sim::ncpu]]
    set decks [dict create]
    set all [dict create]
    foreach sw $sweeps {
        set cfgs [::wuchop::macro::case_cfgs $cases $sw]
        dict set all $sw $cfgs
        foreach {name cfg} $cfgs { dict set decks $name [::wuchop::macro::deck $cfg] }
    }
    set t0 [::tcl::clock::milliseconds]
    set sims [::wuchop::macro::run $decks $dir $nj]
    set sec [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    set results [dict create]
    set fails {}
    foreach sw $sweeps {
        set rows [::wuchop::macro::rows [dict get $all $sw] $sims]
        dict set results $sw $rows
        foreach f [::wuchop::macro::failures $sw $rows] { lappend fails "$sw: $f" }
    }
    set rep [::wuchop::macro::report $results]
    ::wuchop::util::write_atomic [file join $dir report.md] $rep
    ::wuchop::util::write_atomic [file join $dir results.tcl] $results
    puts $rep
    puts "ripple-sweeps: [dict size $decks] points, [llength $sweeps] sweeps, ngspice [format %.1f $sec] s on $nj jobs"
    # the gate of the specification's ripple items (model:ripple, model:sweeps): every sweep run
    # and every check passed (lib/wuchop/specification.tcl; read by `wuchop spec`)
    set every [expr {[lsort $sweeps] eq [lsort [dict keys $::wuchop::macro::sweeps]]}]
    ::wuchop::util::write_atomic [file join [::wuchop::util::run_dir $job] results items ripple.tcl] \
        "# wuchop ripple-sweeps: the ripple model against the macromodel\nstatus [expr {$every && ![llength $fails] ? "pass" : "FAIL"}]\nsweeps [list $sweeps]\nfailures [list $fails]\n"
    if {[dict exists $opts -docs]} {
        set docs [file normalize [dict get $opts -docs]]
        ::wuchop::macro::plots $all $results $dir $docs $nj
        ::wuchop::util::write_atomic [file join $docs ripple.md] "# Ripple model vs the linear macromodel\n\n$rep"
        puts "ripple-sweeps: report and plots in $docs"
    }
    if {[dict exists $opts -readme]} {
        set rm [dict get $opts -readme]
        ::wuchop::util::write_atomic $rm [::wuchop::readme::put [::wuchop::util::read_file $rm] ripple $rep $rm]
        puts "ripple-sweeps: tables written into $rm"
    }
    if {[llength $fails]} {
        ::wuchop::util::die "ripple model checks failed:\n  [join $fails "\n  "]"
    }
    puts "ripple-sweeps: every check passed"
}

# plots CFGS RESULTS DIR DOCS NJ -- one picture per regime (a valid point well inside each,
# from the cm and ratio sweeps), one of the largest step and one of the paper's prototype:
# ngspice writes the simulated ripple and the exact model's waveform over the last two periods
# (`deck` with a data file), gnuplot draws the model as a line and the simulation as markers
# (`plot`). Writes DOCS/ripple-<tag>.png.
proc ::wuchop::macro::plots {all results dir docs nj} {
    file mkdir $docs
    set want {triangular {ratio ratio-10} rc-settling {cm cm-12p5} square {ratio ratio-01} step {gm2 gm2-408n}
        proto {proto proto-408n}}
    set decks [dict create]
    set rows [dict create]
    dict for {tag sp} $want {
        lassign $sp sw name
        if {![dict exists $all $sw]} continue
        set cfg [dict get [dict get $all $sw] $name]
        foreach r [dict get $results $sw] { if {[dict get $r name] eq $name} break }
        dict set rows $tag [list $cfg $r]
        # a lower-case name relative to the deck's own folder (ngspice runs there and lowercases
        # the file names its output commands are given)
        dict set decks plot-$tag [deck $cfg [model_pwl $cfg] ripple-$tag.data]
    }
    run $decks [file join $dir plots] $nj
    dict for {tag cr} $rows {
        lassign $cr cfg r
        set d [file join $dir plots plot-$tag]
        set png [plot $d ripple-$tag [title $cfg $r] [expr {1e6 / [dict get $cfg fchop]}]]
        file copy -force $png [file join $docs ripple-$tag.png]
    }
}

# title CFG ROW -- the plot's title lines: the regime the waveform shows and the three figures.
# Inside validity the closed forms' regime is the waveform's (the regime's form is within
# esttol of the exact model); outside it the closed forms' regime (read from tau'/Tcp) says
# nothing about the waveform, so the title gives the shape the exact model's waveform shows
# (::wuchop::ripple::shape) and why the closed forms do not hold.
proc ::wuchop::macro::title {cfg r} {
    set p [params $cfg]
    set taup [expr {[dict get $r ratio] * (1 + [dict get $r k])}]
    set tcp [expr {0.5 / [dict get $p fchop]}]
    set mv {v {format %.4g [expr {1e3 * $v}]}}
    if {[dict get $r valid]} {
        set l1 [format "%s: %s ripple (tau'/Tcp = %.3g)" [dict get $r name] [dict get $r regime] $taup]
        if {[dict get $r stepflag]} {
            append l1 [format " with the Rm step (eq. 13: %s mV)" [apply $mv [dict get $r step]]]
        }
        set lines [list $l1]
    } else {
        lassign [::wuchop::ripple::shape $p] reg ratio rms
        if {$reg eq "none"} {
            set l1 "[dict get $r name]: no one-pole shape (its best fit is [format %.1f [expr {100 * $rms}]] % rms off)"
        } else {
            set l1 [format "%s: %s waveform (a one-pole fit: tau/Tcp = %.2f, %.1f %% rms)" [dict get $r name] $reg $ratio [expr {100 * $rms}]]
        }
        set lines [list $l1 [format "closed forms not valid: the second stage lags CL'/gm2 = %.3g us against Tcp = %.3g us\
            (tau'/Tcp = %.3g would read %s)" [expr {1e6 * [dict get $r tau2]}] [expr {1e6 * $tcp}] $taup [dict get $r regime]]]
    }
    lappend lines "ngspice [apply $mv [dict get $r ngspice]] mV pp, exact model [apply $mv [dict get $r exact]] mV pp,\
        closed form [apply $mv [dict get $r closed]] mV pp[expr {[dict get $r valid] ? "" : " (not valid)"}]"
    return $lines
}

# plot DIR NAME TITLE PERIOD -- DIR/NAME.png drawn by gnuplot from DIR/NAME.data (`deck`): the
# exact model as a line (every point), the simulation as markers (the sample nearest each of
# `markers` even times, so that the line under them shows, and the samples at the simulated
# extremes of each period, where the peak-to-peak is read); TITLE a list of lines; PERIOD the
# chop period in us. Returns the picture's path.
proc ::wuchop::macro::plot {dir name title per} {
    variable markers
    set data [file join $dir $name.data]
    if {![file exists $data]} { ::wuchop::util::die "$data: ngspice wrote no plot data (see [file join $dir ngspice.log])" }
    set ts {}; set sim {}
    foreach line [split [string trim [::wuchop::util::read_file $data]] \n] {
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 1]]} continue
        lappend ts [lindex $line 1]; lappend sim [lindex $line 2]
    }
    if {[llength $ts] < 2 * $markers} { ::wuchop::util::die "$data: [llength $ts] samples; expected at least [expr {2 * $markers}]" }
    set keep {}; set i 0
    for {set k 0} {$k <= $markers} {incr k} {
        set t [expr {2.0 * $per * $k / $markers}]
        while {$i < [llength $ts] - 1 && abs([lindex $ts $i+1] - $t) <= abs([lindex $ts $i] - $t)} { incr i }
        lappend keep $i
    }
    foreach half {0 1} {
        set lo ""; set hi ""
        for {set i 0} {$i < [llength $ts]} {incr i} {
            if {[lindex $ts $i] < $half * $per || [lindex $ts $i] > ($half + 1) * $per} continue
            if {$lo eq "" || [lindex $sim $i] < [lindex $sim $lo]} { set lo $i }
            if {$hi eq "" || [lindex $sim $i] > [lindex $sim $hi]} { set hi $i }
        }
        lappend keep $lo $hi
    }
    set pts ""
    foreach i [lsort -integer -unique $keep] { append pts "[lindex $ts $i] [lindex $sim $i]\n" }
    ::wuchop::util::write_atomic [file join $dir $name.markers] $pts
    set gp "set terminal pngcairo size 960,600 font 'DejaVu Sans,11' noenhanced
set output [gpstr $name.png]
set title \"[join [lmap l $title {string range [gpstr $l] 1 end-1}] {\n}]\"
set xlabel 'time over the last two chop periods (us)'
set ylabel 'differential output (mV)'
set xrange \[0:[n6 [expr {2 * $per}]]\]
set grid
set key outside bottom center horizontal spacing 1.3
set bmargin 6
plot [gpstr $name.data] using 2:4 with lines lw 2 lc rgb '#1f5fbf' title 'exact model (periodic steady state)', \\
     [gpstr $name.markers] using 1:2 with points pt 6 ps 1.2 lw 1.5 lc rgb '#d02020' title 'ngspice transient: samples and peaks'
"
    ::wuchop::util::write_atomic [file join $dir $name.gp] $gp
    file delete -force [file join $dir $name.png]
    set rc [::wuchop::util::exec_tool $dir $name.gnuplot.log gnuplot $name.gp]
    set png [file join $dir $name.png]
    if {$rc || ![file exists $png]} {
        ::wuchop::util::die "$png: gnuplot drew no picture (exit $rc; see [file join $dir $name.gnuplot.log]; is gnuplot installed? make setup)"
    }
    return $png
}

# gpstr TEXT -- TEXT as a gnuplot double-quoted string (backslash and quote escaped).
proc ::wuchop::macro::gpstr {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}
