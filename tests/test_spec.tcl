# The specification tables and their checker: both tables load; every limit of every row holds
# at its value and fails one least step past it, on each side it has (generated from the tables,
# so a new row gets its cases for free); a figure that is NaN, infinite or below its physical
# floor fails whatever the unmet list says; a missing or stale result is missing; the unmet list
# tells the truth (every unmeasured row listed, a met row refused); revised limits stay within
# the brief's factor of 2.

# every table, its limits read from the configuration and the shared sized design where a row
# names them (@KEY: spec/core.tcl)
set ::sp_tables [dict create]
set ::sp_cfg [sized_design]
foreach f [lsort [glob -directory [file join $::ROOT spec] *.tcl]] {
    set t [::wuchop::spec::resolve [::wuchop::spec::load $f] $::sp_cfg]
    dict set ::sp_tables [dict get $t name] $t
}

# sp_results T V ?SAMPLES? -- results for every run of table T with each row's figure at V (a
# dict row -> value); in mc, the figure as samples when SAMPLES is 1.
proc sp_results {t vals {samples 0}} {
    set res [dict create]
    foreach {name r} [dict get $t rows] {
        if {![dict exists $vals $name]} continue
        foreach run [dict get $r runs] {
            if {$samples && $run eq "mc"} {
                dict set res $run samples [dict get $r figure] [dict get $vals $name]
            } else {
                dict set res $run figures [dict get $r figure] [dict get $vals $name]
            }
        }
    }
    return $res
}

# sp_status T ROW V ?UNMET? -- the statuses (sorted, unique) of ROW's lines with its figure at V.
proc sp_status {t row v {unmet {}}} {
    set lines [::wuchop::spec::check $t [sp_results $t [dict create $row $v]] $unmet]
    return [lsort -unique [lmap l $lines {expr {[dict get $l row] eq $row ? [dict get $l status] : [continue]}}]]
}

test spec-both-tables-load {
    expect {[dict exists $::sp_tables ota1] && [dict exists $::sp_tables ecg-lead] && [dict exists $::sp_tables core]} "spec/ota1.tcl, core.tcl and ecg-lead.tcl: [dict keys $::sp_tables]"
    set cfg [::wuchop::config::load [file join $::ROOT configs ecg-lead.cfg]]
    expect {[lindex [::wuchop::spec::tables_of {} $cfg] end] eq [file join $::ROOT spec ecg-lead.tcl]} "ecg-lead is held against spec/ecg-lead.tcl"
}

# The brief's rows, each in the ecg-lead table with its brief figure, runs and how it is measured.
test spec-ecg-lead-holds-every-brief-row {
    set rows [dict get $::sp_tables ecg-lead rows]
    foreach {row fig side lim runs class} {
        gain           gain             min 39.5  {tt ss ff mc post} binding
        gain           gain             max 40.5  {tt ss ff mc post} binding
        supply_current supply_current   max 8     {tt ss ff post}    binding
        noise          noise_chop       max 100   {tt ss ff post}    binding
        offset         offset_residual  max 20    {tt ss ff mc post} binding
        cmrr           cmrr             min 80    {tt ss ff mc post} binding
        ripple         ripple_err       max 20    {tt ss ff mc post} binding
        bandwidth      bandwidth        min 1     {tt ss ff post}    stretch
        area           area             max 0.1   {layout}           stretch
    } {
        expect {[dict exists $rows $row]} "row $row in spec/ecg-lead.tcl"
        set r [dict get $rows $row]
        expect {[dict get $r figure] eq $fig} "$row: figure $fig"
        expect {[dict get $r b$side] == $lim} "$row: the brief's $side $lim is recorded (b$side)"
        expect {[dict get $r $side] == $lim} "$row: $side $lim confirmed at the first milestone"
        expect {[dict get $r runs] eq $runs} "$row: runs $runs"
        expect {[::wuchop::util::dget $r class binding] eq $class} "$row: $class"
        expect {[string length [::wuchop::util::dget $r how ""]] > 20} "$row: says how it is measured"
        expect {[string length [::wuchop::util::dget $r brief ""]] > 10} "$row: names the brief's row"
    }
    expect {[dict get $rows offset abs] == 1 && [dict get $rows ripple abs] == 1} "offset and ripple held as |x|"
}

# Every side of every row of every table: at the limit passes, one least step past fails (a
# stretch row prints "miss" and gates nothing); for mc also as per-sample figures.
test spec-every-limit-just-past {
    set n 0
    dict for {tn t} $::sp_tables {
        foreach {name r} [dict get $t rows] {
            set past [expr {[::wuchop::util::dget $r class binding] eq "stretch" ? "miss" : "FAIL"}]
            set cases {}
            if {[dict exists $r min]} { lappend cases [dict get $r min] [::wuchop::spec::next_after [dict get $r min] -1] }
            if {[dict exists $r max]} {
                lappend cases [dict get $r max] [::wuchop::spec::next_after [dict get $r max] 1]
                if {[::wuchop::util::dget $r abs 0]} {
                    lappend cases [expr {-[dict get $r max]}] [::wuchop::spec::next_after [expr {-[dict get $r max]}] -1]
                }
            }
            foreach {at beyond} $cases {
                expect {[sp_status $t $name $at] eq "pass"} "$tn/$name at its limit $at: [sp_status $t $name $at]"
                expect {[sp_status $t $name $beyond] eq $past} "$tn/$name one step past, $beyond: [sp_status $t $name $beyond], expected $past"
                expect {$beyond != $at} "the step past $at is a real step"
                if {"mc" in [dict get $r runs]} {
                    set lines [::wuchop::spec::check $t [sp_results $t [dict create $name [list $at $beyond $at]] 1] {}]
                    set l [lindex [lmap l $lines {expr {[dict get $l row] eq $name && [dict get $l run] eq "mc" ? $l : [continue]}}] 0]
                    expect {[dict get $l status] eq $past && [dict get $l value] == $beyond} \
                        "$tn/$name mc samples {$at $beyond $at}: the worst sample $beyond held ([dict get $l status], [dict get $l value])"
                }
                incr n
            }
        }
    }
    expect {$n >= 20} "$n limit sides checked"
}

# A figure below the physical floor, or not finite, fails even when the row is listed unmet, and
# a stretch row too: a broken bench is never a pass.
test spec-floor-and-nan-fail-hard {
    set k 0
    dict for {tn t} $::sp_tables {
        set all [dict create]
        foreach {name r} [dict get $t rows] { dict set all $tn/$name {why listed runs {}} }
        foreach {name r} [dict get $t rows] {
            foreach bad {NaN Inf -Inf nan} {
                expect {[sp_status $t $name $bad $all] eq "FAIL"} "$tn/$name = $bad fails though listed: [sp_status $t $name $bad $all]"
            }
            if {![dict exists $r floor]} continue
            set f [dict get $r floor]
            set below [::wuchop::spec::next_after $f -1]
            set lines [::wuchop::spec::check $t [sp_results $t [dict create $name $below]] $all]
            foreach l $lines {
                if {[dict get $l row] ne $name} continue
                expect {[dict get $l status] eq "FAIL" && [string match "*physical floor*" [dict get $l note]]} \
                    "$tn/$name one step under its floor $f: [dict get $l status] ([dict get $l note])"
            }
            set lines [::wuchop::spec::check $t [sp_results $t [dict create $name $f]] $all]
            foreach l $lines {
                if {[dict get $l row] ne $name} continue
                expect {![string match "*floor*" [dict get $l note]]} "$tn/$name at its floor $f is not a floor failure"
            }
            incr k
        }
    }
    expect {$k >= 6} "every noise and current row has a floor ($k floors held)"
}

# Missing: no result, no figure, or a stale result. Listed unmet it is unmet; else it fails.
test spec-missing-and-stale-results {
    set t [dict get $::sp_tables ota1]
    set lines [::wuchop::spec::check $t [dict create] {}]
    expect {[lsort -unique [lmap l $lines {dict get $l status}]] eq "missing"} "no results: every line missing"
    set r [dict get $t rows supply_current]
    set mid [expr {([dict get $r min] + [dict get $r max]) / 2.0}]
    set res [sp_results $t [dict create supply_current $mid]]
    set lines [::wuchop::spec::check $t $res {} [dict create post "the layout changed since its extraction"]]
    foreach l $lines {
        if {[dict get $l row] ne "supply_current"} continue
        if {[dict get $l run] eq "post"} {
            expect {[dict get $l status] eq "missing" && [string match "*stale*layout changed*" [dict get $l note]]} "a stale post result is missing: $l"
        } else {
            expect {[dict get $l status] eq "pass"} "supply_current [dict get $l run] passes"
        }
    }
    set lines [::wuchop::spec::check $t $res [dict create ota1/dc_gain {why listed runs {}}]]
    set st [lsort -unique [lmap l $lines {expr {[dict get $l row] eq "dc_gain" ? [dict get $l status] : [continue]}}]]
    expect {$st eq "unmet"} "a listed row without a figure is unmet: $st"
    set st [lsort -unique [lmap l $lines {expr {[dict get $l row] eq "ugf" ? [dict get $l status] : [continue]}}]]
    expect {$st eq "missing"} "an unlisted row without a figure is missing: $st"
}

# The unmet list: TABLE/ROW with a reason; anything else is refused, naming the line.
test spec-unmet-list-refuses-bad-lines {
    set dir [::wuchop::util::run_dir test-spec]
    foreach {text pattern} {
        "noise_10 reason"                 "*unmet*:1: 'noise_10': expected TABLE/ROW*"
        "nochip/gain reason"              "*:1: table 'nochip' is not checked here*"
        "ecg-lead/no_such_row reason"     "*:1: row 'no_such_row' is not in the spec table*"
        "ecg-lead/gain"                   "*:1: 'ecg-lead/gain' has no reason*"
        "ecg-lead/gain a\necg-lead/gain b" "*:2: 'ecg-lead/gain' listed twice*"
        "ecg-lead/gain@tt,zz reason"      "*:1: 'ecg-lead/gain@tt,zz': row gain has no run 'zz'*"
        "ecg-lead/gain@ reason"           "*:1: 'ecg-lead/gain@': no run after @*"
        "ecg-lead/area@tt reason"         "*:1: 'ecg-lead/area@tt': row area has no run 'tt'*"
    } {
        ::wuchop::util::write_atomic $dir/unmet.txt $text\n
        expect_error {::wuchop::spec::unmet $dir/unmet.txt $::sp_tables} $pattern
    }
}

# An entry that names runs holds the row at those runs alone: failing there it is unmet, failing
# at another run it fails; passing at every run it names, the entry is met (remove it), whatever
# the row does elsewhere.
test spec-unmet-entry-with-runs {
    set t [dict get $::sp_tables ota1]
    set r [dict get $t rows supply_current]
    set past [::wuchop::spec::next_after [dict get $r max] 1]
    set u [dict create ota1/supply_current {why planted runs {ss ff}}]
    set lines [::wuchop::spec::check $t [sp_results $t [dict create supply_current $past]] $u]
    foreach l $lines {
        if {[dict get $l row] ne "supply_current"} continue
        set want [expr {[dict get $l run] in {ss ff} ? "unmet" : "FAIL"}]
        expect {[dict get $l status] eq $want} "supply_current one step past its max at [dict get $l run], listed at ss, ff: [dict get $l status]"
    }
    expect {[::wuchop::spec::met_listed $t $lines $u] eq ""} "failing at its runs: not met"
    set res [sp_results $t [dict create supply_current [dict get $r max]]]
    dict set res tt figures [dict get $r figure] $past
    set lines [::wuchop::spec::check $t $res $u]
    expect {[::wuchop::spec::met_listed $t $lines $u] eq "supply_current"} "passing at ss and ff (failing at tt): the entry is met, remove it"
    expect {"FAIL" in [lmap l $lines {expr {[dict get $l row] eq "supply_current" && [dict get $l run] eq "tt" ? [dict get $l status] : [continue]}}]} "and tt still fails"
    expect {[::wuchop::spec::unmet_text ota1/supply_current [dict get $u ota1/supply_current]] eq "ota1/supply_current@ss,ff: planted"} "printed with its runs"
}

# Today every ecg-lead row is unmeasured: each stands in the shipped list with a reason; no
# ota1 row is listed (all are measured and met).
test spec-unmet-list-holds-every-unmeasured-row {
    set u [::wuchop::spec::unmet [file join $::ROOT spec unmet.txt] $::sp_tables]
    foreach {name r} [dict get $::sp_tables ecg-lead rows] {
        expect {[dict exists $u ecg-lead/$name]} "ecg-lead/$name stands in spec/unmet.txt"
        expect {[string match "not measured*" [dict get $u ecg-lead/$name why]] && ![llength [dict get $u ecg-lead/$name runs]]} "ecg-lead/$name: reason given, every run held"
    }
    expect {![llength [lsearch -all -glob [dict keys $u] ota1/*]]} "no ota1 row listed"
}

# Revised limits: the loader refuses a limit moved from the brief's figure without a reason, or
# by more than a factor of 2 (6 dB, 10 degrees); it accepts a revision within them.
test spec-revision-within-factor-two {
    set dir [::wuchop::util::run_dir test-spec]
    set head "table {cell x title t}\nconditions {supply 1.8 load 1e-12 corners {tt {section tt temp 27}}}\n"
    foreach {row pattern} {
        {row a {figure a unit uV max 30 bmax 20 runs tt reason r}}                      "*max 30 differs from the brief's 20; expected `revised`*"
        {row a {figure a unit uV max 41 bmax 20 runs tt reason r revised why}}          "*max 41 is more than a factor of 2 from the brief's 20*"
        {row a {figure a unit uV max 9.9 bmax 20 runs tt reason r revised why}}         "*max 9.9 is more than a factor of 2*"
        {row a {figure a unit dB min 73.9 bmin 80 runs tt reason r revised why}}        "*min 73.9 is more than 6 dB from the brief's 80*"
        {row a {figure a unit deg min 49 bmin 60 runs tt reason r revised why}}         "*min 49 is more than 10 degrees*"
        {row a {figure a unit nV/rtHz max 100 runs tt reason r}}                         "*needs a physical floor*"
        {row a {figure a unit uV max 20 runs ss reason r}}                               "*run 'ss' has no conditions*"
        {row a {figure a unit uV max 20 runs tt reason r class soft}}                    "*class 'soft'*"
        {row a {figure a unit uV min 1 abs 1 runs tt reason r}}                           "*abs 1 holds |figure| against max*"
    } {
        ::wuchop::util::write_atomic $dir/x.tcl "$head$row\n"
        expect_error {::wuchop::spec::load $dir/x.tcl} $pattern
    }
    foreach row {
        {row a {figure a unit uV max 40 bmax 20 runs tt reason r revised why}}
        {row a {figure a unit dB min 74 bmin 80 runs tt reason r revised why}}
        {row a {figure a unit deg min 50 bmin 60 runs tt reason r revised why}}
    } {
        ::wuchop::util::write_atomic $dir/x.tcl "$head$row\n"
        expect {[dict size [::wuchop::spec::load $dir/x.tcl]] > 0} "accepted: $row"
    }
}

# A limit read from the configuration or the sized design (@KEY): the value in the row's unit, the
# key kept beside it; an unknown key, or a reference where the brief's figure is recorded, is
# refused naming the table and the row.
test spec-limits-read-from-configuration-and-design {
    set core [dict get $::sp_tables core rows]
    expect {[dict get $core pm min] == [dict get $::sp_cfg target.pm] && [dict get $core pm ref_min] eq "target.pm"} "pm min is target.pm: [dict get $core pm min]"
    expect {abs([dict get $core gm1 min] - [dict get $::sp_cfg sized.gm1] * 1e6) < 1e-9} "gm1 min in uS: [dict get $core gm1 min]"
    expect {abs([dict get $core noise max] - [dict get $::sp_cfg target.noise] * 1e9) < 1e-9} "noise max in nV/rtHz: [dict get $core noise max]"
    set dir [::wuchop::util::run_dir test-spec]
    set head "table {cell x title t}\nconditions {supply 1.8 load 1e-12 corners {tt {section tt temp 27}}}\n"
    ::wuchop::util::write_atomic $dir/ref.tcl "${head}row a {figure a unit uS min @sized.no_such runs tt reason r}\n"
    expect_error {::wuchop::spec::resolve [::wuchop::spec::load $dir/ref.tcl] $::sp_cfg} "*ref.tcl: row a: min @sized.no_such: the configuration and its sized design have no sized.no_such*"
    ::wuchop::util::write_atomic $dir/ref.tcl "${head}row a {figure a unit uS min @sized.gm1 bmin 30 runs tt reason r}\n"
    expect_error {::wuchop::spec::load $dir/ref.tcl} "*row a: min @sized.gm1 is read from the configuration; a brief's row (bmin) needs a number*"
    ::wuchop::util::write_atomic $dir/ref.tcl "${head}row a {figure a unit furlong min @sized.gm1 runs tt reason r}\n"
    expect_error {::wuchop::spec::resolve [::wuchop::spec::load $dir/ref.tcl] $::sp_cfg} "*row a: unit furlong cannot take a limit from @sized.gm1*"
}

# next_after is the least step: nothing lies between a value and its step.
test spec-next-after-is-one-ulp {
    foreach x {0.1 1 8 39.5 40.5 100 -20 830 1e-9 0} {
        foreach d {1 -1} {
            set y [::wuchop::spec::next_after $x $d]
            expect {$d * ($y - $x) > 0} "$x step $d moves: $y"
            expect {($x + $y) / 2.0 == $x || ($x + $y) / 2.0 == $y} "nothing between $x and $y"
        }
    }
}

# Through the command line: a table row at its limit exits 0; one step past exits 1 naming the
# row; a listed row that passes is refused ("met, remove it from the list").
test spec-cli-exit-at-and-past-the-limit {
    set dir [::wuchop::util::run_dir test-spec-cli]
    seed test-spec-cli
    lassign [sh bin/wuchop sim -run test-spec-cli -runs tt] rc out
    expect {$rc == 0} "sim tt ran: $out"
    set rp [::wuchop::sim::result_path $dir ota1 tt]
    set res [::wuchop::sim::read_result $rp]
    set v [dict get $res figures supply_current]
    set spec $dir/spec/ota1.tcl
    set t0 [dict get $::sp_tables ota1]
    ::wuchop::util::write_atomic $spec "table [list [dict get $t0 table]]\nconditions [list [dict get $t0 conditions]]\n\
        row supply_current {figure supply_current unit uA max $v floor 1 runs tt reason edge}\n"
    lassign [sh bin/wuchop spec -run test-spec-cli -spec $spec -unmet $dir/none.txt] rc out
    expect {$rc == 0 && [regexp -line {^supply_current +tt .* pass$} $out]} "at the limit: exit 0 (got $rc: $out)"
    dict set res figures supply_current [::wuchop::spec::next_after $v 1]
    ::wuchop::sim::write_result [file dirname $rp] tt $res
    lassign [sh bin/wuchop spec -run test-spec-cli -spec $spec -unmet $dir/none.txt] rc out
    expect {$rc == 1 && [string match "*failing rows: ota1/supply_current/tt*" $out]} "one step past: exit 1 (got $rc: $out)"
    ::wuchop::util::write_atomic $dir/unmet.txt "ota1/supply_current planted\n"
    lassign [sh bin/wuchop spec -run test-spec-cli -spec $spec -unmet $dir/unmet.txt] rc out
    expect {$rc == 0 && [regexp -line {^supply_current +tt .* unmet$} $out]} "listed: unmet, exit 0 (got $rc: $out)"
    dict set res figures supply_current $v
    ::wuchop::sim::write_result [file dirname $rp] tt $res
    lassign [sh bin/wuchop spec -run test-spec-cli -spec $spec -unmet $dir/unmet.txt] rc out
    expect {$rc == 1 && [string match "*ota1/supply_current: met in every run: remove it from the list*" $out]} \
        "listed but met: refused (got $rc: $out)"
    dict set res figures supply_current NaN
    ::wuchop::sim::write_result [file dirname $rp] tt $res
    lassign [sh bin/wuchop spec -run test-spec-cli -spec $spec -unmet $dir/unmet.txt] rc out
    expect {$rc == 1 && [string match "*not a finite number*" $out]} "NaN fails though listed (got $rc: $out)"
}

# A result made from another configuration is stale: missing, not a pass.
test spec-cli-stale-config-is-missing {
    set dir [::wuchop::util::run_dir test-spec-cli]
    set rp [::wuchop::sim::result_path $dir ota1 tt]
    set res [::wuchop::sim::read_result $rp]
    dict set res figures supply_current 5.0
    dict set res config ota1.pair.w 1e-6
    ::wuchop::sim::write_result [file dirname $rp] tt $res
    lassign [sh bin/wuchop spec -run test-spec-cli -spec $dir/spec/ota1.tcl -unmet $dir/none.txt] rc out
    expect {$rc == 1 && [regexp -line {^supply_current +tt .*missing \(stale result: made with ota1.pair.w = 1e-6} $out]} \
        "stale: missing, exit 1 (got $rc: $out)"
}

# The configuration must run at the conditions the table declares.
test spec-config-must-match-conditions {
    set dir [::wuchop::util::run_dir test-spec-cli]
    foreach {key val pattern} {
        supply  1.7V  "*key supply is 1.7; *ota1.tcl declares supply 1.8*"
        bench.cl 3pF  "*key bench.cl is 3e-12; *ota1.tcl declares load 2e-12*"
        mc.runs 10    "*key mc.runs is 10; *ota1.tcl declares mc runs 40*"
        mc.seed 7     "*key mc.seed is 7; *ota1.tcl declares mc seed 42*"
    } {
        set cfg [::wuchop::config::derive [file join $::ROOT configs ecg-lead.cfg] $dir/cond-[string map {. -} $key].cfg [list $key $val]]
        # sized for the derived configuration (the fixture's tables: no sweep)
        set job test-spec-cond-[string map {. -} $key]
        lassign [sh bin/wuchop size -config $cfg -run $job -tables tests/cases/gmid -close 0] rc out
        lassign [sh bin/wuchop sim -config $cfg -run $job -runs tt] rc out
        expect {$rc == 1 && [string match $pattern $out]} "$key $val refused by sim (got $rc: $out)"
    }
}

# A table written back (spec::text, for derived copies) reads as the same table.
test spec-text-round-trips {
    set dir [::wuchop::util::run_dir test-spec]
    dict for {tn t} $::sp_tables {
        ::wuchop::util::write_atomic $dir/rt/$tn.tcl [::wuchop::spec::text $t]
        set u [::wuchop::spec::load $dir/rt/$tn.tcl]
        foreach k {table conditions rows name} { expect {[dict get $u $k] eq [dict get $t $k]} "$tn: $k the same" }
    }
}

# The worst of several MC samples is the one with the least margin (not the last one), and a
# broken sample (NaN, below the floor) is worse than any failing margin.
test spec-worst-sample-is-least-margin {
    set t [dict get $::sp_tables ota1]
    set r [dict get $t rows supply_current]
    # values placed against the row's limits (lo, hi): inside, at the edges, past them, broken
    set lo [dict get $r min]; set hi [dict get $r max]; set w [expr {$hi - $lo}]
    set a [expr {$lo + 0.5 * $w}]; set b [expr {$lo + 0.1 * $w}]; set c [expr {$lo + 0.7 * $w}]
    set d [expr {$lo + 0.95 * $w}]; set e [expr {$lo - 0.5 * $w}]; set f [expr {$hi + 0.5 * $w}]
    set g [expr {$lo - 0.2 * $w}]
    foreach {vals want st} [list \
        [list $a $b $c]  $b pass \
        [list $b $d $a]  $d pass \
        [list $e $g $f]  $e FAIL \
        [list $f $e $a]  $f FAIL \
        [list $e NaN $f] NaN FAIL \
        [list 0.5 $f $e] 0.5 FAIL \
    ] {
        lassign [::wuchop::spec::worst $r $vals] v s
        expect {[string equal $v $want] && $s eq $st} "samples {$vals}: worst $v ($s), expected $want ($st)"
    }
}
