# wuchop::xschem -- write xschem 3.4 schematics from a configuration or a device list and
# netlist them in batch. Schematics are drawn with kit symbols; every pin of every device gets a
# net label, so the drawing is plain to read and its netlist does not depend on wire geometry.
# A cell is a pin list {net dir ...} and a device list {name kind nets props ...} whose kinds are
# those of the kind table `kinds` (cell_sch, cell_netlists, check_cell); ota1 is such a cell.
namespace eval ::wuchop::xschem {
    # Device kinds a cell may hold: the one place that says which kit symbol draws a kind and
    # how its pins and properties are written. Per kind:
    #   sym    the symbol under the kit's libs.tech/xschem (pin offsets and pin order are read
    #          from it at run time, never written here)
    #   model  the kit model(s), without sky130_fd_pr__; with more than one, the device's props
    #          must name one as `model` (the pnp: a fixed-size device per model)
    #   pins   device pin (as in a device list) -> the symbol's pin name
    #   size   numeric props: written to the symbol and checked in the netlist (W L in um)
    #   mult   the prop the symbol multiplies the device by (default 1); xschem writes it as m=,
    #          and the simulation form must also carry it as mult= (`sim_format`)
    #   row    the drawing's row: devices of a row class sit side by side
    # What each symbol's format (simulation) and lvs_format (LVS) write, in sky130A:
    #   MOS  format: L W nf ad as pd ps nrd nrs sa sb sd mult=@mult m=@mult; lvs_format: L W nf m=@mult
    #   res  format only (LVS uses it too): W L mult=@mult m=@mult
    #   mim  format: W L MF=@MF m=@MF; lvs_format: W L m=@MF
    #   pnp  format: m=@m mult=@m; lvs_format: m=@m
    # mult= in the simulation form. ngspice's m= multiplies a kit subckt; its mismatch terms
    # divide by sqrt(mult) (MiM: sigma = sw_mm_cmim/sqrt(wc lc mult), relative), which the kit's
    # subckt defaults to 1. The MiM symbol writes no mult=, so an array of n units would get the
    # mismatch of one unit (sqrt(n) too much). The writer gives such an instance its own
    # format= attribute, the kit symbol's format read at run time with " mult=@MF" appended
    # (`sim_format`; xschem 3.4 uses an instance's format= for the simulation netlist and the
    # symbol's lvs_format for the LVS one, so the LVS form stays as netgen wants it; the kit's
    # netgen setup deletes mult, perim and mf of the MiM before comparing). check_cell holds
    # mult= to the multiplier in the simulation form.
    variable kinds {
        nfet     {sym sky130_fd_pr/nfet_01v8.sym     model nfet_01v8     pins {D D G G S S B B} size {W L nf} mult mult row 1}
        pfet     {sym sky130_fd_pr/pfet_01v8.sym     model pfet_01v8     pins {D D G G S S B B} size {W L nf} mult mult row 0}
        nfet_lvt {sym sky130_fd_pr/nfet_01v8_lvt.sym model nfet_01v8_lvt pins {D D G G S S B B} size {W L nf} mult mult row 1}
        pfet_lvt {sym sky130_fd_pr/pfet_01v8_lvt.sym model pfet_01v8_lvt pins {D D G G S S B B} size {W L nf} mult mult row 0}
        res      {sym sky130_fd_pr/res_xhigh_po.sym  model res_xhigh_po  pins {P P M M B B} size {W L} mult mult row 2}
        res_hp   {sym sky130_fd_pr/res_high_po.sym   model res_high_po   pins {P P M M B B} size {W L} mult mult row 2}
        mim      {sym sky130_fd_pr/cap_mim_m3_1.sym  model cap_mim_m3_1  pins {c0 c0 c1 c1} size {W L} mult MF row 3}
        pnp      {sym sky130_fd_pr/pnp_05v5.sym      model {pnp_05v5_W3p40L3p40 pnp_05v5_W0p68L0p68}
                  pins {C collector B base E emitter} size {} mult m row 4}
    }
    # Pin offsets (x y) of the devices/ two-terminal symbols the benches draw with two_pin.
    variable pins {
        capa {p {0 -30} m {0 30}}
        isource {p {0 -30} m {0 30}}
        vsource {p {0 -30} m {0 30}}
    }
    # A plain net name (pins and device nets).
    variable netre {^[A-Za-z0-9_][A-Za-z0-9_.-]*$}
    # Drawing grid of cell_sch: device pitch (x y), devices per row, the port column.
    variable grid {dx 200 dy 200 cols 8 portx -300}
    variable header "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
}

# ---------------------------------------------------------------------------- device kinds

# kind KIND -- the kind table's entry for KIND, or an error naming the kinds there are.
proc ::wuchop::xschem::kind {k} {
    variable kinds
    if {![dict exists $kinds $k]} {
        ::wuchop::util::die "device kind '$k': expected one of [join [dict keys $kinds] {, }]"
    }
    return [dict get $kinds $k]
}

# symbol KIT KIND -- what the kit's symbol of KIND says, read from its .sym once a process:
# a dict file, pins (symbol pin -> {x y}), order (symbol pins in xschem's @pinlist order),
# format and lvs_format (the @attributes each line uses; lvs_format is format when absent) and
# format_text (the format line as the .sym writes it, escapes kept).
proc ::wuchop::xschem::symbol {kit k} {
    variable symcache
    set file [::wuchop::kit::techfile $kit xschem/[dict get [kind $k] sym]]
    if {[info exists symcache] && [dict exists $symcache $file]} { return [dict get $symcache $file] }
    set text [::wuchop::util::read_file $file]
    set pins [::wuchop::sim::sym_pins $file]
    # @pinlist follows the pin boxes' order in the file unless they carry sim_pinnumber (lsort is stable).
    set order {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 .*\{(.*)\}} $line -> a] && [regexp {(?:^|\s)name=(\S+)} $a -> n]} {
            set num [expr {[regexp {sim_pinnumber=(\d+)} $a -> i] ? $i : [llength $order]}]
            lappend order [list $num $n]
        }
    }
    set order [lmap p [lsort -integer -index 0 $order] {lindex $p 1}]
    set info [dict create file $file pins $pins order $order]
    foreach f {format lvs_format} {
        if {[regexp [format {(?:^|\s)%s="((?:[^"\\]|\\.)*)"} $f] $text -> body]} {
            dict set info $f [lsort -unique [regexp -all -inline {@\w+} $body]]
            if {$f eq "format"} { dict set info format_text $body }
        }
    }
    if {![dict exists $info format]} { ::wuchop::util::die "$file: no format= line (not a device symbol?)" }
    if {![dict exists $info lvs_format]} { dict set info lvs_format [dict get $info format] }
    # every pin and attribute the kind table relies on must be there, or the kit has changed
    set e [kind $k]
    foreach {pin sp} [dict get $e pins] {
        if {$sp ni $order} { ::wuchop::util::die "$file: no pin '$sp'; expected pins [dict values [dict get $e pins]] for kind $k" }
    }
    foreach a [list model {*}[dict get $e size] [dict get $e mult]] {
        foreach f {format lvs_format} {
            if {"@$a" ni [dict get $info $f]} {
                ::wuchop::util::die "$file: $f does not use @$a; expected it to write $a for kind $k"
            }
        }
    }
    dict set symcache $file $info
    return $info
}

# sim_format KIT KIND -- the format= attribute an instance of KIND needs so that xschem's
# simulation form writes mult= equal to the multiplier (see `kinds`): empty when the kit
# symbol's format already writes mult=@<mult>, else that format with " mult=@<mult>" appended.
proc ::wuchop::xschem::sim_format {kit k} {
    set mk [dict get [kind $k] mult]
    set body [dict get [symbol $kit $k] format_text]
    if {[regexp [format {(?:^|\s)mult=@%s(?:\s|$)} $mk] $body]} { return "" }
    if {[regexp {(?:^|\s)mult=} $body]} {
        ::wuchop::util::die "[dict get [symbol $kit $k] file]: format writes mult= from another attribute than @$mk; expected mult=@$mk or no mult= for kind $k"
    }
    return "$body mult=@$mk"
}

# pin_order KIT KIND -- the device pins of KIND in the order xschem writes their nets, which is
# the kit subcircuit's pin order (MOS d g s b; res r0 r1 sub; mim c0 c1; pnp c b e).
proc ::wuchop::xschem::pin_order {kit k} {
    set back [lreverse [dict get [kind $k] pins]]
    return [lmap sp [dict get [symbol $kit $k] order] {dict get $back $sp}]
}

# device_attrs WHERE NAME KIND NETS PROPS -- the symbol attributes (a dict, in writing order) of
# device NAME; errors name WHERE, the device and what was expected of its nets and props.
proc ::wuchop::xschem::device_attrs {where name k nets props} {
    set e [kind $k]
    set die {apply {{where name k msg} { ::wuchop::util::die "$where: device $name ($k): $msg" }}}
    if {![regexp {^[A-Za-z0-9_]+$} $name]} { {*}$die $where $name $k "name: expected letters, digits, _" }
    set want [dict keys [dict get $e pins]]
    if {[catch {dict size $nets}] || [lsort [dict keys $nets]] ne [lsort $want]} {
        {*}$die $where $name $k "nets '$nets': expected a dict of the pins $want"
    }
    dict for {p n} $nets {
        if {![regexp $::wuchop::xschem::netre $n]} { {*}$die $where $name $k "net of pin $p '$n': expected a plain net name" }
    }
    set models [dict get $e model]
    set mk [dict get $e mult]
    set known [list {*}[dict get $e size] $mk {*}[expr {[llength $models] > 1 ? "model" : ""}]]
    if {[catch {dict size $props}]} { {*}$die $where $name $k "props '$props': expected a dict of $known" }
    foreach p [dict keys $props] {
        if {$p ni $known} { {*}$die $where $name $k "prop '$p': expected only $known" }
    }
    set attrs [dict create]
    foreach p [dict get $e size] {
        if {![dict exists $props $p]} { {*}$die $where $name $k "no $p: expected props $known" }
    }
    dict for {p v} $props {
        if {$p eq "model"} continue
        set int [expr {$p in [list nf $mk]}]
        if {![string is double -strict $v] || $v <= 0 || ($int && (![string is integer -strict $v]))} {
            {*}$die $where $name $k "$p=$v: expected a [expr {$int ? {whole number} : {number}}] above 0"
        }
        dict set attrs $p $v
    }
    if {![dict exists $attrs $mk]} { dict set attrs $mk 1 }
    if {[llength $models] > 1} {
        set m [string map {sky130_fd_pr__ {}} [::wuchop::util::dget $props model ""]]
        if {$m ni $models} { {*}$die $where $name $k "model '$m': expected one of $models" }
    } else {
        set m $models
    }
    dict set attrs model $m
    dict set attrs spiceprefix X
    return $attrs
}

# device NAME KIND X Y NETS PROPS ?KIT? -- text of one kit device of KIND at X Y, with a net
# label on each pin (placed at the pin offsets of the kit symbol); NETS is a dict pin -> net
# (pins as in the kind table), PROPS the kind's size props and multiplier; with the format=
# of `sim_format` where the kit symbol's simulation format writes no mult=.
proc ::wuchop::xschem::device {name k x y nets props {kit sky130A}} {
    set attrs [device_attrs "cell device list" $name $k $nets $props]
    set sym [symbol $kit $k]
    set t "C {[dict get [kind $k] sym]} $x $y 0 0 {name=$name"
    dict for {a v} $attrs { append t " $a=$v" }
    set f [sim_format $kit $k]
    if {$f ne ""} { append t " format=\"$f\"" }
    append t "}\n"
    foreach {pin sp} [dict get [kind $k] pins] {
        lassign [dict get $sym pins $sp] dx dy
        append t [label [expr {$x + $dx}] [expr {$y + $dy}] [dict get $nets $pin] [expr {$dx > 0}]]
    }
    return $t
}

# mos NAME KIND X Y NETS PROPS ?KIT? -- text of one kit MOS instance (KIND nfet|pfet|nfet_lvt|
# pfet_lvt) at X Y with a net label on each pin; NETS is a dict D G S B -> net, PROPS the
# instance's W L nf mult.
proc ::wuchop::xschem::mos {name kind x y nets props {kit sky130A}} {
    if {$kind ni {nfet pfet nfet_lvt pfet_lvt}} {
        ::wuchop::util::die "device $name: kind '$kind', expected a MOS kind (nfet pfet nfet_lvt pfet_lvt)"
    }
    return [device $name $kind $x $y $nets $props $kit]
}

# two_pin NAME SYM X Y P M PROPS -- a two-terminal symbol (devices/SYM) with its nets labelled.
proc ::wuchop::xschem::two_pin {name sym x y p m props} {
    set t "C {$sym} $x $y 0 0 {name=$name $props}\n"
    append t [label $x [expr {$y - 30}] $p] [label $x [expr {$y + 30}] $m]
    return $t
}

# label X Y NET ?FLIP? -- a net label (devices/lab_pin.sym) at X Y; its name reads to the left
# of X Y, or to the right with FLIP 1 (for a pin on the right of a symbol).
proc ::wuchop::xschem::label {x y net {flip 0}} {
    return "C {devices/lab_pin.sym} $x $y 0 $flip {name=l_${net}_[incr ::wuchop::xschem::_n] lab=$net}\n"
}

# port X Y NET DIR -- a schematic port (ipin, opin, iopin) named NET.
proc ::wuchop::xschem::port {x y net dir} {
    return "C {devices/${dir}.sym} $x $y 0 0 {name=p_$net lab=$net}\n"
}

# fingers CFG DEV -- the kit properties W (total) L nf of device DEV (pair, load, tail, bias).
proc ::wuchop::xschem::fingers {cfg dev {mul 1}} {
    set nf [expr {[dict get $cfg ota1.$dev.nf] * $mul}]
    set w [expr {[dict get $cfg ota1.$dev.w] * 1e6 * $nf}]
    return [dict create W [format %.4g $w] L [::wuchop::config::um $cfg ota1.$dev.l] nf $nf mult 1]
}

# ota1_devices CFG -- the ota1 device list: {name kind {D G S B nets} props ...}. The one place
# that says what ota1 is made of; the schematic, the layout and the checks read it.
proc ::wuchop::xschem::ota1_devices {cfg} {
    set pair [fingers $cfg pair]
    set dum  [fingers $cfg pair]
    dict set dum nf [expr {2 * [dict get $cfg ota1.pair.dummies]}]
    dict set dum W [format %.4g [expr {[dict get $cfg ota1.pair.w] * 1e6 * [dict get $dum nf]}]]
    return [list \
        MB  pfet {D ibias G ibias S vdd  B vdd} [fingers $cfg bias] \
        MT  pfet {D tail  G ibias S vdd  B vdd} [fingers $cfg tail] \
        M1  pfet {D xl    G inp   S tail B vdd} $pair \
        M2  pfet {D out   G inn   S tail B vdd} $pair \
        MD  pfet {D vdd   G vdd   S vdd  B vdd} $dum \
        M3  nfet {D xl    G xl    S vss  B vss} [fingers $cfg load] \
        M4  nfet {D out   G xl    S vss  B vss} [fingers $cfg load] \
    ]
}

# ota1_pins -- the ota1 ports, in subcircuit order, with their xschem direction.
proc ::wuchop::xschem::ota1_pins {} {
    return {vdd iopin vss iopin inp ipin inn ipin out opin ibias iopin}
}

# ota1_title CFG -- the title line of ota1's schematic.
proc ::wuchop::xschem::ota1_title {cfg} {
    return "ota1: first stage of the [dict get $cfg chip] Miller core (written by wuchop)"
}

# ota1_sch CFG -- the text of ota1.sch for configuration CFG.
proc ::wuchop::xschem::ota1_sch {cfg} {
    return [cell_sch ota1 [ota1_title $cfg] [ota1_pins] [ota1_devices $cfg] [dict get $cfg pdk]]
}

# ---------------------------------------------------------------------------- generic cells

# cell_pins WHERE PINS -- the port names of PINS ({net dir ...}, dir ipin opin iopin) in order;
# an error naming WHERE unless PINS is such a list of distinct nets.
proc ::wuchop::xschem::cell_pins {where pins} {
    if {[llength $pins] % 2 || ![llength $pins]} {
        ::wuchop::util::die "$where: pins '$pins': expected a list {net dir ...} with dir ipin, opin or iopin"
    }
    foreach {net dir} $pins {
        if {![regexp $::wuchop::xschem::netre $net] || $dir ni {ipin opin iopin}} {
            ::wuchop::util::die "$where: pin '$net $dir': expected a plain net name and ipin, opin or iopin"
        }
    }
    set names [dict keys $pins]
    if {[llength $names] != [llength $pins] / 2} { ::wuchop::util::die "$where: pins '$pins': a net is listed twice" }
    return $names
}

# cell_sch CELL TITLE PINS DEVICES ?KIT? -- the text of CELL.sch: the ports PINS ({net dir ...},
# in subcircuit order) in a column on the left, and the DEVICES ({name kind nets props ...},
# kinds of the kind table) on a grid, one row class per kind (pfets, nfets, res, mim, pnp)
# wrapped at `grid cols` devices, every device pin labelled with its net.
proc ::wuchop::xschem::cell_sch {cell title pins devices {kit sky130A}} {
    variable header
    variable grid
    set where "cell $cell"
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} { ::wuchop::util::die "cell name '$cell': expected a letter, then letters, digits, _" }
    cell_pins $where $pins
    if {[regexp {[\\{}]} $title]} { ::wuchop::util::die "$where: title '$title': expected no braces or backslashes" }
    if {[llength $devices] % 4 || ![llength $devices]} {
        ::wuchop::util::die "$where: device list: expected {name kind nets props ...}, got [llength $devices] words"
    }
    set rows [dict create]
    foreach {name k nets props} $devices {
        device_attrs $where $name $k $nets $props
        if {[info exists seen($name)]} {
            ::wuchop::util::die "$where: device $name listed twice"
        }
        set seen($name) 1
        dict lappend rows [dict get [kind $k] row] [list $name $k $nets $props]
    }
    set ::wuchop::xschem::_n 0
    set t $header
    set px [dict get $grid portx]
    append t "T {$title} $px -160 0 0 0.4 0.4 {}\n"
    set y 0
    foreach {net dir} $pins {
        append t [port $px $y $net $dir]
        incr y 40
    }
    set y 0
    foreach r [lsort -integer [dict keys $rows]] {
        set i 0
        foreach d [dict get $rows $r] {
            lassign $d name k nets props
            if {$i && $i % [dict get $grid cols] == 0} { incr y [dict get $grid dy] }
            set x [expr {($i % [dict get $grid cols]) * [dict get $grid dx]}]
            append t [device $name $k $x $y $nets $props $kit]
            incr i
        }
        incr y [dict get $grid dy]
    }
    return $t
}

# cell_netlists CELL TITLE PINS DEVICES KIT DIR -- write DIR/CELL.sch (cell_sch) and netlist it
# with xschem: the LVS form DIR/lvs/CELL.spice (.subckt with *.PININFO, for netgen) and the
# simulation form DIR/sim/CELL.spice (every device with mult= its multiplier); both are checked
# against the device list (check_cell, each in its form).
# Returns a dict: sch lvs sim.
proc ::wuchop::xschem::cell_netlists {cell title pins devices kit dir} {
    set sch [::wuchop::util::write_atomic [file join $dir $cell.sch] [cell_sch $cell $title $pins $devices $kit]]
    set lvs [netlist $kit $sch [file join $dir lvs] 1]
    check_cell $lvs $cell $pins $devices $kit lvs
    if {![regexp -line {^\*\.PININFO } [::wuchop::util::read_file $lvs]]} {
        ::wuchop::util::die "$lvs: no *.PININFO line; expected xschem's LVS form (lvs_netlist 1)" NETLIST
    }
    set sim [netlist $kit $sch [file join $dir sim] 0]
    check_cell $sim $cell $pins $devices $kit sim
    return [dict create sch $sch lvs $lvs sim $sim]
}

# xschemrc KIT -- the kit's xschemrc, checked to exist.
proc ::wuchop::xschem::xschemrc {kit} {
    return [::wuchop::kit::techfile $kit xschem/xschemrc]
}

# netlist KIT SCH OUTDIR LVS -- netlist SCH with xschem in batch into OUTDIR; LVS 1 writes the
# .subckt form with *.PININFO for netgen. Returns the netlist's path.
proc ::wuchop::xschem::netlist {kit sch outdir {lvs 1}} {
    set cell [file rootname [file tail $sch]]
    file mkdir $outdir
    set log [file join $outdir $cell.xschem.log]
    set out [file join $outdir $cell.spice]
    file delete -force $out
    set tcl [expr {$lvs ? "set lvs_netlist 1" : "set lvs_netlist 0; set top_subckt 1"}]
    # run beside the schematic: a top's instances name their cells' symbols by file name
    ::wuchop::util::exec_tool [file dirname [file normalize $sch]] $log xschem -n -s -q -x --rcfile [xschemrc $kit] \
        --tcl $tcl -o [file normalize $outdir] -N $cell.spice [file normalize $sch]
    if {![file exists $out]} {
        ::wuchop::util::die "xschem wrote no netlist for $sch (see $log)"
    }
    if {!$lvs} {
        # xschem comments out the top cell's .subckt lines; a bench includes it as a subckt.
        set t [::wuchop::util::read_file $out]
        regsub -line {^\*\*\.subckt } $t ".subckt " t
        regsub -line {^\*\*\.ends$} $t ".ends" t
        regsub -line {^\.end$} $t "" t
        ::wuchop::util::write_atomic $out $t
    }
    return $out
}

# subckt_of NETLIST CELL -- {pins devices} of .subckt CELL in NETLIST: pins in order, devices a
# dict name -> {model nets props} (props keyed in lower case). Used to check what xschem (either
# form) or Magic wrote; a quoted value (key='a * b') is one token.
proc ::wuchop::xschem::subckt_of {netlist cell} {
    set text [::wuchop::util::read_file $netlist]
    # join continuation lines
    regsub -all {\n\+} $text " " text
    set pins {}; set devs [dict create]; set in 0
    foreach line [split $text \n] {
        set w [regexp -all -inline {(?:[^\s']|'[^']*')+} $line]
        if {![llength $w]} continue
        set l0 [string tolower [lindex $w 0]]
        if {$l0 eq ".subckt" && [lindex $w 1] eq $cell} { set in 1; set pins [lrange $w 2 end]; continue }
        if {!$in} continue
        if {$l0 eq ".ends"} break
        if {[string match {[xXmM]*} $l0]} {
            set props [dict create]; set nets {}; set model ""
            foreach tok [lrange $w 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $tok -> k v]} { dict set props [string tolower $k] $v } \
                elseif {$model eq "" && [string match sky130_fd_pr__* $tok]} { set model $tok } \
                elseif {$model eq ""} { lappend nets $tok }
            }
            dict set devs [string range [lindex $w 0] 1 end] [list $model $nets $props]
        }
    }
    if {!$in} { ::wuchop::util::die "$netlist: no .subckt $cell" }
    return [list $pins $devs]
}

# check_cell NETLIST CELL PINS DEVICES ?KIT? ?FORM? -- error unless NETLIST's .subckt CELL has
# the pins of PINS ({net dir ...}) in order and exactly the devices of DEVICES ({name kind nets
# props ...}), each with its kit model, its nets in the kit subcircuit's pin order and its size
# props and multiplier (netlist m=, 1 when absent) within 1e-6 relative. FORM sim (the
# simulation form) also holds every device's mult= to its multiplier, which the kit's mismatch
# divides by (a MiM array without it has the mismatch of one unit); FORM lvs holds mult= only
# where it is written (netgen's setup deletes it); FORM auto (the default) is lvs when the
# netlist has xschem's *.PININFO line, else sim. The error lists every difference, each naming
# the device and what was expected. Returns 1.
proc ::wuchop::xschem::check_cell {netlist cell pins devices {kit sky130A} {form auto}} {
    if {$form eq "auto"} {
        set form [expr {[regexp -line {^\*\.PININFO } [::wuchop::util::read_file $netlist]] ? "lvs" : "sim"}]
    }
    if {$form ni {lvs sim}} { ::wuchop::util::die "check_cell $netlist: form '$form': expected lvs, sim or auto" }
    lassign [subckt_of $netlist $cell] dpins devs
    set want [cell_pins "$netlist: pin list of $cell" $pins]
    set errs {}
    if {$dpins ne $want} { lappend errs "pins are '$dpins', expected '$want'" }
    set names {}
    foreach {name k nets props} $devices {
        lappend names $name
        set attrs [device_attrs "$netlist: device list of $cell" $name $k $nets $props]
        if {![dict exists $devs $name]} { lappend errs "device $name ($k) missing"; continue }
        lassign [dict get $devs $name] model dnets dprops
        set wm sky130_fd_pr__[dict get $attrs model]
        if {$model ne $wm} { lappend errs "$name: model $model, expected $wm" }
        set order [pin_order $kit $k]
        set wn [lmap p $order {dict get $nets $p}]
        if {$dnets ne $wn} { lappend errs "$name: nets $dnets, expected $wn (pins $order)" }
        set mk [dict get [kind $k] mult]
        foreach p [list {*}[dict get [kind $k] size] $mk] {
            set key [expr {$p eq $mk ? "m" : [string tolower $p]}]
            set got [::wuchop::util::dget $dprops $key [expr {$p eq $mk ? 1 : "none"}]]
            set exp [dict get $attrs $p]
            if {![string is double -strict $got] || abs($got - $exp) > 1e-6 * abs($exp)} {
                lappend errs "$name: [expr {$key eq "m" ? "m" : $p}]=$got, expected $exp"
            }
        }
        set exp [dict get $attrs $mk]
        if {$form eq "sim" || [dict exists $dprops mult]} {
            set got [::wuchop::util::dget $dprops mult none]
            if {![string is double -strict $got] || abs($got - $exp) > 1e-6 * abs($exp)} {
                lappend errs "$name: mult=$got, expected $exp (the kit's mismatch divides by sqrt(mult))"
            }
        }
        dict unset devs $name
    }
    foreach name [dict keys $devs] {
        lappend errs "device $name ([lindex [dict get $devs $name] 0]) is not in the device list of $cell"
    }
    if {[llength $errs]} { ::wuchop::util::die "$netlist: [join $errs {; }]" NETLIST }
    return 1
}

# check_netlist CFG NETLIST -- error unless NETLIST holds .subckt ota1 with its six pins in
# order and every device of ota1_devices with the configuration's model, nets, W, L, nf and m.
proc ::wuchop::xschem::check_netlist {cfg netlist} {
    return [check_cell $netlist ota1 [ota1_pins] [ota1_devices $cfg] [dict get $cfg pdk]]
}

# ota1_netlists CFG DIR -- write DIR/ota1.sch from CFG and netlist it with xschem: the LVS form
# (DIR/lvs/ota1.spice) and the simulation form (DIR/sim/ota1.spice), both checked against the
# configuration. Returns a dict: sch lvs sim.
proc ::wuchop::xschem::ota1_netlists {cfg dir} {
    return [cell_netlists ota1 [ota1_title $cfg] [ota1_pins] [ota1_devices $cfg] [dict get $cfg pdk] $dir]
}

# ---------------------------------------------------------------------------- a top of cells

# top_sch CELL TITLE PINS INSTANCES SYMS -- the text of CELL.sch, a top made of instances of other
# cells: the ports PINS in a column on the left, then each instance ({name cell {pin net ...}},
# ::wuchop::cells::instances) as its cell's symbol (SYMS: cell -> the .sym beside the schematic,
# referred to by its file name) on a grid, every symbol pin labelled with its net.
proc ::wuchop::xschem::top_sch {cell title pins insts syms} {
    variable header
    variable grid
    cell_pins "cell $cell" $pins
    if {[regexp {[\\{}]} $title]} { ::wuchop::util::die "cell $cell: title '$title': expected no braces or backslashes" }
    set ::wuchop::xschem::_n 0
    set t $header
    set px [dict get $grid portx]
    append t "T {$title} $px -160 0 0 0.4 0.4 {}\n"
    set y 0
    foreach {net dir} $pins {
        append t [port [expr {$px - 400}] $y $net $dir]
        append t [label [expr {$px - 400}] $y $net]
        incr y 40
    }
    set i 0
    foreach {name sub nets} $insts {
        set sym [dict get $syms $sub]
        set x [expr {($i % 3) * 700}]; set y [expr {($i / 3) * 500}]
        append t "C {[file tail $sym]} $x $y 0 0 {name=$name}\n"
        dict for {pin xy} [::wuchop::sim::sym_pins $sym] {
            lassign $xy dx dy
            append t [label [expr {$x + $dx}] [expr {$y + $dy}] [dict get $nets $pin] [expr {$dx > 0}]]
        }
        incr i
    }
    return $t
}

# check_top NETLIST CELL PINS INSTANCES -- error unless NETLIST's .subckt CELL has the pins PINS in
# order and exactly the instances INSTANCES, each of its cell with the nets of its pins in that
# cell's subcircuit order, and no device of its own.
proc ::wuchop::xschem::check_top {netlist cell pins insts} {
    set text [::wuchop::util::read_file $netlist]
    regsub -all {\n\+} $text " " text
    set dpins {}; set got [dict create]; set in 0; set errs {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set l0 [string tolower [lindex $w 0]]
        if {$l0 eq ".subckt" && [lindex $w 1] eq $cell} { set in 1; set dpins [lrange $w 2 end]; continue }
        if {!$in} continue
        if {$l0 eq ".ends"} break
        if {[string match {[*.]*} $l0]} continue
        if {[string match x* $l0]} {
            dict set got $l0 [list [lindex $w end] [lrange $w 1 end-1]]
        } else {
            lappend errs "element [lindex $w 0] is not an instance of a cell (a top holds cells only)"
        }
    }
    if {!$in} { ::wuchop::util::die "$netlist: no .subckt $cell" NETLIST }
    set want [cell_pins "$netlist: pin list of $cell" $pins]
    if {$dpins ne $want} { lappend errs "pins are '$dpins', expected '$want'" }
    foreach {name sub nets} $insts {
        set key [string tolower $name]
        if {![dict exists $got $key]} { lappend errs "instance $name ($sub) missing"; continue }
        lassign [dict get $got $key] model dnets
        if {$model ne $sub} { lappend errs "$name: cell $model, expected $sub" }
        set wn [lmap p [::wuchop::cells::pin_names $sub] {dict get $nets $p}]
        if {$dnets ne $wn} { lappend errs "$name: nets $dnets, expected $wn (pins [::wuchop::cells::pin_names $sub])" }
        dict unset got $key
    }
    foreach k [dict keys $got] { lappend errs "instance $k is not in the instance list of $cell" }
    if {[llength $errs]} { ::wuchop::util::die "$netlist: [join $errs {; }]" NETLIST }
    return 1
}
