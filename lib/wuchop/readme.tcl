# wuchop::readme -- the README's figures, written from a run: each block between
# <!-- NAME:begin --> and <!-- NAME:end --> is made from the run's own files (the spec tables'
# summaries, the sized design, the unmet list), so no figure in the README is typed by hand.
# `wuchop readme` writes them; `wuchop readme -check 1` holds the README against the run.
namespace eval ::wuchop::readme {}

# markers NAME -- the begin and end lines of block NAME.
proc ::wuchop::readme::markers {name} { return [list "<!-- $name:begin -->" "<!-- $name:end -->"] }

# get TEXT NAME PATH -- the body of block NAME in TEXT (read from PATH: named in the error).
proc ::wuchop::readme::get {text name path} {
    lassign [markers $name] b e
    set i [string first $b $text]; set j [string first $e $text]
    if {$i < 0 || $j < $i} { ::wuchop::util::die "$path: no '$b' ... '$e' block" README }
    return [string range $text [expr {$i + [string length $b]}] [expr {$j - 1}]]
}

# put TEXT NAME BODY PATH -- TEXT with block NAME's body replaced by BODY (a newline each side).
proc ::wuchop::readme::put {text name body path} {
    lassign [markers $name] b e
    get $text $name $path
    set i [string first $b $text]; set j [string first $e $text]
    return "[string range $text 0 [expr {$i + [string length $b] - 1}]]\n[string trim $body \n]\n[string range $text $j end]"
}

# sections SUMMARY PATH -- dict table -> its markdown table, from a run's results/summary.md.
proc ::wuchop::readme::sections {summary path} {
    set out [dict create]
    foreach part [lrange [split [string map [list "\n### " \x01] "\n$summary"] \x01] 1 end] {
        if {![regexp {^([A-Za-z0-9_-]+): [^\n]*\n+(.*)$} $part -> name body]} { ::wuchop::util::die "$path: a section that is not `### TABLE: title`" README }
        dict set out $name [string trim $body]
    }
    return $out
}

# design_table CFG -- the sized design's roles as a markdown table (::wuchop::design::roles, then
# the cells' own, ::wuchop::cells::roles):
# fingers x W / L for a device, units of a MiM square, segments of a resistor strip.
proc ::wuchop::readme::design_table {cfg} {
    set um {x {format %g [expr {$x * 1e6}]}}
    set s "| role | what | sized |\n|---|---|---|\n"
    dict for {name r} [concat $::wuchop::design::roles [::wuchop::cells::roles]] {
        set what [lindex $r end]
        switch -- [lindex $r 0] {
            mos   { set v "[dict get $cfg $name.nf] x [apply $um [dict get $cfg $name.w]] um / [apply $um [dict get $cfg $name.l]] um ([lindex $r 1])" }
            mim   { set v "[dict get $cfg $name.n] x [apply $um [dict get $cfg $name.w]] um square" }
            res   { set v "[dict get $cfg $name.n] x [apply $um [dict get $cfg $name.w]] um x [apply $um [dict get $cfg $name.l]] um" }
            count { set v [dict get $cfg $name] }
            value { set v [::wuchop::schema::fmt [dict get $cfg $name] [lindex $r 1]] }
            default { continue }
        }
        append s "| $name | $what | $v |\n"
    }
    return $s
}

# blocks OPTS -- dict block name -> body, from the run of OPTS (-config, -run): every spec
# table's summary (spec:TABLE), the sized design (design) and the unmet list (unmet).
proc ::wuchop::readme::blocks {opts} {
    set cfg [::wuchop::design::sized $opts]
    set sp [file join [::wuchop::cli::job $opts $cfg results] summary.md]
    set out [dict create]
    dict for {name body} [sections [::wuchop::util::read_file $sp] $sp] { dict set out spec:$name $body }
    dict set out design [design_table $cfg]
    set u [::wuchop::spec::unmet [::wuchop::spec::unmet_path] [::wuchop::spec::chip_tables $cfg]]
    dict set out unmet "```\n[::wuchop::spec::unmet_listing $u]```"
    return $out
}

# readme: wuchop readme ?-config C? ?-run JOB? ?-readme FILE? ?-check 1? -- write the README's
# blocks from the run (the spec step's summary.md must exist: `make spec` first); -check 1 writes
# nothing and fails (exit 1) naming every block the README holds otherwise.
proc ::wuchop::cli::readme {opts} {
    set path [::wuchop::util::dget $opts -readme [file join [::wuchop::util::root] README.md]]
    set text [::wuchop::util::read_file $path]
    set new $text
    set differ {}
    dict for {name body} [::wuchop::readme::blocks $opts] {
        if {[string trim [::wuchop::readme::get $text $name $path] \n] ne [string trim $body \n]} { lappend differ $name }
        set new [::wuchop::readme::put $new $name $body $path]
    }
    if {[::wuchop::util::dget $opts -check 0]} {
        if {[llength $differ]} { ::wuchop::util::die "$path: the blocks [join $differ {, }] are not the run's (run `make readme`)" README }
        puts "readme: every block of $path is the run's"
        return
    }
    if {$new ne $text} { ::wuchop::util::write_atomic $path $new }
    puts "readme: [expr {[llength $differ] ? "wrote [join $differ {, }]" : "nothing changed"}] in $path"
}
