# A small test harness: `test NAME BODY` runs BODY; an error or a failed `expect` fails it, and
# so does a body that ends early (return, break, continue) or runs no `expect`/`expect_error`:
# a test that asserts nothing is no test. run.tcl sources every tests/test_*.tcl (or the files
# named on its command line) and ends with the line "N passed, N failed".
namespace eval ::th { variable passed 0 failed 0 failures {} expects 0 }

proc test {name body} {
    set t0 [::tcl::clock::milliseconds]
    set ::th::expects 0
    set rc [catch {uplevel 1 $body} err opts]
    set dt [format %.1f [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]]
    if {$rc == 2} { set rc 1; set err "the test returned early (return in its body): what follows was never checked" }
    if {$rc == 3 || $rc == 4} { set err "the test ended early ([expr {$rc == 3 ? "break" : "continue"}] in its body)"; set rc 1 }
    if {$rc == 0 && !$::th::expects} { set rc 1; set err "the test ran no expect: it asserts nothing" }
    if {$rc == 0} {
        incr ::th::passed
        puts "PASS $name (${dt}s)"
    } else {
        incr ::th::failed
        lappend ::th::failures $name
        puts "FAIL $name (${dt}s): $err"
        if {![string match "expect*" $err] && [info exists ::env(WUCHOP_TRACE)]} {
            puts [dict get $opts -errorinfo]
        }
    }
    flush stdout
}

# expect COND MSG -- fail the test with MSG unless the expression COND is true.
proc expect {cond msg} {
    incr ::th::expects
    if {![uplevel 1 [list expr $cond]]} { error "expect: $msg" }
}

# expect_error SCRIPT PATTERN -- fail unless SCRIPT raises an error matching glob PATTERN;
# returns the message.
proc expect_error {script pattern} {
    incr ::th::expects
    if {![catch {uplevel 1 $script} err]} { error "expect: no error, wanted '$pattern'" }
    if {![string match $pattern $err]} { error "expect: error '$err' does not match '$pattern'" }
    return $err
}

# sh CMD... -- run a command from the repo root; returns {rc output}.
proc sh {args} {
    set here [pwd]; cd $::ROOT
    set rc [catch {exec {*}$args 2>@1} out opts]
    cd $here
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 127}]
    }
    return [list $rc $out]
}

# The flow's run folder the tests share: the shipped configuration sized once (its gm/ID tables,
# its sized design) by `make size RUN=test-sized`; test_flow runs the whole flow there.
set ::sized_job test-sized

# flow_run -- {rc output} of the whole flow on the shared folder (`make RUN=test-sized`, once a
# process): the tests that read the flow's results (the CCIA's cells at every corner pair, the
# spec tables, the README's figures) share one run.
proc flow_run {} {
    if {![info exists ::th::flow]} { set ::th::flow [sh make RUN=$::sized_job] }
    return $::th::flow
}

# flow_results CELLS -- {cfg jobdir results}: the flow's own results of CELLS at tt (build/test-sized,
# `flow_run`), dict cell -> tt -> result, as ::wuchop::cellbench::run returns them.
proc flow_results {cells} {
    lassign [flow_run] rc out
    if {$rc} { error "make RUN=$::sized_job failed:\n[string range $out end-2000 end]" }
    set jobdir [::wuchop::util::run_dir $::sized_job]
    set res [dict create]
    foreach c $cells { dict set res $c tt [::wuchop::sim::read_result [::wuchop::sim::result_path $jobdir $c tt]] }
    return [list [sized_design] $jobdir $res]
}

# tt_lines TABLE RESULT -- the lines of table TABLE at run tt, checked against RESULT (a tt result).
proc tt_lines {table res} {
    set lines [::wuchop::spec::check [::wuchop::spec::named $table] [dict create tt $res] {}]
    return [lmap l $lines {expr {[dict get $l run] eq "tt" ? $l : [continue]}}]
}

# fault_job NAME -- a planted fault's own run folder build/NAME, emptied, with the flow's core
# results copied into it (every CCIA bench holds its .op against them).
proc fault_job {name} {
    set dir [::wuchop::util::fresh_dir [::wuchop::util::run_dir $name]]
    file mkdir [file join $dir results]
    file copy -force [file join [::wuchop::util::run_dir $::sized_job] results core] [file join $dir results]
    return $dir
}

# sized_design -- make sure build/test-sized holds an up-to-date sized design (make decides:
# tables and design are file targets); returns the configuration merged with it.
proc sized_design {} {
    if {![info exists ::th::sized]} {
        lassign [sh make size RUN=$::sized_job] rc out
        if {$rc} { error "make size RUN=$::sized_job failed:\n[string range $out end-2000 end]" }
        set ::th::sized 1
    }
    return [::wuchop::design::sized [list -config [file join $::ROOT configs ecg-lead.cfg] -run $::sized_job]]
}

# seed JOB -- the run folder build/JOB with the shared sized design (a test's own job of the
# shipped configuration); returns the configuration merged with it.
proc seed {job} {
    sized_design
    ::wuchop::design::seed $::sized_job $job
    return [::wuchop::design::sized [list -config [file join $::ROOT configs ecg-lead.cfg] -run $job]]
}

# reference_dir -- the folder of the reference documents (the specification and the papers, with
# INDEX.md listing them by title): shared/reference/ beside the repository, looked for in the
# repository's parent folders; an error where there is none (the tests that read the
# specification's words need it).
proc reference_dir {} {
    set d [file dirname $::ROOT]
    while 1 {
        if {[file readable [file join $d shared reference INDEX.md]]} { return [file join $d shared reference] }
        set up [file dirname $d]
        if {$up eq $d} break
        set d $up
    }
    error "no shared/reference/INDEX.md beside the repository or above it ($::ROOT): the reference documents are needed to hold the project against the specification's words"
}
