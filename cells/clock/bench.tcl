# clock bench: the clock cell driving its real load, the gates of the CCIA's three choppers (each
# chopper's signal pins at mid-rail), from the clock pin at 2 fchop (20 ns edges), `periods` chop
# periods after one to settle; the phases and I(vdd) written (wrdata) and read here:
#   nonoverlap  ns: the least time, over every transition, during which both phases' switches are
#               off (phase k on while ph_k > `von` or ph_kb < vdd - `von`: either device of a TG
#               conducting); an overlap is negative. Second: the 50 % crossings, ph_k falling to
#               ph_j rising, the least
#   duty        %: each phase's on time over the chop period, the farther from 50 of the two.
#               Second: from the 50 % crossings
#   match       %: |on1 - on2| over the period. Second: from the 50 % crossings
#   freq_err    %: the phases' frequency against clk/2 (a divider that skips or doubles a toggle
#               is off by 50 % or more). Second: from ph2's period
#   idd         nA: I(vdd) averaged over whole chop periods (the cell's C V f with the choppers'
#               gates). Second: ngspice's own average over another whole number of periods
namespace eval ::wuchop::cell::clock {
    # the bench: chop periods simulated after the first, the phase-on threshold (V), tmax (s). gear at
    # reltol 1e-4 and trtol 1 (as every CCIA transient): at ngspice's defaults a step across a clk edge
    # can land the divider's latch in its other state (a toggle missed or doubled)
    variable bench {periods 2 von 0.4 tmax 50e-9 edge 20e-9}
    # the second methods' tolerances
    variable tol {nonoverlap 5 duty 0.05 match 0.02 freq_err 0.005 idd 0.1}
}

# decks P -- main: the clock with the choppers' gates as its load.
proc ::wuchop::cell::clock::decks {p} {
    variable bench
    set f ::wuchop::sim::fmt
    set cfg [dict get $p cfg]
    set vdd [dict get $p supply]
    set per [expr {1.0 / [dict get $cfg fchop]}]
    set stop [expr {(1 + [dict get $bench periods]) * $per}]
    set t [::wuchop::cell::ccia::circuit $p]
    append t "Vdd vdd 0 DC [$f $vdd]\nVmid mid 0 DC [$f [expr {$vdd / 2}]]\n"
    append t [::wuchop::cell::ccia::clk_source Vclk clk $p $stop]
    append t "xclk vdd 0 clk ph1 ph1b ph2 ph2b clock\n"
    foreach c {xchi xchd xchf} { append t "$c vdd 0 mid mid mid mid ph1 ph1b ph2 ph2b chopper\n" }
    dict for {n v} [nodeset $cfg] { append t ".nodeset v(xclk.$n)=[$f $v]\n" }
    append t ".control\nset num_threads=1\nset noaskquit\nset wr_singlescale\nset wr_vecnames\noption method=gear reltol=1e-4 trtol=1\n"
    append t "tran [$f [expr {[dict get $bench tmax] / 4}]] [$f $stop] 0 [$f [dict get $bench tmax]]\nlet isup = -i(vdd)\n"
    append t "meas tran idd_avg avg isup from=[$f [expr {$stop - 2 * $per}]] to=[$f $stop]\necho \"@R idd_avg \$&idd_avg\"\n"
    append t "wrdata ph.txt v(ph1) v(ph1b) v(ph2) v(ph2b) isup\necho \"@R done 1\"\n.endc\n.end\n"
    return [dict create main $t]
}

# crossings TIMES VALUES LEVEL DIR FROM -- the times (linear interpolation) at which VALUES
# crosses LEVEL rising (DIR 1) or falling (DIR -1) after FROM.
proc ::wuchop::cell::clock::crossings {ts vs level dir from} {
    set out {}
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set t1 [lindex $ts $i]
        if {$t1 <= $from} continue
        set a [lindex $vs [expr {$i - 1}]]; set b [lindex $vs $i]
        if {($dir > 0 && $a < $level && $b >= $level) || ($dir < 0 && $a > $level && $b <= $level)} {
            set t0 [lindex $ts [expr {$i - 1}]]
            lappend out [expr {$t0 + ($level - $a) / ($b - $a) * ($t1 - $t0)}]
        }
    }
    return $out
}

# phases P PATH -- the waveforms read: the on intervals of each phase (threshold definition) and
# the 50 % crossings, after the first chop period.
proc ::wuchop::cell::clock::phases {p path} {
    variable bench
    set cols [::wuchop::cellbench::columns $path]
    set ts [dict get $cols time]
    set vdd [dict get $p supply]; set von [dict get $bench von]
    set per [expr {1.0 / [dict get $p cfg fchop]}]
    set out [dict create per $per]
    # phase k on = ph_k > von OR ph_kb < vdd - von: its edges as the crossings of on(t) - 0.5
    foreach k {1 2} {
        set a [dict get $cols v(ph$k)]; set b [dict get $cols v(ph${k}b)]
        set on [lmap x $a y $b {expr {max($x - $von, $vdd - $von - $y)}}]
        dict set out up$k [crossings $ts $on 0 1 $per]
        dict set out dn$k [crossings $ts $on 0 -1 $per]
        dict set out up50_$k [crossings $ts $a [expr {$vdd / 2}] 1 $per]
        dict set out dn50_$k [crossings $ts $a [expr {$vdd / 2}] -1 $per]
    }
    dict set out cols $cols
    return $out
}

# parse P DIRS -- the clock's figures (see the header).
proc ::wuchop::cell::clock::parse {p dirs} {
    variable tol
    set where "clock at [dict get $p run].[dict get $p reading]"
    set path [file join [dict get $dirs clock.main] ph.txt]
    if {![file exists $path]} { ::wuchop::util::die "$where: no $path (the clock deck did not finish)" CCIA }
    set ph [phases $p $path]
    set per [dict get $ph per]
    # every gap: from each phase's last-off to the other's next-on (threshold and 50 % definitions)
    set gaps {}; set gaps50 {}
    foreach {k j} {1 2 2 1} {
        foreach td [dict get $ph dn$k] {
            set nx [lmap u [dict get $ph up$j] {expr {$u > $td - $per / 4 ? $u : [continue]}}]
            if {[llength $nx]} { lappend gaps [expr {[lindex $nx 0] - $td}] }
        }
        foreach td [dict get $ph dn50_$k] {
            set nx [lmap u [dict get $ph up50_$j] {expr {$u > $td - $per / 4 ? $u : [continue]}}]
            if {[llength $nx]} { lappend gaps50 [expr {[lindex $nx 0] - $td}] }
        }
    }
    if {[llength $gaps] < 4 || [llength $gaps50] < 4} { ::wuchop::util::die "$where: [llength $gaps] phase transitions found after the first period; expected 4 or more (does the divider toggle?)" CCIA }
    # on times and periods
    set ons [dict create]; set ons50 [dict create]; set pers [dict create]
    foreach k {1 2} {
        foreach {key up dn} [list ons up$k dn$k ons50 up50_$k dn50_$k] {
            set l {}
            foreach u [dict get $ph $up] {
                set d [lmap x [dict get $ph $dn] {expr {$x > $u ? $x : [continue]}}]
                if {[llength $d]} { lappend l [expr {[lindex $d 0] - $u}] }
            }
            if {![llength $l]} { ::wuchop::util::die "$where: phase $k has no whole on interval" CCIA }
            dict set $key $k [expr {[tcl::mathop::+ {*}$l] / [llength $l]}]
        }
        set u [dict get $ph up$k]
        if {[llength $u] < 2} { ::wuchop::util::die "$where: phase $k turns on [llength $u] times after the first period; expected 2 or more" CCIA }
        dict set pers $k [expr {([lindex $u end] - [lindex $u 0]) / ([llength $u] - 1)}]
    }
    set duty {{o} { upvar per per; set a [expr {100 * [dict get $o 1] / $per}]; set b [expr {100 * [dict get $o 2] / $per}]; expr {abs($a - 50) > abs($b - 50) ? $a : $b} }}
    set match {{o} { upvar per per; expr {100 * abs([dict get $o 1] - [dict get $o 2]) / $per} }}
    set ferr {{pk} { upvar per per; expr {100 * ($per / $pk - 1)} }}
    # the current over the last two whole periods (trapezoids)
    set cols [dict get $ph cols]; set ts [dict get $cols time]; set is [dict get $cols isup]
    set t1 [lindex $ts end]; set t0 [expr {$t1 - 2 * $per}]; set q 0.0
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set a [lindex $ts [expr {$i - 1}]]; set b [lindex $ts $i]
        if {$b <= $t0} continue
        set a [expr {max($a, $t0)}]
        set q [expr {$q + ([lindex $is [expr {$i - 1}]] + [lindex $is $i]) / 2 * ($b - $a)}]
    }
    set idd [expr {$q / ($t1 - $t0)}]
    set avg [::wuchop::cellbench::num [::wuchop::cellbench::echoes [::wuchop::cellbench::log $dirs clock.main]] idd_avg $where]
    set nonov [expr {1e9 * [tcl::mathfunc::min {*}$gaps]}]
    return [dict create \
        figures [dict create nonoverlap $nonov duty [apply $duty $ons] match [apply $match $ons] freq_err [apply $ferr [dict get $pers 1]] idd [expr {1e9 * $idd}]] \
        second [dict create \
            nonoverlap [dict create value [expr {1e9 * [tcl::mathfunc::min {*}$gaps50]}] method "the 50 % crossings: ph falling to the other ph rising, the least" abs [dict get $tol nonoverlap]] \
            duty [dict create value [apply $duty $ons50] method "each phase's on time between its 50 % crossings" abs [dict get $tol duty]] \
            match [dict create value [apply $match $ons50] method "the on times between the 50 % crossings" abs [dict get $tol match]] \
            freq_err [dict create value [apply $ferr [dict get $pers 2]] method "phase 2's period" abs [dict get $tol freq_err]] \
            idd [dict create value [expr {1e9 * $avg}] method "ngspice's own average of I(vdd) over the last two periods (meas)" rel [dict get $tol idd]]] \
        ctx [dict create gaps_ns [lmap g $gaps {expr {1e9 * $g}}] gaps50_ns [lmap g $gaps50 {expr {1e9 * $g}}] \
            on_us [dict map {k v} $ons {expr {1e6 * $v}}] period_us [dict map {k v} $pers {expr {1e6 * $v}}]]]
}
