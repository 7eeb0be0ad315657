# wuchop::schema -- the one configuration schema. Every key a chip configuration may hold,
# with its kind, unit, range and meaning. Quantities are written with an SI prefix and unit
# (1.8V, 1uA, 5um, 2pF) and held in SI units (V, A, m, F) once read.
#
# Kinds:  quantity UNIT MIN MAX  -- a number with unit UNIT, MIN <= value <= MAX (SI)
#         integer  MIN MAX       -- a whole number
#         word     REGEXP        -- a name matching REGEXP
# A length that a layout draws must also sit on the 5 nm manufacturing grid (grid key).
namespace eval ::wuchop::schema {
    variable keys [dict create \
        chip            {word {^[a-z][a-z0-9-]*$}               "chip name; also the configuration's file name"} \
        pdk             {word {^[A-Za-z0-9_]+$}                 "process kit under PDK_ROOT; only sky130A is supported"} \
        supply          {quantity V 1.62 1.98                   "supply voltage (sky130 1.8 V devices, +-10 %)"} \
        vcm             {quantity V 0.0 0.8                     "input common mode for the benches; a pfet pair wants it low"} \
        ibias           {quantity A 100e-9 20e-6                "bias current drawn out of the ibias pin"} \
        ota1.pair.w     {quantity m 0.42e-6 20e-6 grid          "input pair pfet_01v8: width of one finger"} \
        ota1.pair.l     {quantity m 0.15e-6 20e-6 grid          "input pair pfet_01v8: channel length"} \
        ota1.pair.nf    {integer 1 32                           "input pair: fingers per device (even for common centroid)"} \
        ota1.pair.dummies {integer 1 4                          "input pair: dummy fingers at each end of the row"} \
        ota1.load.w     {quantity m 0.42e-6 20e-6 grid          "nfet_01v8 mirror load: width of one finger"} \
        ota1.load.l     {quantity m 0.15e-6 20e-6 grid          "nfet_01v8 mirror load: channel length"} \
        ota1.load.nf    {integer 1 16                           "mirror load: fingers per device"} \
        ota1.tail.w     {quantity m 0.42e-6 20e-6 grid          "pfet_01v8 tail source: width of one finger"} \
        ota1.tail.l     {quantity m 0.15e-6 20e-6 grid          "pfet_01v8 tail source: channel length"} \
        ota1.tail.nf    {integer 1 32                           "tail source: fingers (mirror ratio = tail.nf/bias.nf at equal w, l)"} \
        ota1.bias.w     {quantity m 0.42e-6 20e-6 grid          "pfet_01v8 diode that takes ibias: width of one finger"} \
        ota1.bias.l     {quantity m 0.15e-6 20e-6 grid          "bias diode: channel length"} \
        ota1.bias.nf    {integer 1 16                           "bias diode: fingers"} \
        bench.cl        {quantity F 10e-15 100e-12              "load capacitance at out in the ota1 benches"} \
        mc.runs         {integer 2 200                          "mismatch Monte Carlo runs (CI's short form)"} \
        mc.seed         {integer 1 2147483647                   "mismatch Monte Carlo seed (fixed: runs repeat exactly)"} \
    ]
    # Manufacturing grid for drawn lengths, m.
    variable grid 5e-9
    # SI prefixes a quantity may carry.
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1 k 1e3 M 1e6 G 1e9}
    variable unitnames {V "a voltage" A "a current" m "a length" F "a capacitance" Hz "a frequency"}
    variable examples {V 1.8V A 1uA m 5um F 2pF Hz 1kHz}
}

# keys -- the names of all keys, in schema order.
proc ::wuchop::schema::keys {} { variable keys; return [dict keys $keys] }

# rule KEY -- the schema entry of KEY (kind and limits), or "" if KEY is unknown.
proc ::wuchop::schema::rule {key} {
    variable keys
    if {[dict exists $keys $key]} { return [dict get $keys $key] }
    return ""
}

# expectation KEY -- a sentence saying what KEY takes, for error messages and docs.
proc ::wuchop::schema::expectation {key} {
    variable unitnames; variable examples
    set r [rule $key]
    switch -- [lindex $r 0] {
        quantity {
            lassign $r - u lo hi
            set g [expr {[lindex $r 4] eq "grid" ? ", on the 5 nm grid" : ""}]
            return "[dict get $unitnames $u] in $u with an SI prefix (e.g. [dict get $examples $u]),\
                    from [fmt $lo $u] to [fmt $hi $u]$g"
        }
        integer { lassign $r - lo hi; return "a whole number from $lo to $hi" }
        word    { return "a name matching [lindex $r 1]" }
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
    if {![regexp "^(\[-+\]?(?:\[0-9\]+\\.?\[0-9\]*|\\.\[0-9\]+)(?:\[eE\]\[-+\]?\[0-9\]+)?)\\s*(\[$pfx\]?)(\[A-Za-z\]+)\$" \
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
proc ::wuchop::schema::check {key text} {
    variable grid
    set r [rule $key]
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
    }
}
