# wuchop::kit -- the process kit: where it is, whether it is there, its model corners, and what
# its ngspice models leave out that the silicon has (kit truth).
#
# Corner pairs. The combined library's tt/ss/ff/sf/fs sections load nominal resistors and
# capacitors; only ll/hh/hl/lh move them (with tt MOS). A corner pair is a MOS section with the
# R and C corners of another: its model file (`model_file`) is the MOS section's lines with the
# res, cap and rescap .include lines replaced by those of the section that has the wanted R and C
# corners, every file the kit's own (nothing copied: the includes point into $PDK_ROOT).
#
# Temperature truth. A kit resistor whose body ngspice runs as a behavioural source (a
# voltage-dependent expression resistor) loses the temperature coefficient of its model card and
# its thermal noise (`resistors`). The benches correct it in the simulated netlist
# (`temperature_true`): the body's length is scaled by the card's factor 1 + tc1 dT + tc2 dT^2
# (dT = T - tnom) through a deck parameter (`ktc_line`, `retemp`), and a noise-only element adds
# the body's 4kT/R. The schematic and the LVS netlist stay as drawn. Two readings of the TC bound
# the truth (`readings`); the spec tables name the readings each run is held at.
namespace eval ::wuchop::kit {
    # Kits wuchop knows how to drive.
    variable known {sky130A}
    # What each .include line of a combined-library section sets, by its path under
    # libs.tech/combined (glob patterns): a corner pair takes the fet lines of its MOS section and
    # the res, cap and rescap lines of the section with its R and C corners; `common` lines (the
    # models themselves) are the same in every section.
    variable kinds {
        fet    {continuous/parameters_fet_* corners/*}
        res    {continuous/parameters_res_*}
        cap    {continuous/parameters_cap_*}
        rescap {rescap/*}
    }
    # The R and C corners a spec table may name (the parameter files' suffixes:
    # parameters_res_<R>.spice, parameters_cap_<C>.spice).
    variable rc_corners {nom low high}
    # Kit resistors a design may draw, with where the kit declares their temperature behaviour:
    #   models  the combined model file that holds the subckt (under libs.tech/combined)
    #   kind    dropped: ngspice drops the body's TC and thermal noise (the benches make it
    #           temperature-true, `temperature_true`); native: body and heads are plain model
    #           resistors (rsh l/w) whose card's TC and 4kTR ngspice applies itself (the kit
    #           check holds that, nothing is added)
    #   body    the body element of the subckt; card the body's .model card; dropped: rparam the
    #           subckt parameter that is the body's resistance at zero bias (mismatch off), heads
    #           the parameter of one head's resistance and how many heads are in series; native:
    #           heads the head element (an rsh l/w resistor of its own card) and how many
    #   ref     the kit's libs.ref model of the same device (libs.tech/ngspice reads it): dropped,
    #           its body instance carries its own tc1/tc2 (path under the kit's folder); native,
    #           {path card params}: its body card, whose tc names are set in PARAMS (under the
    #           kit's folder)
    #   param   dropped: the deck parameter that scales the body (the factor of `factor`)
    #   why     what ngspice does with it
    variable resistors {
        sky130_fd_pr__res_xhigh_po {
            models continuous/models_resistors.spice
            kind dropped
            body rbody rparam rbody card resbody heads {rhead 2}
            ref libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice
            param wuchop_ktc_xhigh_po
            why "the body is a voltage-dependent expression resistor (r = {... v(t1,t2) ...}): ngspice runs it as a behavioural source, which drops its .model card's tc1/tc2 and its thermal noise; the heads (reshead, ~90 ohm each) keep both"
        }
        sky130_fd_pr__res_high_po {
            models continuous/models_resistors.spice
            kind native
            body rbody card rbody_model heads {rhead 1}
            ref {libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po.model.spice rbody_model libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice}
            why "body and head are plain model resistors (rsh l/w): ngspice applies the body card's tc1/tc2 (+0.514e-3, 1.22e-6, tnom 30 C) and their 4kTR; the combined head card has no TC"
        }
    }
    # The two readings of a dropped TC, which bound the truth; every spec run is held at the worse.
    variable readings {
        card "the combined library's own .model card of the body (tc1 = -1.47e-3 - 5e-7 rs at the corner's sheet resistance rs: -2.47e-3 at rs 2000, tc2 2.7e-6, tnom 25 C): what the model the flow loads declares"
        ref  "the kit's libs.ref model of the same device (what libs.tech/ngspice loads): tc1 -1.47e-3 and tc2 2.7e-6 on its body instance, referred to the same tnom"
    }
    # The kit check: temperatures (C), the largest relative error of the flow's runs against
    # the card (0.5 %: a thirtieth of what the card's TC moves the body from 27 to 85 C, -2.47e-3
    # x 58 K = 14 %, so a TC dropped or halved fails by far), and of the added noise against 4kTR
    # (1 %: the strip is biased at `check_v`, where the body's voltage coefficient moves R by
    # < 1e-4).
    variable check_temps {-40 27 85}
    variable check_tol 0.005
    variable check_noise_tol 0.01
    variable check_v 0.01
    # The lone strips of the kit check, per resistor: width (um, the gm/ID tables' strip widths,
    # which the sizer draws from) times length (um).
    variable check_l {10 40}
    # Boltzmann's constant (J/K).
    variable kb 1.380649e-23
    # Parsed files (path -> what `params`/`subckt` read), once a process.
    variable cache [dict create]
}

# require NAME -- the kit's folder $PDK_ROOT/NAME; a kit that is unknown or not installed
# raises "nokit: NAME" (error code NOKIT).
proc ::wuchop::kit::require {name} {
    variable known
    if {$name ni $known} {
        ::wuchop::util::die "nokit: $name (unknown kit; wuchop knows: [join $known {, }])" NOKIT
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::wuchop::util::die "nokit: $name (PDK_ROOT is not set)" NOKIT
    }
    set d [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory [file join $d libs.tech]]} {
        ::wuchop::util::die "nokit: $name (not installed: no $d/libs.tech)" NOKIT
    }
    return $d
}

# techfile NAME REL -- the path of REL under the kit's libs.tech, checked to exist.
proc ::wuchop::kit::techfile {name rel} {
    set p [file join [require $name] libs.tech $rel]
    if {![file exists $p]} { ::wuchop::util::die "nokit: $name (missing $p)" NOKIT }
    return $p
}

# kitfile NAME REL -- the path of REL under the kit's folder, checked to exist.
proc ::wuchop::kit::kitfile {name rel} {
    set p [file join [require $name] $rel]
    if {![file exists $p]} { ::wuchop::util::die "nokit: $name (missing $p)" NOKIT }
    return $p
}

# ---------------------------------------------------------------------------- corner pairs

# combined KIT -- the folder of the combined library.
proc ::wuchop::kit::combined {kit} { return [file dirname [techfile $kit combined/sky130.lib.spice]] }

# sections KIT -- dict section -> its lines (between `.lib S` and `.endl S`) of sky130.lib.spice.
proc ::wuchop::kit::sections {kit} {
    variable cache
    set lib [techfile $kit combined/sky130.lib.spice]
    if {![dict exists $cache $lib]} {
        set out [dict create]; set cur ""
        foreach line [split [::wuchop::util::read_file $lib] \n] {
            set w [regexp -all -inline {\S+} $line]
            if {[lindex $w 0] eq ".lib" && [llength $w] == 2} { set cur [lindex $w 1]; dict set out $cur {}; continue }
            if {[lindex $w 0] eq ".endl"} { set cur ""; continue }
            if {$cur ne "" && [llength $w]} { dict lappend out $cur $line }
        }
        dict set cache $lib $out
    }
    return [dict get $cache $lib]
}

# include_path LINE -- the file of an .include line ("" for any other line).
proc ::wuchop::kit::include_path {line} {
    if {![regexp {^\s*\.include\s+"?([^"\s]+)"?} $line -> f]} { return "" }
    return $f
}

# kind_of REL -- what a combined-library file sets (fet res cap rescap), or common.
proc ::wuchop::kit::kind_of {rel} {
    variable kinds
    dict for {k pats} $kinds {
        foreach p $pats { if {[string match $p $rel]} { return $k } }
    }
    return common
}

# corner_of KIND REL -- the corner a parameter file names (parameters_res_high.spice -> high;
# parameters_fet_ss.spice -> ss), "" for other files.
proc ::wuchop::kit::corner_of {kind rel} {
    if {[regexp "parameters_${kind}_(\[a-z_]+)\\.spice\$" $rel -> c]} { return $c }
    return ""
}

# section_corners KIT SECTION -- dict fet res cap: the corners SECTION's parameter files name.
proc ::wuchop::kit::section_corners {kit section} {
    set out [dict create fet "" res "" cap ""]
    foreach line [dict get [sections $kit] $section] {
        set f [include_path $line]
        if {$f eq ""} continue
        set k [kind_of $f]
        if {$k in {fet res cap} && [set c [corner_of $k $f]] ne ""} { dict set out $k $c }
    }
    return $out
}

# rc_section KIT RES CAP -- the section of the combined library whose R and C corners are RES and
# CAP and whose MOS is typical with no mismatch switch (tt for nom/nom, hh for high/high, ...).
proc ::wuchop::kit::rc_section {kit res cap} {
    foreach s [dict keys [sections $kit]] {
        if {[string match *_mm $s] || $s eq "mc"} continue
        set c [section_corners $kit $s]
        if {[dict get $c fet] eq "tt" && [dict get $c res] eq $res && [dict get $c cap] eq $cap} { return $s }
    }
    ::wuchop::util::die "[techfile $kit combined/sky130.lib.spice]: no section with R corner '$res' and C corner '$cap' (tt MOS); the kit has R/C pairs: [join [lmap s [dict keys [sections $kit]] {
        set c [section_corners $kit $s]; expr {[dict get $c fet] eq "tt" && ![string match *_mm $s] ? "$s ([dict get $c res]/[dict get $c cap])" : [continue]}}] {, }]" KIT
}

# model_name SECTION RES CAP -- the file name of a pair's model file: SECTION.spice when RES and
# CAP are empty (the section as the kit has it), else SECTION+rRES+cCAP.spice.
proc ::wuchop::kit::model_name {section res cap} {
    if {$res eq "" && $cap eq ""} { return $section.spice }
    return $section+r$res+c$cap.spice
}

# model_file KIT DIR SECTION ?RES? ?CAP? -- DIR/<model_name>: the kit's combined .lib SECTION
# with every .include written out with an absolute path (loads in ~0.3 s instead of ~4 s for
# `.lib`); with RES and CAP (R and C corners, `rc_corners`) its res, cap and rescap lines are
# those of the section with those corners. Returns the path.
proc ::wuchop::kit::model_file {kit dir section {res ""} {cap ""}} {
    variable rc_corners
    set path [file join $dir [model_name $section $res $cap]]
    set secs [sections $kit]
    set lib [techfile $kit combined/sky130.lib.spice]
    if {![dict exists $secs $section]} {
        ::wuchop::util::die "$lib: section '$section' not found; expected one of [join [dict keys $secs] { }]" KIT
    }
    set swap [dict create]; set from ""
    if {$res ne "" || $cap ne ""} {
        foreach {k v} [list res $res cap $cap] {
            if {$v ni $rc_corners} { ::wuchop::util::die "corner pair $section: $k corner '$v'; expected one of [join $rc_corners { }]" KIT }
        }
        set from [rc_section $kit $res $cap]
        foreach line [dict get $secs $from] {
            set f [include_path $line]
            if {$f ne "" && [kind_of $f] in {res cap rescap}} { dict lappend swap [kind_of $f] $line }
        }
    }
    set cdir [combined $kit]
    set out {}; set done {}
    foreach line [dict get $secs $section] {
        set f [include_path $line]
        if {$f ne "" && [dict size $swap] && [set k [kind_of $f]] in {res cap rescap}} {
            if {$k in $done} continue
            lappend done $k
            foreach l [dict get $swap $k] { lappend out ".include [file join $cdir [include_path $l]]" }
            continue
        }
        lappend out [expr {$f eq "" ? $line : ".include [file join $cdir $f]"}]
    }
    if {![llength [lsearch -all -inline -regexp $out {^\.include }]]} {
        ::wuchop::util::die "$lib: section '$section' has no .include lines" KIT
    }
    set head "* kit section $section of $lib (generated by wuchop)"
    if {$from ne ""} { append head "\n* corner pair: MOS of section $section, R corner $res and C corner $cap (res, cap and rescap lines of section $from)" }
    return [::wuchop::util::write_atomic $path "$head\n[join $out \n]\n"]
}

# run_models KIT DIR RC -- the model file of a run whose conditions (a spec table's) are RC.
proc ::wuchop::kit::run_models {kit dir rc} {
    return [model_file $kit $dir [dict get $rc section] [::wuchop::util::dget $rc res ""] [::wuchop::util::dget $rc cap ""]]
}

# loaded MODELS -- what a model file loads: dict fet res cap (the corners its parameter files
# name), files (kind -> the files, relative to the combined library) and params (the .param
# lines of the file itself, as text): read from the file, not from its name.
proc ::wuchop::kit::loaded {models} {
    set out [dict create fet "" res "" cap "" files {} params {}]
    foreach line [split [::wuchop::util::read_file $models] \n] {
        if {[regexp {^\s*\.param\s+(.*)$} $line -> p]} { dict lappend out params [string trim $p]; continue }
        set f [include_path $line]
        if {$f eq ""} continue
        set rel [expr {[regexp {/libs\.tech/combined/(.*)$} $f -> r] ? $r : $f}]
        set k [kind_of $rel]
        dict set out files $k [concat [::wuchop::util::dget [dict get $out files] $k {}] [list $rel]]
        if {$k in {fet res cap} && [set c [corner_of $k $rel]] ne ""} {
            if {[dict get $out $k] ne "" && [dict get $out $k] ne $c} { dict set out $k "[dict get $out $k] $c" } else { dict set out $k $c }
        }
    }
    return $out
}

# ---------------------------------------------------------------------------- the kit's parameters

# logical TEXT -- TEXT with ngspice continuation lines (`+ ...`) joined to the line before and
# comments (`*` lines, `;` and `$ ` tails) removed: a list of logical lines.
proc ::wuchop::kit::logical {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line]} continue
        regsub {;.*$} $line "" line
        regsub {\s\$\s.*$} $line "" line
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $out]} { lset out end "[lindex $out end] $rest" }
            continue
        }
        if {[string trim $line] ne ""} { lappend out [string trim $line] }
    }
    return $out
}

# assignments TEXT -- the `name = value` pairs of TEXT in order (a value runs to the next
# assignment: `{a} + b*GAUSS(...)` is one value), names in lower case.
proc ::wuchop::kit::assignments {text} {
    set out {}
    set idx [regexp -all -inline -indices {([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)} $text]
    set n [llength $idx]
    for {set i 0} {$i < $n} {incr i 2} {
        lassign [lindex $idx $i] a b
        lassign [lindex $idx $i+1] na nb
        set end [expr {$i + 2 < $n ? [lindex $idx $i+2 0] - 1 : [string length $text] - 1}]
        lappend out [string tolower [string range $text $na $nb]] [string trim [string range $text [expr {$b + 1}] $end]]
    }
    return $out
}

# file_params PATH -- {globals subckts} of a model file and the files it includes (recursively):
# globals the top-level .param assignments (dict name -> expression), subckts dict name ->
# {params PARAMS lines LINES} (PARAMS the header's and .param assignments in order, LINES the
# subckt's other logical lines). Read once a process.
proc ::wuchop::kit::file_params {path} {
    variable cache
    set key params:$path
    if {[dict exists $cache $key]} { return [dict get $cache $key] }
    set g [dict create]; set subs [dict create]; set cur ""
    foreach line [logical [::wuchop::util::read_file $path]] {
        set w0 [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$w0 eq ".subckt"} {
            set cur [string tolower [lindex [regexp -all -inline {\S+} $line] 1]]
            set pa {}
            if {[regexp -indices {[A-Za-z_][A-Za-z0-9_]*\s*=} $line m]} { set pa [assignments [string range $line [lindex $m 0] end]] }
            dict set subs $cur [dict create params $pa lines {}]
            continue
        }
        if {$w0 eq ".ends"} { set cur ""; continue }
        if {$w0 eq ".param"} {
            set a [assignments [string range $line 6 end]]
            if {$cur eq ""} { foreach {k v} $a { dict set g $k $v } } else { dict with subs $cur { lappend params {*}$a } }
            continue
        }
        if {$w0 eq ".include"} {
            set f [include_path $line]
            if {[file pathtype $f] ne "absolute"} { set f [file join [file dirname $path] $f] }
            if {[file exists $f]} {
                lassign [file_params $f] g2 s2
                set g [dict merge $g $g2]; set subs [dict merge $subs $s2]
            }
            continue
        }
        if {$cur ne ""} { dict with subs $cur { lappend lines $line } }
    }
    dict set cache $key [list $g $subs]
    return [list $g $subs]
}

# value EXPR SCOPES -- the number an ngspice parameter expression EXPR stands for, its names
# looked up in SCOPES (a list of dicts name -> expression, innermost first). Statistical
# functions give their nominal value (GAUSS(nom, rel, sigma) and AGAUSS(nom, abs, sigma): nom),
# so a value is the kit's nominal one; scale suffixes (u, n, meg ...) are read as ngspice does.
proc ::wuchop::kit::value {expr scopes {depth 0}} {
    if {$depth > 50} { ::wuchop::util::die "kit: parameter expression nested too deep (a loop?): $expr" KIT }
    set s [string map {\{ "" \} "" ' ""} $expr]
    set out ""; set i 0; set n [string length $s]
    array set sfx {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    while {$i < $n} {
        if {[regexp {^(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} [string range $s $i end] num]} {
            incr i [string length $num]
            set v $num
            if {[regexp {^(meg|mil|[tgkmunpf])[a-z]*} [string tolower [string range $s $i end]] suf u]} {
                set v "($num*$sfx($u))"; incr i [string length $suf]
            }
            append out "(double($v))"
            continue
        }
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*} [string range $s $i end] id]} {
            incr i [string length $id]
            set lid [string tolower $id]
            if {[regexp {^\s*\(} [string range $s $i end]]} {
                switch -- $lid {
                    gauss - agauss { append out "wuchop_nominal" }
                    max - min - sqrt - log - exp - abs - tanh - sin - cos - atan - pow - log10 - floor - ceil { append out $lid }
                    default { ::wuchop::util::die "kit: function '$id' in '$expr': wuchop reads max min sqrt log exp abs tanh gauss agauss" KIT }
                }
                continue
            }
            set found 0
            for {set j 0} {$j < [llength $scopes]} {incr j} {
                if {[dict exists [lindex $scopes $j] $lid]} {
                    set found 1
                    set v [value [dict get [lindex $scopes $j] $lid] [lrange $scopes $j end] [expr {$depth + 1}]]
                    break
                }
            }
            if {!$found} { ::wuchop::util::die "kit: parameter '$id' of '$expr' is defined nowhere in the loaded model files" KIT }
            append out "($v)"
            continue
        }
        append out [string index $s $i]
        incr i
    }
    if {[catch {expr $out} v]} { ::wuchop::util::die "kit: cannot evaluate '$expr' (read as '$out'): $v" KIT }
    return $v
}
# wuchop_nominal(NOM, ...) -- in `value`'s expressions: the nominal value of a statistical draw.
proc ::tcl::mathfunc::wuchop_nominal {nom args} { return $nom }

# globals MODELS -- the global parameters a model file defines (its own .param lines and those of
# every file it includes).
proc ::wuchop::kit::globals {models} { return [lindex [file_params $models] 0] }

# subckt MODELS NAME -- dict params lines of kit subckt NAME as MODELS loads it (an error naming
# the file when it defines no such subckt).
proc ::wuchop::kit::subckt {models name} {
    set subs [lindex [file_params $models] 1]
    set k [string tolower $name]
    if {![dict exists $subs $k]} { ::wuchop::util::die "$models: loads no .subckt $name" KIT }
    return [dict get $subs $k]
}

# scope MODELS NAME INST -- the parameter scopes of an instance of kit subckt NAME with instance
# parameters INST (dict, lower case): the subckt's own parameters in order (each later one may use
# the earlier), then the globals.
proc ::wuchop::kit::scope {models name inst} {
    set p [dict create]
    foreach {k v} [dict get [subckt $models $name] params] { dict set p $k $v }
    dict for {k v} $inst { dict set p [string tolower $k] $v }
    return [list $p [globals $models]]
}

# ---------------------------------------------------------------------------- resistors

# resistor MODEL -- the `resistors` entry of kit resistor MODEL (an error for a resistor whose
# temperature behaviour wuchop does not know).
proc ::wuchop::kit::resistor {model} {
    variable resistors
    if {![dict exists $resistors $model]} {
        ::wuchop::util::die "kit: resistor $model: its TC and noise in ngspice are not checked; wuchop knows [join [dict keys $resistors] {, }] (add it to ::wuchop::kit::resistors with its card)" KIT
    }
    return [dict get $resistors $model]
}

# body_r MODELS MODEL W L -- the body resistance (ohm) of a MODEL strip W x L (um) at zero bias,
# mismatch off, as MODELS declares it (its rparam, at the nominal of every statistical term).
proc ::wuchop::kit::body_r {models model w l} {
    set r [resistor $model]
    if {[dict get $r kind] eq "native"} { return [element_r $models $model [dict get $r body] $w $l] }
    return [value [dict get $r rparam] [scope $models $model [dict create w $w l $l mult 1]]]
}

# native MODEL -- whether ngspice applies kit resistor MODEL's TC and noise itself (kind native).
proc ::wuchop::kit::native {model} { return [expr {[dict get [resistor $model] kind] eq "native"}] }

# element_r MODELS MODEL ELEM W L -- the resistance (ohm, at the card's tnom) of the element ELEM
# of kit subckt MODEL in a W x L (um) strip: an `ELEM a b CARD w = .. l = ..` resistor is its card's
# rsh times l/w, evaluated in the subckt's scope (mismatch off).
proc ::wuchop::kit::element_r {models model elem w l} {
    set sc [scope $models $model [dict create w $w l $l mult 1]]
    foreach line [dict get [subckt $models $model] lines] {
        set x [regexp -all -inline {\S+} $line]
        if {![string equal -nocase [lindex $x 0] $elem]} continue
        set card [lindex $x 3]
        set a [assignments [join [lrange $x 4 end] " "]]
        foreach k {w l} {
            if {![dict exists $a $k]} { ::wuchop::util::die "$models: .subckt $model: element $elem has no $k =; expected an rsh l/w resistor" KIT }
        }
        set rsh [dict get [assignments [card_of $models $model $card]] rsh]
        return [expr {[value $rsh $sc] * [value [dict get $a l] $sc] / [value [dict get $a w] $sc]}]
    }
    ::wuchop::util::die "$models: .subckt $model has no element $elem" KIT
}

# heads_r MODELS MODEL W L -- the resistance (ohm) of all the heads of a MODEL strip W x L (um).
proc ::wuchop::kit::heads_r {models model w l} {
    lassign [dict get [resistor $model] heads] p n
    if {[native $model]} { return [expr {$n * [element_r $models $model $p $w $l]}] }
    return [expr {$n * [value $p [scope $models $model [dict create w $w l $l mult 1]]]}]
}

# length_offset MODELS MODEL W -- L0 (um) with body R proportional to L - L0 at width W (read from
# two lengths of the model's own equation): scaling L - L0 by k scales the body by k.
proc ::wuchop::kit::length_offset {models model w} {
    set a [body_r $models $model $w 10.0]; set b [body_r $models $model $w 20.0]
    return [expr {10.0 - $a / (($b - $a) / 10.0)}]
}

# card_line MODELS MODEL -- the body's .model card line of MODEL in MODELS.
proc ::wuchop::kit::card_line {models model} {
    return [card_of $models $model [dict get [resistor $model] card]]
}

# card_of MODELS MODEL CARD -- what follows `.model CARD r` in kit subckt MODEL.
proc ::wuchop::kit::card_of {models model card} {
    set rest [card_in [dict get [subckt $models $model] lines] $card]
    if {$rest eq ""} { ::wuchop::util::die "$models: .subckt $model has no .model $card card" KIT }
    return $rest
}

# card_in LINES CARD -- what follows `.model CARD r` in the logical lines LINES ("" if none).
proc ::wuchop::kit::card_in {lines card} {
    foreach line $lines {
        if {[regexp -nocase "^\\.model\\s+$card\\s+r\\s+(.*)\$" $line -> rest]} { return $rest }
    }
    return ""
}

# tc KIT MODELS MODEL READING -- dict tc1 tc2 tnom src of the body of MODEL under READING
# (`readings`), read from the kit's files: card, the .model card MODELS loads, evaluated at its
# corner (the sheet resistance its res parameters set); ref, the libs.ref model's body instance.
proc ::wuchop::kit::tc {kit models model reading} {
    variable readings
    set r [resistor $model]
    set a [assignments [card_line $models $model]]
    set tnom [value [dict get $a tnom] [scope $models $model {w 1 l 1}]]
    switch -- $reading {
        card {
            set sc [scope $models $model {w 1 l 1}]
            return [dict create tc1 [value [dict get $a tc1] $sc] tc2 [value [dict get $a tc2] $sc] tnom $tnom \
                src "[file tail $models]: .model [dict get $r card] of $model"]
        }
        ref {
            if {[dict get $r kind] eq "native"} {
                # the libs.ref card of the body; its tc names set by the libs.tech/ngspice parameters
                lassign [dict get $r ref] rel card prel
                set path [kitfile $kit $rel]
                set g [globals [kitfile $kit $prel]]
                set rest [card_in [logical [::wuchop::util::read_file $path]] $card]
                if {$rest eq ""} { ::wuchop::util::die "$path: no .model $card" KIT }
                set b [assignments $rest]
                foreach k {tc1 tc2} {
                    if {![dict exists $b $k]} { ::wuchop::util::die "$path: .model $card has no $k" KIT }
                }
                return [dict create tc1 [value [dict get $b tc1] [list $g]] tc2 [value [dict get $b tc2] [list $g]] tnom $tnom \
                    src "$rel: .model $card ([file tail $prel])"]
            }
            set path [kitfile $kit [dict get $r ref]]
            foreach line [logical [::wuchop::util::read_file $path]] {
                if {[regexp -nocase "^[dict get $r body]\\s" $line]} {
                    set b [assignments $line]
                    foreach k {tc1 tc2} {
                        if {![dict exists $b $k]} { ::wuchop::util::die "$path: body [dict get $r body] has no $k" KIT }
                    }
                    return [dict create tc1 [value [dict get $b tc1] {{}}] tc2 [value [dict get $b tc2] {{}}] tnom $tnom \
                        src "[dict get $r ref]: body [dict get $r body]"]
                }
            }
            ::wuchop::util::die "$path: no body element [dict get $r body]" KIT
        }
    }
    ::wuchop::util::die "kit: TC reading '$reading'; expected one of [join [dict keys $readings] { }]" KIT
}

# factor TC T -- the body's resistance at T (C) over its value at tnom: 1 + tc1 dT + tc2 dT^2.
proc ::wuchop::kit::factor {tc t} {
    set d [expr {$t - [dict get $tc tnom]}]
    return [expr {1.0 + [dict get $tc tc1] * $d + [dict get $tc tc2] * $d * $d}]
}

# used_resistors NETLISTS -- the kit resistor models (sky130_fd_pr__res_*) the netlists instance.
proc ::wuchop::kit::used_resistors {netlists} {
    set out {}
    foreach p $netlists {
        foreach m [regexp -all -inline -nocase {sky130_fd_pr__res_[a-z0-9_]+} [::wuchop::util::read_file $p]] {
            lappend out [string tolower $m]
        }
    }
    return [lsort -unique $out]
}

# ktc_lines KIT MODELS TEMP READING RESISTORS -- the deck's lines that set each resistor's body
# factor at TEMP under READING (a comment with the TC read, then `.param P = k`); READING "none"
# sets k = 1 (the kit's dropped TC: only the kit check's planted fault uses it).
proc ::wuchop::kit::ktc_lines {kit models temp reading resistors} {
    set t ""
    foreach m $resistors {
        if {[native $m]} continue
        set p [dict get [resistor $m] param]
        if {$reading eq "none"} {
            append t "* wuchop kit truth: $m body TC left out (planted fault)\n.param $p = 1\n"
            continue
        }
        set tc [tc $kit $models $m $reading]
        append t [format "* wuchop kit truth: %s body TC, reading %s (%s): tc1 %.6g tc2 %.6g tnom %g\n.param %s = %.9g\n" \
            $m $reading [dict get $tc src] [dict get $tc tc1] [dict get $tc tc2] [dict get $tc tnom] $p [factor $tc $temp]]
    }
    return $t
}

# retemp KIT MODELS TEMP READING RESISTORS -- control lines that move a running deck to TEMP:
# each body factor set for TEMP (alterparam), the circuit re-read (reset: every `alter` made
# before is gone; the caller sets them again), then `option temp`.
proc ::wuchop::kit::retemp {kit models temp reading resistors} {
    set c ""
    foreach m $resistors {
        if {[native $m]} continue
        set p [dict get [resistor $m] param]
        set k [expr {$reading eq "none" ? 1.0 : [factor [tc $kit $models $m $reading] $temp]}]
        append c [format "alterparam %s = %.9g\n" $p $k]
    }
    return "${c}reset\noption temp=[::wuchop::sim::fmt $temp]\n"
}

# temperature_true MODELS SRC DST -- netlist SRC written to DST with every kit resistor of
# `resistors` made temperature-true: its L becomes {L0 + (L - L0) * P} (P the resistor's deck
# parameter: the body scales by P, the heads keep their own TC), and after it a noise-only element
# adds the body's thermal noise, which ngspice drops: a resistor of the body's value Rb (times P)
# between a node and the strip's substrate net, shorted by a 0 V source whose current (the
# resistor's 4kT/Rb noise, zero at DC and in any AC analysis) a CCCS puts across the strip's
# terminals with the gain Rb/(Rb + Rh): the Norton form of the body's noise voltage seen through
# the heads Rh in series, exact for any circuit around the strip.
# Returns DST. Lines of other devices are copied as they are.
proc ::wuchop::kit::temperature_true {models src dst} {
    variable resistors
    set out {}
    foreach line [split [::wuchop::xcheck::joined [::wuchop::util::read_file $src]] \n] {
        set w [regexp -all -inline {\S+} $line]
        set k [lsearch -regexp $w {(?i)^sky130_fd_pr__res_}]
        if {![string match -nocase x* [lindex $w 0]] || $k < 0} { lappend out $line; continue }
        set model [string tolower [lindex $w $k]]
        if {![dict exists $resistors $model] || [native $model]} { lappend out $line; continue }
        set p [dict get [resistor $model] param]
        set inst [lindex $w 0]
        lassign [lrange $w 1 3] r0 r1 sub
        set props [dict create]
        foreach a [lrange $w [expr {$k + 1}] end] {
            if {[regexp {^([^=]+)=(.*)$} $a -> pk pv]} { dict set props [string tolower $pk] $pv }
        }
        foreach need {w l} {
            if {![dict exists $props $need] || ![string is double -strict [dict get $props $need]]} {
                ::wuchop::util::die "$src: $inst ($model): no numeric $need=; expected W= and L= in um" KIT
            }
        }
        set wv [dict get $props w]; set lv [dict get $props l]
        set l0 [length_offset $models $model $wv]
        set rb [body_r $models $model $wv $lv]
        set rh [heads_r $models $model $wv $lv]
        set new {}
        foreach a $w {
            if {[regexp -nocase {^l=} $a]} { set a [format "L={%.9g+%.9g*%s}" $l0 [expr {$lv - $l0}] $p] }
            lappend new $a
        }
        lappend out [join $new " "]
        set n [string map {. _} $inst]
        lappend out "* wuchop kit truth: the body's thermal noise of $inst (4kT/R at [format %.6g $rb] ohm x $p), dropped by ngspice" \
            [format "RN_%s wn_%s %s {%.9g*%s}" $n $n $sub $rb $p] "VN_$n wn_$n $sub 0" \
            [format "FN_%s %s %s VN_%s {%.9g*%s/(%.9g*%s+%.6g)}" $n $r0 $r1 $n $rb $p $rb $p $rh]
    }
    return [::wuchop::util::write_atomic $dst "[join $out \n]\n"]
}

# noise_elements NETLIST -- the names of the noise-only resistors `temperature_true` added to
# NETLIST (RN_...), in lower case.
proc ::wuchop::kit::noise_elements {netlist} {
    return [lmap n [regexp -all -inline -line {^RN_\S+} [::wuchop::util::read_file $netlist]] {string tolower $n}]
}

# ---------------------------------------------------------------------------- the kit check

# drawn_resistors -- the kit resistor models the cell writer can draw (::wuchop::xschem::kinds
# whose model is a res_*): every kit resistor a wuchop design uses.
proc ::wuchop::kit::drawn_resistors {} {
    set out {}
    dict for {k d} $::wuchop::xschem::kinds {
        foreach m [dict get $d model] { if {[string match res_* $m]} { lappend out sky130_fd_pr__$m } }
    }
    return [lsort -unique $out]
}

# check_strips MODEL -- the lone strips of the kit check: {w l} pairs (um), each width of the
# gm/ID tables' strips (the sizer draws from them) at each length of `check_l`.
proc ::wuchop::kit::check_strips {model} {
    variable check_l
    set out {}
    foreach w [dict get $::wuchop::gmid::passives res $model w] { foreach l $check_l { lappend out [list $w $l] } }
    return $out
}

# check_deck KIT MODELS DIR READING -- the kit check's deck for one model file and one TC
# reading (`none`: the TC left out, a planted fault): every drawn resistor's lone strips twice,
# once as the flow simulates them (`temperature_true`, its deck parameter set by `ktc_lines`
# at 27 C and by `retemp` at the other temperatures, as the benches do) and once as the kit
# model alone, each fed a DC current that puts `check_v` across it; at each temperature an .op
# (R = V/I) and a .noise of each flow strip's voltage. Returns the deck's path.
proc ::wuchop::kit::check_deck {kit models dir reading} {
    variable check_temps; variable check_v
    set res [drawn_resistors]
    set flow ""; set plain ""; set src ""; set i 0
    foreach m $res {
        foreach s [check_strips $m] {
            lassign $s w l
            incr i
            set r [body_r $models $m $w $l]
            append flow "XT$i t$i 0 0 $m W=$w L=$l mult=1 m=1\n"
            append plain "XP$i p$i 0 0 $m W=$w L=$l mult=1 m=1\n"
            set cur [format %.6g [expr {$check_v / $r}]]
            append src "IT$i 0 t$i DC $cur AC 1\nIP$i 0 p$i DC $cur\n"
        }
    }
    set n $i
    file mkdir $dir
    ::wuchop::util::write_atomic [file join $dir strips.spice] $flow
    set tnet [temperature_true $models [file join $dir strips.spice] [file join $dir strips_true.spice]]
    set t0 [lindex $check_temps [lsearch $check_temps 27]]
    if {$t0 eq ""} { set t0 [lindex $check_temps 0] }
    set d "* wuchop kit check: lone resistor strips, the flow's temperature-true form against the kit's own (written by wuchop)\n"
    append d ".include $models\n.temp $t0\n[ktc_lines $kit $models $t0 $reading $res]"
    append d ".include $tnet\n$plain$src"
    append d ".control\nset num_threads=1\nset noaskquit\n"
    foreach t [concat [list $t0] [lsearch -all -inline -exact -not $check_temps $t0]] {
        if {$t != $t0} { append d [retemp $kit $models $t $reading $res] }
        append d "op\n"
        for {set i 1} {$i <= $n} {incr i} {
            append d "let rt = v(t$i)/@it$i\[dc\]\nlet rp = v(p$i)/@ip$i\[dc\]\necho \"@K $t $i \$&rt \$&rp\"\n"
        }
        for {set i 1} {$i <= $n} {incr i} {
            append d "noise v(t$i) IT$i lin 1 1e3 1e3\nlet on = onoise_spectrum\necho \"@N $t $i \$&on\"\n"
        }
    }
    append d "echo \"@K done\"\n.endc\n.end\n"
    return [::wuchop::util::write_atomic [file join $dir run.sp] $d]
}

# check_rows KIT MODELS READING LOG -- the kit check's rows from one deck's log: dict
# {model w l temp} -> {r_flow r_plain r_want noise noise_want err noise_err}: r_want = the kit
# model's own R at that temperature (heads with their TC) plus its body times (k - 1), k the card's
# factor (read afresh from the kit's files); noise_want = 4kT R_flow.
proc ::wuchop::kit::check_rows {kit models reading log} {
    set hold [expr {$reading eq "none" ? "card" : $reading}]
    variable kb
    set k [dict create]; set nz [dict create]; set done 0
    foreach line [split [::wuchop::util::read_file $log] \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            @K { if {[lindex $w 1] eq "done"} { set done 1 } elseif {[llength $w] == 5} { dict set k [lindex $w 1] [lindex $w 2] [lrange $w 3 4] } }
            @N { if {[llength $w] == 4} { dict set nz [lindex $w 1] [lindex $w 2] [lindex $w 3] } }
        }
    }
    if {!$done} { ::wuchop::util::die "$log: the kit check deck did not finish (no '@K done')" KIT }
    set out [dict create]
    set i 0
    foreach m [drawn_resistors] {
        set tc [tc $kit $models $m $hold]
        foreach s [check_strips $m] {
            lassign $s w l
            incr i
            set rb [body_r $models $m $w $l]
            foreach t [dict keys $k] {
                if {![dict exists $k $t $i] || ![dict exists $nz $t $i]} { ::wuchop::util::die "$log: no result of strip $i at $t C" KIT }
                lassign [dict get $k $t $i] rf rp
                set on [dict get $nz $t $i]
                foreach v [list $rf $rp $on] {
                    if {![string is double -strict $v]} { ::wuchop::util::die "$log: strip $i at $t C: '$v' is not a number" KIT }
                }
                # dropped: the kit alone has no body TC, the card's is added to it; native: the
                # kit's own run is held to heads + body x the card's factor
                set want [expr {[native $m] ? [heads_r $models $m $w $l] + $rb * [factor $tc $t] : $rp + $rb * ([factor $tc $t] - 1)}]
                set nwant [expr {sqrt(4 * $kb * ($t + 273.15) * $rf)}]
                dict set out [list $m $w $l $t] [dict create r_flow $rf r_plain $rp r_want $want body $rb \
                    err [expr {$rf / $want - 1}] noise $on noise_want $nwant noise_err [expr {$on / $nwant - 1}]]
            }
        }
    }
    return $out
}

# check KIT JOBDIR MODELSETS READINGS -- the kit check (build/JOB/kit): for each model file of
# MODELSETS (dict name -> {section S res R cap C}: the spec's corner pairs) and each TC reading of
# READINGS, the lone strips as the flow runs them, held to what that reading declares (`none`
# leaves the TC out, a planted fault, and is held to the card). Returns dict NAME/READING ->
# {models M reading R rows ROWS} (`check_rows`).
proc ::wuchop::kit::check {kit jobdir modelsets readings} {
    set mdir [file join $jobdir models]
    set pool [dict create]; set ms [dict create]
    dict for {name s} $modelsets {
        set m [run_models $kit $mdir $s]
        foreach rd $readings {
            dict set ms $name/$rd [list $m $rd]
            set dir [file join $jobdir kit $name-$rd]
            ::wuchop::util::fresh_dir $dir
            ::wuchop::sim::spiceinit $kit $dir
            check_deck $kit $m $dir $rd
            dict set pool $name/$rd $dir
        }
    }
    set done [::wuchop::sim::pool $pool [::wuchop::sim::ncpu]]
    set out [dict create]
    dict for {name dir} $pool {
        lassign [dict get $done $name] rc secs
        lassign [dict get $ms $name] m rd
        set log [file join $dir ngspice.log]
        if {$rc} { ::wuchop::util::die "kit check $name: ngspice exited $rc (see $log)" KIT }
        dict set out $name [dict create models $m reading $rd rows [check_rows $kit $m $rd $log]]
    }
    return $out
}

# check_failures RESULT -- the rows of a kit check result past their tolerance, as text lines.
proc ::wuchop::kit::check_failures {res} {
    variable check_tol; variable check_noise_tol
    set bad {}
    dict for {name r} $res {
        dict for {key row} [dict get $r rows] {
            lassign $key m w l t
            if {abs([dict get $row err]) > $check_tol} {
                lappend bad [format "%s %s %gx%g um at %g C: R %.6g ohm, the card wants %.6g (%+.3f %%, limit %.1f %%)" \
                    $name $m $w $l $t [dict get $row r_flow] [dict get $row r_want] [expr {100 * [dict get $row err]}] [expr {100 * $check_tol}]]
            }
            if {abs([dict get $row noise_err]) > $check_noise_tol} {
                lappend bad [format "%s %s %gx%g um at %g C: noise %.4g V/rtHz, 4kTR wants %.4g (%+.2f %%, limit %.1f %%)" \
                    $name $m $w $l $t [dict get $row noise] [dict get $row noise_want] [expr {100 * [dict get $row noise_err]}] [expr {100 * $check_noise_tol}]]
            }
        }
    }
    return $bad
}

# check_report RESULT -- the kit check as text: per model set and strip, R at each temperature as
# the kit alone gives it and as the flow runs it, against the card.
proc ::wuchop::kit::check_report {kit res} {
    variable check_tol; variable check_noise_tol; variable resistors; variable readings
    set t "kit check ($kit): each kit resistor the design draws, as a lone strip, as ngspice runs the kit's model alone and as the flow's temperature-true netlist runs it, against the TC its card declares\n"
    foreach m [drawn_resistors] { append t "  $m: [dict get $resistors $m why]\n" }
    append t "  limits: R within [expr {100 * $check_tol}] % of the card; body noise within [expr {100 * $check_noise_tol}] % of 4kTR\n"
    dict for {name r} $res {
        set models [dict get $r models]
        set l [loaded $models]
        set rd [dict get $r reading]
        append t "\n$name: [file tail $models] (fet [dict get $l fet], res [dict get $l res], cap [dict get $l cap]), the flow run with TC reading $rd\n"
        foreach m [drawn_resistors] {
            set tc [tc $kit $models $m [expr {$rd eq "none" ? "card" : $rd}]]
            append t [format "  held to %s: tc1 %.4g tc2 %.3g tnom %g (%s)\n" [expr {$rd eq "none" ? "card" : $rd}] [dict get $tc tc1] [dict get $tc tc2] [dict get $tc tnom] [dict get $tc src]]
        }
        append t [format "  %-28s %6s %12s %12s %12s %9s %11s %8s\n" strip T_C kit_alone flow wanted err_% noise_nV err_%]
        dict for {key row} [dict get $r rows] {
            lassign $key m w l temp
            append t [format "  %-28s %6g %12.1f %12.1f %12.1f %+9.4f %11.3f %+8.3f\n" "[string range $m 14 end] ${w}x$l" $temp \
                [dict get $row r_plain] [dict get $row r_flow] [dict get $row r_want] [expr {100 * [dict get $row err]}] \
                [expr {1e9 * [dict get $row noise]}] [expr {100 * [dict get $row noise_err]}]]
        }
    }
    return $t
}

# modelsets CELL -- the model files a spec table's corners load: dict corner -> {section res cap}.
proc ::wuchop::kit::modelsets {cell} {
    set out [dict create]
    dict for {run rc} [dict get [::wuchop::spec::named $cell] conditions corners] {
        dict set out $run [dict create section [dict get $rc section] res [::wuchop::util::dget $rc res ""] cap [::wuchop::util::dget $rc cap ""]]
    }
    return $out
}

# kitcheck: wuchop kitcheck ?-config C? ?-run JOB? ?-fault notc? -- the kit check at the core
# table's corner pairs (build/JOB/kit/report.txt, check.tcl); exit 1 when the flow's runs do not
# follow a card. -fault notc leaves the TC out (the planted fault: it must fail).
namespace eval ::wuchop::cli {}
proc ::wuchop::cli::kitcheck {opts} {
    set cfg [::wuchop::config::load [dict get $opts -config]]
    set jobdir [file dirname [job $opts $cfg kit]]
    set kit [dict get $cfg pdk]
    set fault [::wuchop::util::dget $opts -fault ""]
    if {$fault ni {"" notc}} { ::wuchop::util::die "kitcheck: -fault '$fault'; expected notc" }
    set res [::wuchop::kit::check $kit $jobdir [::wuchop::kit::modelsets core] \
        [expr {$fault eq "notc" ? "none" : [dict keys $::wuchop::kit::readings]}]]
    set rep [::wuchop::kit::check_report $kit $res]
    set bad [::wuchop::kit::check_failures $res]
    append rep "\n[expr {[llength $bad] ? "FAIL: [llength $bad] rows past their limit:\n  [join $bad "\n  "]" : "pass: every strip follows its card"}]\n"
    puts -nonewline $rep
    set out [file join $jobdir kit [expr {$fault eq "" ? "check" : "check-$fault"}]]
    ::wuchop::util::write_atomic $out.txt $rep
    ::wuchop::util::write_atomic $out.tcl "[list result $res]\n[list failures $bad]\n"
    if {[llength $bad]} { ::wuchop::util::die "kit check: [llength $bad] rows past their limit (see $out.txt)" KIT }
}

# mim_sigma MODELS PROPS MULT -- {sigma c0}: the relative sigma of one kit cap_mim_m3_1 instance
# of W L (PROPS, um) with mult=MULT, as MODELS (an _mm section) declares it, and its nominal C:
# the subckt's carea expression with its AGAUSS draw at +1 against 0, both read from the kit's
# files (`value`). An array of n units must carry mult=n: ngspice's m= multiplies a unit without
# dividing its draw (tests/test_mim.tcl holds the MC to this law).
proc ::wuchop::kit::mim_sigma {models props mult} {
    set cell sky130_fd_pr__cap_mim_m3_1
    set p [dict get [subckt $models $cell] params]
    if {![dict exists $p carea]} { ::wuchop::util::die "$models: $cell has no carea parameter (the kit's MiM model changed?)" KIT }
    set e [dict get $p carea]
    if {[regsub -all -nocase {agauss\s*\([^()]*\)} $e 1 e1] != 1} {
        ::wuchop::util::die "$models: $cell carea '$e': expected one AGAUSS draw (its mismatch)" KIT
    }
    set sc [scope $models $cell [dict create w [dict get $props W] l [dict get $props L] mult $mult]]
    set c0 [value $e $sc]
    set c1 [value $e1 $sc]
    return [list [expr {abs($c1 - $c0) / $c0}] $c0]
}
