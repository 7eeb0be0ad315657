# wuchop::specification -- what the wuchop specification (mixed-signal platform group) names, in
# one place, each with the part of the specification it comes from (cited by the specification's
# own headings: "Requirements, by priority" 1-5, "Binding rows for ecg-lead, at 1.8 V", "Stretch
# rows", "Acceptance" a-c, "Next release", the CI paragraph):
#   rows        the ecg-lead table's rows with the specification's words and figures: the loader
#               of spec/ecg-lead.tcl (::wuchop::spec::load) refuses a row whose limit, side, unit
#               or class differs, a missing row, and a row whose runs leave out one the
#               specification holds it at. No limit is ever eased: there is no revision.
#   conditions  what the specification says its table is held at (supply, load, the corners, the
#               Monte Carlo's count and seed).
#   items       every cell, layout, view, fault, configuration, model and block the specification
#               names: the spec step (`wuchop spec`) holds each one built (its evidence exists in
#               the repository) and passing (its gate), or listed in spec/unmet.txt with its
#               reason; a listed item that is built and passes fails the step ("met: remove it
#               from the list").
namespace eval ::wuchop::specification {
    variable title "wuchop specification"

    # The chip whose table the specification writes, and that table's cell.
    variable chip ecg-lead

    # The rows: name -> {says TEXT from SECTION unit U min|max X abs 0|1 class C runs RUNS}.
    # says: the specification's words; min/max the figure in the row's unit (abs 1: |figure|
    # against max); runs: the runs the row must be held at (acceptance b: "meets its table at the
    # typical corner, two extreme corners and across 20 to 60 Monte Carlo runs"; the CI paragraph:
    # "meets its figures after parasitic extraction"); the area is the layout's.
    variable rows [dict create \
        gain {says "closed-loop gain 40 dB \u00b10.5 dB" from "Binding rows for ecg-lead, at 1.8 V"
              unit dB min 39.5 max 40.5 abs 0 class binding runs {tt ss ff mc post}} \
        supply_current {says "supply current at most 8 uA" from "Binding rows for ecg-lead, at 1.8 V"
              unit uA max 8 abs 0 class binding runs {tt ss ff mc post}} \
        noise {says "input-referred noise at most 100 nV/rtHz at 10 Hz, from .noise with the choppers held static"
              from "Binding rows for ecg-lead, at 1.8 V" unit nV/rtHz max 100 abs 0 class binding runs {tt ss ff mc post}} \
        offset {says "residual offset at most 20 uV over fixed-seed Monte Carlo" from "Binding rows for ecg-lead, at 1.8 V"
              unit uV max 20 abs 1 class binding runs {tt ss ff mc post}} \
        cmrr {says "CMRR of at least 80 dB in transient at 50 Hz" from "Binding rows for ecg-lead, at 1.8 V"
              unit dB min 80 abs 0 class binding runs {tt ss ff mc post}} \
        ripple {says "simulated ripple within 20% of the wuchop prediction" from "Binding rows for ecg-lead, at 1.8 V"
              unit % max 20 abs 1 class binding runs {tt ss ff mc post}} \
        bandwidth {says "bandwidth of 1 kHz or more" from "Stretch rows"
              unit kHz min 1 abs 0 class stretch runs {tt ss ff mc post}} \
        area {says "area of 0.1 mm2 or less" from "Stretch rows"
              unit mm2 max 0.1 abs 0 class stretch runs {layout}} \
    ]

    # The conditions the table is held at: supply (the binding rows' heading), the load (the
    # prototype's CL of acceptance a), the typical corner and two extreme ones, and a fixed-seed
    # Monte Carlo of 20 to 60 runs (acceptance b).
    variable conditions {
        supply  {value 1.8 from "Binding rows for ecg-lead, at 1.8 V"}
        load    {value 4.5e-12 from "Acceptance a (CL = 4.5 pF)"}
        corners {typical tt extremes {ss ff} from "Acceptance b (the typical corner, two extreme corners)"}
        mc      {runs_min 20 runs_max 60 from "Acceptance b (20 to 60 Monte Carlo runs); Binding rows (fixed-seed Monte Carlo)"}
    }

    # The items: KIND:NAME -> {says TEXT from SECTION built EVIDENCE held GATE}.
    #   built  repository paths (from the top folder) that exist once the item is built: its
    #          source (a cell's folder, a view's writer, a fault's plant)
    #   held   the gate that says a built item passes:
    #            table T       every row of spec table T passes (stretch rows may miss)
    #            rows {T/R ..} those rows pass
    #            result NAME   build/<run>/results/items/NAME.tcl, written by the step that checks
    #                          the item, holds `status pass`
    #            config        the configuration of that name reads against the schema
    variable items [dict create \
        model:ripple {says "Ripple model as code: triangular, RC-settling and square closed forms and the nulling-resistor step term; the regime and the peak-to-peak ripple"
            from "Requirements 1" built {lib/wuchop/ripple.tcl} held {result ripple}} \
        model:sweeps {says "three macromodel sweeps reproduce the paper's trends; each closed form within 5% of ngspice transient inside its regime"
            from "Acceptance a" built {lib/wuchop/macro.tcl tests/cases/ripple} held {result ripple}} \
        cell:core {says "the two-stage Miller core, sized from a noise target, a gain target and phase margin against CL; Rm from a res_xhigh_po strip"
            from "Requirements 2" built {cells/core spec/core.tcl} held {table core}} \
        cell:bias {says "a PTAT bias from pnp_05v5 keeps gm1 steady over temperature"
            from "Requirements 2" built {cells/ptat spec/core.tcl} held {rows {core/gm1 core/gm1_drift core/bias_pm core/powerup}}} \
        cell:chopper {says "the choppers of the CCIA: input, feedback and the demodulator at d1/g2, as transmission gates"
            from "Requirements 3 (the schematic of the whole CCIA)" built {cells/chopper} held {table chopper}} \
        cell:clock {says "a non-overlapping two-phase clock generator from transistors, fchop from the clock pin"
            from "Requirements 3 (the schematic of the whole CCIA)" built {cells/clock} held {table clock}} \
        cell:arrays {says "Cin and Cfb as cap_mim_m3_1 unit arrays (Cin/Cfb = 100 for ecg-lead)"
            from "Requirements 2 and 3" built {cells/arrays} held {table arrays}} \
        cell:pseudores {says "the input common-mode bias through pseudo-resistors"
            from "Requirements 3 (the schematic of the whole CCIA)" built {cells/pseudores} held {table pseudores}} \
        cell:reset {says "a power-on and overload reset of the core's input nodes"
            from "Requirements 3 (the schematic of the whole CCIA)" built {cells/reset} held {table reset}} \
        cell:ccia {says "the whole CCIA: xschem schematic and benches written from the per-chip configuration"
            from "Requirements 3" built {cells/ccia} held {table ecg-lead}} \
        layout:ecg-lead {says "ecg-lead built whole in Magic Tcl"
            from "Requirements 4" built {cells/ccia/layout.tcl} held {result layout-ecg-lead}} \
        layout:input-pair {says "a common-centroid input pair with dummies"
            from "Requirements 4" built {cells/ccia/layout.tcl} held {result layout-input-pair}} \
        layout:mim-arrays {says "common-centroid MiM arrays"
            from "Requirements 4" built {cells/arrays/layout.tcl} held {result layout-mim-arrays}} \
        layout:guard-rings {says "guard rings around the input pair"
            from "Requirements 4" built {cells/ccia/layout.tcl} held {result layout-guard-rings}} \
        layout:drc {says "zero errors on the kit's full DRC deck"
            from "Requirements 4; the CI paragraph" built {cells/ccia/layout.tcl} held {result drc-ecg-lead}} \
        layout:lvs {says "matches its schematic in netgen LVS with pins and device sizes, no property errors, no black box"
            from "Requirements 4; the CI paragraph" built {cells/ccia/layout.tcl} held {result lvs-ecg-lead}} \
        layout:extraction {says "passes extraction"
            from "Requirements 4" built {cells/ccia/layout.tcl} held {result pex-ecg-lead}} \
        layout:post-table {says "meets its figures after parasitic extraction"
            from "the CI paragraph" built {cells/ccia/layout.tcl} held {result post-ecg-lead}} \
        view:symbol {says "hand-over: symbol"
            from "Requirements 5" built {lib/wuchop/views/symbol.tcl} held {result view-symbol}} \
        view:lef {says "hand-over: LEF"
            from "Requirements 5" built {lib/wuchop/views/lef.tcl} held {result view-lef}} \
        view:verilog-a {says "hand-over: a Verilog-A model compiled by OpenVAF, carrying gain, noise and the ripple model"
            from "Requirements 5" built {lib/wuchop/views/veriloga.tcl} held {result view-verilog-a}} \
        view:datasheet {says "hand-over: a datasheet"
            from "Requirements 5" built {lib/wuchop/views/datasheet.tcl} held {result view-datasheet}} \
        config:ecg-lead {says "ecg-lead: gain 40 dB, Cin/Cfb = 100, as in the paper's prototype"
            from "Requirements 3" built {configs/ecg-lead.cfg spec/ecg-lead.tcl} held {config}} \
        config:neural-lfp {says "neural-lfp: a second gain, chosen by the team"
            from "Requirements 3" built {configs/neural-lfp.cfg spec/neural-lfp.tcl} held {config}} \
        fault:rm-x4 {says "Rm scaled by four must fail the ripple row"
            from "Acceptance c" built {cells/ccia/faults/rm-x4.tcl} held {result fault-rm-x4}} \
        fault:input-quarter {says "an input device at a quarter of its width must fail the noise and offset rows"
            from "Acceptance c" built {cells/ccia/faults/input-quarter.tcl} held {result fault-input-quarter}} \
        fault:cfb-open {says "an opened feedback-capacitor net must fail LVS and the gain row"
            from "Acceptance c" built {cells/ccia/faults/cfb-open.tcl} held {result fault-cfb-open}} \
        fault:guard-ring {says "a guard-ring removal must fail a layout check"
            from "Acceptance c" built {cells/ccia/faults/guard-ring.tcl} held {result fault-guard-ring}} \
        fault:mis-sized {says "CI plants a key device mis-sized on the CCIA: the specification's checks catch it"
            from "the CI paragraph" built {cells/ccia/faults/mis-sized.tcl} held {result fault-mis-sized}} \
        fault:short {says "CI plants a net shorted in the layout: LVS catches it"
            from "the CI paragraph" built {cells/ccia/faults/short.tcl} held {result fault-short}} \
        fault:open {says "CI plants a net opened in the layout: LVS catches it"
            from "the CI paragraph" built {cells/ccia/faults/open.tcl} held {result fault-open}} \
        fault:spacing {says "CI plants a spacing cut: DRC catches it"
            from "the CI paragraph" built {cells/ccia/faults/spacing.tcl} held {result fault-spacing}} \
        block:ripple-reduction {says "a ripple-reduction loop"
            from "Next release" built {cells/rrl} held {table rrl}} \
        block:ping-pong {says "a continuous-time auto-zero (ping-pong) variant sized by the same tool for comparison"
            from "Next release" built {cells/pingpong} held {table pingpong}} \
        block:stimulator {says "a current-mode stimulator as the neighbouring block"
            from "Next release (later)" built {cells/stimulator} held {table stimulator}} \
    ]

    # the kinds of item, in the order the unmet list is printed; `row` is a row of a spec table
    variable kinds {row cell layout view fault config model block}
}

# row NAME -- the specification's row NAME of the ecg-lead table (an error naming the rows).
proc ::wuchop::specification::row {name} {
    variable rows
    if {![dict exists $rows $name]} { ::wuchop::util::die "the specification has no row '$name'; expected one of [join [dict keys $rows] {, }]" SPEC }
    return [dict get $rows $name]
}

# figure_text NAME -- the specification's figure of row NAME as a limit: "39.5..40.5", ">= 80", "|x| <= 20".
proc ::wuchop::specification::figure_text {name} {
    set r [row $name]
    set a [expr {[dict get $r abs] ? "|x| " : ""}]
    set lo [expr {[dict exists $r min] ? [dict get $r min] : ""}]
    set hi [expr {[dict exists $r max] ? [dict get $r max] : ""}]
    if {$lo ne "" && $hi ne ""} { return "$lo..$hi" }
    if {$lo ne ""} { return ">= $lo" }
    return "${a}<= $hi"
}

# is_table T -- does table T (a loaded spec table) hold the specification's own rows? The table
# of the specification's chip, whether named by its file (spec/ecg-lead.tcl, or any copy of it)
# or by its `chip` key.
proc ::wuchop::specification::is_table {t} {
    variable chip
    return [expr {[dict get $t name] eq $chip || [::wuchop::util::dget [dict get $t table] chip ""] eq $chip}]
}

# table_errors PATH T -- where table T departs from the specification: a row missing, a limit,
# side, unit or class that differs, a limit read from the configuration (@KEY), a run the
# specification holds it at left out; conditions other than the specification's.
proc ::wuchop::specification::table_errors {path t} {
    variable rows; variable conditions; variable chip
    set errs {}
    if {[::wuchop::util::dget [dict get $t table] chip ""] ne $chip} {
        lappend errs "$path: table: chip '[::wuchop::util::dget [dict get $t table] chip ""]'; expected `chip $chip`: this table holds the $::wuchop::specification::title's rows"
    }
    set have [dict get $t rows]
    dict for {name s} $rows {
        set want "[figure_text $name] [dict get $s unit], [dict get $s class] (the specification: \"[dict get $s says]\", [dict get $s from])"
        if {![dict exists $have $name]} { lappend errs "$path: row $name missing; expected $want"; continue }
        set r [dict get $have $name]
        foreach k {min max} {
            set in [dict exists $r $k]; set sp [dict exists $s $k]
            if {$in && [::wuchop::spec::is_ref [dict get $r $k]]} {
                lappend errs "$path: row $name: $k [dict get $r $k] is read from the configuration; the specification's row is a number: expected $want"
            } elseif {$in != $sp || ($in && (![string is double -strict [dict get $r $k]] || [dict get $r $k] != [dict get $s $k]))} {
                lappend errs "$path: row $name: $k [expr {$in ? [dict get $r $k] : "none"}]; expected $want"
            }
        }
        if {[::wuchop::util::dget $r abs 0] != [dict get $s abs]} {
            lappend errs "$path: row $name: abs [::wuchop::util::dget $r abs 0]; expected $want"
        }
        if {[::wuchop::util::dget $r unit ""] ne [dict get $s unit]} {
            lappend errs "$path: row $name: unit '[::wuchop::util::dget $r unit ""]'; expected $want"
        }
        if {[::wuchop::util::dget $r class binding] ne [dict get $s class]} {
            lappend errs "$path: row $name: class [::wuchop::util::dget $r class binding]; expected $want"
        }
        set runs [::wuchop::util::dget $r runs ""]
        foreach run [dict get $s runs] {
            if {$run ni $runs} { lappend errs "$path: row $name: runs {$runs} leave out $run; the specification holds it at [join [dict get $s runs] { }] ([dict get $s from]; Acceptance b)" }
        }
    }
    lappend errs {*}[conditions_errors $path [dict get $t conditions]]
    return $errs
}

# conditions_errors PATH C -- where a table's conditions C depart from the specification's.
proc ::wuchop::specification::conditions_errors {path c} {
    variable conditions
    set errs {}
    foreach k {supply load} {
        set want [dict get $conditions $k value]
        if {![dict exists $c $k] || ![string is double -strict [dict get $c $k]] || abs([dict get $c $k] - $want) > 1e-12 * abs($want)} {
            lappend errs "$path: conditions: $k [::wuchop::util::dget $c $k none]; the specification's is $want ([dict get $conditions $k from])"
        }
    }
    set typ [dict get $conditions corners typical]
    foreach run [concat $typ [dict get $conditions corners extremes]] {
        if {![dict exists $c corners $run section] || [dict get $c corners $run section] ne $run} {
            lappend errs "$path: conditions: corner $run missing or not on the kit's $run section; the specification holds the table at the typical corner and two extreme ones ([dict get $conditions corners from])"
        }
    }
    set lo [dict get $conditions mc runs_min]; set hi [dict get $conditions mc runs_max]
    if {![dict exists $c mc runs] || ![string is integer -strict [dict get $c mc runs]] || [dict get $c mc runs] < $lo || [dict get $c mc runs] > $hi} {
        lappend errs "$path: conditions: mc runs [::wuchop::util::dget [::wuchop::util::dget $c mc {}] runs none]; the specification's is $lo to $hi ([dict get $conditions mc from])"
    }
    if {![dict exists $c mc seed] || ![string is integer -strict [dict get $c mc seed]]} {
        lappend errs "$path: conditions: mc seed [::wuchop::util::dget [::wuchop::util::dget $c mc {}] seed none]; the specification's Monte Carlo has a fixed seed (an integer)"
    }
    return $errs
}

# kind KEY -- the kind of an unmet-list key: row (TABLE/ROW) or the KIND of KIND:NAME.
proc ::wuchop::specification::kind {key} {
    if {[regexp {^([a-z-]+):} $key -> k]} { return $k }
    return row
}

# missing ROOT KEY -- the paths of item KEY's evidence that do not exist under ROOT.
proc ::wuchop::specification::missing {root key} {
    variable items
    return [lmap p [dict get $items $key built] {expr {[file exists [file join $root $p]] ? [continue] : $p}}]
}

# built ROOT KEY -- is item KEY built: does every path of its evidence exist under ROOT?
proc ::wuchop::specification::built {root key} { return [expr {![llength [missing $root $key]]}] }
