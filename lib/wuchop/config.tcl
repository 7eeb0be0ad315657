# wuchop::config -- read a configuration (kind chip, or macro for the ripple macromodel) and
# check it against wuchop::schema.
#
# A configuration is a Tcl-native key/value file: one `key value` per line, # comments.
# It is evaluated in an empty safe interpreter, so it can run no command: every line is
# taken as a key and its single value. All keys of the schema are required, none other allowed.
namespace eval ::wuchop::config {}

# read_pairs PATH -- the ordered list {key value ...} written in PATH, or an error naming the
# file and the line's key.
proc ::wuchop::config::read_pairs {path} {
    set text [::wuchop::util::read_file $path]
    set i [interp create -safe]
    foreach c [$i eval {info commands}] { $i hide $c }
    set ::wuchop::config::_pairs {}
    $i alias unknown ::wuchop::config::_record $path
    set rc [catch {$i invokehidden eval $text} err]
    interp delete $i
    if {$rc} {
        ::wuchop::util::die "$path: not a key/value configuration: $err"
    }
    return $::wuchop::config::_pairs
}

# _record PATH KEY ARGS -- what the safe interpreter calls for every line: keeps KEY with its
# words; load checks them, so that every problem of a file is reported in one go.
proc ::wuchop::config::_record {path key args} {
    lappend ::wuchop::config::_pairs $key $args
    return
}

# load PATH -- the checked configuration as a dict key -> value (SI). Every problem found is
# reported at once, each naming file, key and expectation.
proc ::wuchop::config::load {path {kind chip}} {
    set pairs [read_pairs $path]
    set cfg [dict create]
    set errs {}
    set seen {}
    foreach {k words} $pairs {
        if {$k in $seen} { lappend errs "$path: key $k: given twice"; continue }
        lappend seen $k
        if {[::wuchop::schema::rule $k $kind] eq ""} {
            # near: keys whose last part shares the first three letters of this one's
            set last [lindex [split $k .] end]
            set near [lsearch -all -inline -glob [::wuchop::schema::keys $kind] "*[string range $last 0 2]*"]
            set near [lmap n $near {expr {[string match "*[string range $last 0 2]*" [lindex [split $n .] end]] ? $n : [continue]}}]
            lappend errs "$path: key $k: unknown key[expr {$near ne "" ? " (did you mean [join $near {, }]?)" : ""}]"
            continue
        }
        if {[lindex [::wuchop::schema::rule $k $kind] 0] eq "cells"} {
            if {![llength $words]} { lappend errs "$path: key $k: no value; expected [::wuchop::schema::expectation $k $kind]"; continue }
            lassign [::wuchop::schema::check $k $words $kind] st val
            if {$st eq "error"} { lappend errs "$path: key $k: $val; expected [::wuchop::schema::expectation $k $kind]"; continue }
            dict set cfg $k $val
            continue
        }
        if {[llength $words] != 1} {
            lappend errs "$path: key $k: expected exactly one value, got [llength $words];\
                expected [::wuchop::schema::expectation $k $kind]"
            continue
        }
        set v [lindex $words 0]
        lassign [::wuchop::schema::check $k $v $kind] st val
        if {$st eq "error"} {
            lappend errs "$path: key $k: $val; expected [::wuchop::schema::expectation $k $kind]"
            continue
        }
        dict set cfg $k $val
    }
    foreach k [::wuchop::schema::keys $kind] {
        if {$k ni $seen} {
            lappend errs "$path: key $k: missing; expected [::wuchop::schema::expectation $k $kind]"
        }
    }
    set nk [expr {$kind eq "chip" ? "chip" : "name"}]
    if {[dict exists $cfg $nk] && [dict get $cfg $nk] ne [file rootname [file tail $path]]} {
        lappend errs "$path: key $nk: '[dict get $cfg $nk]' differs from the file name;\
            expected '[file rootname [file tail $path]]'"
    }
    if {[dict exists $cfg ota1.pair.nf] && [dict get $cfg ota1.pair.nf] % 2} {
        lappend errs "$path: key ota1.pair.nf: [dict get $cfg ota1.pair.nf] is odd;\
            expected an even number of fingers (the pair is laid out common-centroid)"
    }
    if {$kind eq "chip" && [dict exists $cfg spec]} {
        set sp [file join [::wuchop::util::root] spec [dict get $cfg spec].tcl]
        if {![file readable $sp]} {
            lappend errs "$path: key spec: no table $sp; expected the name of a table in spec/\
                ([join [lmap f [lsort [glob -nocomplain -directory [file dirname $sp] *.tcl]] {file rootname [file tail $f]}] {, }])"
        }
    }
    if {[llength $errs]} { ::wuchop::util::die [join $errs \n] CONFIG }
    if {$kind eq "chip"} { ::wuchop::kit::require [dict get $cfg pdk] }
    return $cfg
}

# um CFG KEY -- a length key of CFG in microns, as the kit's netlists and layouts want it.
proc ::wuchop::config::um {cfg key} {
    return [format %.4g [expr {[dict get $cfg $key] * 1e6}]]
}

# derive SRC DST CHANGES -- write DST, a copy of configuration SRC with the keys of dict
# CHANGES given new values (text as written, e.g. 2.5um) and chip renamed after DST. Used to
# plant faults in a run folder; SRC is never touched. Returns DST.
proc ::wuchop::config::derive {src dst changes} {
    dict set changes chip [file rootname [file tail $dst]]
    return [::wuchop::util::write_atomic $dst [join [rewrite $src $dst $changes 17] \n]]
}

# rewrite SRC DST CHANGES WIDTH -- the lines of key/value file SRC with the keys of dict CHANGES
# given new values (`key value`, the key padded to WIDTH); every key of CHANGES must be in SRC
# (else an error naming SRC, the key and DST).
proc ::wuchop::config::rewrite {src dst changes width} {
    set out {}
    set done {}
    foreach line [split [::wuchop::util::read_file $src] \n] {
        set k [lindex [regexp -inline {^\s*(\S+)} $line] 1]
        if {$k ne "" && [dict exists $changes $k]} {
            set line [format "%-${width}s %s" $k [dict get $changes $k]]
            lappend done $k
        }
        lappend out $line
    }
    foreach k [dict keys $changes] {
        if {$k ni $done} { ::wuchop::util::die "$src: key $k: not in the file, cannot derive $dst" }
    }
    return $out
}

# read_design PATH -- a sized design file (kind design, lib/wuchop/design.tcl), checked key by
# key like a configuration.
proc ::wuchop::config::read_design {path} { return [load $path design] }
