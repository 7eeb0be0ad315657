# The LVS gate at its limits: each case is planted in a layout copy in its own run
# folder build/test-lvs-<fault> (faults dict in lib/wuchop/layout.tcl), run through Magic and
# netgen by `wuchop lvs`, and held to the exit code and to the reason the gate gives.

set ::lvs_cfg [sized_design]

# lvs_case FAULT -- plant FAULT ("" for none) in build/test-lvs-FAULT and run the lvs step;
# returns {rc output}.
proc lvs_case {fault} {
    set job test-lvs-[expr {$fault eq "" ? "shipped" : $fault}]
    seed $job
    set args [list bin/wuchop layout -run $job]
    if {$fault ne ""} { lappend args -fault $fault }
    lassign [sh {*}$args] rc out
    expect {$rc == 0} "layout $job generated: $out"
    return [sh bin/wuchop lvs -run $job]
}

# lvs_txt FAULT -- netgen's report of that case.
proc lvs_txt {fault} {
    return [::wuchop::util::read_file [file join [::wuchop::util::run_dir test-lvs-$fault] lvs out.txt]]
}

# pair_device NAME -- {nf W L} of ota1 device NAME in the one device list.
proc pair_device {name} {
    foreach {n kind nets props} [::wuchop::xschem::ota1_devices $::lvs_cfg] {
        if {$n eq $name} { return [list [dict get $props nf] [dict get $props W] [dict get $props L]] }
    }
    error "no device $name in ota1_devices"
}

test lvs-shipped-layout-passes-netgen-pins-and-fingers {
    lassign [lvs_case ""] rc out
    expect {$rc == 0} "shipped layout: lvs exit 0 (got $rc): $out"
    expect {[string match "*netgen: Circuits match uniquely.*" $out]} "netgen matches uniquely"
    expect {[string match "*LVS ok*matched, each to itself; finger counts and sizes as the schematic*" $out]} \
        "pins and finger check pass: $out"
    # every device of the list found with its nf fingers of W/nf by L
    foreach {n kind nets props} [::wuchop::xschem::ota1_devices $::lvs_cfg] {
        set nf [dict get $props nf]
        set w [format %.4g [expr {[dict get $props W] / double($nf)}]]
        expect {[string match "* $n $nf x $w / [dict get $props L],*" $out]} "device $n: $nf x $w / [dict get $props L] found"
    }
}

test lvs-tolerance-read-from-kit-setup {
    set t [::wuchop::layout::netgen_tolerance sky130A sky130_fd_pr__pfet_01v8]
    foreach k {w l} {
        expect {[dict exists $t $k] && [dict get $t $k] > 0 && [dict get $t $k] < 1} "tolerance $k read: $t"
    }
    expect_error {::wuchop::layout::netgen_tolerance sky130A sky130_fd_pr__no_such_device} \
        "*sky130A_setup.tcl: no numeric*tolerance*sky130_fd_pr__no_such_device*"
}

# Pair W and L at the edge of netgen's tolerance, above and below: the last grid value inside
# passes, the next one fails with a property error on M1 and M2 (and on no other device).
foreach {k side} {w plus w minus l plus l minus} {
    test lvs-pair-$k-$side-tolerance-edge [string map [list @k $k @side $side] {
        set tol [dict get [::wuchop::layout::netgen_tolerance sky130A sky130_fd_pr__pfet_01v8] @k]
        lassign [pair_device M1] nf W L
        set ref [expr {"@k" eq "w" ? $W / double($nf) : $L}]
        set in [dict get [::wuchop::layout::fault_params $::lvs_cfg @k@side-in] pair.@k]
        set past [dict get [::wuchop::layout::fault_params $::lvs_cfg @k@side] pair.@k]
        set g [expr {$::wuchop::schema::grid * 1e6}]
        # one grid step apart; two if a grid value sits on the bound (tol_edge skips it)
        set steps [expr {round(abs($past - $in) / $g)}]
        set mid [expr {($past + $in) / 2.0}]
        expect {$steps == 1 || ($steps == 2 && abs([::wuchop::layout::rel_delta $mid $ref] - $tol) < 1e-9 * $tol)} \
            "@k @side: $in and $past are adjacent grid values"
        expect {[::wuchop::layout::rel_delta $in $ref] <= $tol && [::wuchop::layout::rel_delta $past $ref] > $tol} \
            "@k @side: $in inside, $past past the tolerance $tol of $ref"
        lassign [lvs_case @k@side-in] rc out
        expect {$rc == 0 && [string match "*LVS ok*" $out]} "@k = $in um (inside): LVS ok (got $rc): $out"
        expect {[regexp { M1 (\d+) x (\S+) / (\S+),} $out -> n w l] && $n == $nf && $@k == $in} \
            "the layout has M1's fingers at the planted $in: $out"
        lassign [lvs_case @k@side] rc out
        expect {$rc == 1} "@k = $past um (past): lvs exit 1 (got $rc): $out"
        expect {[string match "*netgen: Circuits match uniquely.*" $out]} "netgen matches the topology"
        foreach d {M1 M2} {
            expect {[regexp "property errors: .*$d: @k \[0-9.\]+ \\(layout\\) against \[0-9.\]+ \\(schematic\\)" $out]} \
                "property error on $d's @k: $out"
        }
        expect {![regexp {property errors: [^\n]*M[BTD34]:} $out]} "no property error on another device: $out"
    }]
}

test lvs-finger-count-caught-by-finger-check-alone {
    lassign [pair_device M1] nf W L
    lassign [lvs_case fingers] rc out
    expect {$rc == 1} "nf doubled at the same total W: lvs exit 1 (got $rc): $out"
    set txt [lvs_txt fingers]
    expect {[regexp -line {^Final result: Circuits match uniquely\.$} $txt] && ![regexp -nocase {property error} $txt]} \
        "netgen itself says match, with no property error"
    foreach d {M1 M2} {
        expect {[string match "*finger check: $d: nf $nf expected, [expr {2 * $nf}] found*" $out]} "$d: nf $nf expected, [expr {2 * $nf}] found: $out"
    }
    regexp {LVS FAIL:\n(.*)$} $out -> fails
    foreach line [split [string trim $fails] \n] {
        if {[string match "wuchop lvs:*" $line]} break
        expect {[string match "*finger check:*" [string trim $line]]} "every failure is the finger check's: $line"
    }
    lassign [sh bin/wuchop drc -run test-lvs-fingers] rc out
    expect {$rc == 0} "the finger layout is DRC clean: only the finger check sees it (got $rc): $out"
}

test lvs-short-between-inputs-fails {
    lassign [lvs_case short] rc out
    expect {$rc == 1} "inp-inn short: lvs exit 1 (got $rc): $out"
    expect {![string match "*netgen: Circuits match uniquely*" $out]} "netgen does not match: $out"
    expect {[regexp -line {Number of nets: (\d+) \*\*Mismatch\*\* +\|Number of nets: (\d+)} [lvs_txt short] -> a b] && $a == $b - 1} \
        "the layout has one net fewer"
    expect {[string match "*pins shorted: schematic pins inp and inn are one layout net*" $out]} "the short is named: $out"
    lassign [sh bin/wuchop drc -run test-lvs-short] rc out
    expect {$rc == 0} "the bridge is DRC clean: only LVS sees the short (got $rc): $out"
}

test lvs-swapped-inputs-fail-pin-check {
    lassign [lvs_case swap] rc out
    expect {$rc == 1} "inp/inn labels swapped: lvs exit 1 (got $rc): $out"
    expect {[string match "*pins crossed*layout inn = schematic inp, layout inp = schematic inn*" $out]} "the swap is named: $out"
    # the pin check alone, on netgen's report: the same pin set on both sides, paired crosswise
    set rows [::wuchop::layout::pin_table [lvs_txt swap]]
    expect {[lsort [lmap r $rows {lindex $r 0}]] eq [lsort [lmap r $rows {lindex $r 1}]]} "both sides hold the same pins: $rows"
    set r [::wuchop::layout::pin_check $rows out.txt]
    expect {[llength $r] == 1 && [string match "pins crossed*" [lindex $r 0]]} "pin check alone: $r"
    # the extracted subckt still lists its ports in ota1's order: a port-order check would miss it
    lassign [::wuchop::xschem::subckt_of [file join [::wuchop::util::run_dir test-lvs-swap] lvs ota1.spice] ota1] lpins
    expect {$lpins eq $::wuchop::layout::pins} "extracted port order unchanged ($lpins)"
}
