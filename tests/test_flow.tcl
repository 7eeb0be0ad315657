# The whole flow on the shipped configuration, as the README's main command runs it:
# schematic, three corners and Monte Carlo, layout, full DRC, guard ring, LVS, PEX,
# post-layout benches, spec table. Every gate must pass and every row be measured.

test flow-ecg-lead-every-gate {
    lassign [sh make RUN=test-flow] rc out
    set ::flow_out $out
    puts $out
    expect {$rc == 0} "make exit 0 (got $rc)"
    expect {[regexp {drc: \S+: 0 errors \(drc\(full\)\)} $out]} "DRC 0 errors"
    expect {[string match "*guard ring: ok*" $out]} "guard ring check ok"
    expect {[string match "*netgen: Circuits match uniquely.*" $out]} "netgen matches uniquely"
    expect {[string match "*LVS ok*pins vdd vss inp inn out ibias matched*" $out]} "LVS ok with six pins"
    expect {[regexp {pex input balance: .*: ok} $out]} "input capacitance balanced (C(inp) vs C(inn))"
    expect {[regexp {(\d+) checks: (\d+) pass, 0 fail} $out -> n p]} "spec: no failing row"
    expect {[string match "*unmet list (unmet.txt):*" $out]} "the unmet list is printed"
}

# Every row of the spec table is measured in every run it names (tt ss ff mc post).
test flow-every-row-measured {
    set rows [::wuchop::spec::load [file join $::ROOT spec ota1.tcl]]
    foreach {name r} $rows {
        foreach run [dict get $r runs] {
            expect {[regexp -line "^$name +$run +-?\[0-9\]" $::flow_out]} "row $name measured at $run"
        }
    }
}

# The Monte Carlo repeats exactly with its fixed seed (another run folder, same figures).
test flow-mc-repeats {
    lassign [sh bin/wuchop sim -run test-mc2 -runs mc] rc out
    expect {$rc == 0} "mc rerun exit 0: $out"
    set a [::wuchop::sim::read_result [::wuchop::sim::result_path [file join $::ROOT build test-flow] ota1 mc]]
    set b [::wuchop::sim::read_result [::wuchop::sim::result_path [file join $::ROOT build test-mc2] ota1 mc]]
    expect {[dict get $a figures] eq [dict get $b figures]} "same figures: [dict get $a figures] vs [dict get $b figures]"
}
