# The core bench (lib/wuchop/corebench.tcl): the fixture core + ptat (tests/cases/corebench/) in
# the CCIA bench at tt 27 C (with .op and gm1 again at -40 and 85 C), ss -40 C and ff 85 C, and
# two planted faults run the same way (tt with CL doubled; a core copy with the second-stage
# current quartered): five ngspice processes, 3 at a time (about 6 s on the project's machine).
# Every figure is present and finite and each second measurement agrees within its tolerance;
# the figures sit near build/explore-core/FINDINGS.md's for the same circuit; the faults, a
# truncated log and planted sanity failures (outputs off vocm, a node past a rail) are caught.
if {![namespace exists ::wuchop::corebench]} { source [file join $::ROOT lib wuchop corebench.tcl] }

set ::cb_cases [file join $::ROOT tests cases corebench]
set ::cb_kit sky130A

# cb_p MODELS SECTION TEMP ?OVER? -- P of a run on the fixture netlists (OVER: keys replaced).
proc cb_p {mdir section temp {over {}}} {
    set core [file join $::cb_cases core.spice]; set ptat [cb_ptat_lb]
    set p [dict create models [file join $mdir $section.spice] section $section temp $temp core $core ptat $ptat \
        supply 1.8 vcm 0.2 vocm 0.9 cin 20e-12 cfb 0.2e-12 cl 4.5e-12 fchop 1e4 drift_temps {} \
        devices [dict create core [::wuchop::corebench::devices $core core] ptat [::wuchop::corebench::devices $ptat ptat]] \
        gm1_dev XM1 gm2_dev XM5 bias_break {net vg drivers {MN3 D MP4 D}} noise_post $::wuchop::core::noise_post \
        sat_exempt {ptat {XMS1 XMS2A XMS2B XMS3 XMG1 XMG2 XMG3} core {XMD}}]
    return [dict merge $p $over]
}

# cb_ptat_lb -- the bench's copy of the fixture ptat with the bias loop's break (once a process).
proc cb_ptat_lb {} {
    set dir [::wuchop::util::run_dir test-corebench/netlists]
    set p [file join $dir ptat.spice]
    if {![info exists ::cb_lb]} {
        ::wuchop::util::fresh_dir $dir
        file copy -force [file join $::cb_cases ptat.spice] $p
        ::wuchop::corebench::break_copy $p ptat vg {MN3 D MP4 D}
        set ::cb_lb 1
    }
    return $p
}

# cb_quartered_core DIR -- a copy of the fixture core in DIR whose second-stage pfet sources
# (XM7, XM8: 2 fingers W 1 L 2 um, mirroring XMB's 4 such fingers) become 1 finger W 1 L 4 um:
# about a quarter of the current (0.12 uA instead of 0.5 uA a side; FINDINGS' "I2 0.12u").
proc cb_quartered_core {dir} {
    set t [::wuchop::util::read_file [file join $::cb_cases core.spice]]
    set n [regsub -all -line {^(XM[78]\s+\S+\s+ibias\s+vdd\s+vdd\s+sky130_fd_pr__pfet_01v8) L=2 W=2 nf=2} $t {\1 L=4 W=1 nf=1} t]
    if {$n != 2} { error "cb_quartered_core: XM7/XM8 lines not found in the fixture core" }
    return [::wuchop::util::write_atomic [file join $dir core_quarter.spice] $t]
}

# cb_runs -- the five runs (once a process): dict name -> {p P log LOG res RESULT-or-error
# rc RC seconds S}; wall time in ::cb_wall.
proc cb_runs {} {
    if {[info exists ::cb_done]} { return $::cb_done }
    set t0 [::tcl::clock::milliseconds]
    set mdir [::wuchop::util::run_dir test-corebench/models]
    foreach s {tt ss ff} { ::wuchop::kit::model_file $::cb_kit $mdir $s }
    set qdir [::wuchop::util::run_dir test-corebench/quarter-netlist]
    set plan [dict create \
        tt      [cb_p $mdir tt 27 {drift_temps {-40 85}}] \
        ss      [cb_p $mdir ss -40] \
        ff      [cb_p $mdir ff 85] \
        cl9     [cb_p $mdir tt 27 {cl 9e-12}] \
        quarter [cb_p $mdir tt 27 [list core [cb_quartered_core $qdir]]]]
    set runs [dict create]
    dict for {name p} $plan {
        set dir [::wuchop::util::run_dir test-corebench/$name]
        dict set runs $name [::wuchop::sim::prepare $::cb_kit $dir [::wuchop::corebench::deck $p]]
    }
    set done [::wuchop::sim::pool $runs 3]
    set out [dict create]
    dict for {name p} $plan {
        lassign [dict get $done $name] rc secs
        set log [file join [dict get $runs $name] ngspice.log]
        set res ""
        if {$rc == 0} { catch {::wuchop::corebench::parse $log $p} res }
        dict set out $name [dict create p $p log $log rc $rc seconds $secs res $res]
    }
    set ::cb_wall [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    puts "corebench: 5 runs in $::cb_wall s ([join [lmap n [dict keys $out] {format "%s %.1f s" $n [dict get $out $n seconds]}] {, }])"
    set ::cb_done $out
    return $out
}

# cb_res NAME -- the parsed result of run NAME (an error with the parser's message if none).
proc cb_res {name} {
    set r [dict get [cb_runs] $name]
    if {[dict get $r rc]} { error "run $name: ngspice exited [dict get $r rc] (see [dict get $r log])" }
    if {[catch {dict get [dict get $r res] figures}]} { error "run $name: [dict get $r res]" }
    return [dict get $r res]
}

# cb_fig RES NAME -- a main figure.
proc cb_fig {res name} { return [dict get $res figures $name] }

# cb_near_findings RES -- the misses of a tt run against FINDINGS' numbers for design A (tt 27 C,
# the PTAT gives 1.003 uA where FINDINGS' bench had an ideal 1 uA): {figure value window} each.
# FINDINGS' bw (3.55 kHz) is the first point of a 40-a-decade grid past -3 dB: the true value
# lies between the grid points 3350 and 3548 Hz.
proc cb_near_findings {res} {
    set want {
        gm1        {34.63 0.01 rel}    gm2        {4.95 0.01 rel}
        loop_gain  {60.89 0.2 abs}     pm         {88.87 0.5 abs}     fc         {3350 0.02 rel}
        pm_cm      {63.42 0.5 abs}     fc_cm      {64304 0.02 rel}
        idd        {8.69 0.01 rel}     sat_margin {99 3 abs}          out_cm     {6.3 1 abs}
    }
    set miss {}
    dict for {k w} $want {
        lassign $w v d kind
        set x [cb_fig $res $k]
        set lim [expr {$kind eq "rel" ? $d * abs($v) : $d}]
        if {abs($x - $v) > $lim} { lappend miss [list $k $x "$v +-$lim"] }
    }
    set bw [cb_fig $res bw]
    if {$bw < 3350 || $bw > 3548} { lappend miss [list bw $bw "3350..3548"] }
    if {[dict exists $res figures gm1_drift] && [cb_fig $res gm1_drift] > 5} { lappend miss [list gm1_drift [cb_fig $res gm1_drift] "< 5 % (ptat report)"] }
    return $miss
}

# cb_planted_log NAME SCRIPT -- a copy of the tt run's log in build/test-corebench/NAME/, its
# text (variable t) changed by SCRIPT; returns the copy's path.
proc cb_planted_log {name script} {
    set t [::wuchop::util::read_file [dict get [cb_runs] tt log]]
    eval $script
    return [::wuchop::util::write_atomic [file join [::wuchop::util::run_dir test-corebench/$name] ngspice.log] $t]
}

test corebench-every-figure-and-its-second-measurement {
    foreach run {tt ss ff} {
        set res [cb_res $run]
        set lines [::wuchop::corebench::compare $res]
        puts "== $run ([dict get [cb_runs] $run seconds] s)\n[::wuchop::corebench::table $lines]"
        dict for {f u} $::wuchop::corebench::units {
            if {$f eq "gm1_drift" && $run ne "tt"} continue
            # the power-up and the MC's residual offset are decks of their own (core::run;
            # tests/test_size.tcl, test_flow.tcl)
            if {$f in {powerup residual_offset residual_sigma residual_mean}} continue
            expect {[dict exists $res figures $f] && [string is double -strict [cb_fig $res $f]] && [cb_fig $res $f] == [cb_fig $res $f] && abs([cb_fig $res $f]) < 1e30} \
                "$run: figure $f present and finite"
        }
        foreach l $lines {
            expect {[dict get $l status] eq "pass"} \
                "$run: [dict get $l figure]/[dict get $l method]: [dict get $l main] vs [dict get $l second] [dict get $l unit], limit [dict get $l limit] ([dict get $l tol])"
        }
        # every figure of `methods` has at least one pair in the run
        foreach f [dict keys $::wuchop::corebench::methods] {
            if {($f eq "gm1_drift" && $run ne "tt") || $f in {powerup residual_offset residual_sigma}} continue
            expect {[llength [lmap l $lines {expr {[dict get $l figure] eq $f ? 1 : [continue]}}]] >= 1} "$run: $f has a second measurement"
        }
        # the op part: every listed device's quantities, node voltages
        foreach cell {core ptat} {
            foreach d [dict get [dict get [cb_runs] $run p] devices $cell] {
                foreach q {id gm gds vds vdsat} {
                    expect {[string is double -strict [dict get $res op devices $cell [lindex $d 0] $q]]} "$run: op $cell [lindex $d 0] $q"
                }
            }
        }
        expect {[dict exists $res op nodes xcore.tail] && [dict exists $res op nodes xptat.vn]} "$run: op node voltages of both cells"
    }
}

test corebench-tt-near-findings {
    set res [cb_res tt]
    set miss [cb_near_findings $res]
    expect {![llength $miss]} "tt figures near FINDINGS: misses $miss"
    expect {[lindex [dict get $res op worst_device] 1] in {XMCT1 XMCT2}} "tt worst device is a CMFB tail (FINDINGS: XMCTp), got [dict get $res op worst_device]"
    # gm1 kept at every temperature, and the drift is the largest deviation
    set d [dict get $res drift]
    expect {[lsort -real [dict keys $d]] eq {-40 27 85}} "gm1 at -40, 27, 85 C (got [dict keys $d])"
    set worst [tcl::mathfunc::max {*}[lmap t {-40 85} {expr {100 * abs([dict get $d $t gm1] / [dict get $d 27 gm1] - 1)}}]]
    expect {abs($worst - [cb_fig $res gm1_drift]) < 1e-9} "gm1_drift is the largest |gm1(T)/gm1(27) - 1| ($worst vs [cb_fig $res gm1_drift])"
    # noise: the static figures are referred through the closed loop (Cin/Cfb = 100 in band)
    expect {[cb_fig $res noise_10] > [cb_fig $res noise_fchop] && [cb_fig $res noise_fchop] > 10} "noise_10 [cb_fig $res noise_10] > noise_fchop [cb_fig $res noise_fchop] > 10 nV/rtHz"
    expect {abs([dict get $res ctx cl_gain_dB] - 40) < 0.05} "closed-loop gain 40 dB (Cin/Cfb = 100), got [dict get $res ctx cl_gain_dB]"
    # polarity: the loop is negative feedback and inp -> outp is non-inverting (+100 to the step)
    expect {abs([dict get $res ctx dm_step gain] - 100) < 0.5} "a differential input step gives +100x at v(outp,outn), got [dict get $res ctx dm_step gain]"
}

test corebench-ss-ff-near-findings {
    # The PTAT bias (0.77 uA at -40 C, 1.20 uA at 85 C) holds the weak-inversion gm's: gm2 and
    # Rm*gm2 stay near tt's, so the CM PM follows FINDINGS' tracked-Rm column (61.3 / 66.3 deg),
    # not its fixed-Rm one at 1 uA (70.4 / 61.8); gm1 stays within 5 % of tt's (ptat report).
    set tt [cb_res tt]
    foreach {run pmcm} {ss 61.3 ff 66.3} {
        set res [cb_res $run]
        expect {abs([cb_fig $res pm_cm] - $pmcm) < 1.0} "$run: pm_cm [cb_fig $res pm_cm] within 1 deg of FINDINGS' $pmcm"
        expect {abs([cb_fig $res gm1] / [cb_fig $tt gm1] - 1) < 0.05} "$run: gm1 [cb_fig $res gm1] within 5 % of tt's [cb_fig $tt gm1]"
        expect {[cb_fig $res pm] > 88 && [cb_fig $res pm] < 90} "$run: pm [cb_fig $res pm] near 89 deg"
        expect {[lindex [dict get $res op worst_device] 1] in {XMCT1 XMCT2} && [cb_fig $res sat_margin] > 50} \
            "$run: worst device a CMFB tail with > 50 mV (got [dict get $res op worst_device] [cb_fig $res sat_margin] mV)"
        expect {abs([cb_fig $res out_cm]) < 20} "$run: out_cm [cb_fig $res out_cm] mV"
    }
}

test corebench-fault-cl-doubled {
    set a [cb_res tt]; set b [cb_res cl9]
    puts "CL 9 pF: pm_cm [format %.2f [cb_fig $b pm_cm]] deg (4.5 pF: [format %.2f [cb_fig $a pm_cm]]); FINDINGS 51.5"
    expect {[cb_fig $a pm_cm] - [cb_fig $b pm_cm] > 8} "CL doubled drops pm_cm by more than 8 deg: [cb_fig $a pm_cm] -> [cb_fig $b pm_cm]"
    # the second measurements follow the fault (they measure, they do not copy the first)
    foreach l [::wuchop::corebench::compare $b] {
        expect {[dict get $l status] eq "pass"} "cl9: [dict get $l figure]/[dict get $l method] agrees ([dict get $l main] vs [dict get $l second])"
    }
}

test corebench-fault-second-stage-quartered {
    set res [cb_res quarter]
    set lines [::wuchop::corebench::compare $res]
    puts "quartered I2:\n[::wuchop::corebench::table $lines]"
    set miss [cb_near_findings $res]
    expect {[llength $miss]} "the quartered core misses FINDINGS' figures"
    expect {"pm_cm" in [lmap m $miss {lindex $m 0}] && "gm2" in [lmap m $miss {lindex $m 0}]} "misses include gm2 and pm_cm (got $miss)"
    expect {[cb_fig $res pm_cm] < 45} "quartered: pm_cm [cb_fig $res pm_cm] deg, far below 60 (Rm*gm2 = 0.4: the Rm zero is in the right half plane)"
    set bad [lmap l $lines {expr {[dict get $l status] eq "pass" ? [continue] : "[dict get $l figure]/[dict get $l method]"}}]
    expect {"out_cm/tran" in $bad && "bw/step" in $bad} "the unstable CM loop also fails its transient second measurements (got $bad)"
}

test corebench-truncated-log-is-an-error {
    set log [cb_planted_log truncated {set t [string range $t 0 [expr {[string length $t] * 6 / 10}]]}]
    expect_error {::wuchop::corebench::parse $log [dict get [cb_runs] tt p]} "$log: ngspice did not finish*"
}

test corebench-sanity-stuck-cmfb-and-spurious-node {
    set p [dict get [cb_runs] tt p]
    set log [cb_planted_log stuck {regsub -line {^@V op outp \S+$} $t {@V op outp 1.79} t}]
    expect_error {::wuchop::corebench::parse $log $p} "$log: .op 'op': outp = 1.79 V, expected vocm*"
    set log [cb_planted_log stuck-drift {regsub -line {^@V t0 outn \S+$} $t {@V t0 outn 0.84} t}]
    expect_error {::wuchop::corebench::parse $log $p} "$log: .op 't0': outn = 0.84 V, expected vocm*"
    set log [cb_planted_log spurious {regsub -line {^@V op xptat.vb \S+$} $t {@V op xptat.vb -10234.5} t}]
    expect_error {::wuchop::corebench::parse $log $p} "$log: .op 'op': node xptat.vb = -10234.5 V, outside the rails*"
    set log [cb_planted_log failed-meas {regsub -line {^@R cm_pm_deg \S+$} $t {@R cm_pm_deg} t}]
    expect_error {::wuchop::corebench::parse $log $p} "$log: cm_pm_deg is nothing; expected a number*"
}

test corebench-compare-passes-at-its-limit-fails-past-it {
    # each pair on its own: the second value at 1, the main at the limit and just past it
    set units $::wuchop::corebench::units
    dict for {f ms} $::wuchop::corebench::methods {
        foreach {m tn} $ms {
            # a tolerance that is an expression of the run's context (the MC's n) at n = 40
            set tv [::wuchop::xcheck::tolerance $tn {n 40} $::wuchop::corebench::tol]
            set kind [dict get $tv kind]; set v [dict get $tv value]
            foreach {side k want} {1 0.999999 pass 1 1.01 FAIL -1 0.999999 pass -1 1.01 FAIL} {
                set s 50.0
                set main [expr {$kind eq "rel" ? $s * (1 + $side * $k * $v) : $s + $side * $k * $v}]
                set res [dict create figures [dict create $f $main] second [dict create $f [dict create $m $s]] ctx {n 40}]
                set l [lsearch -inline -index 3 [lmap x [::wuchop::corebench::compare $res] {list [dict get $x figure] [dict get $x method] [dict get $x status] "[dict get $x figure]/[dict get $x method]"}] $f/$m]
                expect {[lindex $l 2] eq $want} "$f/$m ($tn, $kind $v): main at [expr {$side * $k}] x the limit is $want (got [lindex $l 2])"
            }
        }
    }
    # a figure whose second measurement has no value is missing, never a pass
    set l [::wuchop::corebench::compare [dict create figures {pm_cm 40.0} second {pm_cm {closed_ac {}}}]]
    expect {[dict get [lindex $l 0] status] eq "missing"} "a second measurement without a value is missing (got [dict get [lindex $l 0] status])"
}

test corebench-deck-shape {
    set p [dict get [cb_runs] tt p]
    set d [::wuchop::corebench::deck $p]
    expect {[regexp -all -line {^\.control$} $d] == 1 && [regexp -all -line {^set num_threads=1$} $d] == 1} "one .control block with num_threads=1"
    expect {[regexp -all -line {^\.include } $d] == 3} "three includes: models, core, ptat"
    expect {[regexp -line {^Cfbp xp inn } $d] && [regexp -line {^Vxp xp outp } $d] && [regexp -line {^Cfbn xn inp } $d]} "Cfb from outp to the inn gate (through Vxp), from outn to the inp gate"
    expect {[regexp -line {^Vbp g2p d1p } $d] && [regexp -line {^Vbn g2n d1n } $d]} "d1 reaches g2 through the gap's series sources"
    expect {[regexp -line {^xcore vdd 0 inp inn d1p d1n g2p g2n outp outn vocm ibias core$} $d] && [regexp -line {^xptat vdd 0 ibias ptat$} $d]} "core and ptat share ibias"
    expect_error {::wuchop::corebench::deck [dict remove $p cfb]} "corebench: P has no key 'cfb'*"
    expect_error {::wuchop::corebench::deck [dict set p devices core {{XM99 nfet_01v8}}]} "*no instance XM99 in .subckt core*"
}

# The power-up's parse on synthetic runs (issue 16): a copy settles when the supply current stays
# within the band of the .op's to the end (at the band passes, one step past fails); a copy whose
# last value is out never settles; a node past a rail by more than a junction's drop (the
# xhigh_po model's -4.6e9 V solution) and a start-up kick still firing at the .op count the whole
# run after the ramp.
test corebench-powerup-settling-rails-and-kick {
    set dir [::wuchop::util::run_dir test-corebench/pu-synth]
    set p [dict create supply 1.8 powerup {ramps {1e-6 1e-4} stop 1e-3 band 0.01} bias_kick {kick MS1 branch MP1 frac 0.01}]
    set idd 5e-6; set ib 5e-7
    # settle: the value at the band edge is inside, the next one past is out
    set edge [expr {$idd * 1.01}]
    while {abs($edge - $idd) > 0.01 * $idd} { set edge [::wuchop::spec::next_after $edge -1] }
    while {abs([::wuchop::spec::next_after $edge 1] - $idd) <= 0.01 * $idd} { set edge [::wuchop::spec::next_after $edge 1] }
    lassign [::wuchop::corebench::settle {0 1 2 3} [list 0 [::wuchop::spec::next_after $edge 1] $edge $idd] $idd 0.01] t ok
    expect {$ok && $t == 2} "settled from the sample at the band's edge: t $t ok $ok"
    lassign [::wuchop::corebench::settle {0 1 2 3} [list 0 $idd $idd [::wuchop::spec::next_after $edge 1]] $idd 0.01] t ok
    expect {!$ok} "a last value one step past the band never settled"
    # write DIR's files: copy 1 settles at 40 us after its 1 us ramp, copy 2 at 150 us after its 100 us ramp
    set write {{lo2} {
        upvar dir dir idd idd ib ib
        set rows "time isup_1 isup_2 ibias_1 ibias_2\n"
        foreach t {0 1e-6 2e-5 4.1e-5 1e-4 2e-4 2.5e-4 5e-4 1e-3} {
            set a [expr {$t < 4.1e-5 ? 2 * $idd : $idd}]; set b [expr {$t < 2.5e-4 ? 0.5 * $idd : $idd}]
            append rows "$t $a $b $ib $ib\n"
        }
        foreach f {pu1.txt pu2.txt} { ::wuchop::util::write_atomic $dir/$f $rows }
        ::wuchop::util::write_atomic $dir/ngspice.log "@U vdd_1 0 1.8\n@U xptat_1.vb 0 0.7\n@U vdd_2 0 1.8\n@U xptat_2.vb $lo2 0.7\n@R done 1\n"
    }}
    ::wuchop::util::fresh_dir $dir
    apply $write -0.5
    set r [::wuchop::corebench::powerup_parse $dir $p $idd $ib 1e-6]
    set per [dict get $r ctx ramps]
    expect {abs([dict get [lindex $per 0] settle_us] - 40) < 1e-6 && abs([dict get [lindex $per 1] settle_us] - 150) < 1e-6} "settle after each ramp: [lmap q $per {dict get $q settle_us}] us"
    expect {abs([dict get $r powerup] - 150) < 1e-6} "the figure is the slowest copy: [dict get $r powerup] us"
    # a junction's drop below a rail is a clamp; past it, a spurious solution
    apply $write -4.6e9
    set r [::wuchop::corebench::powerup_parse $dir $p $idd $ib 1e-6]
    set q [lindex [dict get $r ctx ramps] 1]
    expect {![dict get $q settled] && abs([dict get $r powerup] - 900) < 1e-6 && [string match "xptat_2.vb -4.6e9*" [lindex [dict get $q off_rails] 0]]} "a node at -4.6e9 V: copy 2 counts the whole 900 us after its ramp ([dict get $r powerup] us, [dict get $q off_rails])"
    expect {[dict get [lindex [dict get $r ctx ramps] 0] settled]} "copy 1's nodes are its own (xptat_1.vb is not copy 2's)"
    apply $write -0.5
    set r [::wuchop::corebench::powerup_parse $dir $p $idd $ib 0.02]
    expect {abs([dict get $r powerup] - 999) < 1e-6} "a kick at 2 % of a branch at the .op: every copy counts its whole run ([dict get $r powerup] us)"
}
