# Planted faults: each gate must catch its fault. Faults are planted in copies in their own
# run folders (layout copies, derived configurations), never in the sources.

proc fault_layout {name} {
    seed test-fault-$name
    lassign [sh bin/wuchop layout -run test-fault-$name -fault $name] rc out
    expect {$rc == 0} "layout with fault $name generated: $out"
}

test fault-open-net-fails-lvs {
    fault_layout open
    lassign [sh bin/wuchop lvs -run test-fault-open] rc out
    expect {$rc == 1} "LVS exit 1 on an opened net (got $rc)"
    expect {[string match "*LVS failed*" $out] && ![string match "*LVS ok*" $out]} "LVS reports the failure: $out"
}

test fault-spacing-fails-drc {
    fault_layout spacing
    lassign [sh bin/wuchop drc -run test-fault-spacing] rc out
    expect {$rc == 1} "DRC exit 1 on a spacing cut (got $rc)"
    expect {[regexp {: ([1-9]\d*) errors \(drc\(full\)\)} $out]} "DRC counts errors: $out"
    expect {[string match "*met1*" $out]} "the met1 spacing rule is named"
}

test fault-quarter-width-pair-fails-lvs-properties {
    fault_layout narrow
    lassign [sh bin/wuchop lvs -run test-fault-narrow] rc out
    expect {$rc == 1} "LVS exit 1 on a quarter-width pair (got $rc)"
    expect {[string match -nocase "*propert*" $out]} "a property error is reported: $out"
}

test fault-no-guard-ring-fails-layout-check {
    fault_layout noguard
    lassign [sh bin/wuchop guard -run test-fault-noguard] rc out
    expect {$rc == 1 && [string match "*guard ring*" $out]} "guard check exit 1 (got $rc: $out)"
    lassign [sh bin/wuchop drc -run test-fault-noguard] rc out
    expect {$rc == 1 && [string match "*guard ring: FAIL*" $out]} "drc step fails on it too"
}

test fault-inp-stub-fails-pex-input-balance {
    fault_layout inpstub
    lassign [sh bin/wuchop pex -run test-fault-inpstub] rc out
    expect {$rc == 1} "pex exit 1 on an extra stub on inp only (got $rc: $out)"
    expect {[regexp {C\(inp\) = ([\d.]+) fF, C\(inn\) = ([\d.]+) fF, mismatch ([\d.]+) fF.*limit ([\d.]+) fF: FAIL} $out -> a b d l]} \
        "the balance figures are printed and marked FAIL: $out"
    expect {$a > $b && $d > $l} "C(inp) grew past the limit: inp $a, inn $b, mismatch $d, limit $l fF"
    expect {[string match "*input capacitance unbalanced*" $out]} "the failure is named"
    # the same stub breaks neither DRC nor LVS: only the balance check catches it
    lassign [sh bin/wuchop lvs -run test-fault-inpstub] rc out
    expect {$rc == 0} "LVS still clean with the stub (got $rc)"
}

# Spec faults: the shared sized design with one value changed (a derived copy in the fault's own
# run folder; the configuration is the shipped one), simulated and held against the tables.
proc fault_spec {name changes} {
    set job test-fault-$name
    seed $job
    set p [::wuchop::design::path [::wuchop::util::run_dir $job]]
    ::wuchop::design::derive [::wuchop::design::path [::wuchop::util::run_dir $::sized_job]] $p $changes
    lassign [sh bin/wuchop sim -run $job -runs {tt ss ff mc}] rc out
    expect {$rc == 0} "sim of fault $name ran: $out"
    return [sh bin/wuchop spec -run $job]
}

# The specification's planted fault: an input device at a quarter of its width fails the noise and
# offset rows (ota1's static noise and offset sigma; the core's chopped noise: the pair's 1/f corner
# moves past fchop and folds back).
test fault-quarter-width-pair-fails-noise-and-offset {
    set cfg [sized_design]
    set w [::wuchop::schema::fmt [expr {[dict get $cfg ota1.pair.w] / 4}] m]
    lassign [fault_spec quarter-pair [list ota1.pair.w $w]] rc out
    expect {$rc == 1} "spec exit 1 (got $rc)"
    expect {[regexp -line {^noise_10 +tt .*FAIL$} $out]} "ota1 noise_10 fails at tt"
    expect {[regexp -line {^offset_sigma +mc .*FAIL$} $out]} "ota1 offset_sigma fails"
    expect {[regexp -line {^noise +tt .* FAIL( \(.*)?$} $out]} "the core's chopped noise fails at tt"
}

# ibias at 1.5 x the sized value (the supply row's limits are the sized currents +-10 %)
proc ibias_high {} { return [list ibias [::wuchop::schema::fmt [expr {1.5 * [dict get [sized_design] ibias]}] A]] }

test fault-config-limit-crossed-fails-spec {
    lassign [fault_spec ibias-high [ibias_high]] rc out
    expect {$rc == 1} "spec exit 1 (got $rc)"
    expect {[regexp -line {^supply_current +tt .*FAIL$} $out]} "supply_current fails at tt"
}

# The unmet list on a real failing run: a failing row listed there prints as unmet and the run
# passes; unlisted, it fails; a row the table does not have is refused. The fault run has no
# layout, so the table is ota1's without its post runs (derived in the run folder).
test spec-unmet-list-semantics {
    set dir [::wuchop::util::run_dir test-fault-ibias-high]
    set t [::wuchop::spec::load [file join $::ROOT spec ota1.tcl]]
    set rows {}
    foreach {name r} [dict get $t rows] { dict set r runs [lsearch -all -inline -not [dict get $r runs] post]; lappend rows $name $r }
    dict set t rows $rows
    ::wuchop::util::write_atomic $dir/spec/ota1.tcl [::wuchop::spec::text $t]
    set a [list -run test-fault-ibias-high -spec $dir/spec/ota1.tcl]
    ::wuchop::util::write_atomic $dir/unmet.txt "ota1/supply_current planted: test of the unmet list\n"
    lassign [sh bin/wuchop spec {*}$a -unmet $dir/unmet.txt] rc out
    expect {$rc == 0 && [regexp -line {^supply_current +tt .*unmet$} $out]} "listed row is unmet, exit 0 (got $rc: $out)"
    lassign [sh bin/wuchop spec {*}$a -unmet $dir/none.txt] rc out
    expect {$rc == 1 && [regexp -line {^supply_current +tt .*FAIL$} $out]} "unlisted: FAIL, exit 1 (got $rc)"
    ::wuchop::util::write_atomic $dir/unmet2.txt "ota1/no_such_row reason\n"
    lassign [sh bin/wuchop spec {*}$a -unmet $dir/unmet2.txt] rc out
    expect {$rc != 0 && [string match "*no_such_row*" $out]} "unknown row refused: $out"
}
