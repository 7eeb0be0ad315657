# wuchop::spec -- the specification tables (spec/<table>.tcl), the unmet list (spec/unmet.txt),
# and the checker that holds every measured figure (corners, MC, post-layout, layout) against them.
#
# A table is read in an empty safe interpreter; it may say only
#   table      {cell CELL title TEXT ?chip CHIP?}
#                                       the cell whose results it holds (build/JOB/results/CELL/);
#                                       chip: the chip whose own table it is (the configuration's
#                                       `spec` key names it)
#   conditions {supply V load F corners {RUN {section S temp C ?res R cap C? ?tc READINGS? ?why TEXT?} ...}
#               mc {section S temp C runs N seed N} post {section S temp C}}
#                                       what every run of the table is simulated at: a corner pair
#                                       (the MOS section S with the R and C corners res, cap), and
#                                       the TC readings its results are held at (the worse)
#   row NAME   {key value ...}          one row (keys in `row_keys`, meanings below)
# Row keys:
#   figure   the result figure held against the limit (results/CELL/RUN.tcl, dict `figures`; in an
#            mc run a figure may instead be per sample, dict `samples`: every sample is held)
#   unit     unit of figure and limits
#   min/max  limits (either or both); abs 1 holds |figure| against max. A limit of a sub-block
#            table may name a value of the configuration or its sized design as @KEY (e.g.
#            @target.pm, @sized.gm1): it is read from there (SI, converted to the row's unit) when
#            the table is checked, so the target lives in one place
#   floor    physical lower bound: a value below it is a broken bench, never a pass (noise and
#            current rows must have one)
#   runs     runs the row applies to: tt ss ff (corners), mc, post (post-layout), layout (geometry)
#   class    binding (the default: gates) or stretch (measured and printed, gates nothing)
#   reason   one line of hand analysis for the limit
#   how      how the figure is (or will be) measured
#   serves   the specification's row (lib/wuchop/specification.tcl) a sub-block row serves
# The table of the specification's chip (spec/ecg-lead.tcl) holds the specification's rows
# exactly: its loader refuses a row whose limit, side, unit or class differs from the
# specification's figure (::wuchop::specification::rows), a missing row, a limit read from the
# configuration, and conditions other than the specification's. A limit never changes.
namespace eval ::wuchop::spec {
    variable runs_known {tt ss ff mc post layout}
    variable row_keys {figure unit min max abs floor runs class reason how serves ref_min ref_max}
    variable table_keys {cell title chip}
    variable classes {binding stretch}
    # units whose rows need a physical floor (current and noise rows)
    variable floor_units {uA nA mA nV/rtHz uV/rtHz}
    # keys a run's conditions may add to section and temp (and mc's runs, seed): res and cap, the R
    # and C corners of a corner pair (::wuchop::kit::rc_corners); tc, the TC readings of the kit
    # resistors its results are held at (::wuchop::kit::readings: the worse of them); why, the
    # reason the pair is the block's worst case
    variable run_keys {res cap tc why}
    # the configuration key that sets the bench load of a cell (checked against `conditions load`)
    variable cell_load {ota1 bench.cl}
    # the sub-block tables every chip is held against besides its own (spec/NAME.tcl)
    variable subblocks {ota1 core}
    # SI value of one of a row's unit (for limits read from the configuration or design, @KEY)
    variable unit_si {uS 1e-6 nS 1e-9 mS 1e-3 uA 1e-6 nA 1e-9 mA 1e-3 nV/rtHz 1e-9 uV/rtHz 1e-6
        uV 1e-6 mV 1e-3 V 1 dB 1 deg 1 % 1 Hz 1 kHz 1e3 MHz 1e6 pF 1e-12 fF 1e-15 mm2 1}
}

# is_ref V -- is limit V a reference @KEY to the configuration or the sized design?
proc ::wuchop::spec::is_ref {v} { return [regexp {^@[a-z][a-z0-9_.]*$} $v] }

# resolve T CFG -- table T with every @KEY limit replaced by CFG's value of KEY in the row's unit
# (the row keeps `ref_min`/`ref_max` naming the key); an error names the table, row and key.
proc ::wuchop::spec::resolve {t cfg} {
    variable unit_si
    set rows {}
    foreach {name r} [dict get $t rows] {
        foreach k {min max} {
            if {![dict exists $r $k] || ![is_ref [dict get $r $k]]} continue
            set key [string range [dict get $r $k] 1 end]
            if {![dict exists $cfg $key]} {
                ::wuchop::util::die "[dict get $t path]: row $name: $k [dict get $r $k]: the configuration and its sized design have no $key" SPEC
            }
            set u [dict get $r unit]
            if {![dict exists $unit_si $u]} { ::wuchop::util::die "[dict get $t path]: row $name: unit $u cannot take a limit from @$key; expected one of [dict keys $unit_si]" SPEC }
            dict set r ref_$k $key
            dict set r $k [expr {[dict get $cfg $key] / [dict get $unit_si $u]}]
        }
        lappend rows $name $r
    }
    dict set t rows $rows
    return $t
}

# ---------------------------------------------------------------------------- tables

# load PATH -- the table in PATH as a dict: name (file root), path, table {cell title},
# conditions, rows {name dict name dict ...} in order. Every problem is reported at once,
# naming the file, the row and the key.
proc ::wuchop::spec::load {path} {
    variable runs_known; variable row_keys; variable table_keys; variable classes
    variable floor_units
    set text [::wuchop::util::read_file $path]
    set i [interp create -safe]
    foreach c [$i eval {info commands}] { $i hide $c }
    set ::wuchop::spec::_t [dict create rows {} table {} conditions {}]
    foreach c {row table conditions} { $i alias $c ::wuchop::spec::_$c }
    $i alias unknown ::wuchop::spec::_unknown
    set rc [catch {$i invokehidden eval $text} err]
    interp delete $i
    if {$rc} { ::wuchop::util::die "$path: not a spec table: $err" SPEC }
    set t $::wuchop::spec::_t
    set errs {}
    # table
    if {[catch {dict size [dict get $t table]}] || ![dict exists $t table cell]} {
        lappend errs "$path: `table {cell CELL title TEXT}` missing; expected the cell whose results it holds"
    } else {
        foreach k [dict keys [dict get $t table]] {
            if {$k ni $table_keys} { lappend errs "$path: table: unknown key '$k'; expected one of {$table_keys}" }
        }
    }
    lappend errs {*}[conditions_errors $path [dict get $t conditions]]
    # rows
    set seen {}
    foreach {name r} [dict get $t rows] {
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
        foreach k {min max floor} {
            if {$k in {min max} && [dict exists $r $k] && [is_ref [dict get $r $k]]} continue
            if {[dict exists $r $k] && ![finite [dict get $r $k]]} {
                lappend errs "$path: row $name: $k '[dict get $r $k]' is not a finite number"
            }
        }
        if {[dict exists $r abs] && [dict get $r abs] ni {0 1}} {
            lappend errs "$path: row $name: abs '[dict get $r abs]'; expected 0 or 1"
        }
        if {[dict exists $r abs] && [dict get $r abs] && ([dict exists $r min] || ![dict exists $r max])} {
            lappend errs "$path: row $name: abs 1 holds |figure| against max; expected max and no min"
        }
        if {[dict exists $r class] && [dict get $r class] ni $classes} {
            lappend errs "$path: row $name: class '[dict get $r class]'; expected one of {$classes}"
        }
        if {[dict exists $r unit] && [dict get $r unit] in $floor_units && ![dict exists $r floor]} {
            lappend errs "$path: row $name: a [dict get $r unit] row needs a physical floor (key floor):\
                a zero noise or current is a broken bench, not a pass"
        }
        if {[dict exists $r runs]} {
            foreach run [dict get $r runs] {
                if {$run ni $runs_known && ![dict exists [dict get $t conditions] corners $run]} { lappend errs "$path: row $name: run '$run' unknown; expected some of {$runs_known}" } \
                elseif {$run ne "layout" && ![dict exists [run_conditions [dict get $t conditions] $run] section]} {
                    lappend errs "$path: row $name: run '$run' has no conditions; declare it in `conditions`"
                }
            }
        }
        if {[dict exists $r serves] && ![dict exists $::wuchop::specification::rows [dict get $r serves]]} {
            lappend errs "$path: row $name: serves '[dict get $r serves]'; expected a row of the specification: [join [dict keys $::wuchop::specification::rows] { }]"
        }
    }
    if {![llength $seen] && ![llength $errs]} { lappend errs "$path: no rows" }
    set t [dict merge $t [dict create name [table_name $path] path $path]]
    if {[::wuchop::specification::is_table $t] && ![catch {::wuchop::specification::table_errors $path $t} more]} {
        lappend errs {*}$more
    }
    if {[llength $errs]} { ::wuchop::util::die [join $errs \n] SPEC }
    return $t
}

proc ::wuchop::spec::_row {args} {
    if {[llength $args] != 2} { error "row: expected `row NAME {key value ...}`, got: row $args" }
    dict lappend ::wuchop::spec::_t rows {*}$args
    return
}
proc ::wuchop::spec::_table {d} { dict set ::wuchop::spec::_t table $d; return }
proc ::wuchop::spec::_conditions {d} { dict set ::wuchop::spec::_t conditions $d; return }
proc ::wuchop::spec::_unknown {args} {
    error "unknown command '[lindex $args 0]' (only `table`, `conditions` and `row` are allowed)"
}

# text T -- table T written back as a table file (a derived copy for a test or a planted fault
# is written with it, never by hand).
proc ::wuchop::spec::text {t} {
    set s "# derived from [dict get $t path] (written by wuchop)\ntable [list [dict get $t table]]\n"
    append s "conditions [list [dict get $t conditions]]\n"
    foreach {name r} [dict get $t rows] { append s "row [list $name $r]\n" }
    return $s
}

# conditions_errors PATH C -- what is wrong with a table's `conditions` dict C.
proc ::wuchop::spec::conditions_errors {path c} {
    variable run_keys
    set errs {}
    if {[catch {dict size $c}] || ![dict size $c]} {
        return [list "$path: `conditions {supply V load F corners {...} mc {...} post {...}}` missing"]
    }
    foreach k [dict keys $c] {
        if {$k ni {supply load corners mc post powerup}} {
            lappend errs "$path: conditions: unknown key '$k'; expected supply load corners mc post powerup"
        }
    }
    # power-up: the supply ramps (s), the run's length (s) and the settling band (relative)
    if {[dict exists $c powerup]} {
        set pu [dict get $c powerup]
        set pk [lsort [dict keys $pu]]
        if {[catch {dict size $pu}] || [lsort [lmap k $pk {expr {$k in {band_v band_x} ? [continue] : $k}}]] ne {band ramps stop}
                || [llength [lmap k {band_v band_x} {expr {[dict exists $pu $k] && (![finite [dict get $pu $k]] || [dict get $pu $k] <= 0) ? $k : [continue]}}]]} {
            lappend errs "$path: conditions: powerup: expected {ramps {S ...} stop S band X ?band_v V? ?band_x V?}"
        } else {
            set rs [dict get $pu ramps]
            if {![llength $rs] || [llength [lmap x $rs {expr {[finite $x] && $x > 0 ? [continue] : $x}}]]} {
                lappend errs "$path: conditions: powerup: ramps '$rs'; expected positive times (s)"
            } elseif {![finite [dict get $pu stop]] || [dict get $pu stop] <= [tcl::mathfunc::max {*}$rs]} {
                lappend errs "$path: conditions: powerup: stop '[dict get $pu stop]'; expected a time (s) after the longest ramp"
            }
            if {![finite [dict get $pu band]] || [dict get $pu band] <= 0 || [dict get $pu band] > 0.1} {
                lappend errs "$path: conditions: powerup: band '[dict get $pu band]'; expected a fraction in (0, 0.1]"
            }
        }
    }
    foreach k {supply load} {
        if {![dict exists $c $k] || ![finite [dict get $c $k]] || [dict get $c $k] <= 0} {
            lappend errs "$path: conditions: $k missing or not a positive number (SI: V, F)"
        }
    }
    set runs {}
    if {[dict exists $c corners]} { dict for {run rc} [dict get $c corners] { lappend runs $run $rc } }
    foreach k {mc post} { if {[dict exists $c $k]} { lappend runs $k [dict get $c $k] } }
    foreach {run rc} $runs {
        set need [expr {$run eq "mc" ? {section temp runs seed} : {section temp}}]
        if {[catch {dict size $rc}]} { lappend errs "$path: conditions: run $run: expected a dict {$need ...}"; continue }
        foreach k [dict keys $rc] {
            if {$k ni [concat $need $run_keys]} { lappend errs "$path: conditions: run $run: unknown key '$k'; expected [join [concat $need $run_keys] { }]" }
        }
        foreach k $need {
            if {![dict exists $rc $k]} {
                lappend errs "$path: conditions: run $run: key $k missing"
            } elseif {$k ne "section" && ![finite [dict get $rc $k]]} {
                lappend errs "$path: conditions: run $run: $k '[dict get $rc $k]' is not a number"
            }
        }
        # a corner pair: the MOS section with the R and C corners of another (both or neither)
        if {[dict exists $rc res] != [dict exists $rc cap]} {
            lappend errs "$path: conditions: run $run: res and cap go together (the R and C corners of a corner pair)"
        }
        foreach k {res cap} {
            if {[dict exists $rc $k] && [dict get $rc $k] ni $::wuchop::kit::rc_corners} {
                lappend errs "$path: conditions: run $run: $k '[dict get $rc $k]'; expected one of [join $::wuchop::kit::rc_corners { }]"
            }
        }
        if {[dict exists $rc tc]} {
            set known [dict keys $::wuchop::kit::readings]
            if {![llength [dict get $rc tc]]} { lappend errs "$path: conditions: run $run: tc is empty; expected some of [join $known { }]" }
            foreach x [dict get $rc tc] {
                if {$x ni $known} { lappend errs "$path: conditions: run $run: tc reading '$x'; expected some of [join $known { }]" }
            }
        }
    }
    return $errs
}

# table_name PATH -- the name of the table in PATH: its cell's folder for a cell's own table
# (cells/NAME/spec.tcl), else its file's root name (spec/NAME.tcl).
proc ::wuchop::spec::table_name {path} {
    if {[file tail $path] eq "spec.tcl" && [file tail [file dirname [file dirname $path]]] eq "cells"} {
        return [file tail [file dirname $path]]
    }
    return [file rootname [file tail $path]]
}

# path_of NAME -- the repository's table NAME: a cell's own (cells/NAME/spec.tcl), else spec/NAME.tcl.
proc ::wuchop::spec::path_of {name} {
    set c [file join $::wuchop::cells::dir $name spec.tcl]
    if {[file exists $c]} { return $c }
    return [file join [::wuchop::util::root] spec $name.tcl]
}

# named NAME -- the repository's table NAME (path_of), read once a process (benches, the sizer and
# the sweeps ask for their conditions often; a changed file needs a new process).
proc ::wuchop::spec::named {name} {
    variable named_read
    if {![info exists named_read] || ![dict exists $named_read $name]} {
        dict set named_read $name [load [path_of $name]]
    }
    return [dict get $named_read $name]
}

# run_conditions C RUN -- the conditions of RUN (tt ss ff from corners, mc, post), or {}.
proc ::wuchop::spec::run_conditions {c run} {
    if {[dict exists $c corners $run]} { return [dict get $c corners $run] }
    if {$run in {mc post} && [dict exists $c $run]} { return [dict get $c $run] }
    return {}
}

# finite V -- is V a finite number (not NaN, not infinite, not text)?
proc ::wuchop::spec::finite {v} {
    return [expr {[string is double -strict $v] && $v == $v && abs($v) < Inf}]
}

# next_after X DIR -- the nearest double above (DIR 1) or below (DIR -1) X: the least step past
# a limit.
proc ::wuchop::spec::next_after {x dir} {
    set x [expr {double($x)}]
    set d [expr {$x == 0 ? 4.9406564584124654e-324 : abs($x) * 2.220446049250313e-16}]
    while {$x + $dir * $d == $x} { set d [expr {$d * 2}] }
    while {$x + $dir * $d / 2.0 != $x} { set d [expr {$d / 2.0}] }
    return [expr {$x + $dir * $d}]
}

# ---------------------------------------------------------------------------- unmet list

# unmet PATH TABLES -- the unmet list: dict KEY -> {kind K why REASON runs RUNS attempts
# {{COMMIT TEXT} ...} best {VALUE UNIT} line N}. A line is one entry, `KEY reason...` (# starts a
# comment):
#   TABLE/ROW or TABLE/ROW@RUN,RUN   a row of a spec table (kind row): RUNS the runs the entry
#                                    holds ({}: every run of the row), so a row failing at a run
#                                    its entry does not name still fails
#   KIND:NAME                        an item the specification names (::wuchop::specification::
#                                    items: cell, layout, view, fault, config, model, block)
# A row that analysis and three recorded attempts show out of reach carries them on indented
# lines below its entry: `attempt COMMIT what was tried` (a commit of this repository, three at
# least) and `best VALUE UNIT` (its best figure, which must be the last run's). A reason types no
# figure (numbers come from the run) and no issue number. A missing file is an empty list; an
# entry for a row or item that does not exist, a run the row does not have, an entry without a
# reason, or a line of another form is an error naming the file and line.
proc ::wuchop::spec::unmet {path tables} {
    set u [dict create]
    if {![file exists $path]} { return $u }
    set n 0; set errs {}; set last ""
    foreach raw [split [::wuchop::util::read_file $path] \n] {
        incr n
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set word [lindex [split $line] 0]
        set rest [string trim [string range $line [string length $word] end]]
        if {[string is space [string index $raw 0]]} {
            # a continuation: an attempt or the best figure of the entry above
            if {$last eq ""} { lappend errs "$path:$n: an indented line before any entry; expected `KEY reason`"; continue }
            switch -- $word {
                attempt {
                    set c [lindex [split $rest] 0]
                    set what [string trim [string range $rest [string length $c] end]]
                    if {![regexp {^[0-9a-f]{7,40}$} $c] || $what eq ""} {
                        lappend errs "$path:$n: '$line': expected `attempt COMMIT what was tried` (a commit of this repository)"
                    } elseif {![commit_exists $c]} {
                        lappend errs "$path:$n: attempt $c: no such commit in this repository; an attempt is recorded in git"
                    } else { dict set u $last attempts [linsert [dict get $u $last attempts] end [list $c $what]] }
                }
                best {
                    if {[llength $rest] != 2 || ![finite [lindex $rest 0]]} {
                        lappend errs "$path:$n: '$line': expected `best VALUE UNIT`"
                    } else { dict set u $last best $rest }
                }
                default { lappend errs "$path:$n: '$word': an indented line is `attempt COMMIT text` or `best VALUE UNIT`" }
            }
            continue
        }
        set kind [::wuchop::specification::kind $word]
        set runs {}
        set key $word
        if {$kind ne "row"} {
            if {![dict exists $::wuchop::specification::items $word]} {
                set same [lsearch -all -inline -glob [dict keys $::wuchop::specification::items] $kind:*]
                lappend errs "$path:$n: '$word' is not an item of the specification; expected one of\
                    [expr {[llength $same] ? [join $same { }] : [join [dict keys $::wuchop::specification::items] { }]}]"
            }
        } else {
            if {[regexp {^([^@]+)@(.*)$} $word -> key rl]} { set runs [split $rl ,] }
            lassign [split $key /] tn rn
            if {[llength [split $key /]] != 2} {
                lappend errs "$path:$n: '$word': expected TABLE/ROW, TABLE/ROW@RUN,RUN (e.g. ota1/noise_10, core/gm1@ss,ff) or KIND:NAME (e.g. cell:chopper)"
            } elseif {![dict exists $tables $tn]} {
                lappend errs "$path:$n: table '$tn' is not checked here; expected one of {[dict keys $tables]}"
            } elseif {![dict exists [dict get $tables $tn rows] $rn]} {
                lappend errs "$path:$n: row '$rn' is not in the spec table [dict get $tables $tn path]"
            } else {
                set have [dict get $tables $tn rows $rn runs]
                foreach r $runs {
                    if {$r ni $have} { lappend errs "$path:$n: '$word': row $rn has no run '$r'; expected some of {$have}" }
                }
                if {[string match *@* $word] && ![llength $runs]} { lappend errs "$path:$n: '$word': no run after @" }
            }
        }
        if {$rest eq ""} { lappend errs "$path:$n: '$key' has no reason; expected `KEY reason`" }
        lappend errs {*}[lmap e [reason_errors $rest] {string cat "$path:$n: '$key': " $e}]
        if {[dict exists $u $key]} { lappend errs "$path:$n: '$key' listed twice" }
        dict set u $key [dict create kind $kind why $rest runs $runs attempts {} best {} line $n]
        set last $key
    }
    dict for {key e} $u {
        if {![llength [dict get $e attempts]] && ![llength [dict get $e best]]} continue
        set n [dict get $e line]
        if {[dict get $e kind] ne "row"} {
            lappend errs "$path:$n: '$key': only a row can stand out of reach (attempts and a best figure); an item is built or listed"
        } elseif {[llength [dict get $e attempts]] < 3 || ![llength [dict get $e best]]} {
            lappend errs "$path:$n: '$key': a row out of reach carries three recorded attempts and its best figure;\
                found [llength [dict get $e attempts]] attempts[expr {[llength [dict get $e best]] ? "" : " and no best"}]"
        } elseif {[lindex [dict get $e best] 1] ne [dict get $tables [lindex [split $key /] 0] rows [lindex [split $key /] 1] unit]} {
            lappend errs "$path:$n: '$key': best [dict get $e best]; expected the row's unit [dict get $tables [lindex [split $key /] 0] rows [lindex [split $key /] 1] unit]"
        }
    }
    if {[llength $errs]} { ::wuchop::util::die [join $errs \n] SPEC }
    return $u
}

# reason_errors TEXT -- what an unmet entry's reason may not say: a typed figure (a number with a
# unit: numbers come from the last run) or an issue number (history lives in git log).
proc ::wuchop::spec::reason_errors {text} {
    variable unit_si
    set errs {}
    set units [join [lmap u [concat [dict keys $unit_si] {s ms us ns ohm kohm Mohm Gohm um nm mm V A}] {regsub -all {[/.]} $u {\\&}}] |]
    if {[regexp -nocase "(^|\[^A-Za-z0-9_.\])(\[-+\]?\[0-9\]\[0-9.\]*(e\[-+\]?\[0-9\]+)?\\s*($units))(\$|\[^A-Za-z0-9_/\])" $text -> - fig]} {
        lappend errs "the reason types the figure '[string trim $fig]'; numbers come from the last run (print them there) or are dropped"
    }
    if {[regexp -nocase {\missues?\s*#?\s*[0-9]} $text m]} {
        lappend errs "the reason cites an issue number; say what is missing and why (history lives in git log)"
    }
    return $errs
}

# commit_exists C -- is C a commit of the repository wuchop runs from?
proc ::wuchop::spec::commit_exists {c} {
    return [expr {![catch {exec git -C [::wuchop::util::root] cat-file -e $c^{commit} 2>@1}]}]
}

# out_of_reach E -- is unmet entry E a row that analysis and three recorded attempts show out of
# reach (the only entry that may stand at a release)?
proc ::wuchop::spec::out_of_reach {e} {
    return [expr {[dict get $e kind] eq "row" && [llength [dict get $e attempts]] >= 3 && [llength [dict get $e best]] == 2}]
}

# unmet_path ?OPTS? -- the unmet list a step reads: -unmet, else spec/unmet.txt.
proc ::wuchop::spec::unmet_path {{opts {}}} {
    return [::wuchop::util::dget $opts -unmet [file join [::wuchop::util::root] spec unmet.txt]]
}

# listed UNMET KEY RUN -- does the unmet list UNMET hold row KEY (TABLE/ROW) at RUN?
proc ::wuchop::spec::listed {unmet key run} {
    if {![dict exists $unmet $key]} { return 0 }
    set runs [dict get $unmet $key runs]
    return [expr {![llength $runs] || $run in $runs}]
}

# unmet_text KEY ENTRY -- an entry of the unmet list as printed: KEY(@RUNS): reason, with its
# attempts and best figure when it stands out of reach.
proc ::wuchop::spec::unmet_text {key e} {
    set runs [::wuchop::util::dget $e runs {}]
    set s "$key[expr {[llength $runs] ? "@[join $runs ,]" : ""}]: [dict get $e why]"
    foreach a [::wuchop::util::dget $e attempts {}] { append s "\n      attempt [lindex $a 0]: [lindex $a 1]" }
    if {[llength [::wuchop::util::dget $e best {}]]} { append s "\n      best [join [dict get $e best] { }]" }
    return $s
}

# unmet_listing UNMET -- the unmet list as CI prints it: grouped by kind (rows first, then the
# items in ::wuchop::specification::kinds order), each group with its count, and the total.
proc ::wuchop::spec::unmet_listing {unmet} {
    if {![dict size $unmet]} { return "  (empty)\n" }
    set out ""
    foreach k $::wuchop::specification::kinds {
        set mine [dict filter $unmet script {key e} {expr {[dict get $e kind] eq $k}}]
        if {![dict size $mine]} continue
        append out "  $k ([dict size $mine]):\n"
        dict for {key e} $mine { append out "    [unmet_text $key $e]\n" }
    }
    append out "  [dict size $unmet] entries\n"
    return $out
}

# ---------------------------------------------------------------------------- results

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

# fingerprint PATH -- sha256 of the text of PATH without Magic's timestamp lines (a layout
# written again from the same sizes is the same layout).
proc ::wuchop::spec::fingerprint {path} {
    package require sha256
    set t [regsub -all -line {^timestamp .*$} [::wuchop::util::read_file $path] ""]
    return [::sha2::sha256 -hex -- $t]
}

# stale RES RUN CFG JOBDIR CONDITIONS -- why result RES of RUN does not describe the present
# design ("" when it does): made from another configuration, at other conditions than the table
# declares, or (post, layout) from a layout or extraction that has changed since.
proc ::wuchop::spec::stale {res run cfg jobdir cond} {
    if {[dict exists $res config]} {
        set rc [dict get $res config]
        foreach k [dict keys $cfg] {
            if {![dict exists $rc $k] || [dict get $rc $k] ne [dict get $cfg $k]} {
                set was [expr {[dict exists $rc $k] ? [dict get $rc $k] : "none"}]
                return "made with $k = $was, the configuration has [dict get $cfg $k]"
            }
        }
    } else {
        return "the result does not say which configuration made it"
    }
    set want [run_conditions $cond $run]
    foreach {k rk} {section section temp temp_C res res cap cap tc tc} {
        set w [::wuchop::util::dget $want $k ""]
        if {$w eq "" && $k ni {res cap tc}} continue
        if {[::wuchop::util::dget $res $rk ""] ne $w} {
            return "ran with $k '[::wuchop::util::dget $res $rk none]', the table declares '[expr {$w eq "" ? "none" : $w}]'"
        }
    }
    # an MC's count and seed (a result that records them: the core's)
    foreach {k rk} {runs mc_runs seed mc_seed} {
        if {[dict exists $want $k] && [dict exists $res $rk] && [dict get $res $rk] != [dict get $want $k]} {
            return "ran $k [dict get $res $rk], the table declares [dict get $want $k]"
        }
    }
    # the power-up the run made (the table's, unless planted)
    if {[dict exists $cond powerup] && [dict exists $res powerup] && [dict get $res powerup] ne [dict get $cond powerup]} {
        return "its power-up ran {[dict get $res powerup]}, the table declares {[dict get $cond powerup]}"
    }
    if {$run eq "post"} {
        foreach k {netlist netlist_sha mag mag_sha} {
            if {![dict exists $res $k]} { return "the result does not record its $k" }
        }
        set net [dict get $res netlist]
        if {![file exists $net]} { return "its netlist $net is gone" }
        if {[fingerprint $net] ne [dict get $res netlist_sha]} { return "its netlist $net changed since it ran" }
        set mag [file join $jobdir layout ota1.mag]
        if {![file exists $mag]} { return "no layout $mag" }
        if {[fingerprint $mag] ne [dict get $res mag_sha]} { return "the layout $mag changed since its extraction" }
    }
    return ""
}

# ---------------------------------------------------------------------------- the check

# verdict ROW V -- {status margin pct note} of value V against ROW: status pass, FAIL (past a
# limit, below the floor, or not a finite number) or miss (a stretch row past its limit).
proc ::wuchop::spec::verdict {r v} {
    if {![finite $v]} { return [list FAIL "" "" "figure '$v' is not a finite number (NaN or infinite): a broken bench"] }
    if {[dict exists $r floor] && $v < [dict get $r floor]} {
        return [list FAIL "" "" "below the physical floor [dict get $r floor] [dict get $r unit]: a broken bench, not a pass"]
    }
    set x [expr {[::wuchop::util::dget $r abs 0] ? abs($v) : $v}]
    set margin ""; set pct ""
    foreach {k sgn} {min 1 max -1} {
        if {![dict exists $r $k]} continue
        set lim [dict get $r $k]
        set m [expr {$sgn * ($x - $lim)}]
        set p [expr {$lim == 0 ? 0.0 : 100.0 * $m / abs($lim)}]
        if {$margin eq "" || $m < $margin} { set margin $m; set pct $p }
    }
    if {$margin >= 0} { return [list pass $margin $pct ""] }
    if {[::wuchop::util::dget $r class binding] eq "stretch"} { return [list miss $margin $pct "stretch row: printed, gates nothing"] }
    return [list FAIL $margin $pct ""]
}

# worst ROW VALUES -- {value status margin pct note} of the worst of VALUES against ROW: a hard
# failure (not finite, below the floor) first, then FAIL, miss and pass, each by least margin.
proc ::wuchop::spec::worst {r vals} {
    set best ""
    foreach v $vals {
        lassign [verdict $r $v] st m p note
        set rank [expr {$st eq "FAIL" ? ($m eq "" ? 0 : 1) : ($st eq "miss" ? 2 : 3)}]
        if {$best eq "" || $rank < [lindex $best 0] ||
            ($rank == [lindex $best 0] && $m ne "" && $m < [lindex $best 1])} {
            set best [list $rank $m [list $v $st $m $p $note]]
        }
    }
    return [lindex $best 2]
}

# check TABLE RESULTS UNMET ?STALE? -- the table lines: dicts {row run value unit limit margin pct
# status note}. status: pass; FAIL; miss (stretch, past its limit: gates nothing); missing (no
# result, no figure, or a stale result: a failure); unmet (a FAIL or missing of a row the unmet
# list holds). A value that is not finite or lies below the floor fails whatever the list says.
# STALE is a dict run -> reason for results that do not describe the present design.
proc ::wuchop::spec::check {t results unmet {stale {}}} {
    set lines {}
    set tn [dict get $t name]
    foreach {name r} [dict get $t rows] {
        foreach run [dict get $r runs] {
            set listed [listed $unmet $tn/$name $run]
            set l [dict create row $name run $run unit [dict get $r unit] value "" limit [limit_text $r] \
                margin "" pct "" note "" samples "" at ""]
            set fig [dict get $r figure]
            if {![dict exists $results $run]} {
                dict set l status missing; dict set l note "no result of run $run"
            } elseif {[dict exists $stale $run]} {
                dict set l status missing; dict set l note "stale result: [dict get $stale $run]"
            } else {
                set res [dict get $results $run]
                # every value held, each with its label: the TC reading and the sample it is
                set vals {}; set labels {}; set have 0
                set rd [readings $res]
                dict for {x f} $rd {
                    set at [expr {$x eq "" ? "" : "reading $x"}]
                    if {[dict exists $f figures $fig]} {
                        lappend vals [dict get $f figures $fig]; lappend labels $at; incr have
                    } elseif {[dict exists $f samples $fig]} {
                        set i 0
                        foreach v [dict get $f samples $fig] {
                            lappend vals $v; lappend labels [string trim "$at sample [incr i]"]
                        }
                        incr have
                        dict set l samples [llength [dict get $f samples $fig]]
                    }
                }
                if {$have != [dict size $rd]} { set vals {} }
                if {![llength $vals]} {
                    dict set l status missing; dict set l note "run $run reports no $fig"
                } else {
                    lassign [worst $r $vals] v st m p note
                    set at [lindex $labels [lsearch -exact $vals $v]]
                    dict set l value $v; dict set l margin $m; dict set l pct $p; dict set l status $st
                    dict set l at $at
                    set of ""
                    if {[dict get $l samples] ne ""} {
                        set of "of [llength $vals] samples[expr {[dict size $rd] > 1 ? " ([join [dict keys $rd] {, }])" : ""}]"
                    } elseif {[dict exists $res readings]} {
                        set of "of the TC readings ([join [lmap {x f} $rd {string cat $x " " [fmtv [dict get $f figures $fig]]}] {, }])"
                    }
                    if {$of ne ""} { set note [join [concat [list "worst $of: at $at"] [expr {$note eq "" ? {} : [list $note]}]] "; "] }
                    dict set l note $note
                    if {$st eq "FAIL" && $m eq ""} { dict set l hard 1 }
                }
            }
            if {$listed && [dict get $l status] in {FAIL missing} && ![dict exists $l hard]} { dict set l status unmet }
            lappend lines $l
        }
    }
    return $lines
}

# readings RES -- dict reading -> result of a run's result RES: its `readings` (one result a TC
# reading of the kit resistors, each with figures and second), or {"" RES} for a run with one.
proc ::wuchop::spec::readings {res} {
    if {[dict exists $res readings]} { return [dict get $res readings] }
    return [dict create "" $res]
}

# met_listed TABLE LINES UNMET -- rows of TABLE the unmet list holds that pass in every run it
# holds them at.
proc ::wuchop::spec::met_listed {t lines unmet} {
    set out {}
    set tn [dict get $t name]
    foreach {name r} [dict get $t rows] {
        if {![dict exists $unmet $tn/$name]} continue
        set st [lsort -unique [lmap l $lines {expr {[dict get $l row] eq $name && [listed $unmet $tn/$name [dict get $l run]] ? [dict get $l status] : [continue]}}]]
        if {$st eq "pass"} { lappend out $name }
    }
    return $out
}

proc ::wuchop::spec::limit_text {r} {
    set a [expr {[::wuchop::util::dget $r abs 0] ? "|x| " : ""}]
    set lo [expr {[dict exists $r min] ? [fmtv [dict get $r min]] : ""}]
    set hi [expr {[dict exists $r max] ? [fmtv [dict get $r max]] : ""}]
    if {$lo ne "" && $hi ne ""} { return "$lo..$hi" }
    if {$lo ne ""} { return ">= $lo" }
    return "${a}<= $hi"
}

# spec_text T NAME -- the specification's figure of row NAME of table T as a limit, for the
# specification's own table ("" for every other row).
proc ::wuchop::spec::spec_text {t name} {
    if {![::wuchop::specification::is_table $t] || ![dict exists $::wuchop::specification::rows $name]} { return "" }
    return [::wuchop::specification::figure_text $name]
}

# fmtv V -- a value as printed: 4 digits, "-" for none, the text itself when it is not finite
# (NaN may not enter an expr).
proc ::wuchop::spec::fmtv {v} {
    if {[string equal $v ""]} { return - }
    if {![finite $v]} { return $v }
    return [format %.4g $v]
}

# table T LINES -- the printed table, the specification's figure beside each limit of its rows.
proc ::wuchop::spec::table {t lines} {
    set fmt "%-15s %-6s %11s %-8s %-13s %-13s %-18s %8s  %s"
    set out [format $fmt row run value unit limit specification margin margin% status]\n
    foreach l $lines {
        set v [dict get $l value]; set m [dict get $l margin]; set p [dict get $l pct]
        set b [spec_text $t [dict get $l row]]
        set st [dict get $l status]
        if {[dict get $l note] ne ""} { append st " ([dict get $l note])" }
        append out [format $fmt [dict get $l row] [dict get $l run] \
            [fmtv $v] [dict get $l unit] [dict get $l limit] \
            [expr {$b eq "" ? "-" : $b}] \
            [expr {$m eq "" ? "-" : "[format %+.4g $m] [dict get $l unit]"}] [expr {$p eq "" ? "-" : [format %+.1f%% $p]}] \
            $st] \n
    }
    return $out
}

# summary T LINES -- the CACE-style summary (markdown): a line a row with its limits (marked
# where they are the specification's figure), the lowest, typical (tt) and highest value over every run it
# names, and one status.
proc ::wuchop::spec::summary {t lines} {
    set s "| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |\n"
    append s "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach {name r} [dict get $t rows] {
        set mine [lmap l $lines {expr {[dict get $l row] eq $name ? $l : [continue]}}]
        set vals {}; set typ {}
        foreach l $mine {
            set v [dict get $l value]
            if {![finite $v]} continue
            lappend vals $v
            if {[dict get $l run] eq "tt"} { lappend typ $v }
        }
        set stats [lsort -unique [lmap l $mine {dict get $l status}]]
        set status [expr {"FAIL" in $stats || "missing" in $stats ? "Fail" :
            ("unmet" in $stats ? "Unmet" : ("miss" in $stats ? "Miss (stretch)" : "Pass"))}]
        set u [dict get $r unit]
        set a [expr {[::wuchop::util::dget $r abs 0] ? "abs " : ""}]
        set cls [expr {[::wuchop::util::dget $r class binding] eq "stretch" ? ", stretch" : ""}]
        set lim {}
        set ours [expr {[spec_text $t $name] ne ""}]
        foreach {k pre} [list min "" max $a] {
            set x [expr {[dict exists $r $k] ? "$pre[fmtv [dict get $r $k]]" : "-"}]
            if {[dict exists $r ref_$k]} { append x " (@[dict get $r ref_$k])" }
            if {$ours && [dict exists $r $k]} { append x " (= specification)" }
            lappend lim $x
        }
        set tool [expr {[dict get $r runs] eq "layout" ? "magic" : "ngspice"}]
        append s "| $name ($u$cls) | $tool | [join [dict get $r runs] {, }] |\
            [lindex $lim 0] |\
            [expr {[llength $vals] ? [format %.4g [tcl::mathfunc::min {*}$vals]] : "-"}] | - |\
            [expr {[llength $typ] ? [format %.4g [lindex $typ 0]] : "-"}] |\
            [lindex $lim 1] |\
            [expr {[llength $vals] ? [format %.4g [tcl::mathfunc::max {*}$vals]] : "-"}] | $status |\n"
    }
    return $s
}

# ---------------------------------------------------------------------------- the step

# tables_of OPTS CFG -- the spec tables a run is held against: -spec PATH (one table), else the
# sub-block tables (`subblocks`), the tables of the chip's cells (cells/NAME/spec.tcl, configuration
# key cells) and the chip's own table (configuration key spec: spec/NAME.tcl).
proc ::wuchop::spec::tables_of {opts cfg} {
    variable subblocks
    set root [::wuchop::util::root]
    if {[dict exists $opts -spec]} { return [list [dict get $opts -spec]] }
    set cells [lmap c [::wuchop::util::dget $cfg cells {}] {
        set p [file join $::wuchop::cells::dir $c spec.tcl]
        expr {[file exists $p] ? $p : [continue]}
    }]
    return [concat [lmap s $subblocks {file join $root spec $s.tcl}] $cells [list [file join $root spec [dict get $cfg spec].tcl]]]
}

# config_errors T CFG CFGPATH -- where the configuration disagrees with the conditions the
# table declares: supply, MC count and seed, and the load where the configuration holds the
# bench's load of the table's cell (cell_load).
proc ::wuchop::spec::config_errors {t cfg cfgpath} {
    variable cell_load
    set c [dict get $t conditions]
    set tp [dict get $t path]
    set pairs [list supply supply]
    if {[dict exists $cell_load [dict get $t table cell]]} { lappend pairs load [dict get $cell_load [dict get $t table cell]] }
    set errs {}
    foreach {ck key} $pairs {
        if {abs([dict get $cfg $key] - [dict get $c $ck]) > 1e-9 * abs([dict get $c $ck])} {
            lappend errs "$cfgpath: key $key is [dict get $cfg $key]; $tp declares $ck [dict get $c $ck]"
        }
    }
    foreach {ck key} {runs mc.runs seed mc.seed} {
        if {[dict exists $c mc $ck] && [dict get $cfg $key] != [dict get $c mc $ck]} {
            lappend errs "$cfgpath: key $key is [dict get $cfg $key]; $tp declares mc $ck [dict get $c mc $ck]"
        }
    }
    return $errs
}

# ---------------------------------------------------------------------------- the items

# item_status ROOT JOBDIR KEY LINES -- {built B pass P note TEXT} of the specification's item KEY
# (::wuchop::specification::items): built when every path of its evidence exists under ROOT;
# passing when its gate passes: LINES is a dict table -> the check's lines of every table checked
# in this run, JOBDIR the run folder whose results/items/NAME.tcl a `result` gate reads.
proc ::wuchop::spec::item_status {root jobdir key lines} {
    set it [dict get $::wuchop::specification::items $key]
    set missing [::wuchop::specification::missing $root $key]
    if {[llength $missing]} { return [dict create built 0 pass 0 note "not built: no [join $missing {, }]"] }
    set held [dict get $it held]
    set bad {}
    switch -- [lindex $held 0] {
        table - rows {
            if {[lindex $held 0] eq "table"} {
                set want [list [lindex $held 1] *]
            } else {
                set want [concat {*}[lmap tr [lindex $held 1] {split $tr /}]]
            }
            foreach {tn rn} $want {
                if {![dict exists $lines $tn]} { lappend bad "table $tn not checked in this run"; continue }
                set mine [lmap l [dict get $lines $tn] {expr {[string match $rn [dict get $l row]] ? $l : [continue]}}]
                if {![llength $mine]} { lappend bad "$tn/$rn: no such row" }
                foreach l $mine {
                    if {[dict get $l status] ni {pass miss}} { lappend bad "$tn/[dict get $l row]/[dict get $l run] [dict get $l status]" }
                }
            }
        }
        result {
            set p [file join $jobdir results items [lindex $held 1].tcl]
            if {![file exists $p]} {
                lappend bad "no result $p"
            } elseif {[catch {dict get [regsub -all -line {^#.*$} [::wuchop::util::read_file $p] ""] status} st] || $st ne "pass"} {
                lappend bad "$p: status [expr {[string length $st] < 40 ? $st : "unreadable"}]"
            }
        }
        config {
            set name [lindex [split $key :] 1]
            if {[catch {::wuchop::config::load [file join $root configs $name.cfg]} err]} { lappend bad $err }
        }
        default { error "item $key: unknown gate '$held'" }
    }
    return [dict create built 1 pass [expr {![llength $bad]}] note [join $bad {; }]]
}

# items_check ROOT JOBDIR UNMET LINES -- the specification's items held: dict key -> {built pass
# note listed verdict}, verdict ok (built and passing, or listed), met (listed, built and
# passing: remove it from the list), unlisted (neither built nor listed) or failing (built, not
# listed, its gate fails).
proc ::wuchop::spec::items_check {root jobdir unmet lines} {
    set out [dict create]
    foreach key [dict keys $::wuchop::specification::items] {
        set st [item_status $root $jobdir $key $lines]
        set listed [dict exists $unmet $key]
        set v [expr {$listed ? ([dict get $st built] && [dict get $st pass] ? "met" : "ok") :
            (![dict get $st built] ? "unlisted" : ([dict get $st pass] ? "ok" : "failing"))}]
        dict set out $key [dict merge $st [dict create listed $listed verdict $v]]
    }
    return $out
}

# best_errors UNMET LINES -- a row out of reach whose best figure is not the last run's worst
# value at the runs its entry holds (numbers come from the last run).
proc ::wuchop::spec::best_errors {unmet lines} {
    set errs {}
    dict for {key e} $unmet {
        if {![out_of_reach $e]} continue
        lassign [split $key /] tn rn
        if {![dict exists $lines $tn]} continue
        set mine [lmap l [dict get $lines $tn] {expr {[dict get $l row] eq $rn && [listed $unmet $key [dict get $l run]] && [dict get $l value] ne "" ? $l : [continue]}}]
        if {![llength $mine]} { lappend errs "$key: stands out of reach with best [join [dict get $e best]], but the run has no figure of it"; continue }
        set worst [lindex [lsort -real -index 1 [lmap l $mine {list [dict get $l value] [dict get $l margin]}]] 0 0]
        if {[fmtv $worst] ne [fmtv [lindex [dict get $e best] 0]]} {
            lappend errs "$key: best [join [dict get $e best]] is not the last run's [fmtv $worst] [lindex [dict get $e best] 1]"
        }
    }
    return $errs
}

# release_file OPTS -- the file that says a release was cut (-release, else spec/release.txt,
# written by `wuchop release`): while it exists every unmet entry but a row out of reach fails
# the spec step.
proc ::wuchop::spec::release_file {opts} {
    if {[dict exists $opts -release]} { return [dict get $opts -release] }
    return [file join [::wuchop::util::root] spec release.txt]
}

# chip_tables CFG -- every spec table the chip is held against, by name (loaded, not resolved).
proc ::wuchop::spec::chip_tables {cfg} {
    set tables [dict create]
    foreach p [tables_of {} $cfg] {
        set t [load $p]
        dict set tables [dict get $t name] $t
    }
    return $tables
}

# unmet: wuchop unmet ?-config C? ?-unmet FILE? -- print the unmet list as CI shows it, grouped by
# kind with counts; no run needed.
proc ::wuchop::cli::unmet {opts} {
    set cfg [::wuchop::config::load [dict get $opts -config]]
    set up [::wuchop::spec::unmet_path $opts]
    set u [::wuchop::spec::unmet $up [::wuchop::spec::chip_tables $cfg]]
    puts "unmet list ($up):"
    puts -nonewline [::wuchop::spec::unmet_listing $u]
}

# release: wuchop release ?-config C? ?-unmet FILE? ?-release FILE? -- cut a release: refused
# while the unmet list holds anything but rows that analysis and three recorded attempts show out
# of reach; else writes spec/release.txt (commit it: from then on a miss fails CI). `make
# release` runs the whole flow and its spec check first.
proc ::wuchop::cli::release {opts} {
    set cfg [::wuchop::config::load [dict get $opts -config]]
    set up [::wuchop::spec::unmet_path $opts]
    set u [::wuchop::spec::unmet $up [::wuchop::spec::chip_tables $cfg]]
    set held [dict filter $u script {k e} {expr {![::wuchop::spec::out_of_reach $e]}}]
    if {[dict size $held]} {
        ::wuchop::util::die "release refused: $up holds [dict size $held] of [dict size $u] entries that are not rows out of reach\
            (a row may stand at a release only with its analysis, three recorded attempts and its best figure):\n[::wuchop::spec::unmet_listing $held]" RELEASE
    }
    set rel [::wuchop::spec::release_file $opts]
    set head [string trim [exec git -C [::wuchop::util::root] rev-parse HEAD]]
    set t "# wuchop release: cut by `wuchop release` at commit $head; from here on every unmet entry but a row out of reach fails `wuchop spec`.\ncommit $head\n"
    dict for {k e} $u { append t "out-of-reach [list $k]\n" }
    ::wuchop::util::write_atomic $rel $t
    puts "release: cut at $head ([dict size $u] rows out of reach); $rel written: commit it"
}

# spec: wuchop spec ?-config C? ?-run JOB? ?-spec spec/T.tcl? ?-unmet spec/unmet.txt? ?-release F?
# Holds build/JOB/results/CELL/*.tcl against each table and every item the specification names
# against its gate; prints each table (the specification's figures beside its rows), the items
# and the unmet list grouped by kind; fails (exit 1) when a row fails or is missing unless the
# unmet list holds it, when a figure is not finite or below its floor, when an item is neither
# built nor listed (or built, unlisted and failing), when the list holds a row or item that is met,
# when a row out of reach gives a best figure other than the run's, and, once a release is cut
# (spec/release.txt), when the list holds anything but rows out of reach.
# -spec checks that one table alone (no items).
proc ::wuchop::cli::spec {opts} {
    set cfgpath [dict get $opts -config]
    set cfg [::wuchop::design::sized $opts]
    set dir [file dirname [job $opts $cfg sim]]
    set root [::wuchop::util::root]
    set up [::wuchop::spec::unmet_path $opts]
    set tables [dict create]
    foreach p [::wuchop::spec::tables_of $opts $cfg] {
        set t [::wuchop::spec::resolve [::wuchop::spec::load $p] $cfg]
        dict set tables [dict get $t name] $t
    }
    if {![dict exists $opts -spec]} {
        set own [dict get $tables [dict get $cfg spec]]
        if {[::wuchop::util::dget [dict get $own table] chip ""] ne [dict get $cfg chip]} {
            ::wuchop::util::die "[dict get $own path]: table: chip '[::wuchop::util::dget [dict get $own table] chip ""]'; $cfgpath is chip [dict get $cfg chip], whose own table it is (key spec)" SPEC
        }
    }
    set unmet [::wuchop::spec::unmet $up $tables]
    set bad {}; set met {}; set summary ""; set total 0; set nu 0; set nmiss 0
    set all [dict create]
    dict for {tn t} $tables {
        set cell [dict get $t table cell]
        set errs [::wuchop::spec::config_errors $t $cfg $cfgpath]
        if {[llength $errs]} { ::wuchop::util::die [join $errs \n] SPEC }
        set results [::wuchop::spec::results $dir $cell]
        set stale [dict create]
        dict for {run r} $results {
            set why [::wuchop::spec::stale $r $run $cfg $dir [dict get $t conditions]]
            if {$why ne ""} { dict set stale $run $why }
        }
        set lines [::wuchop::spec::check $t $results $unmet $stale]
        dict set all $tn $lines
        set c [dict get $t conditions]
        puts "\nspec $tn ([dict get $t table title]) on [file join $dir results $cell]:\
            [::wuchop::schema::fmt [dict get $c supply] V], load [::wuchop::schema::fmt [dict get $c load] F];\
            runs with results: [expr {[dict size $results] ? [join [dict keys $results] { }] : "none"}]"
        puts -nonewline [::wuchop::spec::table $t $lines]
        append summary "### $tn: [dict get $t table title]\n\n[::wuchop::spec::summary $t $lines]\n"
        foreach l $lines {
            incr total
            switch -- [dict get $l status] {
                FAIL - missing { lappend bad "$tn/[dict get $l row]/[dict get $l run]" }
                unmet { incr nu }
                miss  { incr nmiss }
            }
        }
        foreach name [::wuchop::spec::met_listed $t $lines $unmet] { lappend met $tn/$name }
    }
    ::wuchop::util::write_atomic [file join $dir results summary.md] $summary
    set nitems 0; set ibad {}
    if {[dict exists $opts -spec]} {
        puts "\nitems of the specification: not held (-spec checks one table)"
    } else {
        puts "\nitems of the $::wuchop::specification::title (lib/wuchop/specification.tcl):"
        dict for {key st} [::wuchop::spec::items_check $root $dir $unmet $all] {
            incr nitems
            set what [expr {[dict get $st built] ? ([dict get $st pass] ? "built, passes" : "built, fails") : "not built"}]
            puts [format "  %-24s %-14s %-7s %s" $key $what [expr {[dict get $st listed] ? "listed" : "-"}] \
                [expr {[dict get $st note] ne "" && [dict get $st verdict] ne "ok" ? [dict get $st note] : ""}]]
            switch -- [dict get $st verdict] {
                met      { lappend met $key }
                unlisted { lappend ibad "$key (not built and not in the unmet list)" }
                failing  { lappend ibad "$key ([dict get $st note])" }
            }
        }
    }
    lappend ibad {*}[::wuchop::spec::best_errors $unmet $all]
    puts "\nunmet list ([file tail $up]):"
    puts -nonewline [::wuchop::spec::unmet_listing $unmet]
    foreach m $met { puts "  $m: met: remove it from the list" }
    set rel [::wuchop::spec::release_file $opts]
    if {[file exists $rel]} {
        set held [dict keys [dict filter $unmet script {k e} {expr {![::wuchop::spec::out_of_reach $e]}}]]
        if {[llength $held]} { lappend ibad "released ([file tail $rel]): a miss fails from the first release on: [join $held {, }]" }
    }
    puts "$total checks: [expr {$total - [llength $bad] - $nu - $nmiss}] pass, [llength $bad] fail, $nu unmet, $nmiss stretch miss;\
        $nitems items, [llength $ibad] failing"
    set msg {}
    if {[llength $bad]} { lappend msg "failing rows: [join $bad {, }]" }
    if {[llength $ibad]} { lappend msg "failing: [join $ibad {, }]" }
    if {[llength $met]} { lappend msg "met, remove from the unmet list ([file tail $up]): [join $met {, }]" }
    if {[llength $msg]} { ::wuchop::util::die [join $msg "; "] SPEC }
}
