# The project's own words: every tracked text file (code, tables, tests, cases, configurations,
# README, guide) speaks of the specification, never of another name for it; cites the reference
# documents by title and section, never by file name or number; names no issue (history lives in
# git log); and names no process or kit that is not on this machine (a wrong kit is `nokit`).
# This file puts its patterns together from pieces, so that it is scanned too and names none.

# wd_files -- the tracked text files, relative to the top folder (pictures left out).
proc wd_files {} {
    set out {}
    foreach f [split [string trim [exec git -C $::ROOT ls-files]] \n] {
        if {[file extension $f] in {.png .gds .jpg}} continue
        lappend out $f
    }
    return $out
}

# wd_hits PATTERN -- {file:line text} of every line of the tracked files matching the regexp.
proc wd_hits {re} {
    set hits {}
    foreach f [wd_files] {
        set n 0
        foreach line [split [::wuchop::util::read_file [file join $::ROOT $f]] \n] {
            incr n
            if {[regexp -nocase -- $re $line]} { lappend hits "$f:$n: [string range [string trim $line] 0 100]" }
        }
    }
    return $hits
}

# the reference documents' file names, read from the index beside them (the titles are cited)
proc wd_reference_files {} {
    set idx [file join [reference_dir] INDEX.md]
    set names {}
    foreach line [split [::wuchop::util::read_file $idx] \n] {
        if {[regexp {^\|[^|]+\|\s*([A-Za-z0-9_.-]+\.txt)\s*\|} $line -> f]} { lappend names $f }
    }
    return $names
}

test words-the-specification-not-another-name {
    set hits [wd_hits "\\m[string cat b rief](s|ed|ing)?\\M"]
    expect {![llength $hits]} "no file speaks of a [string cat b rief]: [llength $hits] lines\n[join [lrange $hits 0 20] \n]"
}

test words-documents-cited-by-title {
    set names [wd_reference_files]
    expect {[llength $names] >= 3} "the index names the reference files ($names)"
    # the documents' file names, and the older numbered names and notes files
    # (the notes' names are put together here, so that this file itself names none of them)
    set re "([join [lmap n $names {string map {. \\.} $n}] |]|\\m\[0-9\]{3}_\[0-9a-f\]{6,}|[string cat FIND INGS]|[string cat explore - core])"
    set hits [wd_hits $re]
    expect {![llength $hits]} "no document cited by file name: [llength $hits] lines\n[join [lrange $hits 0 20] \n]"
}

test words-no-issue-numbers {
    set hits [wd_hits {\missues?[ -]?#?[0-9]}]
    expect {![llength $hits]} "no issue numbers: [llength $hits] lines\n[join [lrange $hits 0 20] \n]"
}

test words-no-other-kit {
    # kits and processes that are not installed, their names put together so that this file names none
    set others [list "sky130\[bB\]" [string cat gf 180] [string cat gp dk] [string cat free pdk] [string cat ts mc] [string cat ihp "-?" sg13] "\\m[string cat nan gate]"]
    set hits [wd_hits [join $others |]]
    expect {![llength $hits]} "no kit that is not on this machine: [llength $hits] lines\n[join [lrange $hits 0 20] \n]"
    set cases [glob -nocomplain -directory [file join $::ROOT tests cases] nokit*.cfg]
    expect {[llength $cases] >= 1} "a wrong-kit case named nokit exists ($cases)"
    foreach c $cases {
        expect {[regexp -line {^pdk\s+nokit\s*$} [::wuchop::util::read_file $c]]} "[file tail $c] names the made-up kit nokit"
    }
}
