# reset benches: the start-up of the whole CCIA (decks pu1, pu2 ...: cells/ccia/bench.tcl pu_deck,
# a deck a ramp) read for the reset's rows, and the cell's own .op.
#   startup      chop periods from the end of the supply ramp (decks pu1, pu2 ...) until the
#                reset has released the input nodes and the outputs (common mode and difference,
#                each averaged over a chop period) and the supply current stay at their final
#                values, and those final values are the main bench's checked .op (output common
#                mode, supply current; else the run's whole length: never settled);
#                the worse ramp. Second: the same from one-period averages that slide with every
#                sample instead of fixed windows.
#   releases     how many times the reset released (falling edges of its drive) in the worse ramp:
#                exactly one (it fires once); second: its rising edges (one, at power-up)
#   hold_margin  us from the output common mode's settling (under the reset) to the release: the
#                reset must not let go of the input nodes before the core has settled; the worse
#                ramp. Second: the same from the sliding one-period averages
#   idd          the cell's static current after the release (nA), from the CCIA's .op: the
#                channel current of its pfets sourced at vdd and every pfet's junction currents
#                into its n-well. Second: the cell alone at the same .op (`decks`: ibias at the
#                core bench's .op voltage, the released state), I(vdd)
namespace eval ::wuchop::cell::reset {
    # tolerances of the second methods: startup and hold_margin (chop periods, us), idd (relative)
    variable tol {startup 1.5 hold_margin 100 idd 0.1}
}

# decks P -- op: the cell alone at the CCIA's operating point (ibias at the core bench's .op
# voltage of this run and reading, xp, xn at vcm, the outputs at vocm, rst low, the released
# state); pu1, pu2 ...: the CCIA's start-up at each ramp.
proc ::wuchop::cell::reset::decks {p} {
    set f ::wuchop::sim::fmt
    set cfg [dict get $p cfg]
    set cp [::wuchop::sim::result_path [dict get $p jobdir] core [dict get $p run]]
    if {![file exists $cp]} { ::wuchop::util::die "reset bench at [dict get $p run]: no core result $cp: run `wuchop sim` (make sim) first" CCIA }
    set core [dict get [::wuchop::spec::readings [::wuchop::sim::read_result $cp]] [dict get $p reading]]
    set vib [dict get $core op nodes ibias]
    set t [::wuchop::cell::ccia::circuit $p]
    append t "Vdd vdd 0 DC [$f [dict get $p supply]]\nVib ib 0 DC [$f $vib]\nVcm vcm 0 DC [$f [dict get $cfg vcm]]\nVo vo 0 DC [$f [dict get $cfg vocm]]\n"
    append t "xrst vdd 0 0 vcm vcm vo vo vcm ib reset\n"
    dict for {n v} [nodeset $cfg] { append t ".nodeset v(xrst.$n)=[$f $v]\n" }
    append t ".control\nset num_threads=1\nset noaskquit\nop\nlet i = -i(vdd)\necho \"@R idd \$&i\"\necho \"@R done 1\"\n.endc\n.end\n"
    set out [dict create op $t]
    # the whole CCIA's start-up, a deck a ramp of the table's powerup (cells/ccia/bench.tcl pu_deck)
    set k 0
    foreach tr [dict get [::wuchop::cell::ccia::startup] ramps] { dict set out pu[incr k] [::wuchop::cell::ccia::pu_deck $p $tr] }
    return $out
}

# parse P DIRS -- the reset's figures (see the header).
proc ::wuchop::cell::reset::parse {p dirs} {
    variable tol
    set cfg [dict get $p cfg]
    set e [::wuchop::cell::ccia::op $p $dirs]
    set where "reset at [dict get $p run].[dict get $p reading]"
    # the cell's static current: what its devices draw from vdd at the CCIA's .op: the channel
    # current of each pfet whose source is vdd, and every pfet's junction currents into its n-well
    # (vdd): ibd, ibs and gate-induced drain leakage
    set idd 0.0
    foreach {dn kind nets props} [devices $cfg] {
        if {$kind ne "pfet"} continue
        set d dev_xrst_[string tolower $dn]
        if {[dict get $nets S] eq "vdd"} { set idd [expr {$idd + abs([::wuchop::cellbench::num $e ${d}_id $where])}] }
        foreach q {ibd ibs igidl} { set idd [expr {$idd + abs([::wuchop::cellbench::num $e ${d}_$q $where])}] }
    }
    set alone [::wuchop::cellbench::num [::wuchop::cellbench::echoes [::wuchop::cellbench::log $dirs reset.op]] idd "$where (its own .op)"]
    set su [::wuchop::cell::ccia::startup]
    set pu [pu_read $p $dirs $e]
    return [dict create \
        figures [dict create startup [dict get $pu startup] releases [dict get $pu releases] hold_margin [dict get $pu hold_margin] idd [expr {1e9 * $idd}]] \
        second [dict create \
            startup [dict create value [dict get $pu startup_inst] method "one-period averages sliding with every sample (not fixed windows)" abs [dict get $tol startup]] \
            releases [dict create value [dict get $pu rises] method "rising edges of the reset's drive (one, at power-up)" abs 0] \
            hold_margin [dict create value [dict get $pu hold_inst] method "the output common mode's one-period averages sliding with every sample" abs [dict get $tol hold_margin]] \
            idd [dict create value [expr {1e9 * $alone}] method "the cell alone at the CCIA's .op (ibias at the core bench's .op voltage): I(vdd)" rel [dict get $tol idd]]] \
        ctx [dict create ramps [dict get $pu ramps]] powerup $su]
}

# pu_read P DIRS OP -- the start-up deck's waveforms read per ramp: dict startup (chop periods,
# the worse ramp), startup_inst, releases, rises, hold_margin (us), hold_inst and ramps (a list of
# per-ramp dicts).
proc ::wuchop::cell::reset::pu_read {p dirs op} {
    set cfg [dict get $p cfg]
    set su [::wuchop::cell::ccia::startup]
    set per [expr {1.0 / [dict get $cfg fchop]}]
    set stop [dict get $su stop]
    set bv [dict get $su band_v]; set bi [dict get $su band]; set bx [dict get $su band_x]
    set vdd [dict get $p supply]; set vcm [dict get $cfg vcm]
    # the operating point the start-up must reach: the main bench's checked .op (OP)
    set voc_ref [expr {([dict get $op op_outp] + [dict get $op op_outn]) / 2}]
    set idd_ref [dict get $op op_idd]
    set out [dict create startup 0 startup_inst 0 releases 0 rises 0 hold_margin Inf hold_inst Inf ramps {}]
    set k 0
    foreach tr [dict get $su ramps] {
        incr k
        if {![dict exists $dirs reset.pu$k]} { ::wuchop::util::die "reset at [dict get $p run].[dict get $p reading]: no start-up deck reset.pu$k" CCIA }
        set path [file join [dict get $dirs reset.pu$k] pu.txt]
        if {![file exists $path]} { ::wuchop::util::die "reset at [dict get $p run].[dict get $p reading]: no $path (the start-up deck did not finish)" CCIA }
        set cols [::wuchop::cellbench::columns $path]
        set time [dict get $cols time]
        lassign [lmap c [list "v(outp)" "v(outn)" "v(xccia.xp)" "v(xccia.xn)" "v(xccia.xrst.rsti)" isup] {
            if {![dict exists $cols $c]} { ::wuchop::util::die "$path: no column $c" CCIA }
            dict get $cols $c
        }] op_ on_ xp xn rs is
        # chop-period averages (trapezoids) from t = 0, whole periods only (the run's last point
        # may fall short of `stop`)
        set np [expr {int(floor([lindex $time end] / $per + 1e-9))}]
        set sums [dict create]
        for {set i 1} {$i < [llength $time]} {incr i} {
            set t0 [lindex $time [expr {$i - 1}]]; set t1 [lindex $time $i]
            set j [expr {int(floor(($t0 + $t1) / 2 / $per))}]
            if {$j >= $np} break
            set dt [expr {$t1 - $t0}]
            foreach {nm a b} [list voc [expr {([lindex $op_ [expr {$i-1}]] + [lindex $on_ [expr {$i-1}]]) / 2}] [expr {([lindex $op_ $i] + [lindex $on_ $i]) / 2}] \
                                   vod [expr {[lindex $op_ [expr {$i-1}]] - [lindex $on_ [expr {$i-1}]]}] [expr {[lindex $op_ $i] - [lindex $on_ $i]}] \
                                   idd [lindex $is [expr {$i-1}]] [lindex $is $i]] {
                dict set sums $j $nm [expr {[::wuchop::util::dget [::wuchop::util::dget $sums $j {}] $nm 0.0] + ($a + $b) / 2 * $dt}]
            }
        }
        set avg [dict map {j s} $sums { dict map {nm v} $s { expr {$v / $per} } }]
        set last [lrange [lsort -integer [dict keys $avg]] end-4 end]
        set fin [dict create]
        foreach nm {voc vod idd} { dict set fin $nm [expr {[tcl::mathop::+ {*}[lmap j $last {dict get $avg $j $nm}]] / [llength $last]}] }
        set xfin [expr {max(abs([lindex $xp end] - $vcm), abs([lindex $xn end] - $vcm))}]
        # the operating point reached: the main bench's checked .op
        set match [expr {abs([dict get $fin voc] - $voc_ref) <= $bv && abs([dict get $fin idd] / $idd_ref - 1) <= $bi && $xfin <= $bx}]
        # settled: the first period from which every later one stays in its bands
        set js $np; set jcm $np
        foreach j [lreverse [lsort -integer [dict keys $avg]]] {
            set a [dict get $avg $j]
            set okcm [expr {abs([dict get $a voc] - [dict get $fin voc]) <= $bv}]
            set ok [expr {$okcm && abs([dict get $a vod] - [dict get $fin vod]) <= $bv && abs([dict get $a idd] / [dict get $fin idd] - 1) <= $bi}]
            if {$ok && $js == $j + 1} { set js $j }
            if {$okcm && $jcm == $j + 1} { set jcm $j }
        }
        # the reset's drive: its edges (through half the ramped supply) and the release time
        set rises 0; set falls 0; set trel ""; set hi 0
        for {set i 1} {$i < [llength $time]} {incr i} {
            set sup [expr {min([lindex $time $i] / $tr, 1.0) * $vdd}]
            if {$sup < 0.5} continue
            set b [lindex $rs $i]
            if {!$hi && $b >= $sup / 2} { incr rises; set hi 1 }
            if {$hi && $b < $sup / 2} { incr falls; set hi 0; if {$trel eq ""} { set trel [lindex $time $i] } }
        }
        # settled: once the outputs and the current have, and the reset has let the input nodes go
        set rel [expr {$trel eq "" ? $stop : $trel}]
        set settle [expr {$match ? max(0.0, (max($js * $per, $rel) - $tr) / $per) : ($stop - $tr) / $per}]
        # the second: one-period averages sliding with every sample (not the fixed windows): the
        # running integrals of voc, vod and idd, each sample's average over the period before it
        set cum [dict create voc {0.0} vod {0.0} idd {0.0}]
        for {set i 1} {$i < [llength $time]} {incr i} {
            set dt [expr {[lindex $time $i] - [lindex $time [expr {$i - 1}]]}]
            foreach {nm a b} [list voc [expr {([lindex $op_ [expr {$i-1}]] + [lindex $on_ [expr {$i-1}]]) / 2}] [expr {([lindex $op_ $i] + [lindex $on_ $i]) / 2}] \
                                   vod [expr {[lindex $op_ [expr {$i-1}]] - [lindex $on_ [expr {$i-1}]]}] [expr {[lindex $op_ $i] - [lindex $on_ $i]}] \
                                   idd [lindex $is [expr {$i-1}]] [lindex $is $i]] {
                dict lappend cum $nm [expr {[lindex [dict get $cum $nm] end] + ($a + $b) / 2 * $dt}]
            }
        }
        set ti ""; set tcm ""; set j 0
        for {set i 0} {$i < [llength $time]} {incr i} {
            set t [lindex $time $i]
            if {$t < $per} continue
            while {[lindex $time [expr {$j + 1}]] <= $t - $per} { incr j }
            set t0 [lindex $time $j]; set t1 [lindex $time [expr {$j + 1}]]
            set w [expr {$t1 > $t0 ? ($t - $per - $t0) / ($t1 - $t0) : 0}]
            set ok 1; set okc 1
            foreach nm {voc vod idd} {
                set c [dict get $cum $nm]
                set a0 [expr {[lindex $c $j] + $w * ([lindex $c [expr {$j + 1}]] - [lindex $c $j])}]
                set v [expr {([lindex $c $i] - $a0) / $per}]
                set fv [dict get $fin $nm]
                set good [expr {$nm eq "idd" ? abs($v / $fv - 1) <= $bi : abs($v - $fv) <= $bv}]
                if {!$good} { set ok 0; if {$nm eq "voc"} { set okc 0 } }
            }
            if {!$ok} { set ti "" } elseif {$ti eq ""} { set ti [expr {$t - $per}] }
            if {!$okc} { set tcm "" } elseif {$tcm eq ""} { set tcm [expr {$t - $per}] }
        }
        if {$ti eq ""} { set ti $stop }
        if {$tcm eq ""} { set tcm $stop }
        set settle_i [expr {$match ? max(0.0, (max($ti, $rel) - $tr) / $per) : ($stop - $tr) / $per}]
        set hold [expr {$trel eq "" ? -Inf : 1e6 * ($trel - $jcm * $per)}]
        set hold_i [expr {$trel eq "" ? -Inf : 1e6 * ($trel - $tcm)}]
        dict lappend out ramps [dict create ramp_s $tr settle_periods $settle settle_inst $settle_i matches_op $match \
            release_us [expr {$trel eq "" ? "none" : 1e6 * $trel}] rises $rises falls $falls hold_us $hold \
            final_voc $fin x_err_V $xfin voc_ref $voc_ref idd_ref $idd_ref]
        dict set out startup [expr {max([dict get $out startup], $settle)}]
        dict set out startup_inst [expr {max([dict get $out startup_inst], $settle_i)}]
        # releases: the worse ramp's count (farther from one)
        if {abs($falls - 1) >= abs([dict get $out releases] - 1) || $k == 1} { dict set out releases $falls; dict set out rises $rises }
        dict set out hold_margin [expr {min([dict get $out hold_margin], $hold)}]
        dict set out hold_inst [expr {min([dict get $out hold_inst], $hold_i)}]
    }
    return $out
}
