# The whole CCIA (cells/ccia): its schematic written from the configuration's cells and netlisted
# by xschem (hierarchical, kit devices only); its figures at tt from the flow's own run
# (build/test-sized, `make`): the gain and the supply current against their second methods, the
# start-up read for the reset's rows against theirs; and the planted faults, each in its own run
# folder through the runner (::wuchop::cellbench::run): a spurious operating point refused before
# any figure is reported, the reset removed failing the start-up row, the clock's phases
# overlapping failing the non-overlap row.
set ::cc_job test-ccia

# cc_run -- {cfg jobdir result}: the flow's own results of ccia reset clock at tt (once a process).
proc cc_run {} {
    if {![info exists ::cc_done]} { set ::cc_done [flow_results {ccia reset clock}] }
    return $::cc_done
}

test ccia-netlist-kit-devices-only {
    set cfg [sized_design]
    set dir [::wuchop::util::fresh_dir [file join [::wuchop::util::run_dir $::cc_job] sch-check]]
    set n [::wuchop::cells::netlists $cfg $dir]
    set top [::wuchop::cells::top $cfg]
    expect {$top eq "ccia"} "the configuration's top is ccia ($top)"
    foreach form {lvs sim} {
        set t [::wuchop::util::read_file [dict get $n $top $form]]
        regsub -all {\n\+} $t " " t
        set sub ""
        foreach line [split $t \n] {
            set w [regexp -all -inline {\S+} $line]
            if {![llength $w] || [string match {[*.]*} [lindex $w 0]]} {
                if {[string tolower [lindex $w 0]] eq ".subckt"} { set sub [lindex $w 1] }
                continue
            }
            set model [lindex [lmap x $w {expr {[string match sky130_fd_pr__* $x] ? $x : [continue]}}] 0]
            if {$sub eq $top} {
                expect {[string match x* [lindex $w 0]] && [lindex $w end] in [::wuchop::cells::leaves $cfg]} "$form: the top holds instances of the cells only: $line"
            } else {
                expect {[string match X* [lindex $w 0]] && $model ne ""} "$form: $sub holds kit devices only: [lindex $w 0] $model"
            }
        }
    }
    # a top whose instance leaves a pin of its cell unconnected is refused, naming it
    namespace eval ::wuchop::cell::tbad { variable pins {a iopin} }
    proc ::wuchop::cell::tbad::instances {cfg} { list xbias ptat {vdd vdd vss vss} }
    set err [catch {::wuchop::cells::instances tbad $cfg} msg]
    namespace delete ::wuchop::cell::tbad
    expect {$err && [string match "*instance xbias of ptat*ibias*" $msg]} "a missing pin is named: $msg"
}

test ccia-gain-supply-against-second {
    lassign [cc_run] cfg jobdir res
    set x [dict get $res ccia tt]
    foreach rd {card ref} {
        set f [dict get $x readings $rd figures]
        set s [dict get $x readings $rd second]
        set g [dict get $f gain]; set gs [dict get $s gain value]
        expect {abs($g - $gs) <= [dict get $s gain abs]} "gain ($rd) $g dB against the static .ac $gs dB (within [dict get $s gain abs] dB)"
        expect {[dict get $s gain sign_agrees]} "gain ($rd): the transient's sign is the .ac's"
        expect {abs([dict get $s gain plus_db] - [dict get $s gain minus_db]) <= 0.05} "gain ($rd): both polarities within 0.05 dB ([dict get $s gain plus_db], [dict get $s gain minus_db])"
        set i [dict get $f supply_current]; set is [dict get $s supply_current value]
        expect {abs($i / $is - 1) <= [dict get $s supply_current rel]} "supply ($rd) $i uA against .op plus C V f $is uA"
        expect {[dict get $s supply_current cvf_uA] > 0 && [dict get $s supply_current cvf_uA] < 0.1 * $i} "the clock generator's C V f is a small positive share: [dict get $s supply_current cvf_uA] uA"
    }
    foreach l [tt_lines ecg-lead $x] {
        if {[dict get $l row] ni {gain supply_current}} continue
        expect {[dict get $l status] eq "pass"} "ecg-lead/[dict get $l row] at tt: [dict get $l status] ([dict get $l value] [dict get $l unit], limit [dict get $l limit])"
    }
}

test ccia-startup-against-second {
    lassign [cc_run] cfg jobdir res
    set x [dict get $res reset tt]
    expect {[dict size [dict get $x readings]] >= 1} "the reset's start-up at the readings its table declares ([dict keys [dict get $x readings]])"
    foreach rd [dict keys [dict get $x readings]] {
        set f [dict get $x readings $rd figures]; set s [dict get $x readings $rd second]
        expect {abs([dict get $f startup] - [dict get $s startup value]) <= [dict get $s startup abs]} "startup ($rd) [dict get $f startup] periods against every sample's [dict get $s startup value]"
        expect {[dict get $f releases] == 1 && [dict get $s releases value] == 1} "the reset released once and rose once ($rd)"
        expect {abs([dict get $f hold_margin] - [dict get $s hold_margin value]) <= [dict get $s hold_margin abs]} "hold margin ($rd) [dict get $f hold_margin] us against [dict get $s hold_margin value]"
        expect {abs([dict get $f idd] / [dict get $s idd value] - 1) <= [dict get $s idd rel]} "reset idd ($rd) [dict get $f idd] nA against the cell alone [dict get $s idd value]"
    }
    foreach ramp [dict get $x ctx ramps] {
        expect {[dict get $ramp matches_op]} "ramp [dict get $ramp ramp_s] s reaches the .op-started bench's operating point"
    }
    foreach l [tt_lines reset $x] {
        expect {[dict get $l status] eq "pass"} "reset/[dict get $l row] at tt: [dict get $l status] ([dict get $l value] [dict get $l unit], limit [dict get $l limit])"
    }
}

# a spurious operating point: the .op without the settling power-up, started at the bias's
# zero-current state (nodesets on its amplifier's output and its output diode, as a homotopy that
# landed there): refused, naming the bias current, before any figure (the deck stops after its .op)
test ccia-spurious-op-refused {
    lassign [cc_run] cfg jobdir res
    set dir [fault_job $::cc_job-spurious]
    set err [expect_error {::wuchop::cellbench::run $cfg $dir {tt} 2 [dict create settle 0 op_only 1 nodesets [list xbias.vg [dict get $cfg supply] xbias.vn 0] decks {ccia.main} only {ccia}]} "*operating point refused*"]
    expect {[string match "*bias current*the core's own .op*" $err]} "the refusal names the bias current against the core's: $err"
    expect {![file exists [::wuchop::sim::result_path $dir ccia tt]]} "no result written"
}

# the reset removed: its switches' gates tied off in a copy of the top netlist (the timer and the
# logic stay): the input nodes keep the charge the power-up leaves, the start-up row fails
test ccia-reset-removed-fails-startup {
    lassign [cc_run] cfg jobdir res
    set t [::wuchop::util::read_file [file join $jobdir sch ccia sim ccia.spice]]
    expect {[regexp {(?n)^\.subckt reset .*\n(?:.*\n)*?\.ends\n} $t sub]} "the top netlist holds the reset subcircuit"
    set n 0
    foreach {dev from to} {XMSP rsti vss XMSN rsti vss XMON rsti vss XMOP rstb vdd} {
        incr n [regsub -line "^($dev \\S+) $from " $sub "\\1 $to " sub]
    }
    expect {$n == 4} "the four switches' gates tied off ($n)"
    regsub {(?n)^\.subckt reset .*\n(?:.*\n)*?\.ends\n} $t [string map {\\ \\\\ & \\&} $sub] t
    set dir [fault_job $::cc_job-noreset]
    set net [::wuchop::util::write_atomic [file join $dir ccia_noreset.spice] $t]
    set r [::wuchop::cellbench::run $cfg $dir {tt} 2 [dict create netlist $net decks {ccia.main reset.*} only {reset} op_only 1]]
    set x [dict get $r reset tt]
    set st [lmap l [tt_lines reset $x] {expr {[dict get $l row] eq "startup" ? [dict get $l status] : [continue]}}]
    expect {$st eq "FAIL"} "reset/startup with the reset removed: $st ([dict get $x figures startup] periods)"
    expect {[llength [lmap rp [dict get $x ctx ramps] {expr {[dict get $rp matches_op] ? [continue] : 1}}]] >= 1} "a ramp ends off the .op-started operating point"
}

# the clock's phases overlapping: the non-overlap delay removed from the phase generator (each NOR's
# delayed input tied to vss, so ph1 follows q and ph2 qb through equal buffers) in a copy of the top
# netlist: the clock's non-overlap row fails
test ccia-clock-overlap-fails-nonoverlap {
    lassign [cc_run] cfg jobdir res
    set t [::wuchop::util::read_file [file join $jobdir sch ccia sim ccia.spice]]
    expect {[regexp {(?n)^\.subckt clock .*\n(?:.*\n)*?\.ends\n} $t sub]} "the top netlist holds the clock subcircuit"
    set n [regsub -all -line {^(XMG[12][PN]B \S+) d[12] } $sub {\1 vss } sub]
    expect {$n == 4} "the two NORs' delayed inputs tied to vss ($n devices)"
    regsub {(?n)^\.subckt clock .*\n(?:.*\n)*?\.ends\n} $t [string map {\\ \\\\ & \\&} $sub] t
    set dir [fault_job $::cc_job-overlap]
    set net [::wuchop::util::write_atomic [file join $dir ccia_overlap.spice] $t]
    set r [::wuchop::cellbench::run $cfg $dir {tt} 2 [dict create netlist $net decks {clock.*} only {clock}]]
    set x [dict get $r clock tt]
    set st [lmap l [tt_lines clock $x] {expr {[dict get $l row] eq "nonoverlap" ? [dict get $l status] : [continue]}}]
    expect {$st eq "FAIL"} "clock/nonoverlap with the delay removed: $st ([dict get $x figures nonoverlap] ns)"
    # the design's own clock passes the same row
    set own [lmap l [tt_lines clock [dict get $res clock tt]] {expr {[dict get $l row] eq "nonoverlap" ? [dict get $l status] : [continue]}}]
    expect {$own eq "pass"} "clock/nonoverlap on the design: $own"
}
