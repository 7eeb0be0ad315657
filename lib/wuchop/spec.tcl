# wuchop::spec -- the specification table (spec/<cell>.tcl), the unmet list (spec/unmet.txt),
# and the checker that holds every measured figure (corners, MC, post-layout) against them.
namespace eval ::wuchop::spec {
    variable runs_known {tt ss ff mc post}
    # runs that must have results; post is checked when its results are present
    variable required {tt ss ff mc}
    variable row_keys {figure unit min max abs runs reason brief}
}

# load PATH -- the rows of table PATH, in order: a list {name dict name dict ...}. Every
# problem is reported at once, naming the file, row and key.
proc ::wuchop::spec::load {path} {
    variable runs_known; variable row_keys
    set text [::wuchop::util::read_file $path]
    set i [interp create -safe]
    foreach c [$i eval {info commands}] { $i hide $c }
    set ::wuchop::spec::_rows {}
    $i alias row ::wuchop::spec::_row
    $i alias unknown ::wuchop::spec::_unknown
    set rc [catch {$i invokehidden eval $text} err]
    interp delete $i
    if {$rc} { ::wuchop::util::die "$path: not a spec table: $err" SPEC }
    set errs {}; set seen {}
    foreach {name r} $::wuchop::spec::_rows {
        if {$name in $seen} { lappend errs "$path: row $name: given twice"; continue }
        lappend seen $name
        if {[catch {dict size $r}]} { lappend errs "$path: row $name: expected a dict of keys {$row_keys}"; continue }
        foreach k [dict keys $r] {
            if {$k ni $row_keys} { lappend errs "$path: row $name: unknown key '$k'; expected one of {$row_keys}" }
        }
        foreach k {figure unit runs reason} {
            if {![dict exists $r $k] || [string trim [dict get $r $k]] eq ""} {
                lappend errs "$path: row $name: key $k missing; every row needs figure, unit, runs, reason"
            }
        }
        if {![dict exists $r min] && ![dict exists $r max]} {
            lappend errs "$path: row $name: no limit; expected min, max or both"
        }
        foreach k {min max} {
            if {[dict exists $r $k] && ![string is double -strict [dict get $r $k]]} {
                lappend errs "$path: row $name: $k '[dict get $r $k]' is not a number"
            }
        }
        if {[dict exists $r runs]} {
            foreach run [dict get $r runs] {
                if {$run ni $runs_known} { lappend errs "$path: row $name: run '$run' unknown; expected some of {$runs_known}" }
            }
        }
    }
    if {![llength $seen] && ![llength $errs]} { lappend errs "$path: no rows" }
    if {[llength $errs]} { ::wuchop::util::die [join $errs \n] SPEC }
    return $::wuchop::spec::_rows
}

proc ::wuchop::spec::_row {args} {
    if {[llength $args] != 2} { error "row: expected `row NAME {key value ...}`, got: row $args" }
    lappend ::wuchop::spec::_rows {*}$args
    return
}
proc ::wuchop::spec::_unknown {args} { error "unknown command '[lindex $args 0]' (only `row` is allowed)" }

# unmet PATH ROWS -- dict row -> reason of the unmet list (one `ROW reason...` a line, # comments);
# a missing file is an empty list; a row not in ROWS or without a reason is an error.
proc ::wuchop::spec::unmet {path rows} {
    set u [dict create]
    if {![file exists $path]} { return $u }
    set n 0; set errs {}
    foreach line [split [::wuchop::util::read_file $path] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set name [lindex [split $line] 0]
        set why [string trim [string range $line [string length $name] end]]
        if {![dict exists $rows $name]} { lappend errs "$path:$n: row '$name' is not in the spec table" }
        if {$why eq ""} { lappend errs "$path:$n: row '$name' has no reason; expected `ROW reason`" }
        dict set u $name $why
    }
    if {[llength $errs]} { ::wuchop::util::die [join $errs \n] SPEC }
    return $u
}

# results JOBDIR CELL -- dict run -> result dict of the results files of CELL present in JOBDIR.
proc ::wuchop::spec::results {jobdir cell} {
    variable runs_known
    set res [dict create]
    foreach run $runs_known {
        set p [::wuchop::sim::result_path $jobdir $cell $run]
        if {[file exists $p]} { dict set res $run [::wuchop::sim::read_result $p] }
    }
    return $res
}

# same_config RDIR RESULTS CFG CFGPATH -- error unless every result in RESULTS (dict run ->
# result) was made with configuration CFG (not a stale run with other sizes).
proc ::wuchop::spec::same_config {rdir results cfg cfgpath} {
    dict for {run r} $results {
        if {![dict exists $r config]} continue
        set rc [dict get $r config]
        foreach k [dict keys $cfg] {
            if {![dict exists $rc $k] || [dict get $rc $k] ne [dict get $cfg $k]} {
                set was [expr {[dict exists $rc $k] ? [dict get $rc $k] : "none"}]
                ::wuchop::util::die "$rdir: results of run $run were made with $k = $was, the configuration\
                    $cfgpath has [dict get $cfg $k]; expected results of this configuration\
                    (rerun `wuchop sim`)" SPEC
            }
        }
    }
}

# check ROWS RESULTS UNMET -- the table lines: dicts {row run value unit limit margin pct status};
# status is pass, FAIL, unmet (failing but listed unmet) or missing (no result: a failure).
proc ::wuchop::spec::check {rows results unmet} {
    variable required
    set lines {}
    foreach {name r} $rows {
        foreach run [dict get $r runs] {
            set l [dict create row $name run $run unit [dict get $r unit] value "" limit [limit_text $r] margin "" pct ""]
            if {![dict exists $results $run]} {
                if {$run ni $required} continue
                dict set l status missing
                if {[dict exists $unmet $name]} { dict set l status unmet }
                lappend lines $l; continue
            }
            set figs [dict get $results $run figures]
            if {![dict exists $figs [dict get $r figure]]} {
                dict set l status missing
                if {[dict exists $unmet $name]} { dict set l status unmet }
                lappend lines $l; continue
            }
            set v [dict get $figs [dict get $r figure]]
            set x [expr {[dict exists $r abs] && [dict get $r abs] ? abs($v) : $v}]
            set margin ""; set pct ""
            foreach {k sgn} {min 1 max -1} {
                if {![dict exists $r $k]} continue
                set lim [dict get $r $k]
                set m [expr {$sgn * ($x - $lim)}]
                set p [expr {$lim == 0 ? 0.0 : 100.0 * $m / abs($lim)}]
                if {$margin eq "" || $m < $margin} { set margin $m; set pct $p }
            }
            dict set l value $v
            dict set l margin $margin
            dict set l pct $pct
            dict set l status [expr {$margin >= 0 ? "pass" : ([dict exists $unmet $name] ? "unmet" : "FAIL")}]
            lappend lines $l
        }
    }
    return $lines
}

proc ::wuchop::spec::limit_text {r} {
    set a [expr {[dict exists $r abs] && [dict get $r abs] ? "|x| " : ""}]
    if {[dict exists $r min] && [dict exists $r max]} { return "[dict get $r min]..[dict get $r max]" }
    if {[dict exists $r min]} { return ">= [dict get $r min]" }
    return "${a}<= [dict get $r max]"
}

# table LINES -- the printed table.
proc ::wuchop::spec::table {lines} {
    set fmt "%-15s %-5s %11s %-8s %-11s %-18s %8s  %s"
    set t [format $fmt row run value unit limit margin margin% status]\n
    foreach l $lines {
        set v [dict get $l value]; set m [dict get $l margin]; set p [dict get $l pct]
        append t [format $fmt [dict get $l row] [dict get $l run] \
            [expr {$v eq "" ? "-" : [format %.4g $v]}] [dict get $l unit] [dict get $l limit] \
            [expr {$m eq "" ? "-" : "[format %+.4g $m] [dict get $l unit]"}] [expr {$p eq "" ? "-" : [format %+.1f%% $p]}] \
            [dict get $l status]] \n
    }
    return $t
}

# summary ROWS LINES -- the CACE-style summary (markdown): a line a row with its limits, the
# lowest, typical (tt) and highest value over every run it names, and one status.
proc ::wuchop::spec::summary {rows lines} {
    set t "| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach {name r} $rows {
        set mine [lmap l $lines {expr {[dict get $l row] eq $name ? $l : [continue]}}]
        set vals [lmap l $mine {expr {[dict get $l value] eq "" ? [continue] : [dict get $l value]}}]
        set typ [lmap l $mine {expr {[dict get $l run] eq "tt" && [dict get $l value] ne "" ? [dict get $l value] : [continue]}}]
        set stats [lsort -unique [lmap l $mine {dict get $l status}]]
        set status [expr {"FAIL" in $stats || "missing" in $stats ? "Fail" : ("unmet" in $stats ? "Unmet" : "Pass")}]
        set u [dict get $r unit]
        set a [expr {[dict exists $r abs] && [dict get $r abs] ? "abs " : ""}]
        append t "| $name ($u) | ngspice | [join [dict get $r runs] {, }] |\
            [expr {[dict exists $r min] ? [dict get $r min] : "-"}] |\
            [expr {[llength $vals] ? [format %.4g [tcl::mathfunc::min {*}$vals]] : "-"}] | - |\
            [expr {[llength $typ] ? [format %.4g [lindex $typ 0]] : "-"}] |\
            [expr {[dict exists $r max] ? "$a[dict get $r max]" : "-"}] |\
            [expr {[llength $vals] ? [format %.4g [tcl::mathfunc::max {*}$vals]] : "-"}] | $status |\n"
    }
    return $t
}

# spec: wuchop spec ?-config C? ?-run JOB? ?-spec spec/ota1.tcl? ?-unmet spec/unmet.txt?
# Holds build/JOB/results/*.tcl against the table; prints the table and the unmet list; fails
# (exit 1) when a row fails or a required result is missing, unless the row is listed unmet.
proc ::wuchop::cli::spec {opts} {
    set cfg [::wuchop::config::load [dict get $opts -config]]
    set dir [file dirname [job $opts $cfg sim]]
    set root [::wuchop::util::root]
    set sp [expr {[dict exists $opts -spec] ? [dict get $opts -spec] : [file join $root spec ota1.tcl]}]
    set up [expr {[dict exists $opts -unmet] ? [dict get $opts -unmet] : [file join $root spec unmet.txt]}]
    set rows [::wuchop::spec::load $sp]
    set unmet [::wuchop::spec::unmet $up $rows]
    set results [::wuchop::spec::results $dir ota1]
    set rdir [file join $dir results ota1]
    if {![dict size $results]} {
        puts "spec: no results in $rdir: run `wuchop sim -config [dict get $opts -config] -run [dict get $opts -run]` first"
    }
    ::wuchop::spec::same_config $rdir $results $cfg [dict get $opts -config]
    set lines [::wuchop::spec::check $rows $results $unmet]
    puts "spec [file tail $sp] on $rdir ([dict get $cfg chip], [::wuchop::schema::fmt [dict get $cfg supply] V], the brief's binding rows are at 1.8 V;\
        runs: [join [dict keys $results] { }])"
    puts -nonewline [::wuchop::spec::table $lines]
    ::wuchop::util::write_atomic [file join $dir results summary.md] [::wuchop::spec::summary $rows $lines]
    set briefs {}
    foreach {name r} $rows { if {[dict exists $r brief]} { lappend briefs "  $name: [dict get $r brief]" } }
    if {[llength $briefs]} { puts "brief figures these rows serve:\n[join $briefs \n]" }
    puts "unmet list ([file tail $up]): [expr {[dict size $unmet] ? "[dict size $unmet] rows" : "empty"}]"
    dict for {k v} $unmet { puts "  $k: $v" }
    set bad [lmap l $lines {expr {[dict get $l status] in {FAIL missing} ? "[dict get $l row]/[dict get $l run]" : [continue]}}]
    set nu [llength [lmap l $lines {expr {[dict get $l status] eq "unmet" ? 1 : [continue]}}]]
    puts "[llength $lines] checks: [expr {[llength $lines] - [llength $bad] - $nu}] pass, [llength $bad] fail, $nu unmet"
    if {[llength $bad]} { ::wuchop::util::die "failing rows: [join $bad {, }]" SPEC }
}
