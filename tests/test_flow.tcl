# The whole flow on the shipped configuration, as the README's main command runs it: gm/ID
# tables, sizing closed by simulation, schematic, three corners and Monte Carlo, layout, full DRC,
# guard ring, LVS, PEX, post-layout benches, cross-checks, spec tables. Every gate must pass and
# every row be measured. Run folder: the tests' shared build/test-sized.

test flow-ecg-lead-every-gate {
    lassign [sh make RUN=$::sized_job] rc out
    set ::flow_out $out
    puts $out
    expect {$rc == 0} "make exit 0 (got $rc)"
    expect {[regexp {drc: \S+: 0 errors \(drc\(full\)\)} $out]} "DRC 0 errors"
    expect {[string match "*guard ring: ok*" $out]} "guard ring check ok"
    expect {[string match "*netgen: Circuits match uniquely.*" $out]} "netgen matches uniquely"
    expect {[string match "*LVS ok*pins vdd vss inp inn out ibias matched*" $out]} "LVS ok with six pins"
    expect {[regexp {pex input balance: .*: ok} $out]} "input capacitance balanced (C(inp) vs C(inn))"
    expect {[regexp {(\d+) checks: (\d+) pass, 0 fail, (\d+) unmet} $out -> n p u]} "spec: no failing row"
    set ccia [dict get [::wuchop::spec::load [file join $::ROOT spec ecg-lead.tcl]] rows]
    set pairs [tcl::mathop::+ {*}[lmap {name r} $ccia {llength [dict get $r runs]}]]
    expect {$u == $pairs} "every (row, run) of the ecg-lead table is unmet, none else: $u of $pairs"
    expect {[string match "*unmet list (unmet.txt):*" $out]} "the unmet list is printed"
    # the sizer ran from the tables and closed its design by simulation
    set rep [::wuchop::util::read_file [file join $::ROOT build $::sized_job size report.txt]]
    expect {[string match "*closed by simulation*every target met; the design stands*" $rep]} "the sizing closed by simulation"
}

# Every row of the ota1 table is measured in every run it names (tt ss ff mc post); every row of
# the ecg-lead table, none measured yet, is printed as unmet, each run it names.
test flow-every-row-measured {
    set out [split $::flow_out \n]
    set i [lsearch -glob $out "spec ota1 *"]; set k [lsearch -glob $out "spec core *"]; set j [lsearch -glob $out "spec ecg-lead *"]
    expect {$i >= 0 && $k > $i && $j > $k} "the three tables printed: ota1, core, ecg-lead"
    set ota [join [lrange $out $i $k] \n]; set core [join [lrange $out $k $j] \n]; set ccia [join [lrange $out $j end] \n]
    foreach {name r} [dict get [::wuchop::spec::load [file join $::ROOT spec ota1.tcl]] rows] {
        foreach run [dict get $r runs] {
            expect {[regexp -line "^$name +$run +-?\[0-9\].* pass$" $ota]} "ota1 row $name measured and passing at $run"
        }
    }
    foreach {name r} [dict get [::wuchop::spec::load [file join $::ROOT spec core.tcl]] rows] {
        foreach run [dict get $r runs] {
            expect {[regexp -line "^$name +$run +-?\[0-9\].* pass$" $core]} "core row $name measured and passing at $run"
        }
    }
    foreach {name r} [dict get [::wuchop::spec::load [file join $::ROOT spec ecg-lead.tcl]] rows] {
        foreach run [dict get $r runs] {
            expect {[regexp -line "^$name +$run +- .* unmet \\(no result of run $run\\)$" $ccia]} "ecg-lead row $name at $run printed unmet"
        }
    }
}

# The Monte Carlo repeats exactly with its fixed seed (another run folder, same figures).
test flow-mc-repeats {
    seed test-mc2
    lassign [sh bin/wuchop sim -run test-mc2 -runs mc] rc out
    expect {$rc == 0} "mc rerun exit 0: $out"
    set a [::wuchop::sim::read_result [::wuchop::sim::result_path [file join $::ROOT build $::sized_job] ota1 mc]]
    set b [::wuchop::sim::read_result [::wuchop::sim::result_path [file join $::ROOT build test-mc2] ota1 mc]]
    expect {[dict get $a figures] eq [dict get $b figures]} "same figures: [dict get $a figures] vs [dict get $b figures]"
}

# deck_facts DIR -- what the deck in DIR actually ran, read back from run.sp and the files it
# includes or sources: section (from the fet parameter file and MC_MM_SWITCH of the models it
# loads), temp, supply (Vdd), load (CL), and for the MC its seed and loop count.
proc deck_facts {dir} {
    set text [::wuchop::util::read_file $dir/run.sp]
    set f [dict create]
    if {[regexp -line {^source (\S+)} $text -> circ]} { append text \n[::wuchop::util::read_file $circ] }
    foreach inc [regexp -all -line -inline {^\.include (\S+)} $text] {
        if {[string match .include* $inc]} continue
        set t [::wuchop::util::read_file $inc]
        if {[regexp {parameters_fet_(\w+)\.spice} $t -> fet]} {
            set mm [regexp -line {^\.param MC_MM_SWITCH=1} $t]
            dict set f section [expr {$mm ? "${fet}_mm" : $fet}]
        }
        if {[regexp -line -nocase {^Vdd vdd 0 DC (\S+)} $t -> v]} { dict set f supply $v }
        if {[regexp -line -nocase {^Vdd vdd 0 DC (\S+)} $text -> v]} { dict set f supply $v }
        if {[regexp -line -nocase {^CL out 0 (\S+)} $t -> c]} { dict set f load $c }
    }
    if {[regexp -line {^\.temp (\S+)} $text -> t]} { dict set f temp $t }
    if {[regexp -line {^setseed (\d+)} $text -> s]} { dict set f seed $s }
    if {[regexp -line {^while k < (\d+)} $text -> n]} { dict set f runs $n }
    return $f
}

# The decks that ran (corners, MC, post) against the conditions spec/ota1.tcl declares.
test flow-decks-ran-declared-conditions {
    set c [dict get [::wuchop::spec::load [file join $::ROOT spec ota1.tcl]] conditions]
    set runs [concat [dict keys [dict get $c corners]] mc post]
    expect {[llength $runs] >= 5} "tt, two extreme corners, mc and post declared: $runs"
    foreach run $runs {
        set want [::wuchop::spec::run_conditions $c $run]
        set got [deck_facts [file join $::ROOT build $::sized_job sim $run]]
        expect {[dict get $got section] eq [dict get $want section]} "$run ran section [dict get $got section], declared [dict get $want section]"
        expect {[dict get $got temp] == [dict get $want temp]} "$run ran at [dict get $got temp] C, declared [dict get $want temp]"
        expect {[dict get $got supply] == [dict get $c supply]} "$run ran at [dict get $got supply] V, declared [dict get $c supply]"
        expect {[dict get $got load] == [dict get $c load]} "$run ran with CL [dict get $got load], declared [dict get $c load]"
        if {$run eq "mc"} {
            expect {[dict get $got runs] == [dict get $want runs]} "mc ran [dict get $got runs] samples, declared [dict get $want runs]"
            expect {[dict get $got seed] == [dict get $want seed]} "mc ran seed [dict get $got seed], declared [dict get $want seed]"
            expect {[dict get $want runs] >= 20 && [dict get $want runs] <= 60} "the brief's 20-60 runs"
        }
    }
    set temps [lmap r [dict keys [dict get $c corners]] {dict get $c corners $r temp}]
    expect {[tcl::mathfunc::min {*}$temps] <= -40 && [tcl::mathfunc::max {*}$temps] >= 85} "corners span -40..85 C: $temps"
}

# The core's decks (tt ss ff) against the conditions spec/core.tcl declares: kit section (read
# from the fet parameter file the models load), temperature, supply and the load on each
# output; the bench's Cin/Cfb are the sized design's; the tt deck measures gm1 at the bias
# temperatures too.
test flow-core-decks-ran-declared-conditions {
    set c [dict get [::wuchop::spec::load [file join $::ROOT spec core.tcl]] conditions]
    set cfg [sized_design]
    set temps {}
    dict for {run want} [dict get $c corners] {
        set dir [file join $::ROOT build $::sized_job sim core-$run]
        set deck [::wuchop::util::read_file $dir/run.sp]
        set got [deck_facts $dir]
        expect {[dict get $got section] eq [dict get $want section]} "core $run ran section [dict get $got section], declared [dict get $want section]"
        expect {[dict get $got temp] == [dict get $want temp]} "core $run at [dict get $got temp] C, declared [dict get $want temp]"
        expect {[dict get $got supply] == [dict get $c supply]} "core $run at [dict get $got supply] V, declared [dict get $c supply]"
        foreach side {p n} {
            set cl none; set ci 0
            regexp -line "^CL$side out$side 0 (\\S+)$" $deck -> cl
            regexp -line "^Cin$side \\S+ in$side (\\S+)$" $deck -> ci
            expect {$cl == [dict get $c load]} "core $run: CL on out$side $cl, declared [dict get $c load]"
            expect {abs($ci / [dict get $cfg sized.cin] - 1) < 1e-5} "core $run: Cin on in$side $ci, the design's [dict get $cfg sized.cin]"
        }
        lappend temps [dict get $want temp]
        set drift [regexp -all -line {^option temp=(-?[0-9.]+)$} $deck]
        expect {$run eq "tt" ? $drift == [llength $::wuchop::core::drift_temps] : $drift == 0} "core $run: gm1 measured again at the bias temperatures only at tt ($drift)"
    }
    expect {[tcl::mathfunc::min {*}$temps] <= -40 && [tcl::mathfunc::max {*}$temps] >= 85} "core corners span -40..85 C: $temps"
}
