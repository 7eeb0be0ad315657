# The specification tables and their checker: every table loads; the ecg-lead table holds the
# specification's rows exactly (lib/wuchop/specification.tcl, itself held against the
# specification's own words) and refuses any limit moved one least step either way; every limit
# of every row holds at its value and fails one least step past it, on each side it has, and so
# does every single item (row, run, TC reading, sample) alone (generated from the tables, so a new
# row gets its cases for free); a figure that is NaN, infinite or below its physical floor fails
# whatever the unmet list says; a missing or stale result is missing; the unmet list tells the
# truth (every unbuilt row and item listed, a met one refused) and a release is refused while it
# holds anything but rows out of reach.

# every table, its limits read from the configuration and the shared sized design where a row
# names them (@KEY: spec/core.tcl)
set ::sp_tables [dict create]
# the repository's newest commit: a recorded attempt names a commit
set ::sp_head [string range [exec git -C $::ROOT rev-parse HEAD] 0 11]
set ::sp_cfg [sized_design]
# (spec/*.tcl, and every cell's own, cells/*/spec.tcl)
foreach f [lsort [concat [glob -directory [file join $::ROOT spec] *.tcl] [glob -nocomplain [file join $::ROOT cells * spec.tcl]]]] {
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

# The specification's rows, read from its own text (the copy beside the repository, found by its
# title in ../shared/reference/INDEX.md): each row's words stand there verbatim, and the figure,
# side and class the registry holds are derived again here from those words alone.
proc sp_spec_text {} {
    set dir [reference_dir]
    # the index's row whose title is the specification's names its file
    foreach line [split [::wuchop::util::read_file $dir/INDEX.md] \n] {
        if {[regexp {^\|\s*([^|]+?)\s*\|\s*([A-Za-z0-9_.-]+)\s*\|} $line -> title f] && [string match "$::wuchop::specification::title*" $title]} {
            return [::wuchop::util::read_file $dir/$f]
        }
    }
    error "$dir/INDEX.md: no document titled '$::wuchop::specification::title'"
}

# sp_figure_of WORDS -- {side value abs} derived from a row's words: "40 dB ±0.5 dB" (min and
# max), "at most X", "at least X", "X or more", "X or less", "within X%" (|x| <= X).
proc sp_figure_of {w} {
    if {[regexp {([0-9.]+) dB \u00b1([0-9.]+) dB} $w -> c d]} { return [list min [expr {$c - $d}] max [expr {$c + $d}] abs 0] }
    if {[regexp {within ([0-9.]+)%} $w -> x]} { return [list max $x abs 1] }
    if {[regexp {at most ([0-9.]+)} $w -> x]} { return [list max $x abs [expr {[string match "*offset*" $w] ? 1 : 0}]] }
    if {[regexp {at least ([0-9.]+)} $w -> x]} { return [list min $x abs 0] }
    if {[regexp {([0-9.]+) \S+ or more} $w -> x]} { return [list min $x abs 0] }
    if {[regexp {([0-9.]+) \S+ or less} $w -> x]} { return [list max $x abs 0] }
    error "no figure in '$w'"
}

test spec-registry-is-the-specifications-words {
    set text [string map [list \n " "] [sp_spec_text]]
    set n 0
    dict for {name r} $::wuchop::specification::rows {
        set w [dict get $r says]
        expect {[string first $w $text] >= 0} "row $name: '$w' stands verbatim in the specification"
        expect {[string first [dict get $r from] $text] >= 0} "row $name: its section '[dict get $r from]' is a heading of the specification"
        set f [sp_figure_of $w]
        foreach k {min max} {
            expect {[dict exists $f $k] == [dict exists $r $k] && (![dict exists $f $k] || [dict get $f $k] == [dict get $r $k])} \
                "row $name: $k from the words [::wuchop::util::dget $f $k none], the registry [::wuchop::util::dget $r $k none]"
        }
        expect {[dict get $f abs] == [dict get $r abs]} "row $name: abs from the words [dict get $f abs]"
        set want [expr {[dict get $r from] eq "Stretch rows" ? "stretch" : "binding"}]
        expect {[dict get $r class] eq $want} "row $name: $want (its section)"
        incr n
    }
    # every binding and stretch row of the specification is in the registry: the sentences of
    # the two sections, one row each (six binding, two stretch)
    regexp {Binding rows for ecg-lead, at 1.8 V:(.*?)Stretch rows} $text -> binding
    expect {[regexp -all {\s- } $binding] == [llength [lmap {k r} $::wuchop::specification::rows {expr {[dict get $r class] eq "binding" ? 1 : [continue]}}]]} \
        "as many binding rows in the registry as the specification lists"
    expect {$n == 8} "eight rows"
    # the conditions: 1.8 V (the heading), CL 4.5 pF (acceptance a), 20 to 60 Monte Carlo runs
    expect {[string match "*at 1.8 V*" $text] && [dict get $::wuchop::specification::conditions supply value] == 1.8} "supply 1.8 V"
    expect {[string match "*CL = 4.5 pF*" $text] && [dict get $::wuchop::specification::conditions load value] == 4.5e-12} "load 4.5 pF"
    expect {[regexp {across (\d+) to (\d+) Monte Carlo runs} $text -> lo hi] && $lo == [dict get $::wuchop::specification::conditions mc runs_min] && $hi == [dict get $::wuchop::specification::conditions mc runs_max]} "MC 20 to 60 runs"
    # every item's section is the specification's
    dict for {key it} $::wuchop::specification::items {
        expect {[regexp {^(Requirements [1-5]|Acceptance [a-c]|Next release|the CI paragraph)} [dict get $it from]]} "$key cites a part of the specification: [dict get $it from]"
    }
}

# The ecg-lead table holds every row of the specification at its figure, side, unit and class,
# at tt, the two extreme corners, the Monte Carlo and after extraction; its conditions are the
# specification's and agree with the configuration the decks run (supply, load, MC count, seed).
test spec-ecg-lead-holds-the-specifications-rows {
    set t [dict get $::sp_tables ecg-lead]
    set rows [dict get $t rows]
    dict for {name s} $::wuchop::specification::rows {
        expect {[dict exists $rows $name]} "row $name in spec/ecg-lead.tcl"
        set r [dict get $rows $name]
        foreach k {min max} {
            expect {[dict exists $r $k] == [dict exists $s $k] && (![dict exists $r $k] || [dict get $r $k] == [dict get $s $k])} "$name: $k"
        }
        expect {[::wuchop::util::dget $r abs 0] == [dict get $s abs] && [dict get $r unit] eq [dict get $s unit]} "$name: side and unit"
        expect {[::wuchop::util::dget $r class binding] eq [dict get $s class]} "$name: [dict get $s class]"
        foreach run [dict get $s runs] { expect {$run in [dict get $r runs]} "$name held at $run" }
        expect {[string length [::wuchop::util::dget $r how ""]] > 20} "$name: says how it is measured"
    }
    set c [dict get $t conditions]
    set cfg [::wuchop::config::load [file join $::ROOT configs ecg-lead.cfg]]
    expect {[dict get $c supply] == 1.8 && [dict get $cfg supply] == 1.8} "supply 1.8 V in the table and the configuration"
    expect {[dict get $c load] == 4.5e-12} "load 4.5 pF"
    expect {[dict get $c mc runs] >= 20 && [dict get $c mc runs] <= 60 && [dict get $c mc runs] == [dict get $cfg mc.runs] && [dict get $c mc seed] == [dict get $cfg mc.seed]} \
        "MC [dict get $c mc runs] runs, seed [dict get $c mc seed], as the configuration"
    expect {[dict get $c corners tt section] eq "tt" && [dict get $c corners ss section] eq "ss" && [dict get $c corners ff section] eq "ff"} "typical and two extreme corners"
}

# No limit is eased: every ecg-lead row's limit moved one least step either way, a side added or
# removed, abs, unit or class changed, a limit read from the configuration, a run left out, a
# row missing, conditions other than the specification's: each copy fails to load, naming the
# row, the limit found and the specification's figure.
test spec-ecg-lead-limit-moved-is-refused {
    set t [dict get $::sp_tables ecg-lead]
    set dir [::wuchop::util::run_dir test-spec/moved]
    set n 0
    # plant T' with SCRIPT (t in scope), load, expect refusal matching PATTERN
    set plant {{t script pattern} {
        upvar dir dir n n
        eval $script
        set p [::wuchop::util::write_atomic $dir/ecg-lead.tcl [::wuchop::spec::text $t]]
        expect_error [list ::wuchop::spec::load $p] $pattern
        incr n
    }}
    dict for {name s} $::wuchop::specification::rows {
        foreach k {min max} {
            if {![dict exists $s $k]} {
                apply $plant $t [list dict set t rows $name $k 0] "*row $name: $k 0; expected*the specification*"
                continue
            }
            foreach d {-1 1} {
                set v [::wuchop::spec::next_after [dict get $s $k] $d]
                apply $plant $t [list dict set t rows $name $k $v] "*row $name: $k $v; expected [::wuchop::specification::figure_text $name]*(the specification: *"
            }
            apply $plant $t [list dict unset t rows $name $k] "*row $name: $k none; expected*"
            apply $plant $t [list dict set t rows $name $k @target.noise] "*row $name: $k @target.noise is read from the configuration*"
        }
        apply $plant $t [list dict set t rows $name abs [expr {![dict get $s abs]}]] "*row $name: abs *; expected*"
        apply $plant $t [list dict set t rows $name class [expr {[dict get $s class] eq "binding" ? "stretch" : "binding"}]] "*row $name: class *; expected*"
        apply $plant $t [list dict set t rows $name unit furlong] "*row $name: unit 'furlong'; expected*"
        set run [lindex [dict get $s runs] end]
        apply $plant $t [list dict set t rows $name runs [lrange [dict get $s runs] 0 end-1]] "*row $name: runs * leave out $run*"
        apply $plant $t [list dict unset t rows $name] "*row $name missing; expected*"
    }
    foreach {script pattern} {
        {dict set t conditions supply 1.7}            "*conditions: supply 1.7; the specification's is 1.8*"
        {dict set t conditions load 9e-12}            "*conditions: load 9e-12; the specification's is 4.5e-12*"
        {dict set t conditions mc runs 19}            "*conditions: mc runs 19; the specification's is 20 to 60*"
        {dict set t conditions mc runs 61}            "*conditions: mc runs 61; the specification's is 20 to 60*"
        {dict unset t conditions mc seed}             "*conditions: mc seed none; the specification's Monte Carlo has a fixed seed*"
        {dict unset t conditions corners ff}          "*corner ff missing*"
        {dict set t table chip other}                 "*chip 'other'; expected `chip ecg-lead`*"
    } { apply $plant $t $script $pattern }
    # the same refusal for a copy under another name that declares the chip
    set p [::wuchop::util::write_atomic $dir/mine.tcl [::wuchop::spec::text [dict set t rows gain max 41]]]
    expect_error [list ::wuchop::spec::load $p] "*row gain: max 41; expected 39.5..40.5*"
    puts "spec: $n moved-limit copies of spec/ecg-lead.tcl refused"
    expect {$n >= 8 * 6} "$n copies refused"
}

# No revision mechanism: the keys a revised row needed are unknown, and the checker has no
# allowance left to read.
test spec-no-revision-mechanism {
    set dir [::wuchop::util::run_dir test-spec]
    set head "table {cell x title t}\nconditions {supply 1.8 load 1e-12 corners {tt {section tt temp 27}}}\n"
    # the keys a revised row carried: the specification's figure beside it, the reason for moving it
    foreach k [list bmax revised [string cat b rief]] {
        ::wuchop::util::write_atomic $dir/x.tcl "${head}row a {figure a unit uV max 30 $k 20 runs tt reason r}\n"
        expect_error {::wuchop::spec::load $dir/x.tcl} "*row a: unknown key '$k'*"
    }
    expect {![info exists ::wuchop::spec::revision] && ![llength [info commands ::wuchop::spec::revision*]]} "no revision allowance in the checker"
    set hits [lmap f [concat [glob [file join $::ROOT lib wuchop *.tcl]] [glob [file join $::ROOT spec *]] [glob [file join $::ROOT cells * *.tcl]] [list [file join $::ROOT README.md] [file join $::ROOT DEVELOPERS.md]]] {
        expr {[regexp -nocase {revis(ed|ion)[^.\n]*(limit|row|factor)|factor of 2 at most} [::wuchop::util::read_file $f]] ? [file tail $f] : [continue]}
    }]
    expect {![llength $hits]} "no text allows a revised limit: $hits"
}

# A configuration target can never loosen a row of the specification: the ecg-lead table's limits
# are numbers, the same whatever the configuration holds.
test spec-configuration-cannot-loosen-the-specification {
    set t [::wuchop::spec::load [file join $::ROOT spec ecg-lead.tcl]]
    set loose [dict merge $::sp_cfg {target.noise 400e-9 target.gain 20 target.bw 1 sized.idd 1e-3 sized.gm1 1e-9}]
    set r [::wuchop::spec::resolve $t $loose]
    dict for {name s} $::wuchop::specification::rows {
        foreach k {min max} {
            if {[dict exists $s $k]} { expect {[dict get $r rows $name $k] == [dict get $s $k]} "$name $k stays [dict get $s $k] under a loose configuration" }
        }
    }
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

# sp_inside ROW -- a value inside every limit of ROW (and above its floor).
proc sp_inside {r} {
    if {[dict exists $r min] && [dict exists $r max]} { return [expr {([dict get $r min] + [dict get $r max]) / 2.0}] }
    if {[dict exists $r min]} { return [expr {[dict get $r min] + abs([dict get $r min]) + 1}] }
    return [expr {[::wuchop::util::dget $r abs 0] ? 0.5 * [dict get $r max] : [dict get $r max]}]
}

# sp_items T -- every item table T holds, in the shape the flow writes its results: {row run
# reading sample}, one per (row, run, TC reading the run declares, MC sample: three in mc).
proc sp_items {t} {
    set out {}
    foreach {name r} [dict get $t rows] {
        foreach run [dict get $r runs] {
            set rds [::wuchop::util::dget [::wuchop::spec::run_conditions [dict get $t conditions] $run] tc {}]
            foreach x [expr {[llength $rds] ? $rds : {""}}] {
                foreach i [expr {$run eq "mc" ? {1 2 3} : {0}}] { lappend out [list $name $run $x $i] }
            }
        }
    }
    return $out
}

# sp_shaped T AT ?ITEM V? -- results for table T with every item at AT (dict row -> value) and
# ITEM ({row run reading sample}) alone at V.
proc sp_shaped {t at {item {}} {v {}}} {
    set res [dict create]
    foreach it [sp_items $t] {
        lassign $it name run x i
        if {$it eq $item} { set val $v } else { set val [dict get $at $name] }
        set fig [dict get $t rows $name figure]
        set key [expr {$x eq "" ? {} : [list readings $x]}]
        if {$i} {
            set cur {}
            if {[dict exists $res $run {*}$key samples $fig]} { set cur [dict get $res $run {*}$key samples $fig] }
            dict set res $run {*}$key samples $fig [concat $cur [list $val]]
        } else {
            dict set res $run {*}$key figures $fig $val
        }
    }
    return $res
}

# One item alone just past a limit: for every table, row, run, TC reading, MC sample and term of
# the verdict (min, max, -max of an abs row, the floor, a NaN), the item just past and every other
# item at the limit (or inside it) fails, naming the row, the run, the reading and the sample; the
# same item at the limit passes. And a run-qualified unmet entry: a row listed at one run fails
# at another run alone, and is unmet at its own.
test spec-one-item-alone-past-its-limit {
    set n 0
    dict for {tn t} $::sp_tables {
        set inside [dict map {name r} [dict get $t rows] {sp_inside $r}]
        foreach it [sp_items $t] {
            lassign $it name run x i
            set r [dict get $t rows $name]
            set past [expr {[::wuchop::util::dget $r class binding] eq "stretch" ? "miss" : "FAIL"}]
            set terms {}
            if {[dict exists $r min]} { lappend terms min [dict get $r min] [::wuchop::spec::next_after [dict get $r min] -1] $past }
            if {[dict exists $r max]} {
                lappend terms max [dict get $r max] [::wuchop::spec::next_after [dict get $r max] 1] $past
                if {[::wuchop::util::dget $r abs 0]} { lappend terms -max [expr {-[dict get $r max]}] [::wuchop::spec::next_after [expr {-[dict get $r max]}] -1] $past }
            }
            if {[dict exists $r floor]} { lappend terms floor [dict get $r floor] [::wuchop::spec::next_after [dict get $r floor] -1] FAIL }
            lappend terms finite [sp_inside $r] NaN FAIL
            foreach {term at beyond want} $terms {
                # the rest at the limit of this term (inside for the floor and NaN terms)
                set rest [expr {$term in {min max -max} ? [dict replace $inside $name $at] : $inside}]
                set lines [::wuchop::spec::check $t [sp_shaped $t $rest $it $beyond] {}]
                set bad [lmap l $lines {expr {[dict get $l status] ni {pass} ? [list [dict get $l row] [dict get $l run] [dict get $l status]] : [continue]}}]
                expect {$bad eq [list [list $name $run $want]]} "$tn/$name $run [string trim "$x [expr {$i ? "sample $i" : ""}]"] alone at $beyond ($term): $want there and nowhere else (got $bad)"
                set l [lsearch -inline -regexp $lines "row $name run $run "]
                set l [lindex [lmap l $lines {expr {[dict get $l row] eq $name && [dict get $l run] eq $run ? $l : [continue]}}] 0]
                set who [string trim "[expr {$x ne "" ? "reading $x" : ""}] [expr {$i ? "sample $i" : ""}]"]
                if {$who ne "" && [::wuchop::spec::finite $beyond]} {
                    expect {[dict get $l at] eq $who} "$tn/$name $run: the failing item is named ($who, got '[dict get $l at]': [dict get $l note])"
                }
                set lines [::wuchop::spec::check $t [sp_shaped $t $rest $it $at] {}]
                if {$term eq "floor"} {
                    # at the floor: no floor failure (a min above the floor may still fail it)
                    set st [lsort -unique [lmap l $lines {expr {[string match "*floor*" [dict get $l note]] ? "floor" : [continue]}}]]
                    expect {$st eq ""} "$tn/$name $run $x $i at its floor $at: no floor failure"
                } else {
                    set st [lsort -unique [lmap l $lines {dict get $l status}]]
                    expect {$st eq "pass"} "$tn/$name $run $x $i at $at ($term): every item passes (got $st)"
                }
                incr n
            }
        }
        # run-qualified unmet entries: listed at the row's first run
        foreach {name r} [dict get $t rows] {
            set runs [dict get $r runs]
            if {[llength $runs] < 2 || ![dict exists $r max] && ![dict exists $r min]} continue
            set k [expr {[dict exists $r max] ? "max" : "min"}]
            set beyond [::wuchop::spec::next_after [dict get $r $k] [expr {$k eq "max" ? 1 : -1}]]
            set want [expr {[::wuchop::util::dget $r class binding] eq "stretch" ? "miss" : "FAIL"}]
            set u [dict create $tn/$name [dict create kind row why planted runs [list [lindex $runs 0]] attempts {} best {}]]
            foreach other [lrange $runs 1 end] {
                set it [lsearch -inline -glob [sp_items $t] [list $name $other *]]
                set st [lmap l [::wuchop::spec::check $t [sp_shaped $t $inside $it $beyond] $u] {expr {[dict get $l row] eq $name && [dict get $l run] eq $other ? [dict get $l status] : [continue]}}]
                expect {$st eq $want} "$tn/$name listed @[lindex $runs 0], past at $other alone: $want (got $st)"
                incr n
            }
            set it [lsearch -inline -glob [sp_items $t] [list $name [lindex $runs 0] *]]
            set lines [::wuchop::spec::check $t [sp_shaped $t $inside $it $beyond] $u]
            set st [lmap l $lines {expr {[dict get $l row] eq $name && [dict get $l run] eq [lindex $runs 0] ? [dict get $l status] : [continue]}}]
            expect {$st eq [expr {$want eq "miss" ? "miss" : "unmet"}]} "$tn/$name listed @[lindex $runs 0], past there: unmet (got $st)"
            set lines [::wuchop::spec::check $t [sp_shaped $t $inside] $u]
            expect {[::wuchop::spec::met_listed $t $lines $u] eq $name} "$tn/$name listed @[lindex $runs 0] and passing there: met"
            incr n
        }
    }
    puts "spec: $n generated single-item cases"
    set ::sp_single $n
    expect {$n > 500} "$n single-item cases"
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
        "cell:nosuch reason"              "*:1: 'cell:nosuch' is not an item of the specification; expected one of cell:core cell:bias*"
        "view:lef"                        "*:1: 'view:lef' has no reason*"
        "ecg-lead/gain draws 4.6 uA"      "*:1: 'ecg-lead/gain': the reason types the figure '4.6 uA'*"
        "ecg-lead/gain sigma 2.8uV"       "*:1: 'ecg-lead/gain': the reason types the figure '2.8uV'*"
        "cell:clock waits on ISSUENO"     "*:1: 'cell:clock': the reason cites an issue number*"
        "  attempt 0123456 tried"         "*:1: an indented line before any entry*"
        "ecg-lead/gain r\n  best 40.6 dB" "*:1: 'ecg-lead/gain': a row out of reach carries three recorded attempts and its best figure; found 0 attempts*"
        "ecg-lead/gain r\n  tried x"      "*:2: 'tried': an indented line is `attempt COMMIT text` or `best VALUE UNIT`*"
        "ecg-lead/gain r\n  attempt zz x" "*:2: '*': expected `attempt COMMIT what was tried`*"
        "ecg-lead/gain r\n  attempt 0000000 x" "*:2: attempt 0000000: no such commit in this repository*"
        "ecg-lead/gain r\n  best forty dB" "*:2: 'best forty dB': expected `best VALUE UNIT`*"
        "view:lef r\n  attempt HEAD x\n  attempt HEAD y\n  attempt HEAD z\n  best 1 dB" "*'view:lef': only a row can stand out of reach*"
        "ecg-lead/gain r\n  attempt HEAD x\n  attempt HEAD y\n  attempt HEAD z\n  best 40.6 uV" "*'ecg-lead/gain': best 40.6 uV; expected the row's unit dB*"
    } {
        set text [string map [list HEAD $::sp_head ISSUENO [string cat iss "ue 26"]] $text]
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

# The shipped list holds every row of the ecg-lead table (none is measured yet) and every item of
# the specification that is not built; no ota1 or core row; an item that is built is not listed.
test spec-unmet-list-holds-everything-not-built {
    set u [::wuchop::spec::unmet [file join $::ROOT spec unmet.txt] $::sp_tables]
    # the ecg-lead rows: the gain and the supply current measured at the corner pairs (listed at the
    # Monte Carlo and after extraction only), the others not measured yet (listed at every run)
    foreach {name r} [dict get $::sp_tables ecg-lead rows] {
        expect {[dict exists $u ecg-lead/$name]} "ecg-lead/$name stands in spec/unmet.txt"
        set runs [dict get $u ecg-lead/$name runs]
        if {$name in {gain supply_current}} {
            expect {[lsort $runs] eq {mc post} && [string match "not measured at these runs*" [dict get $u ecg-lead/$name why]]} "ecg-lead/$name: held at mc and post only, reason given ($runs)"
        } else {
            expect {[string match "not measured*" [dict get $u ecg-lead/$name why]] && ![llength $runs]} "ecg-lead/$name: reason given, every run held"
        }
    }
    expect {![llength [lsearch -all -glob [dict keys $u] ota1/*]] && ![llength [lsearch -all -glob [dict keys $u] core/*]]} "no ota1 or core row listed"
    set kinds {}
    foreach key [dict keys $::wuchop::specification::items] {
        set b [::wuchop::specification::built $::ROOT $key]
        set held [dict get $::wuchop::specification::items $key held]
        # built and listed: only an item whose gate is a table with rows the list still holds
        set open [expr {[lindex $held 0] eq "table" && [llength [lsearch -all -glob [dict keys $u] [lindex $held 1]/*]]}]
        if {$b && $open} {
            expect {[dict exists $u $key] && [string match "built, not passing*" [dict get $u $key why]]} "$key: built, listed while its table's rows stand in the list"
        } else {
            expect {$b != [dict exists $u $key]} "$key: [expr {$b ? "built, not listed" : "not built, listed"}]"
        }
        if {!$b} { dict incr kinds [::wuchop::specification::kind $key] }
    }
    # the kinds the specification names and wuchop does not have yet
    foreach {k n} {cell 0 layout 8 view 4 fault 8 config 1 block 3} {
        expect {[::wuchop::util::dget $kinds $k 0] == $n} "$n unbuilt $k items listed (got [::wuchop::util::dget $kinds $k 0])"
    }
    set listing [::wuchop::spec::unmet_listing $u]
    expect {[regexp -line {^  cell \(1\):$} $listing] && [regexp -line {^  row \(8\):$} $listing] && [regexp -line "^  [dict size $u] entries$" $listing]} "printed grouped by kind with counts:\n$listing"
}

# Items: built when the evidence exists (planted in a copy of the repository's layout), passing
# when its gate passes. Neither built nor listed fails; built, listed and passing is "met";
# built, unlisted and failing fails; listed and unbuilt is unmet. Once for each kind of gate.
test spec-items-built-listed-met {
    set root [::wuchop::util::run_dir test-spec/items-root]
    set job [::wuchop::util::run_dir test-spec/items-job]
    ::wuchop::util::fresh_dir $root; ::wuchop::util::fresh_dir $job
    set all [dict keys $::wuchop::specification::items]
    set none [dict create]
    set listed [dict create]
    foreach k $all { dict set listed $k [dict create kind [::wuchop::specification::kind $k] why planted runs {} attempts {} best {}] }
    set v [::wuchop::spec::items_check $root $job $none {}]
    expect {[lsort -unique [lmap {k e} $v {dict get $e verdict}]] eq "unlisted"} "an empty root: every item unbuilt and, unlisted, failing"
    set v [::wuchop::spec::items_check $root $job $listed {}]
    expect {[lsort -unique [lmap {k e} $v {dict get $e verdict}]] eq "ok"} "an empty root, all listed: every item unmet (ok)"
    # a result gate: view:lef built (its writer planted) and its result pass / FAIL / absent
    set lef [file join $root [lindex [dict get $::wuchop::specification::items view:lef built] 0]]
    ::wuchop::util::write_atomic $lef "# planted\n"
    set rp [file join $job results items view-lef.tcl]
    foreach {status lst want} {pass 1 met pass 0 ok FAIL 1 ok FAIL 0 failing none 1 ok none 0 failing} {
        if {$status eq "none"} { file delete -force $rp } else { ::wuchop::util::write_atomic $rp "status $status\n" }
        set u [expr {$lst ? $listed : $none}]
        set e [dict get [::wuchop::spec::items_check $root $job $u {}] view:lef]
        expect {[dict get $e verdict] eq $want} "view:lef built, result $status, [expr {$lst ? "listed" : "unlisted"}]: [dict get $e verdict], expected $want ([dict get $e note])"
    }
    # a table gate: cell:core on the core's lines, all passing (met if listed), one failing
    foreach p [dict get $::wuchop::specification::items cell:core built] { ::wuchop::util::write_atomic [file join $root $p] "# planted\n" }
    set t [dict get $::sp_tables core]
    set pass [::wuchop::spec::check $t [sp_results $t [dict map {n r} [dict get $t rows] {sp_inside $r}]] {}]
    expect {[dict get [dict get [::wuchop::spec::items_check $root $job $listed [dict create core $pass]] cell:core] verdict] eq "met"} "cell:core built, its table passing, listed: met"
    expect {[dict get [dict get [::wuchop::spec::items_check $root $job $none [dict create core $pass]] cell:core] verdict] eq "ok"} "cell:core built, passing, unlisted: ok"
    set one [lreplace $pass 0 0 [dict replace [lindex $pass 0] status FAIL]]
    set e [dict get [::wuchop::spec::items_check $root $job $none [dict create core $one]] cell:core]
    expect {[dict get $e verdict] eq "failing" && [string match "core/[dict get [lindex $pass 0] row]/[dict get [lindex $pass 0] run] FAIL*" [dict get $e note]]} "one failing line of its table: failing, named ([dict get $e note])"
    # a rows gate: cell:bias on its rows alone (a failing row outside them does not touch it)
    foreach p [dict get $::wuchop::specification::items cell:bias built] { ::wuchop::util::write_atomic [file join $root $p] "# planted\n" }
    set other [lsearch -inline -not -regexp [lmap l $pass {dict get $l row}] {^(gm1|gm1_drift|bias_pm|powerup)$}]
    set i [lsearch -exact [lmap l $pass {dict get $l row}] $other]
    set e [dict get [::wuchop::spec::items_check $root $job $none [dict create core [lreplace $pass $i $i [dict replace [lindex $pass $i] status FAIL]]]] cell:bias]
    expect {[dict get $e verdict] eq "ok"} "cell:bias: a failing $other is not its gate"
    set i [lsearch -exact [lmap l $pass {dict get $l row}] bias_pm]
    set e [dict get [::wuchop::spec::items_check $root $job $none [dict create core [lreplace $pass $i $i [dict replace [lindex $pass $i] status FAIL]]]] cell:bias]
    expect {[dict get $e verdict] eq "failing"} "cell:bias: a failing bias_pm fails it"
    # a config gate: config:neural-lfp built with a good and a bad configuration
    foreach p [dict get $::wuchop::specification::items config:neural-lfp built] { ::wuchop::util::write_atomic [file join $root $p] "# planted\n" }
    ::wuchop::util::write_atomic [file join $root configs neural-lfp.cfg] [regsub -line {^chip\s+ecg-lead} [::wuchop::util::read_file [file join $::ROOT configs ecg-lead.cfg]] {chip neural-lfp}]
    set e [dict get [::wuchop::spec::items_check $root $job $listed {}] config:neural-lfp]
    expect {[dict get $e verdict] eq "met"} "config:neural-lfp built, reads, listed: met ([dict get $e note])"
    ::wuchop::util::write_atomic [file join $root configs neural-lfp.cfg] "chip neural-lfp\nnosuchkey 1\n"
    set e [dict get [::wuchop::spec::items_check $root $job $none {}] config:neural-lfp]
    expect {[dict get $e verdict] eq "failing" && [string match "*nosuchkey*" [dict get $e note]]} "a configuration that does not read: failing ([dict get $e note])"
}

# A row out of reach: its best figure must be the last run's; at a release only such rows may
# stand; once released (spec/release.txt) any other entry fails.
test spec-out-of-reach-best-and-release {
    set t [dict get $::sp_tables ota1]
    set r [dict get $t rows supply_current]
    set past [::wuchop::spec::next_after [dict get $r max] 1]
    set h $::sp_head
    set dir [::wuchop::util::run_dir test-spec/release]
    set tables $::sp_tables
    ::wuchop::util::write_atomic $dir/reach.txt "ota1/supply_current@tt analysis: planted\n  attempt $h one\n  attempt $h two\n  attempt $h three\n  best [::wuchop::spec::fmtv $past] uA\n"
    set u [::wuchop::spec::unmet $dir/reach.txt $tables]
    expect {[::wuchop::spec::out_of_reach [dict get $u ota1/supply_current]]} "three attempts and a best: out of reach"
    set res [sp_results $t [dict create supply_current [dict get $r max]]]
    dict set res tt figures supply_current $past
    set lines [dict create ota1 [::wuchop::spec::check $t $res $u]]
    expect {![llength [::wuchop::spec::best_errors $u $lines]]} "best = the run's figure: accepted"
    dict set res tt figures supply_current [::wuchop::spec::next_after [expr {$past * 1.01}] 1]
    set lines [dict create ota1 [::wuchop::spec::check $t $res $u]]
    expect {[string match "*best * is not the last run's*" [::wuchop::spec::best_errors $u $lines]]} "a best figure not the run's: refused"
    # the release step through the command line
    lassign [sh bin/wuchop release -unmet $dir/reach.txt -release $dir/release.txt] rc out
    expect {$rc == 0 && [file exists $dir/release.txt] && [string match "*commit *" [::wuchop::util::read_file $dir/release.txt]]} "only rows out of reach: release cut (got $rc: $out)"
    file delete -force $dir/release.txt
    lassign [sh bin/wuchop release -release $dir/release.txt] rc out
    expect {$rc == 1 && [string match "*release refused*holds * entries that are not rows out of reach*layout:ecg-lead*" $out] && ![file exists $dir/release.txt]} "the shipped list: release refused, nothing written (got $rc)"
    ::wuchop::util::write_atomic $dir/two.txt "[::wuchop::util::read_file $dir/reach.txt]ota1/dc_gain not measured\n"
    lassign [sh bin/wuchop release -unmet $dir/two.txt -release $dir/release.txt] rc out
    expect {$rc == 1 && [string match "*holds 1 of 2 entries*ota1/dc_gain*" $out]} "one plain entry beside a row out of reach: refused (got $rc: $out)"
}

# A limit read from the configuration or the sized design (@KEY): the value in the row's unit, the
# key kept beside it; an unknown key is refused naming the table and the row.
test spec-limits-read-from-configuration-and-design {
    set core [dict get $::sp_tables core rows]
    expect {[dict get $core pm min] == [dict get $::sp_cfg target.pm] && [dict get $core pm ref_min] eq "target.pm"} "pm min is target.pm: [dict get $core pm min]"
    expect {abs([dict get $core gm1 min] - [dict get $::sp_cfg sized.gm1] * 1e6) < 1e-9} "gm1 min in uS: [dict get $core gm1 min]"
    expect {abs([dict get $core noise max] - [dict get $::sp_cfg target.noise] * 1e9) < 1e-9} "noise max in nV/rtHz: [dict get $core noise max]"
    set dir [::wuchop::util::run_dir test-spec]
    set head "table {cell x title t}\nconditions {supply 1.8 load 1e-12 corners {tt {section tt temp 27}}}\n"
    ::wuchop::util::write_atomic $dir/ref.tcl "${head}row a {figure a unit uS min @sized.no_such runs tt reason r}\n"
    expect_error {::wuchop::spec::resolve [::wuchop::spec::load $dir/ref.tcl] $::sp_cfg} "*ref.tcl: row a: min @sized.no_such: the configuration and its sized design have no sized.no_such*"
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
    expect {$rc == 1 && [string match "*ota1/supply_current: met: remove it from the list*" $out]} \
        "listed but met: refused (got $rc: $out)"
    dict set res figures supply_current NaN
    ::wuchop::sim::write_result [file dirname $rp] tt $res
    lassign [sh bin/wuchop spec -run test-spec-cli -spec $spec -unmet $dir/unmet.txt] rc out
    expect {$rc == 1 && [string match "*not a finite number*" $out]} "NaN fails though listed (got $rc: $out)"
}

# Once a release is cut, an unmet entry fails the spec step unless it is a row out of reach whose
# best figure is the run's.
test spec-cli-after-a-release {
    set dir [::wuchop::util::run_dir test-spec-cli]
    set rp [::wuchop::sim::result_path $dir ota1 tt]
    set res [::wuchop::sim::read_result $rp]
    set spec $dir/spec/ota1.tcl
    set max [dict get [::wuchop::spec::load $spec] rows supply_current max]
    set past [::wuchop::spec::next_after $max 1]
    dict set res figures supply_current $past
    ::wuchop::sim::write_result [file dirname $rp] tt $res
    ::wuchop::util::write_atomic $dir/plain.txt "ota1/supply_current planted\n"
    ::wuchop::util::write_atomic $dir/release.txt "commit $::sp_head\n"
    set a [list -run test-spec-cli -spec $spec -release $dir/release.txt]
    lassign [sh bin/wuchop spec {*}$a -unmet $dir/plain.txt] rc out
    expect {$rc == 1 && [string match "*released (release.txt): a miss fails from the first release on: ota1/supply_current*" $out]} "released: a plain entry fails (got $rc: $out)"
    lassign [sh bin/wuchop spec -run test-spec-cli -spec $spec -unmet $dir/plain.txt -release $dir/none.txt] rc out
    expect {$rc == 0} "no release cut: the same entry is unmet (got $rc)"
    set h $::sp_head
    ::wuchop::util::write_atomic $dir/reach.txt "ota1/supply_current analysis: planted\n  attempt $h a\n  attempt $h b\n  attempt $h c\n  best [::wuchop::spec::fmtv $past] uA\n"
    lassign [sh bin/wuchop spec {*}$a -unmet $dir/reach.txt] rc out
    expect {$rc == 0 && [regexp -line {^supply_current +tt .* unmet$} $out]} "released: a row out of reach with the run's best stands (got $rc: $out)"
    ::wuchop::util::write_atomic $dir/reach.txt "ota1/supply_current analysis: planted\n  attempt $h a\n  attempt $h b\n  attempt $h c\n  best [::wuchop::spec::fmtv [expr {$past * 1.1}]] uA\n"
    lassign [sh bin/wuchop spec {*}$a -unmet $dir/reach.txt] rc out
    expect {$rc == 1 && [string match "*best * is not the last run's*" $out]} "a best figure not the run's fails (got $rc: $out)"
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
