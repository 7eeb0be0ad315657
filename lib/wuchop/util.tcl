# wuchop::util -- small helpers every step uses: errors, run folders, atomic writes, tool runs.
namespace eval ::wuchop::util {
    namespace export die write_atomic run_dir exec_tool
}

# die MSG ?CODE? -- raise a wuchop error; the CLI prints MSG alone, without a Tcl trace.
proc ::wuchop::util::die {msg {code WUCHOP}} {
    return -code error -errorcode [list WUCHOP $code] $msg
}

# write_atomic PATH TEXT -- write TEXT to a temporary name beside PATH, then rename it over PATH,
# so a reader never sees a half-written view. Returns PATH.
proc ::wuchop::util::write_atomic {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    if {[catch {puts -nonewline $f $text; close $f} err]} {
        catch {close $f}
        file delete -force $tmp
        die "cannot write $path: $err"
    }
    file rename -force $tmp $path
    return $path
}

# read_file PATH -- the text of PATH, or a clear error naming it.
proc ::wuchop::util::read_file {path} {
    if {![file readable $path]} { die "$path: file not found or not readable" }
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# root -- the repository's top folder (two levels above this file).
set ::wuchop::util::ROOT [file normalize [file join [file dirname [info script]] .. ..]]
proc ::wuchop::util::root {} { return $::wuchop::util::ROOT }

# run_dir JOB -- the run folder build/JOB (made if missing); one per job, never shared.
proc ::wuchop::util::run_dir {job} {
    if {![regexp {^[A-Za-z0-9_.+-]+(/[A-Za-z0-9_.+-]+)*$} $job]} {
        die "run folder name '$job': expected letters, digits, . _ + - (and / between parts)"
    }
    set base build
    if {[info exists ::env(WUCHOP_BUILD)]} { set base $::env(WUCHOP_BUILD) }
    if {[file pathtype $base] ne "absolute"} { set base [file join [root] $base] }
    set d [file join $base $job]
    file mkdir $d
    return [file normalize $d]
}

# fresh_dir DIR -- DIR made if missing and emptied of what an earlier run left (a run folder
# starts clean); returns DIR.
proc ::wuchop::util::fresh_dir {dir} {
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
    return $dir
}

# need_tool NAME -- the path of tool NAME, or a clear error that it is missing.
proc ::wuchop::util::need_tool {name} {
    set p [auto_execok $name]
    if {$p eq ""} { die "tool '$name' not found on PATH: install it (see README, set-up)" NOTOOL }
    return [lindex $p 0]
}

# exec_tool DIR LOG CMD... -- run CMD in DIR with all output to LOG; returns the exit code.
proc ::wuchop::util::exec_tool {dir log args} {
    need_tool [lindex $args 0]
    set here [pwd]
    cd $dir
    set rc [catch {exec {*}$args >& $log </dev/null} err opts]
    cd $here
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
        die "[lindex $args 0] failed to start: $err"
    }
    return 0
}

# dget DICT KEY DEFAULT -- DICT's KEY, or DEFAULT when absent (Tcl 8.6 has no dict getdef).
proc ::wuchop::util::dget {d k def} {
    if {[dict exists $d $k]} { return [dict get $d $k] }
    return $def
}

# range A B -- the whole numbers A, A+1, ..., B-1.
proc ::wuchop::util::range {a b} {
    set out {}
    for {set i $a} {$i < $b} {incr i} { lappend out $i }
    return $out
}

# mean_sigma VALUES -- {mean sigma} of VALUES, the sample sigma (n - 1; 0 for one value).
proc ::wuchop::util::mean_sigma {vals} {
    set n [llength $vals]
    set m [expr {[tcl::mathop::+ {*}$vals] / double($n)}]
    set ss 0.0
    foreach x $vals { set ss [expr {$ss + ($x - $m) ** 2}] }
    return [list $m [expr {$n > 1 ? sqrt($ss / ($n - 1)) : 0.0}]]
}
