# wuchop::schema -- the one configuration schema. Every key a chip configuration may hold,
# with its kind, unit, range and meaning. Quantities are written with an SI prefix and unit
# (1.8V, 1uA, 5um, 2pF) and held in SI units (V, A, m, F) once read.
#
# Kinds:  quantity UNIT MIN MAX  -- a number with unit UNIT, MIN <= value <= MAX (SI)
#         integer  MIN MAX       -- a whole number
#         word     REGEXP        -- a name matching REGEXP
#         cells                  -- one or more names of cells (folders cells/NAME with a cell.tcl)
# A length that a layout draws must also sit on the 5 nm manufacturing grid (grid key).
namespace eval ::wuchop::schema {
    variable keys [dict create \
        chip            {word {^[a-z][a-z0-9-]*$}               "chip name; also the configuration's file name"} \
        pdk             {word {^[A-Za-z0-9_]+$}                 "process kit under PDK_ROOT; only sky130A is supported"} \
        spec            {word {^[a-z][a-z0-9-]*$}               "the chip's spec table spec/NAME.tcl (the specification's rows it is held against)"} \
        cells           {cells                                 "the chip's cells, one folder each under cells/ (cells/NAME/cell.tcl), the top among them"} \
        supply          {quantity V 1.62 1.98                   "supply voltage (sky130 1.8 V devices, +-10 %)"} \
        vcm             {quantity V 0.0 0.8                     "input common mode of the core's gates; a pfet pair wants it low"} \
        vocm            {quantity V 0.3 1.5                     "output common mode the core's CMFB holds (its vocm pin)"} \
        fchop           {quantity Hz 100 1e6                    "chopping frequency (a multiple of 50 Hz keeps the CMRR bench's 50 Hz DFT free of ripple)"} \
        target.gain     {quantity dB 20 60                      "closed-loop gain the sizer designs for: Cin/Cfb"} \
        target.noise    {quantity V/rtHz 5e-9 1e-6              "input noise density the sizer designs for, chopped at 10 Hz (the devices before the demodulating chopper folded, those after it at 10 Hz; noise gain included): sets gm1"} \
        target.bw       {quantity Hz 100 20e3                   "closed-loop bandwidth the sizer designs for: sets Cm (and with it the ripple's tau)"} \
        target.pm       {quantity deg 45 80                     "phase margin into CL of both loops (differential and common mode): sets gm2"} \
        bench.cl        {quantity F 10e-15 100e-12              "load capacitance at out in the ota1 benches"} \
        mc.runs         {integer 2 200                          "mismatch Monte Carlo runs (CI's short form)"} \
        mc.seed         {integer 1 2147483647                   "mismatch Monte Carlo seed (fixed: runs repeat exactly)"} \
    ]
    # A macromodel configuration (kind macro): the linear CCIA model of the ripple benches
    # (lib/wuchop/macro.tcl). Values as in the ripple model (lib/wuchop/ripple.tcl): one side
    # of the fully differential circuit; gm1, gm2 of one device.
    variable macro [dict create \
        name            {word {^[a-z][a-z0-9-]*$}               "case name; also the configuration's file name"} \
        gm1             {quantity S 1e-9 1e-2                   "first-stage transconductance (VCCS, one input device)"} \
        gm2             {quantity S 1e-9 1e-2                   "second-stage transconductance (VCCS)"} \
        ro1             {quantity ohm 1e3 1e15                  "first-stage output resistance, each side"} \
        ro2             {quantity ohm 1e3 1e15                  "second-stage output resistance, each side"} \
        cm              {quantity F 1e-15 1e-9                  "Miller capacitor, each side"} \
        rm              {quantity ohm 0 1e9                     "nulling resistor in series with Cm, each side"} \
        cin             {quantity F 1e-15 1e-9                  "input capacitor, each side"} \
        cfb             {quantity F 1e-16 1e-9                  "feedback capacitor, each side"} \
        cp              {quantity F 0 1e-9                      "parasitic capacitance of each input node to ground"} \
        cl              {quantity F 0 1e-9                      "load capacitor at each output"} \
        fchop           {quantity Hz 1 1e8                      "chopping frequency"} \
        vos             {quantity V 1e-6 0.1                    "offset source at the first-stage input (differential)"} \
        tran.periods    {integer 4 2000                         "chop periods simulated from rest (the last two are compared)"} \
        tran.points     {integer 100 20000                      "time points per chop period (maximum step = period / points)"} \
    ]
    # A sized design (kind design): what `wuchop size` writes into build/JOB/size/design.cfg; its
    # keys are made from the sizer's role table (lib/wuchop/design.tcl, ::wuchop::design::roles).
    variable kinds [dict create chip $keys macro $macro]
    # Manufacturing grid for drawn lengths, m.
    variable grid 5e-9
    # SI prefixes a quantity may carry.
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1 k 1e3 M 1e6 G 1e9}
    variable unitnames {V "a voltage" A "a current" m "a length" F "a capacitance" Hz "a frequency"
        S "a transconductance" ohm "a resistance" dB "a gain" deg "an angle" V/rtHz "a noise density"}
    variable examples {V 1.8V A 1uA m 5um F 2pF Hz 1kHz S 10uS ohm 1Mohm dB 40dB deg 60deg V/rtHz 50nV/rtHz}
}

# table KIND -- the key dict of configuration kind KIND (chip, macro or design).
proc ::wuchop::schema::table {kind} {
    variable kinds
    if {$kind eq "design"} { return [::wuchop::design::schema] }
    if {![dict exists $kinds $kind]} { error "unknown configuration kind '$kind'" }
    return [dict get $kinds $kind]
}

# keys ?KIND? -- the names of all keys of KIND, in schema order.
proc ::wuchop::schema::keys {{kind chip}} { return [dict keys [table $kind]] }

# rule KEY ?KIND? -- the schema entry of KEY (kind and limits), or "" if KEY is unknown.
proc ::wuchop::schema::rule {key {kind chip}} {
    set t [table $kind]
    if {[dict exists $t $key]} { return [dict get $t $key] }
    return ""
}

# expectation KEY -- a sentence saying what KEY takes, for error messages and docs.
proc ::wuchop::schema::expectation {key {kind chip}} {
    variable unitnames; variable examples
    set r [rule $key $kind]
    switch -- [lindex $r 0] {
        quantity {
            lassign $r - u lo hi
            set g [expr {[lindex $r 4] eq "grid" ? ", on the 5 nm grid" : ""}]
            return "[dict get $unitnames $u] in $u with an SI prefix (e.g. [dict get $examples $u]),\
                    from [fmt $lo $u] to [fmt $hi $u]$g"
        }
        integer { lassign $r - lo hi; return "a whole number from $lo to $hi" }
        word    { return "a name matching [lindex $r 1]" }
        cells   { return "one or more cells, each a folder cells/NAME with a cell.tcl ([join [::wuchop::cells::known] {, }])" }
    }
}

# fmt VALUE UNIT -- VALUE (SI) written with the nearest engineering prefix, e.g. 4e-7 A -> 400nA.
proc ::wuchop::schema::fmt {v u} {
    if {$v == 0} { return 0$u }
    foreach {p m} {G 1e9 M 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {abs($v) >= $m * 0.999999} {
            return "[format %g [expr {$v / $m}]]$p$u"
        }
    }
    return "[format %g $v]$u"
}

# parse_quantity TEXT UNIT -- the SI value of TEXT written in UNIT, or error text
# (returned as {error MSG}) when the unit or number is wrong.
proc ::wuchop::schema::parse_quantity {text unit} {
    variable prefixes
    set pfx [join [lmap {p -} $prefixes {expr {$p eq "" ? [continue] : $p}}] ""]
    if {![regexp "^(\[-+\]?(?:\[0-9\]+\\.?\[0-9\]*|\\.\[0-9\]+)(?:\[eE\]\[-+\]?\[0-9\]+)?)\\s*(\[$pfx\]?)(\[A-Za-z/\]+)\$" \
            $text -> num p u]} {
        return [list error "not a number with a unit"]
    }
    if {$u ne $unit} {
        # 'm' alone could be milli without a unit: say what was read.
        return [list error "unit '$p$u' where $unit was expected"]
    }
    return [list ok [expr {double($num) * [dict get $prefixes $p]}]]
}

# check KEY TEXT -- the value of KEY as held (SI number, integer or word); errors name the
# expectation. The caller adds the file name.
proc ::wuchop::schema::check {key text {kind chip}} {
    variable grid
    set r [rule $key $kind]
    if {$r eq ""} { return [list error "unknown key"] }
    switch -- [lindex $r 0] {
        quantity {
            lassign $r - u lo hi g
            lassign [parse_quantity $text $u] st v
            if {$st eq "error"} { return [list error "$v in '$text'"] }
            if {$v < $lo * (1 - 1e-9) || $v > $hi * (1 + 1e-9)} {
                return [list error "'$text' is out of range"]
            }
            if {$g eq "grid" && abs($v / $grid - round($v / $grid)) > 1e-6} {
                return [list error "'$text' is off the 5 nm grid"]
            }
            return [list ok $v]
        }
        integer {
            lassign $r - lo hi
            if {![string is entier -strict $text]} { return [list error "'$text' is not a whole number"] }
            if {$text < $lo || $text > $hi} { return [list error "'$text' is out of range"] }
            return [list ok [expr {$text}]]
        }
        word {
            if {![regexp [lindex $r 1] $text]} { return [list error "'$text' is not a valid name"] }
            return [list ok $text]
        }
        cells {
            set bad [lmap c $text {expr {$c in [::wuchop::cells::known] ? [continue] : $c}}]
            if {[llength $bad]} { return [list error "no cell [join $bad {, }]"] }
            if {[llength [lsort -unique $text]] != [llength $text]} { return [list error "a cell named twice in '$text'"] }
            return [list ok $text]
        }
    }
}
