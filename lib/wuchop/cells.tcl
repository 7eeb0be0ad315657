# wuchop::cells -- the cells a chip is made of, one folder each under cells/ (the engine knows no
# cell): cells/NAME/cell.tcl says what the cell is, in namespace ::wuchop::cell::NAME, with the
# same family in every cell, called by name:
#   variable pins      {net dir ...} in subcircuit order (dir ipin, opin, iopin)
#   variable roles     the sized design's keys the cell adds (::wuchop::design::roles' syntax), or {}
#   proc title CFG     the schematic's title line
#   proc devices CFG   a leaf cell's kit devices {name kind nets props ...} (::wuchop::xschem::kinds)
#   proc instances CFG the top cell's instances {name cell {pin net ...} ...} (a top has no devices)
#   proc size CFG D    a leaf cell's sizes: dict of its roles' keys, from the configuration CFG and
#                      the design D sized so far (cells with roles only)
# Beside it, cells/NAME/spec.tcl is the cell's own table (spec/*.tcl syntax; the top's table is the
# chip's, spec/CHIP.tcl) and cells/NAME/bench.tcl its benches (::wuchop::cellbench runs them).
# The configuration's `cells` key names the chip's cells, the top among them; the flow iterates
# over them (`netlists`, `wuchop ccia`), so a designer adding a cell touches one folder and that key.
namespace eval ::wuchop::cells {
    variable dir [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] cells]
}

# known -- the cells there are (folders of cells/ with a cell.tcl), sorted.
proc ::wuchop::cells::known {} {
    variable dir
    return [lsort [lmap f [glob -nocomplain -directory $dir */cell.tcl] {file tail [file dirname $f]}]]
}

# load_all -- source every cell's cell.tcl and bench.tcl (once, at package load).
proc ::wuchop::cells::load_all {} {
    variable dir
    foreach c [known] {
        foreach f {cell.tcl bench.tcl} {
            set p [file join $dir $c $f]
            if {[file exists $p]} { uplevel #0 [list source $p] }
        }
    }
}

# ns CELL -- the namespace of CELL, or an error naming the cells there are.
proc ::wuchop::cells::ns {cell} {
    if {![namespace exists ::wuchop::cell::$cell]} {
        ::wuchop::util::die "no cell '$cell': expected one of [join [known] {, }] (a folder cells/NAME with a cell.tcl)" CELLS
    }
    return ::wuchop::cell::$cell
}

# has CELL PROC -- does CELL define PROC?
proc ::wuchop::cells::has {cell p} { return [llength [info commands [ns $cell]::$p]] }

# pins CELL -- the pin list {net dir ...} of CELL.
proc ::wuchop::cells::pins {cell} { return [set [ns $cell]::pins] }

# pin_names CELL -- CELL's pins in subcircuit order.
proc ::wuchop::cells::pin_names {cell} { return [dict keys [pins $cell]] }

# is_top CELL -- is CELL a top (instances of cells, no devices of its own)?
proc ::wuchop::cells::is_top {cell} { return [has $cell instances] }

# devices CELL CFG -- a leaf cell's device list.
proc ::wuchop::cells::devices {cell cfg} {
    if {[is_top $cell]} { ::wuchop::util::die "cell $cell is a top: it has instances, not devices" CELLS }
    return [[ns $cell]::devices $cfg]
}

# instances CELL CFG -- a top's instances {name cell {pin net ...} ...}, each checked: a known
# cell, every one of its pins given a net once, no other pin.
proc ::wuchop::cells::instances {cell cfg} {
    set out [[ns $cell]::instances $cfg]
    if {[llength $out] % 3} { ::wuchop::util::die "cell $cell: instances: expected {name cell {pin net ...} ...}" CELLS }
    set seen {}
    foreach {name sub nets} $out {
        if {![regexp {^x[a-z0-9_]+$} $name] || $name in $seen} {
            ::wuchop::util::die "cell $cell: instance '$name': expected a unique name x followed by letters, digits, _" CELLS
        }
        lappend seen $name
        ns $sub
        if {[lsort [dict keys $nets]] ne [lsort [pin_names $sub]]} {
            ::wuchop::util::die "cell $cell: instance $name of $sub: pins {[lsort [dict keys $nets]]}; expected every pin of $sub once: [pin_names $sub]" CELLS
        }
    }
    return $out
}

# roles -- every cell's design roles (merged into the design's schema, ::wuchop::design::schema).
proc ::wuchop::cells::roles {} {
    set out {}
    foreach c [known] {
        if {[info exists [ns $c]::roles]} { lappend out {*}[set [ns $c]::roles] }
    }
    return $out
}

# size CFG D -- the design keys of every cell that has roles, sized from CFG and D (the core's
# design so far); each cell must set exactly its roles' keys.
proc ::wuchop::cells::size {cfg d} {
    set out [dict create]
    foreach c [known] {
        if {![info exists [ns $c]::roles] || ![llength [set [ns $c]::roles]]} continue
        set mine [[ns $c]::size $cfg $d]
        set want {}
        foreach {name r} [set [ns $c]::roles] {
            switch -- [lindex $r 0] {
                mos { lappend want $name.w $name.l $name.nf }
                res { lappend want $name.w $name.l $name.n }
                mim { lappend want $name.w $name.n }
                default { lappend want $name }
            }
        }
        if {[lsort [dict keys $mine]] ne [lsort $want]} {
            ::wuchop::util::die "cell $c: size set {[lsort [dict keys $mine]]}; expected its roles' keys {[lsort $want]}" CELLS
        }
        set out [dict merge $out $mine]
    }
    return $out
}

# of CFG -- the chip's cells (configuration key `cells`), checked: known cells, exactly one top,
# and every cell the top instantiates named.
proc ::wuchop::cells::of {cfg} {
    set cs [dict get $cfg cells]
    set tops [lmap c $cs {expr {[is_top $c] ? $c : [continue]}}]
    if {[llength $tops] != 1} {
        ::wuchop::util::die "configuration key cells {$cs}: expected exactly one top cell (a cell with instances), found [llength $tops]" CELLS
    }
    foreach {n sub nets} [instances [lindex $tops 0] $cfg] {
        if {$sub ni $cs} { ::wuchop::util::die "configuration key cells {$cs}: the top [lindex $tops 0] instantiates $sub ($n), which the key does not name" CELLS }
    }
    return $cs
}

# top CFG -- the chip's top cell.
proc ::wuchop::cells::top {cfg} {
    foreach c [of $cfg] { if {[is_top $c]} { return $c } }
}

# leaves CFG -- the chip's cells without the top, in the key's order.
proc ::wuchop::cells::leaves {cfg} {
    return [lmap c [of $cfg] {expr {[is_top $c] ? [continue] : $c}}]
}

# netlists CFG DIR -- every cell of the chip written and netlisted into DIR: each leaf as an
# xschem schematic (::wuchop::xschem::cell_netlists: DIR/CELL.sch, DIR/lvs/CELL.spice,
# DIR/sim/CELL.spice, checked against its device list) and its symbol (DIR/CELL.sym); then the top
# (DIR/TOP.sch, instances of those symbols), netlisted hierarchically by xschem into DIR/lvs and
# DIR/sim and checked (::wuchop::xschem::check_top). Returns dict cell -> {sch lvs sim ?sym?}.
proc ::wuchop::cells::netlists {cfg dir} {
    set kit [dict get $cfg pdk]
    set out [dict create]
    foreach c [leaves $cfg] {
        set n [::wuchop::xschem::cell_netlists $c [[ns $c]::title $cfg] [pins $c] [devices $c $cfg] $kit $dir]
        dict set n sym [::wuchop::sim::ota1_symbol $kit [dict get $n sch]]
        dict set out $c $n
    }
    set top [top $cfg]
    set insts [instances $top $cfg]
    set syms [dict map {c n} $out {dict get $n sym}]
    set sch [::wuchop::util::write_atomic [file join $dir $top.sch] \
        [::wuchop::xschem::top_sch $top [[ns $top]::title $cfg] [pins $top] $insts $syms]]
    set lvs [::wuchop::xschem::netlist $kit $sch [file join $dir lvs] 1]
    set sim [::wuchop::xschem::netlist $kit $sch [file join $dir sim] 0]
    foreach {form path} [list lvs $lvs sim $sim] {
        ::wuchop::xschem::check_top $path $top [pins $top] $insts
        foreach c [leaves $cfg] { ::wuchop::xschem::check_cell $path $c [pins $c] [devices $c $cfg] $kit $form }
    }
    dict set out $top [dict create sch $sch lvs $lvs sim $sim]
    return $out
}
