# wuchop::cellbench -- the benches of the chip's cells and of its top (`wuchop ccia`): for every
# run of the chip's table (its corner pairs, each at every TC reading it declares) the whole top is
# netlisted once (::wuchop::cells::netlists), made temperature-true, and every cell's decks are
# written into that run's folder and simulated in one pool (one ngspice process a deck, one thread
# each). A cell's bench (cells/NAME/bench.tcl, namespace ::wuchop::cell::NAME) may give
#   proc decks P          dict deck -> ngspice deck text (its own decks, in P's run)
#   proc parse P DIRS     its figures from any deck of the run (DIRS: deck name -> folder): a dict
#                         {figures {NAME value ...} second {NAME {value method} ...} ?ctx {...}?}
# and the cell's table (cells/NAME/spec.tcl; the top's is the chip's) holds the figures. P holds
# the run's conditions: cfg, run, reading, models, section, temp, supply, load, netlist (the top's
# temperature-true simulation netlist, every cell's subcircuit in it), top, truth.
namespace eval ::wuchop::cellbench {}

# table_of CELL CFG -- the table that holds CELL's figures: the chip's own (spec/CHIP.tcl) for the
# top, cells/CELL/spec.tcl for a leaf that has one, else "".
proc ::wuchop::cellbench::table_of {cell cfg} {
    if {[::wuchop::cells::is_top $cell]} { return [dict get $cfg spec] }
    if {[file exists [file join $::wuchop::cells::dir $cell spec.tcl]]} { return $cell }
    return ""
}

# readings_of CELL CFG RUN -- the TC readings CELL is simulated and held at in RUN: its table's
# (a cell without kit resistors whose rows no TC moves declares one), else the chip's.
proc ::wuchop::cellbench::readings_of {cell cfg run} {
    set tn [table_of $cell $cfg]
    if {$tn eq ""} { set tn [dict get $cfg spec] }
    return [::wuchop::util::dget [::wuchop::spec::run_conditions [dict get [::wuchop::spec::named $tn] conditions] $run] tc {}]
}

# benched CFG -- the chip's cells whose bench gives figures (a parse proc), the top last.
proc ::wuchop::cellbench::benched {cfg} {
    set out [lmap c [::wuchop::cells::leaves $cfg] {expr {[::wuchop::cells::has $c parse] ? $c : [continue]}}]
    lappend out [::wuchop::cells::top $cfg]
    return $out
}

# run CFG JOBDIR RUNS NJOBS ?OVER? -- the decks of every benched cell at RUNS (runs of the chip's
# table), results written to JOBDIR/results/CELL/RUN.tcl for each cell with a table (the first
# reading's figures with every reading's in `readings`, as the core's). OVER (planted faults and
# tests only): netlist (a simulation netlist of the top to use instead of the design's), decks (glob
# patterns of the CELL.DECK decks to run, default all), only (the cells to read, default all), and
# any bench parameter (e.g. settle, op_only, nodesets). Returns dict cell -> run -> result. The
# results of the cells it reads at RUNS are removed first: a run that fails leaves none that
# looks done.
proc ::wuchop::cellbench::run {cfg jobdir runs njobs {over {}}} {
    set kit [dict get $cfg pdk]
    set top [::wuchop::cells::top $cfg]
    set nets [::wuchop::cells::netlists $cfg [file join $jobdir sch ccia]]
    set topsim [dict get $nets $top sim]
    if {[dict exists $over netlist]} { set topsim [dict get $over netlist]; set over [dict remove $over netlist]; set planted 1 }
    # a test's or a fault's subset: the decks it runs (glob patterns of CELL.DECK) and the cells it reads
    set want_decks [::wuchop::util::dget $over decks *]
    set want_cells [::wuchop::util::dget $over only {}]
    set over [dict remove $over decks only]
    set t [::wuchop::spec::named [dict get $cfg spec]]
    set cond [dict get $t conditions]
    set used [::wuchop::kit::used_resistors [list $topsim]]
    set cells [benched $cfg]
    set pool [dict create]; set ps [dict create]; set plan [dict create]
    foreach r $runs {
        set rc [::wuchop::spec::run_conditions $cond $r]
        if {![dict size $rc] || $r ni [dict keys [dict get $cond corners]]} {
            ::wuchop::util::die "ccia: unknown run '$r'; expected a corner of [dict get $t path] ([dict keys [dict get $cond corners]])" CCIA
        }
        set mf [::wuchop::kit::run_models $kit [file join $jobdir models] $rc]
        foreach rd [::wuchop::util::dget $rc tc {}] {
            set base [::wuchop::util::fresh_dir [file join $jobdir sim ccia-$r.$rd]]
            set tn [::wuchop::kit::temperature_true $mf $topsim [file join $base $top.spice]]
            set p [dict merge [dict create cfg $cfg run $r reading $rd models $mf section [dict get $rc section] \
                temp [dict get $rc temp] supply [dict get $cond supply] load [dict get $cond load] netlist $tn top $top \
                jobdir $jobdir truth [dict create kit $kit reading $rd resistors $used]] $over]
            dict set ps $r.$rd $p
            dict lappend plan $r $rd
            foreach c $cells {
                if {![::wuchop::cells::has $c decks] || $rd ni [readings_of $c $cfg $r]} continue
                dict for {dn text} [::wuchop::cell::${c}::decks $p] {
                    if {![llength [lmap g $want_decks {expr {[string match $g $c.$dn] ? 1 : [continue]}}]]} continue
                    set dir [file join $base $c.$dn]
                    file mkdir $dir
                    ::wuchop::sim::spiceinit $kit $dir
                    # a deck is its run.sp, or `files {NAME TEXT ...}` (run.sp among them)
                    if {[lindex $text 0] eq "files" && [llength $text] == 2} {
                        foreach {fn ft} [lindex $text 1] { ::wuchop::util::write_atomic [file join $dir $fn] $ft }
                    } else {
                        ::wuchop::util::write_atomic [file join $dir run.sp] $text
                    }
                    dict set pool $r.$rd/$c.$dn $dir
                }
            }
        }
    }
    foreach c $cells {
        set tn [table_of $c $cfg]
        if {$tn eq "" || ([llength $want_cells] && $c ni $want_cells)} continue
        foreach r $runs { file delete [::wuchop::sim::result_path $jobdir [dict get [::wuchop::spec::named $tn] table cell] $r] }
    }
    set done [::wuchop::sim::pool $pool $njobs]
    set errs {}
    dict for {name x} $done {
        lassign $x rc_ secs
        if {$rc_} { lappend errs "ccia deck $name: ngspice exited $rc_ (see [dict get $pool $name]/ngspice.log)" }
    }
    if {[llength $errs]} { ::wuchop::util::die [join $errs \n] CCIA }
    set out [dict create]
    foreach c $cells {
        set tn [table_of $c $cfg]
        if {$tn eq "" || ([llength $want_cells] && $c ni $want_cells)} continue
        dict for {r rds} $plan {
            set rds [lmap rd $rds {expr {$rd in [readings_of $c $cfg $r] ? $rd : [continue]}}]
            set readings [dict create]
            foreach rd $rds {
                set p [dict get $ps $r.$rd]
                set dirs [dict create]
                dict for {name dir} $pool {
                    if {[string match $r.$rd/* $name]} { dict set dirs [lindex [split $name /] 1] $dir }
                }
                if {[catch {::wuchop::cell::${c}::parse $p $dirs} res opts]} {
                    lappend errs "$c at $r.$rd: $res"; continue
                }
                dict set res seconds [tcl::mathop::+ 0 {*}[lmap {n x} $done {expr {[string match $r.$rd/$c.* $n] ? [lindex $x 1] : [continue]}}]]
                dict set readings $rd $res
            }
            if {[dict size $readings] != [llength $rds]} continue
            set p [dict get $ps $r.[lindex $rds 0]]
            set rc [::wuchop::spec::run_conditions $cond $r]
            set res [dict merge [lindex [dict values $readings] 0] [dict create run $r chip [dict get $cfg chip] cell $c \
                section [dict get $p section] res [::wuchop::util::dget $rc res ""] cap [::wuchop::util::dget $rc cap ""] tc $rds \
                models [dict get $p models] temp_C [dict get $p temp] supply_V [dict get $p supply] load_F [dict get $p load] \
                netlist $topsim config $cfg]]
            dict set res readings [dict map {rd x} $readings { dict filter $x key figures second ctx op seconds }]
            if {[dict size $over] || [info exists planted]} { dict set res planted [dict merge $over [expr {[info exists planted] ? [dict create netlist $topsim] : {}}]] }
            set cell [dict get [::wuchop::spec::named $tn] table cell]
            set path [::wuchop::sim::result_path $jobdir $cell $r]
            ::wuchop::sim::write_result [file dirname $path] $r $res
            dict set out $c $r $res
        }
    }
    if {[llength $errs]} { ::wuchop::util::die [join $errs \n] CCIA }
    return $out
}

# ---------------------------------------------------------------------------- reading decks

# echoes LOG -- dict key -> value of every `@R key value` line ngspice echoed into LOG.
proc ::wuchop::cellbench::echoes {log} {
    set out [dict create]
    foreach line [split [::wuchop::util::read_file $log] \n] {
        if {[regexp {^@R (\S+) (\S+)} $line -> k v]} { dict set out $k $v }
    }
    return $out
}

# num ECHOES KEY WHERE -- the finite number ECHOES holds under KEY, or an error naming WHERE.
proc ::wuchop::cellbench::num {e key where} {
    if {![dict exists $e $key]} { ::wuchop::util::die "$where: no `@R $key` in the deck's log (the deck did not reach it)" CCIA }
    set v [dict get $e $key]
    if {![::wuchop::spec::finite $v]} { ::wuchop::util::die "$where: $key = '$v', not a finite number" CCIA }
    return $v
}

# log DIRS DECK -- the ngspice log of deck DECK (cell.deck) of a run.
proc ::wuchop::cellbench::log {dirs deck} {
    if {![dict exists $dirs $deck]} { ::wuchop::util::die "no deck $deck in this run (decks: [dict keys $dirs])" CCIA }
    return [file join [dict get $dirs $deck] ngspice.log]
}

# columns PATH -- the columns of a wrdata file written with wr_vecnames and wr_singlescale: dict
# name -> list of values (the first column is the scale, "time").
proc ::wuchop::cellbench::columns {path} {
    return [::wuchop::corebench::pu_columns $path]
}

# ---------------------------------------------------------------------------- the step

# ccia: wuchop ccia ?-config C? ?-run JOB? ?-runs "tt ss ff"? ?-jobs N? -- the chip's cells and
# top written and netlisted (build/JOB/sch/ccia), and every cell's and the top's benches at the
# runs of the chip's table; results in build/JOB/results/CELL/.
proc ::wuchop::cli::ccia {opts} {
    set cfg [::wuchop::design::sized $opts]
    set jobdir [file dirname [job $opts $cfg sim]]
    set c [dict get [::wuchop::spec::named [dict get $cfg spec]] conditions]
    set runs [expr {[dict exists $opts -runs] ? [dict get $opts -runs] : [dict keys [dict get $c corners]]}]
    set nj [expr {[dict exists $opts -jobs] ? [dict get $opts -jobs] : [::wuchop::sim::ncpu]}]
    set t0 [clock milliseconds]
    set res [::wuchop::cellbench::run $cfg $jobdir $runs $nj]
    dict for {cell rr} $res {
        dict for {r x} $rr {
            set figs [dict get $x figures]
            puts [format "%-10s %-3s %s" $cell $r [join [lmap {k v} $figs {format "%s=%.4g" $k $v}] "  "]]
        }
    }
    puts "ccia: results in [file join $jobdir results] ([format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s)"
}

# ---------------------------------------------------------------------------- second methods

# agrees V SECOND -- does figure V agree with its second measurement SECOND (a dict: value,
# method and its tolerance, `rel` (relative to V) or `abs` (in the row's unit))?
proc ::wuchop::cellbench::agrees {v s} {
    if {![dict exists $s value] || ![::wuchop::spec::finite [dict get $s value]] || ![::wuchop::spec::finite $v]} { return 0 }
    set w [dict get $s value]
    if {[dict exists $s rel]} { return [expr {$v == 0 ? $w == 0 : abs($w / $v - 1) <= [dict get $s rel]}] }
    if {[dict exists $s abs]} { return [expr {abs($w - $v) <= [dict get $s abs]}] }
    return 0
}

# lines CFG JOBDIR -- the comparison lines (::wuchop::xcheck's form) of every table the cells'
# benches fill (each benched cell's and the chip's own): every row's figure at every run and TC
# reading with results, held against the second measurement the same run made (`second`); a row
# measured without a second, or a second without a tolerance, disagrees. Rows with no result yet
# (the unmet list's) are not lines.
proc ::wuchop::cellbench::lines {cfg jobdir} {
    set out {}
    foreach c [benched $cfg] {
        set tn [table_of $c $cfg]
        if {$tn eq ""} continue
        set t [::wuchop::spec::named $tn]
        set main [::wuchop::spec::results $jobdir [dict get $t table cell]]
        dict for {name r} [dict get $t rows] {
            foreach run [dict get $r runs] {
                if {![dict exists $main $run]} continue
                dict for {rd x} [::wuchop::spec::readings [dict get $main $run]] {
                    if {![dict exists $x figures [dict get $r figure]]} continue
                    set v [dict get $x figures [dict get $r figure]]
                    set s [::wuchop::util::dget [::wuchop::util::dget $x second {}] [dict get $r figure] {}]
                    set ok [expr {[dict size $s] && [agrees $v $s]}]
                    set kind [expr {[dict exists $s rel] ? "rel" : "abs"}]
                    set sv [::wuchop::util::dget $s value ""]
                    lappend out [dict create figure $tn/$name run [expr {$rd eq "" ? $run : "$run.$rd"}] \
                        method second main $v second $sv kind $kind tol [::wuchop::util::dget $s $kind ""] \
                        diff [expr {[::wuchop::spec::finite $sv] ? $sv - $v : ""}] unit [dict get $r unit] \
                        status [expr {$ok ? "pass" : "FAIL"}] note [::wuchop::util::dget $s method "no second method"]]
                }
            }
        }
    }
    return $out
}
