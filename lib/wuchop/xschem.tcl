# wuchop::xschem -- write xschem 3.4 schematics from a configuration and netlist them in batch.
# Schematics are drawn with kit symbols; every pin of every device gets a net label, so the
# drawing is plain to read and its netlist does not depend on wire geometry.
namespace eval ::wuchop::xschem {
    # Pin offsets (x y) of the kit's MOS symbols, from sky130_fd_pr/{n,p}fet_01v8.sym.
    variable pins {
        nfet {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        pfet {D {20 30} G {-20 0} S {20 -30} B {20 0}}
        capa {p {0 -30} m {0 30}}
        isource {p {0 -30} m {0 30}}
        vsource {p {0 -30} m {0 30}}
    }
    variable header "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
}

# mos NAME KIND X Y NETS PROPS -- text of one kit MOS instance (KIND nfet|pfet) at X Y with
# a net label on each pin; NETS is a dict D G S B -> net, PROPS the instance's W L nf mult.
proc ::wuchop::xschem::mos {name kind x y nets props} {
    variable pins
    set model ${kind}_01v8
    set t "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name"
    dict for {k v} $props { append t " $k=$v" }
    append t " model=$model spiceprefix=X}\n"
    foreach {pin off} [dict get $pins $kind] {
        lassign $off dx dy
        append t [label [expr {$x + $dx}] [expr {$y + $dy}] [dict get $nets $pin]]
    }
    return $t
}

# two_pin NAME SYM X Y P M PROPS -- a two-terminal symbol (devices/SYM) with its nets labelled.
proc ::wuchop::xschem::two_pin {name sym x y p m props} {
    set t "C {$sym} $x $y 0 0 {name=$name $props}\n"
    append t [label $x [expr {$y - 30}] $p] [label $x [expr {$y + 30}] $m]
    return $t
}

# label X Y NET -- a net label (devices/lab_pin.sym) at X Y.
proc ::wuchop::xschem::label {x y net} {
    return "C {devices/lab_pin.sym} $x $y 0 0 {name=l_${net}_[incr ::wuchop::xschem::_n] lab=$net}\n"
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

# ota1_sch CFG -- the text of ota1.sch for configuration CFG.
proc ::wuchop::xschem::ota1_sch {cfg} {
    variable header
    set ::wuchop::xschem::_n 0
    set t $header
    append t "T {ota1: first stage of the [dict get $cfg chip] Miller core (written by wuchop)} -200 -420 0 0 0.4 0.4 {}\n"
    set y -300
    foreach {net dir} [ota1_pins] {
        append t [port -300 $y $net $dir]
        incr y 40
    }
    set x 0
    foreach {name kind nets props} [ota1_devices $cfg] {
        set yy [expr {$kind eq "pfet" ? -200 : 100}]
        append t [mos $name $kind $x $yy $nets $props]
        incr x 160
    }
    return $t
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
    ::wuchop::util::exec_tool $outdir $log xschem -n -s -q -x --rcfile [xschemrc $kit] \
        --tcl $tcl -o $outdir -N $cell.spice [file normalize $sch]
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
# dict name -> {model nets props}. Used to check what xschem (or Magic) wrote.
proc ::wuchop::xschem::subckt_of {netlist cell} {
    set text [::wuchop::util::read_file $netlist]
    # join continuation lines
    regsub -all {\n\+} $text " " text
    set pins {}; set devs [dict create]; set in 0
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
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

# check_netlist CFG NETLIST -- error unless NETLIST holds .subckt ota1 with its six pins in
# order and every device of ota1_devices with the configuration's model, nets, W, L and nf.
proc ::wuchop::xschem::check_netlist {cfg netlist} {
    lassign [subckt_of $netlist ota1] pins devs
    set want [dict keys [ota1_pins]]
    set errs {}
    if {$pins ne $want} { lappend errs "pins are '$pins', expected '$want'" }
    foreach {name kind nets props} [ota1_devices $cfg] {
        if {![dict exists $devs $name]} { lappend errs "device $name missing"; continue }
        lassign [dict get $devs $name] model dnets dprops
        if {$model ne "sky130_fd_pr__${kind}_01v8"} { lappend errs "$name: model $model, expected sky130_fd_pr__${kind}_01v8" }
        set wn [lmap p {D G S B} {dict get $nets $p}]
        if {$dnets ne $wn} { lappend errs "$name: nets $dnets, expected $wn" }
        foreach k {W L nf} {
            set got [expr {[dict exists $dprops [string tolower $k]] ? [dict get $dprops [string tolower $k]] : "none"}]
            if {![string is double -strict $got] || abs($got - [dict get $props $k]) > 1e-6 * abs([dict get $props $k])} {
                lappend errs "$name: $k=$got, expected [dict get $props $k]"
            }
        }
        dict unset devs $name
    }
    if {[dict size $devs]} { lappend errs "devices not in the configuration: [dict keys $devs]" }
    if {[llength $errs]} { ::wuchop::util::die "$netlist: [join $errs {; }]" NETLIST }
    return 1
}

# ota1_netlists CFG DIR -- write DIR/ota1.sch from CFG and netlist it with xschem: the LVS form
# (DIR/lvs/ota1.spice, checked against the configuration) and the simulation form
# (DIR/sim/ota1.spice). Returns a dict: sch lvs sim.
proc ::wuchop::xschem::ota1_netlists {cfg dir} {
    set kit [dict get $cfg pdk]
    set sch [::wuchop::util::write_atomic [file join $dir ota1.sch] [ota1_sch $cfg]]
    set lvs [netlist $kit $sch [file join $dir lvs] 1]
    check_netlist $cfg $lvs
    set sim [netlist $kit $sch [file join $dir sim] 0]
    return [dict create sch $sch lvs $lvs sim $sim]
}
