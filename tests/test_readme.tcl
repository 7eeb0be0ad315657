# The README's figures are the run's: its generated blocks (the three spec tables' summaries, the
# sized design, the unmet list) equal what `wuchop readme` writes from the shared flow run
# (build/test-sized, made by test_flow.tcl or here), and one figure changed in a copy is caught,
# naming its block. The README describes the product as it is: its `make` table lists the targets
# `make` runs, and its help is a success.

# rd_summary -- the shared run's summary.md (the whole flow made when it is missing).
proc rd_summary {} {
    set p [file join $::ROOT build $::sized_job results summary.md]
    if {![file exists $p]} {
        lassign [flow_run] rc out
        if {$rc} { error "make RUN=$::sized_job failed:\n[string range $out end-2000 end]" }
    }
    return $p
}

test readme-figures-are-the-runs {
    rd_summary
    lassign [sh bin/wuchop readme -run $::sized_job -check 1] rc out
    expect {$rc == 0} "README.md's blocks are the run's (got $rc: $out)"
    # each block is there and not empty
    set text [::wuchop::util::read_file [file join $::ROOT README.md]]
    foreach b {spec:ecg-lead spec:core spec:ota1 design unmet} {
        expect {[string length [string trim [::wuchop::readme::get $text $b README.md]]] > 100} "block $b holds the run's text"
    }
}

test readme-a-changed-figure-is-caught {
    set sp [rd_summary]
    set dir [::wuchop::util::run_dir test-readme]
    set text [::wuchop::util::read_file [file join $::ROOT README.md]]
    # the first figure of the core's gm1 line, one digit changed
    set body [::wuchop::readme::get $text spec:core README.md]
    expect {[regexp -line {^\| gm1 \(uS\) \|[^|]*\|[^|]*\|[^|]*\| ([0-9.]+) \|} $body -> v]} "the core's gm1 line has a min value"
    set w [expr {$v * 1.001}]
    set bad [::wuchop::readme::put $text spec:core [string map [list "| $v |" "| [format %.4g $w] |"] $body] README.md]
    ::wuchop::util::write_atomic $dir/README.md $bad
    lassign [sh bin/wuchop readme -run $::sized_job -readme $dir/README.md -check 1] rc out
    expect {$rc == 1 && [string match "*the blocks spec:core are not the run's*" $out]} "gm1 $v -> [format %.4g $w] caught in spec:core alone (got $rc: $out)"
    # a missing block is an error naming the file and the block
    ::wuchop::util::write_atomic $dir/README.md [string map {"<!-- design:begin -->" ""} $text]
    lassign [sh bin/wuchop readme -run $::sized_job -readme $dir/README.md -check 1] rc out
    expect {$rc == 1 && [string match "*README.md: no '<!-- design:begin -->' ... '<!-- design:end -->' block*" $out]} "missing block named (got $rc: $out)"
    # writing mends the copy; the check then passes
    lassign [sh bin/wuchop readme -run $::sized_job -readme $dir/README.md] rc out
    expect {$rc == 1} "a copy without a block is not written (got $rc)"
    ::wuchop::util::write_atomic $dir/README.md $bad
    lassign [sh bin/wuchop readme -run $::sized_job -readme $dir/README.md] rc out
    lassign [sh bin/wuchop readme -run $::sized_job -readme $dir/README.md -check 1] rc2 out2
    expect {$rc == 0 && $rc2 == 0} "written from the run, the copy holds (got $rc, $rc2: $out2)"
}

# The README's table of what `make` runs lists exactly the targets the default goal reaches.
test readme-make-table-is-what-make-runs {
    lassign [sh make -n -p all] rc out
    # the phony targets `all` depends on, transitively (make's database)
    set deps [dict create]
    foreach line [split $out \n] {
        if {[regexp {^([a-z][a-z-]*):(?!=)\s*(.*)$} $line -> t d] && ![dict exists $deps $t]} { dict set deps $t [regexp -all -inline {[a-z][a-z-]*} $d] }
    }
    set seen {}; set todo all
    while {[llength $todo]} {
        set t [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {$t in $seen} continue
        lappend seen $t
        if {[dict exists $deps $t]} { lappend todo {*}[dict get $deps $t] }
    }
    set phony [regexp -inline -line {^\.PHONY:.*$} [::wuchop::util::read_file [file join $::ROOT Makefile]]]
    set runs [lsort [lmap t $seen {expr {$t ne "all" && [string match "* $t *" "$phony "] ? $t : [continue]}}]]
    set text [::wuchop::util::read_file [file join $::ROOT README.md]]
    regexp {`make` runs the following.*?\n\n(\|.*?)\n\n} $text -> table
    set listed [lsort [lmap {- t} [regexp -all -inline -line {^\| `make ([a-z-]+)`} $table] {set t}]]
    expect {$listed eq $runs} "README's make table lists {$listed}; make runs {$runs}"
}
