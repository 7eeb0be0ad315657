# wuchop::layout -- ota1 layout in Magic (generator mag/ota1.tcl), its full-deck DRC, a guard
# ring check, LVS by netgen against the xschem netlist, and parasitic extraction.
#
# Folders of a job build/JOB (JOB = -run, else the chip's name):
#   layout/  params.tcl (sizes from the config), build.tcl, ota1.mag, ota1.gds, ota1.marks.tcl
#   drc/     drc.tcl, ota1.ext (for the guard check), magic.log, report.txt
#   lvs/     ota1.ext, ota1.spice (Magic, lvs mode), netgen out.txt out.json, report.txt
#   pex/     ota1.spice (.subckt ota1 vdd vss inp inn out ibias, with parasitic C), op/ (check)
# Planted faults (layout -fault NAME) change the copy in layout/ of that job, never a source.
namespace eval ::wuchop::layout {
    # The ota1 ports, in subcircuit order (from the one device list's port list).
    variable pins [dict keys [::wuchop::xschem::ota1_pins]]
    # Faults that `layout -fault NAME` plants, and what must catch them ("none": a control at
    # the edge of a limit, exactly at a rule or the last step inside a tolerance, that no gate
    # may flag). Rule values come from the rules dict of mag/ota1.tcl; "under" is one
    # manufacturing grid step (5 nm) below the rule.
    variable faults {
        open    {lvs   "metal3 column of net out cut between its tracks: net opened"}
        spacing {drc   "metal1 probe one grid step under met1.2 (m1_sp) above the load ring's vss strap (real metal1)"}
        narrow  {lvs   "input pair drawn at pair.w/4 while the schematic keeps the config's"}
        noguard {guard "n-tap guard ring around the input pair erased"}
        inpstub {pex   "metal2 stub (-stub UM long, default 40, x 0.4 um) added to the inp track only: input capacitance unbalanced"}
        wplus     {lvs  "pair finger w one 5 nm step above netgen's W tolerance: property error on M1, M2"}
        wplus-in  {none "pair finger w at the last 5 nm step inside netgen's W tolerance, above: LVS passes"}
        wminus    {lvs  "pair finger w one 5 nm step below netgen's W tolerance: property error on M1, M2"}
        wminus-in {none "pair finger w at the last 5 nm step inside netgen's W tolerance, below: LVS passes"}
        lplus     {lvs  "pair L one 5 nm step above netgen's L tolerance: property error on M1, M2"}
        lplus-in  {none "pair L at the last 5 nm step inside netgen's L tolerance, above: LVS passes"}
        lminus    {lvs  "pair L one 5 nm step below netgen's L tolerance: property error on M1, M2"}
        lminus-in {none "pair L at the last 5 nm step inside netgen's L tolerance, below: LVS passes"}
        fingers {lvs   "pair nf doubled at half the finger w (same total W): netgen merges the fingers and matches; the finger check fails"}
        short   {lvs   "metal2 bridge (0.4 um wide) across the gap between the inp and inn tracks: pins inp and inn shorted"}
        swap    {lvs   "inp and inn port labels swapped: the pin check finds the pins paired crosswise"}
        spacing-at   {none  "metal1 probe exactly at met1.2 (m1_sp) above the load ring's vss strap (real metal1)"}
        polyspace    {drc   "poly probe one grid step under poly.2 (poly_sp) beside the first load gate's endcap (real poly)"}
        polyspace-at {none  "poly probe exactly at poly.2 (poly_sp) beside the first load gate's endcap (real poly)"}
        m1width      {drc   "metal1 tab one grid step under met1.1 (m1_min_w) on the load ring's vss strap (real metal1)"}
        m1width-at   {none  "metal1 tab exactly at met1.1 (m1_min_w) on the load ring's vss strap (real metal1)"}
        guardgap     {guard "gap of one contact pitch (cont + cont_sp) cut across the n-tap ring of the input pair"}
        guardnet     {guard "the pair ring's strap moved from the vdd track to the inp track it crosses: ring on inp"}
    }
    # Faults planted through the generator's parameters (fault_params), not by editing the copy.
    variable param_faults {narrow wplus wplus-in wminus wminus-in lplus lplus-in lminus lminus-in fingers swap}
    # Input capacitance balance (pex step): |C(inp) - C(inn)|, each the sum of the extracted
    # capacitors from that input to every other net, may be at most
    #     max(bal_rel * max(C(inp), C(inn)), bal_abs).
    # Why: behind the chopper the inputs see the MiM input caps Cin; a common-mode signal vcm
    # then reaches the two OTA inputs through the dividers Cin/(Cin + Cfb + Cp), and a parasitic
    # mismatch dCp turns it into a differential signal of about vcm * dCp / Cin, i.e.
    # CMRR ~ Cin / dCp. With Cin/Cfb = 100 and Cfb no smaller than about 100 fF (MiM units of
    # reasonable size), Cin is of order 10 pF, and the specification's CMRR of 80 dB (1e4) allows a
    # dCp of about 1 fF. At the present C(inp) ~ 43 fF, 2.5 % is 1.07 fF; the relative form
    # follows C as the pair is resized. The 0.5 fF floor is the scale below which small cells'
    # extraction (one track stub, cthresh 0 rounding) is not a layout fault.
    variable bal_rel 0.025
    variable bal_abs 0.5e-15
    # The balance figures are compared in whole steps of bal_res (1 aF; the report prints fF to
    # three decimals): at the limit is then exactly at it, free of floating-point rounding
    # (40f - 39f is not 0.025 * 40f in doubles), and one step past is one bal_res.
    variable bal_res 1e-18
}

# magicrc KIT -- the kit's Magic startup file.
proc ::wuchop::layout::magicrc {kit} {
    return [::wuchop::kit::techfile $kit magic/$kit.magicrc]
}

# generator -- the layout generator mag/ota1.tcl of this repository.
proc ::wuchop::layout::generator {} {
    set g [file join [::wuchop::util::root] mag ota1.tcl]
    if {![file readable $g]} { ::wuchop::util::die "layout generator $g not found" }
    return $g
}

# params CFG ?OVER? -- text of params.tcl: array P of ota1 sizes in microns (w per finger, l)
# and counts (nf, dummies), the dummies' finger at the pair's size. OVER (a dict P-key -> value,
# from fault_params) overrides entries: planted faults only.
proc ::wuchop::layout::params {cfg {over {}}} {
    set t "# ota1 layout parameters from [dict get $cfg chip] (written by wuchop; microns)\n"
    foreach d {pair load tail bias} {
        append t [list set P($d.w) [::wuchop::config::um $cfg ota1.$d.w]] \n
        append t [list set P($d.l) [::wuchop::config::um $cfg ota1.$d.l]] \n
        append t [list set P($d.nf) [dict get $cfg ota1.$d.nf]] \n
    }
    append t [list set P(pair.dummies) [dict get $cfg ota1.pair.dummies]] \n
    append t [list set P(dummy.w) [::wuchop::config::um $cfg ota1.pair.w]] \n
    append t [list set P(dummy.l) [::wuchop::config::um $cfg ota1.pair.l]] \n
    if {[dict size $over]} { append t "# planted fault\n" }
    dict for {k v} $over { append t [list set P($k) $v] \n }
    return $t
}

# netgen_tolerance KIT MODEL -- dict property -> tolerance (w 0.01 l 0.01) that the kit's netgen
# setup gives device MODEL: the setup file is evaluated in a safe interpreter in which netgen's
# commands only record what `property ... tolerance` sets for MODEL (the last setting wins, as
# in netgen).
proc ::wuchop::layout::netgen_tolerance {kit model} {
    set setup [::wuchop::kit::techfile $kit netgen/${kit}_setup.tcl]
    set i [interp create -safe]
    set ::wuchop::layout::_tol [dict create]
    foreach c {permute equate ignore puts format} {
        catch {$i hide $c}
        $i alias $c ::wuchop::layout::_netgen_return ""
    }
    $i alias property ::wuchop::layout::_netgen_property $model
    $i alias cells ::wuchop::layout::_netgen_return $model
    $i alias model ::wuchop::layout::_netgen_return 0
    set rc [catch {$i eval [::wuchop::util::read_file $setup]} err]
    interp delete $i
    if {$rc} { ::wuchop::util::die "$setup: could not be read as a netgen setup: $err" }
    set tol $::wuchop::layout::_tol
    foreach k {w l} {
        if {![dict exists $tol $k] || ![string is double -strict [dict get $tol $k]]} {
            ::wuchop::util::die "$setup: no numeric `property ... tolerance {$k ...}` for $model"
        }
    }
    return $tol
}
# netgen's commands in the setup, seen by netgen_tolerance: `cells` returns MODEL (so every
# `lsearch $cells1 $dev` finds it), `model` says no black box, `property "-circuit2 MODEL"
# tolerance {k v} ...` records; the others do nothing.
proc ::wuchop::layout::_netgen_return {value args} { return $value }
proc ::wuchop::layout::_netgen_property {model args} {
    if {[lindex $args 0] eq "-circuit2 $model" && [lindex $args 1] eq "tolerance"} {
        foreach kv [lrange $args 2 end] { dict set ::wuchop::layout::_tol {*}$kv }
    }
}

# rel_delta A B -- the relative difference netgen holds against a property's tolerance:
# 2 |A - B| / (A + B), taken on the merged total of parallel fingers (W adds, L must agree).
# Measured with netgen 1.5 on the kit setup (tolerance 0.01): against W = 10 um, 10.1005 passes
# and 10.1006 fails, 9.9006 passes and 9.9004 fails; 8 fingers of 10.1 (80.8) against W=80 nf=8
# pass, of 10.105 fail; 7 fingers of 10 and one of 10.8 against W=80 pass.
proc ::wuchop::layout::rel_delta {a b} {
    return [expr {2.0 * abs($a - $b) / ($a + $b)}]
}

# tol_edge B TOL SIDE -- {inside past} for a drawn size B (um) and a netgen tolerance TOL: the
# last value on the manufacturing grid that netgen accepts and the first it refuses, above B
# (SIDE +1) or below it (SIDE -1). A grid value within 1e-9 of the bound itself is skipped as
# neither (floating-point rounding decides it).
proc ::wuchop::layout::tol_edge {b tol side} {
    set g [expr {$::wuchop::schema::grid * 1e6}]
    set n [expr {round($b / $g)}]
    set k 0
    while {[rel_delta [expr {($n + $side * ($k + 1)) * $g}] $b] < $tol * (1 - 1e-9)} { incr k }
    set inside [expr {($n + $side * $k) * $g}]
    set k [expr {$k + 1}]
    while {[rel_delta [expr {($n + $side * $k) * $g}] $b] <= $tol * (1 + 1e-9)} { incr k }
    set past [expr {($n + $side * $k) * $g}]
    return [lmap v [list $inside $past] {string trimright [string trimright [format %.6f $v] 0] .}]
}

# fault_params CFG NAME -- the generator parameters (P key -> value) that plant fault NAME, {}
# for a fault planted by editing the copy (plant_fault). The tolerance faults put the pair's
# finger w or L at the edge of the kit's netgen tolerance (netgen_tolerance, tol_edge); the
# dummies keep the configured size, so only M1 and M2 are off.
proc ::wuchop::layout::fault_params {cfg name} {
    set w [::wuchop::config::um $cfg ota1.pair.w]
    set l [::wuchop::config::um $cfg ota1.pair.l]
    switch -glob -- $name {
        narrow  { return [list pair.w [format %.4g [expr {$w / 4.0}]]] }
        fingers {
            # half the finger w on the grid: the total W then stays the schematic's
            set g [expr {$::wuchop::schema::grid * 1e6}]
            set hw [expr {round($w / 2.0 / $g) * $g}]
            if {abs(2 * $hw - $w) > 1e-9} {
                ::wuchop::util::die "fault fingers: ota1.pair.w = $w um has no half on the grid"
            }
            return [list pair.nf [expr {2 * [dict get $cfg ota1.pair.nf]}] pair.w [format %.4g $hw]]
        }
        swap { return {swap.inputs 1} }
        [wl]plus* - [wl]minus* {
            set k [string index $name 0]
            foreach {n kind -  -} [::wuchop::xschem::ota1_devices $cfg] {
                if {$n eq "M1"} { set model sky130_fd_pr__${kind}_01v8 }
            }
            set tol [dict get [netgen_tolerance [dict get $cfg pdk] $model] $k]
            lassign [tol_edge [set $k] $tol [expr {[string match ?plus* $name] ? 1 : -1}]] inside past
            return [list pair.$k [expr {[string match *-in $name] ? $inside : $past}]]
        }
    }
    return {}
}

# magic KIT DIR NAME BODY -- run Magic in batch in DIR on script DIR/NAME.tcl holding BODY;
# Magic's own output goes to DIR/NAME.log. A Tcl error in BODY is reported as
# "WUCHOP-ERROR: ..." and raised here. Returns {log-text seconds}.
proc ::wuchop::layout::magic {kit dir name body} {
    set script [file join $dir $name.tcl]
    set text "# written by wuchop; run by: magic -dnull -noconsole -rcfile <kit magicrc> $name.tcl\n"
    append text "if {\[catch {\n$body\n} err\]} { puts \"WUCHOP-ERROR: \$err\" }\nquit -noprompt\n"
    ::wuchop::util::write_atomic $script $text
    set log [file join $dir $name.log]
    set t0 [::tcl::clock::milliseconds]
    set rc [::wuchop::util::exec_tool $dir $log magic -dnull -noconsole -rcfile [magicrc $kit] $name.tcl]
    set dt [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    set out [::wuchop::util::read_file $log]
    if {[regexp -line {WUCHOP-ERROR: (.*)$} $out -> msg]} {
        ::wuchop::util::die "magic ($script): $msg (see $log)"
    }
    if {$rc} { ::wuchop::util::die "magic exited with code $rc on $script (see $log)" }
    return [list $out $dt]
}

# generate CFG DIR ?OVER? -- DIR/ota1.mag, ota1.gds and ota1.marks.tcl from the config (OVER:
# parameter overrides of a planted fault, see params). Returns a dict: mag gds bbox (microns) seconds.
proc ::wuchop::layout::generate {cfg dir {over {}}} {
    set kit [dict get $cfg pdk]
    file mkdir $dir
    foreach f {ota1.mag ota1.gds ota1.marks.tcl} { file delete -force [file join $dir $f] }
    ::wuchop::util::write_atomic [file join $dir params.tcl] [params $cfg $over]
    set body "source params.tcl\nsource [list [generator]]\nputs \"WUCHOP-BBOX \[ota1::build P\]\"\n"
    append body "ota1::marks ota1.marks.tcl\nwriteall force ota1\ngds write ota1.gds\n"
    lassign [magic $kit $dir build $body] log dt
    foreach f {ota1.mag ota1.gds ota1.marks.tcl} {
        if {![file exists [file join $dir $f]]} { ::wuchop::util::die "magic wrote no $f in $dir (see $dir/build.log)" }
    }
    regexp -line {WUCHOP-BBOX (.*)$} $log -> bbox
    return [dict create mag [file join $dir ota1.mag] gds [file join $dir ota1.gds] bbox $bbox seconds $dt]
}

# marks DIR -- the named boxes the generator wrote (DIR/ota1.marks.tcl) as a dict.
proc ::wuchop::layout::marks {dir} {
    set m [dict create]
    foreach line [split [::wuchop::util::read_file [file join $dir ota1.marks.tcl]] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        dict set m [lindex $line 0] [lindex $line 1]
    }
    return $m
}

# um B -- a box in microns as Magic `box values` arguments.
proc ::wuchop::layout::um {b} {
    return [join [lmap v $b {format %.3fum $v}] " "]
}

# rules -- the layout rule dict of the generator mag/ota1.tcl (the one place for rule values),
# read in a safe interpreter: the file's procs need Magic, its namespace body does not.
proc ::wuchop::layout::rules {} {
    variable rules_read
    if {![info exists rules_read]} {
        set i [interp create -safe]
        set rc [catch {$i eval [::wuchop::util::read_file [generator]]; $i eval {set ota1::rules}} r]
        interp delete $i
        if {$rc} { ::wuchop::util::die "[generator]: cannot read the rules dict: $r" }
        set rules_read $r
    }
    return $rules_read
}

# rule NAME -- one rule value (microns) from the generator's rules dict.
proc ::wuchop::layout::rule {name} {
    set r [rules]
    if {![dict exists $r $name]} { ::wuchop::util::die "[generator]: rules dict has no key '$name'" }
    return [dict get $r $name]
}

# ceil_grid V -- V rounded up to the manufacturing grid.
proc ::wuchop::layout::ceil_grid {v} {
    set g [rule grid]
    return [expr {ceil($v / $g - 1e-6) * $g}]
}

# plant_fault KIT DIR NAME ?STUB? -- change the generated copy DIR/ota1.mag (and its GDS) by
# fault NAME (see faults; those in param_faults are planted at generation, see fault_params).
# STUB is the inpstub length in um (default 40). Writes DIR/fault.txt: the fault, its
# description and the values planted.
proc ::wuchop::layout::plant_fault {kit dir name {stub 40}} {
    variable faults
    variable param_faults
    if {![dict exists $faults $name]} {
        ::wuchop::util::die "fault '$name': unknown; expected one of [join [dict keys $faults] {, }]"
    }
    set m [marks $dir]
    set g [rule grid]
    set under [expr {$name in {spacing polyspace m1width} ? $g : 0}]
    set detail ""
    switch -- $name {
        open {
            lassign [lindex [dict get $m col_out] 0] x1 y1 x2 y2
            set ym [expr {($y1 + $y2) / 2.0}]
            set edit "box values [um [list $x1 [expr {$ym - 0.5}] $x2 [expr {$ym + 0.5}]]]\nerase m3\n"
        }
        spacing - spacing-at {
            # above the metal1 over the load ring's tap (its vss strap runs down from there, and
            # no other metal1 is within met1.2 of the probe: the at-the-rule case has 0 errors);
            # the probe is as wide as the strap, with twice met1.6's area
            lassign [lindex [dict get $m load_ring_tap] 0] x1 y1 x2 y2
            set s [expr {[rule m1_sp] - $under}]
            set h [ceil_grid [expr {2 * [rule m1_area] / ($x2 - $x1)}]]
            set b [list $x1 [expr {$y2 + $s}] $x2 [expr {$y2 + $s + $h}]]
            set edit "box values [um $b]\npaint m1\n"
            set detail [format "metal1 %.3f x %.3f um at %.3f um from the strap (met1.2 m1_sp %.3f um)" \
                [expr {$x2 - $x1}] $h $s [rule m1_sp]]
        }
        m1width - m1width-at {
            # a tab on top of the same metal1, centred on it, 4 x m1_w long: one shape, so only
            # its width is in question (its area is the strap's)
            lassign [lindex [dict get $m load_ring_tap] 0] x1 y1 x2 y2
            set w [expr {[rule m1_min_w] - $under}]
            set xc [expr {($x1 + $x2) / 2.0}]
            set b [list [expr {$xc - $w / 2.0}] $y2 [expr {$xc + $w / 2.0}] [expr {$y2 + 4 * [rule m1_w]}]]
            set edit "box values [um $b]\npaint m1\n"
            set detail [format "metal1 tab %.3f um wide, %.3f um long (met1.1 m1_min_w %.3f um)" \
                $w [expr {4 * [rule m1_w]}] [rule m1_min_w]]
        }
        polyspace - polyspace-at {
            # left of the endcap (below the diffusion) of the lowest row's first gate; the probe
            # (2 x poly.1a square) ends poly_diff + 2 grid steps below the diffusion, yet above
            # the endcap's bottom, so it faces the endcap's side (an edge spacing, not a corner)
            set e [lindex [lsort -real -index 1 [lsort -real -index 0 [dict get $m gate0_endcap]]] 0]
            lassign $e e1 e2 e3 e4
            set s [expr {[rule poly_sp] - $under}]
            set pw [expr {2 * [rule poly_min_w]}]
            set top [expr {$e4 - [rule poly_diff] - 2 * $g}]
            if {$top <= $e2} { ::wuchop::util::die "fault $name: endcap $e too short to face a probe" }
            set b [list [expr {$e1 - $s - $pw}] [expr {$top - $pw}] [expr {$e1 - $s}] $top]
            set edit "box values [um $b]\npaint poly\n"
            set detail [format "poly %.3f x %.3f um at %.3f um from the gate endcap (poly.2 poly_sp %.3f um),\
                %.3f um below the diffusion (poly.4 poly_diff %.3f um)" $pw $pw $s [rule poly_sp] \
                [expr {$e4 - $top}] [rule poly_diff]]
        }
        guardgap {
            # across the bottom band of the pair's ring, at its middle: tap diffusion and contacts
            # erased over one contact pitch; li painted back over the cut (the ring's wiring is
            # not the guard, and the cut then breaks no other rule)
            lassign [lindex [dict get $m pair_ring_outer] 0] o1 o2 o3 o4
            lassign [lindex [dict get $m pair_ring_inner] 0] i1 i2 i3 i4
            set p [expr {[rule cont] + [rule cont_sp]}]
            set xm [expr {round(($o1 + $o3) / 2.0 / $g) * $g}]
            set b [list [expr {$xm - $p / 2.0}] $o2 [expr {$xm + $p / 2.0}] $i2]
            set edit "box values [um $b]\nerase nsc\nerase nsd\npaint li\n"
            set detail [format "gap %.3f um wide (licon pitch cont + cont_sp) at x %.3f um, y %.3f to %.3f um" $p $xm $o2 $i2]
        }
        guardnet {
            # the pair ring's strap runs up across the shield, inn and inp tracks to the vdd track
            # just above inp: cut it between inp and that track and land it on inp with a via1.
            # The ring (and the shield track it feeds) is then on inp, and through the nwell it
            # shares with the bias row's vdd ring, inp is shorted to vdd.
            lassign [lindex [dict get $m pair_ring_tap] 0] x1 - x2 -
            lassign [lindex [dict get $m track_inp] 0] - t1 - t2
            set cut [list $x1 $t2 $x2 [expr {$t2 + [rule track_sp]}]]
            set v [expr {[rule via1] / 2.0}]
            set xc [expr {($x1 + $x2) / 2.0}]; set yc [expr {($t1 + $t2) / 2.0}]
            set edit "box values [um $cut]\nerase m1\nbox values [um [list [expr {$xc - $v}] [expr {$yc - $v}] [expr {$xc + $v}] [expr {$yc + $v}]]]\npaint via1\n"
            set detail [format "strap cut at x %.3f um between y %.3f and %.3f um; via1 on the inp track at y %.3f um" \
                $xc $t2 [lindex $cut 3] $yc]
        }
        noguard {
            set edit "box values [um [lindex [dict get $m pair_ring_outer] 0]]\nerase nsc\nerase nsd\n"
        }
        inpstub {
            # the inp track extended by a metal2 stub 40 um to the left, out of the cell (no
            # shape of another net is touched: LVS and DRC stay clean, only C(inp) grows)
            if {![string is double -strict $stub] || $stub <= 0} {
                ::wuchop::util::die "fault inpstub: stub length '$stub' um, expected a positive number"
            }
            set stub [expr {round($stub / $g) * $g}]
            lassign [lindex [dict get $m track_inp] 0] x1 y1 x2 y2
            set edit "box values [um [list [expr {$x1 - $stub}] $y1 [expr {$x1 + 0.4}] $y2]]\npaint m2\n"
            set detail [format "stub %.3f um" $stub]
        }
        short {
            # a metal2 bar across the gap between the two adjacent input tracks, 2 um in from
            # their common left end (clear of the port labels there)
            lassign [lindex [dict get $m track_inp] 0] a1 b1 a2 b2
            lassign [lindex [dict get $m track_inn] 0] c1 d1 c2 d2
            set x [expr {max($a1, $c1) + 2.0}]
            set edit "box values [um [list $x [expr {min($b1, $d1)}] [expr {$x + 0.4}] [expr {max($b2, $d2)}]]]\npaint m2\n"
        }
        default {
            if {$name ni $param_faults} { ::wuchop::util::die "fault '$name': no way to plant it" }
            set edit ""
        }
    }
    if {$edit ne ""} {
        set body "drc off\nload ota1\nselect top cell\n$edit\nwriteall force ota1\ngds write ota1.gds\n"
        magic $kit $dir fault $body
    }
    ::wuchop::util::write_atomic [file join $dir fault.txt] "$name: [lindex [dict get $faults $name] 1]\n[expr {$detail eq "" ? "" : "planted: $detail\n"}]"
    return $detail
}

# mag_of OPTS JOBDIR -- the layout a check reads: -layout PATH (a .mag), else layout/ota1.mag.
proc ::wuchop::layout::mag_of {opts jobdir} {
    set p [expr {[dict exists $opts -layout] ? [dict get $opts -layout] : [file join $jobdir layout ota1.mag]}]
    set p [file normalize $p]
    if {![file readable $p]} {
        ::wuchop::util::die "$p: layout not found; run `wuchop layout` first (or give -layout PATH.mag)"
    }
    if {[file extension $p] ne ".mag"} { ::wuchop::util::die "$p: expected a Magic .mag file" }
    return $p
}

# ---------------------------------------------------------------------------- DRC

# drc KIT MAG DIR -- full-deck DRC of the top cell of MAG, run in DIR (Magic extracts the cell
# first, into DIR, and names the node of every n-tap, for the guard check). Returns dict: count
# rules {why n ...} ext nodes (see tap_nodes) seconds.
proc ::wuchop::layout::drc {kit mag dir} {
    file mkdir $dir
    set cell [file rootname [file tail $mag]]
    file delete -force [file join $dir $cell.ext]
    set body "load [list [file rootname $mag]]\nselect top cell\nextract do local\nextract all\n"
    append body [tap_query $mag]
    append body "drc style drc(full)\ndrc on\nselect top cell\ndrc check\ndrc catchup\nbox grow c 2\n"
    append body "puts \"WUCHOP-DRC-COUNT \[drc list count total\]\"\n"
    append body "foreach {why boxes} \[drc listall why\] { puts \"WUCHOP-DRC-WHY \[llength \$boxes\] \$why\" }\n"
    lassign [magic $kit $dir drc $body] log dt
    if {![regexp -line {WUCHOP-DRC-COUNT (\S*)} $log -> count]} {
        ::wuchop::util::die "magic gave no DRC count (see $dir/drc.log)"
    }
    if {![string is integer -strict $count]} { ::wuchop::util::die "DRC count '$count' is not a number (see $dir/drc.log)" }
    set rules {}
    foreach {- n why} [regexp -all -line -inline {WUCHOP-DRC-WHY (\d+) (.*)$} $log] { lappend rules $why $n }
    return [dict create count $count rules $rules ext [file join $dir $cell.ext] nodes [tap_nodes $log] seconds $dt]
}

# ---------------------------------------------------------------------------- guard ring

# mag_rects MAG LAYERS -- rects {x1 y1 x2 y2} (internal units) of the given layers in MAG.
proc ::wuchop::layout::mag_rects {mag layers} {
    set rects {}; set on 0
    foreach line [split [::wuchop::util::read_file $mag] \n] {
        if {[regexp {^<< (\S+) >>} $line -> l]} { set on [expr {$l in $layers}]; continue }
        if {$on && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} { lappend rects [list $a $b $c $d] }
    }
    return $rects
}

# ext_gates EXT NETS -- points {x y} (internal units) of the devices in EXT whose gate is on
# one of NETS.
proc ::wuchop::layout::ext_gates {ext nets} {
    set pts {}
    foreach line [split [::wuchop::util::read_file $ext] \n] {
        if {![string match "device *" $line]} continue
        set w [regexp -all -inline {\S+} $line]
        # device msubckt MODEL x1 y1 x2 y2 params... "substrate" "gate" ...
        set q [lsearch -all -inline -glob $w {"*"}]
        if {[llength $q] < 2} continue
        set g [string trim [lindex $q 1] \"]
        if {$g in $nets} { lappend pts [list [lindex $w 3] [lindex $w 4]] }
    }
    return $pts
}

# tap_query MAG -- Magic script text (run after extraction) that prints, for every n-tap rect
# of MAG's top cell, the names of its node with all aliases (getnode):
#     WUCHOP-NODE x1 y1 x2 y2 : name ...      (x1 ... y2: .mag units, 5 nm)
# A node carrying several labels (nets shorted together) lists each of them.
proc ::wuchop::layout::tap_query {mag} {
    set t "getnode alias on\n"
    foreach layer {nsubdiff nsubdiffcont} {
        foreach r [mag_rects $mag [list $layer]] {
            append t "select clear\nbox values [um [lmap v $r {expr {$v * 0.005}}]]\nselect area $layer\n"
            append t "if {\[catch {getnode} n\]} { set n \"?\" }\nputs \"WUCHOP-NODE $r : \$n\"\n"
        }
    }
    return $t
}

# tap_nodes LOG -- dict rect ("x1 y1 x2 y2", .mag units) -> sorted node names, from the
# WUCHOP-NODE lines tap_query printed into LOG.
proc ::wuchop::layout::tap_nodes {log} {
    set d [dict create]
    foreach {- r n} [regexp -all -line -inline {^WUCHOP-NODE (-?\d+ -?\d+ -?\d+ -?\d+) : (.*)$} $log] {
        dict set d $r [lsort -unique $n]
    }
    return $d
}

# pair_bulk CFG -- the bulk net of the input pair (devices gated by inp or inn) in the one
# device list ::wuchop::xschem::ota1_devices: the net the pair's guard ring must be on.
proc ::wuchop::layout::pair_bulk {cfg} {
    set b {}
    foreach {name kind nets props} [::wuchop::xschem::ota1_devices $cfg] {
        if {[dict get $nets G] in {inp inn} && [dict get $nets B] ni $b} { lappend b [dict get $nets B] }
    }
    if {[llength $b] != 1} {
        ::wuchop::util::die "ota1 device list: input pair bulk nets are '$b'; expected exactly one"
    }
    return [lindex $b 0]
}

# guard_check MAG EXT NODES EXPECT -- is every input-pair gate (devices of EXT gated by inp or
# inn) enclosed by a closed n-tap loop (nsubdiff/nsubdiffcont of MAG, top cell, flat), and is
# that loop on net EXPECT alone? A flood fill over the plane cut at every tap edge, from each
# gate, must not reach the outside; if it does, the first cells of its path that lie between
# two taps are the gap. The taps the fill stops at are the ring; their nodes (NODES, from
# tap_query/tap_nodes) must carry EXPECT and no other net (another port there is a short).
# Returns a dict: ok gates tap_rects tap_area_um2 reason gap nets expect.
proc ::wuchop::layout::guard_check {mag ext nodes expect} {
    variable pins
    set taps [mag_rects $mag {nsubdiff nsubdiffcont}]
    set gates [ext_gates $ext {inp inn}]
    set area 0
    foreach r $taps { lassign $r a b c d; set area [expr {$area + ($c - $a) * ($d - $b)}] }
    set res [dict create ok 0 gates [llength $gates] tap_rects [llength $taps] \
        tap_area_um2 [format %.2f [expr {$area * 0.005 * 0.005}]] reason "" gap {} nets {} expect $expect]
    if {![llength $gates]} { dict set res reason "$ext: no device gated by inp or inn (no input pair)"; return $res }
    if {![llength $taps]} { dict set res reason "$mag: no n-tap shapes at all"; return $res }
    # cut lines
    set xs {}; set ys {}
    foreach r $taps { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d }
    foreach p $gates { lappend xs [lindex $p 0]; lappend ys [lindex $p 1] }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 10}] $xs [expr {[lindex $xs end] + 10}]]
    set ys [concat [expr {[lindex $ys 0] - 10}] $ys [expr {[lindex $ys end] + 10}]]
    set nx [expr {[llength $xs] - 1}]; set ny [expr {[llength $ys] - 1}]
    # blocked cells, each naming the tap rect that blocks it
    set k 0
    foreach r $taps {
        lassign $r a b c d
        set i0 [lsearch -sorted -integer $xs $a]; set i1 [lsearch -sorted -integer $xs $c]
        set j0 [lsearch -sorted -integer $ys $b]; set j1 [lsearch -sorted -integer $ys $d]
        for {set i $i0} {$i < $i1} {incr i} { for {set j $j0} {$j < $j1} {incr j} { set blk($i,$j) $k } }
        incr k
    }
    set um {v {format %.3f [expr {$v * 0.005}]}}
    set ring {}
    foreach p $gates {
        lassign $p gx gy
        # the cell whose lower-left corner is the gate point
        set i [lsearch -sorted -integer $xs $gx]; set j [lsearch -sorted -integer $ys $gy]
        if {[info exists blk($i,$j)]} {
            dict set res reason "gate at ([apply $um $gx], [apply $um $gy]) um lies on n-tap"; return $res
        }
        if {[info exists from($i,$j)]} continue
        # breadth first, remembering where each cell was reached from
        set queue [list [list $i $j]]; set from($i,$j) {}
        for {set q 0} {$q < [llength $queue]} {incr q} {
            lassign [lindex $queue $q] ci cj
            if {$ci == 0 || $cj == 0 || $ci == $nx - 1 || $cj == $ny - 1} {
                set path {}
                for {set c [list $ci $cj]} {$c ne ""} {set c $from([join $c ,])} { set path [linsert $path 0 $c] }
                set gap [path_gap $path blk $xs $ys]
                set where "([apply $um $gx], [apply $um $gy]) um"
                if {[llength $gap]} {
                    lassign $gap a b c d
                    dict set res gap [lmap v $gap {apply $um $v}]
                    dict set res reason "n-tap ring around the input pair is open: the gate at $where reaches\
                        the cell's outside through a gap at ([apply $um $a], [apply $um $b])-([apply $um $c], [apply $um $d]) um\
                        ([apply $um [expr {$c - $a}]] x [apply $um [expr {$d - $b}]] um)"
                } else {
                    dict set res reason "no closed n-tap ring around the input pair: the gate at $where reaches the cell's outside"
                }
                return $res
            }
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$ci + $di}]; set b [expr {$cj + $dj}]
                if {[info exists blk($a,$b)]} {
                    if {$blk($a,$b) ni $ring} { lappend ring $blk($a,$b) }
                    continue
                }
                if {[info exists from($a,$b)]} continue
                set from($a,$b) [list $ci $cj]
                lappend queue [list $a $b]
            }
        }
    }
    # the ring's net: every tap the fill stopped at, by its node's names
    set nets {}
    foreach k $ring {
        set r [lindex $taps $k]
        if {![dict exists $nodes $r]} {
            dict set res reason "$mag: no node name found for n-tap rect ([join [lmap v $r {apply $um $v}] {, }]) um of the ring"
            return $res
        }
        foreach n [dict get $nodes $r] { if {$n ni $nets} { lappend nets $n } }
    }
    set nets [lsort $nets]
    dict set res nets $nets
    if {$nets ne [list $expect]} {
        set other [lsearch -all -inline -not -exact $nets $expect]
        set ports {}
        foreach n $other { if {$n in $pins} { lappend ports $n } }
        set why [expr {$expect in $nets ? "shorted to [join $other {, }]" : "not on $expect"}]
        if {[llength $ports]} { append why "; other port net(s) on the ring: [join $ports {, }]" }
        dict set res reason "n-tap ring around the input pair is on the wrong net: found {$nets},\
            expected $expect (the pair's bulk) alone: $why"
        return $res
    }
    dict set res ok 1
    return $res
}

# path_gap PATH BLKVAR XS YS -- where the escape PATH (cells {i j} of the cut plane, gate first)
# slips through the ring: the narrowest passage between two taps across its direction of
# travel. For each step the free cells across it are followed both ways to the first tap; a
# passage with a tap on both sides is a candidate, and the narrowest one (its consecutive
# cells joined) is the gap. Returns its box {x1 y1 x2 y2} (.mag units), {} if the path is
# nowhere between two taps (no ring at all).
proc ::wuchop::layout::path_gap {path blkvar xs ys} {
    upvar 1 $blkvar blk
    set n [expr {[llength $xs] - 1}]; set m [expr {[llength $ys] - 1}]
    set best {}; set bw 0; set prev [lindex $path 0]
    foreach c [lrange $path 1 end] {
        lassign $prev pi pj; lassign $c i j
        set prev $c
        # across a vertical step: along x (i), across a horizontal one: along y (j)
        set ax [expr {$pj != $j}]
        set lo [expr {$ax ? $i : $j}]; set hi $lo
        set top [expr {$ax ? $n : $m}]
        while {$lo > 0 && ![info exists blk([expr {$ax ? "[expr {$lo - 1}],$j" : "$i,[expr {$lo - 1}]"}])]} { incr lo -1 }
        while {$hi < $top - 1 && ![info exists blk([expr {$ax ? "[expr {$hi + 1}],$j" : "$i,[expr {$hi + 1}]"}])]} { incr hi }
        if {$lo == 0 || $hi == $top - 1} continue   ;# open to the plane's edge: not between taps
        set cuts [expr {$ax ? $xs : $ys}]
        set a [lindex $cuts $lo]; set b [lindex $cuts [expr {$hi + 1}]]
        set cb [expr {$ax ? [list $a [lindex $ys $j] $b [lindex $ys [expr {$j + 1}]]] \
                           : [list [lindex $xs $i] $a [lindex $xs [expr {$i + 1}]] $b]}]
        set w [expr {$b - $a}]
        if {[llength $best] && $w == $bw && $ax == $bax && $a == $ba} {
            # the same passage, one cell further: join
            lassign $best p1 p2 p3 p4; lassign $cb q1 q2 q3 q4
            set best [list [expr {min($p1, $q1)}] [expr {min($p2, $q2)}] [expr {max($p3, $q3)}] [expr {max($p4, $q4)}]]
        } elseif {![llength $best] || $w < $bw} {
            set best $cb; set bw $w; set bax $ax; set ba $a
        }
    }
    return $best
}

# guard_ok G -- the report line of a passed guard check G.
proc ::wuchop::layout::guard_ok {g} {
    return "guard ring: ok, n-tap ring encloses all [dict get $g gates] input-pair gates\
        (tap area [dict get $g tap_area_um2] um2) and is on net [dict get $g nets] alone (the pair's bulk)"
}

# ---------------------------------------------------------------------------- extraction

# extract KIT MAG DIR MODE -- extract the top cell of MAG in DIR and write DIR/CELL.spice:
# MODE lvs (ext2spice lvs) or pex (parasitic capacitance, cthresh 0). Returns {spice seconds}.
proc ::wuchop::layout::extract {kit mag dir mode} {
    file mkdir $dir
    set cell [file rootname [file tail $mag]]
    set out [file join $dir $cell.spice]
    file delete -force $out [file join $dir $cell.ext]
    set body "load [list [file rootname $mag]]\nselect top cell\nextract do local\n"
    if {$mode eq "pex"} {
        append body "extract do capacitance\nextract all\next2spice format ngspice\next2spice subcircuit top on\next2spice cthresh 0\n"
    } else {
        append body "extract all\next2spice lvs\n"
    }
    append body "ext2spice -o $cell.spice.tmp\nfile rename -force $cell.spice.tmp $cell.spice\n"
    lassign [magic $kit $dir extract $body] log dt
    if {![file exists $out]} { ::wuchop::util::die "magic wrote no $out (see $dir/extract.log)" }
    return [list $out $dt]
}

# lvs_compare KIT LAY SCH DIR -- netgen LVS of .subckt ota1 in LAY against SCH, in DIR.
# Passes only on "Circuits match uniquely." with no property error, empty badnets and
# badelements in the JSON, and every pin of ota1 matched to the pin of the same name (netgen's
# pin table in out.txt, and pair by pair in the JSON: a pin list that is only the same set would
# let swapped inputs through). Returns a dict: ok reasons verdict seconds.
proc ::wuchop::layout::lvs_compare {kit lay sch dir} {
    variable pins
    set setup [::wuchop::kit::techfile $kit netgen/${kit}_setup.tcl]
    foreach f {out.txt out.json} { file delete -force [file join $dir $f] }
    set t0 [::tcl::clock::milliseconds]
    ::wuchop::util::exec_tool $dir [file join $dir netgen.log] netgen -batch lvs \
        "$lay ota1" "$sch ota1" $setup out.txt -json
    set dt [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    set reasons {}
    set txtf [file join $dir out.txt]
    if {![file exists $txtf]} { ::wuchop::util::die "netgen wrote no $txtf (see $dir/netgen.log)" }
    set txt [::wuchop::util::read_file $txtf]
    set verdict "none"
    regexp -line {^Final result: (.*)$} $txt -> verdict
    if {![regexp -line {^Final result: Circuits match uniquely\.} $txt]} {
        lappend reasons "netgen final result: $verdict"
    }
    if {[regexp -nocase {property errors} $txt]} {
        set errs [property_errors $txt]
        if {![llength $errs]} { set errs [list "netgen reports property errors (see $txtf)"] }
        lappend reasons "property errors: [join $errs {; }]"
    }
    lappend reasons {*}[pin_check [pin_table $txt] "$txtf"]
    set jf [file join $dir out.json]
    if {![file exists $jf]} {
        lappend reasons "netgen wrote no $jf"
    } else {
        set j [::wuchop::util::read_file $jf]
        # the top cell's record is the last; check its lists textually (no JSON package needed)
        set top [string range $j [string last "\"name\"" $j] end]
        foreach key {badnets badelements} {
            if {![regexp "\"$key\": \\\[\\s*\\\]" $top]} { lappend reasons "$key not empty in $jf" }
        }
        if {[regexp {"properties"} $top]} { lappend reasons "property mismatches listed in $jf" }
        if {[regexp {"pins": \[\s*\[([^\]]*)\],\s*\[([^\]]*)\]} $top -> p1 p2]} {
            set p1 [lmap {- q} [regexp -all -inline {"([^"]*)"} $p1] {set q}]
            set p2 [lmap {- q} [regexp -all -inline {"([^"]*)"} $p2] {set q}]
            if {$p1 ne $p2 || [lsort $p1] ne [lsort $pins]} {
                lappend reasons "pins in $jf, layout against schematic: {$p1} against {$p2}; expected each of {$pins} against itself"
            }
        } else {
            lappend reasons "no pin list for ota1 in $jf"
        }
    }
    return [dict create ok [expr {![llength $reasons]}] reasons $reasons verdict $verdict seconds $dt]
}

# property_errors TXT -- netgen's property errors in its report TXT, one string each:
# "M1: w 80.84 (layout) against 80 (schematic), delta=1.04%, cutoff=1%" (the schematic's
# instance name, without netgen's "model:" prefix).
proc ::wuchop::layout::property_errors {txt} {
    set out {}; set dev ""
    foreach line [split $txt \n] {
        if {[regexp {^\S+ vs\. (\S+):$} $line -> b]} { set dev [lindex [split $b :] end]; continue }
        if {$dev ne "" && [regexp {^\s+(\S+) circuit1: (\S+)\s+circuit2: (\S+)\s+\((.*)\)} $line -> k a b why]} {
            lappend out "$dev: $k $a (layout) against $b (schematic), $why"
            continue
        }
        if {![regexp {^\s} $line]} { set dev "" }
    }
    return $out
}

# pin_table TXT -- the top cell's pin correspondence in netgen's report TXT: the rows
# {layout schematic} of the last "Subcircuit pins" table (netgen lists ota1 last), netgen's
# "**Mismatch**" marks dropped.
proc ::wuchop::layout::pin_table {txt} {
    set at [string last "Subcircuit pins:" $txt]
    if {$at < 0} { return {} }
    set rows {}; set dashes 0
    foreach line [lrange [split [string range $txt $at end] \n] 1 end] {
        if {[string match ---* $line]} { if {[incr dashes] == 2} break; continue }
        if {!$dashes || [string first | $line] < 0} continue
        lassign [split $line |] a b
        lappend rows [list [string trim $a] [string trim [string map {**Mismatch** ""} $b]]]
    }
    return $rows
}

# pin_check ROWS SRC -- reasons (none when fine) that the pin table ROWS (pin_table of SRC) does
# not pair every ota1 pin with the pin of the same name on the other side: two schematic pins on
# one layout net (netgen writes the second as "(no pin, node is NET)") are shorted, a pin
# paired with another's name is crossed, a pin absent from a side is missing.
proc ::wuchop::layout::pin_check {rows src} {
    variable pins
    if {![llength $rows]} { return [list "no pin table for ota1 in $src"] }
    set reasons {}; set crossed {}; set on [dict create]
    foreach r $rows {
        lassign $r a b
        if {[regexp {^\(no pin, node is (\S+)\)$} $a -> net]} {
            if {$b in $pins} { dict lappend on $net $b }
            continue
        }
        if {$b in $pins} { dict lappend on $a $b }
        if {$a ne $b} { lappend crossed "layout $a = schematic $b" }
    }
    dict for {net ps} $on {
        if {[llength $ps] > 1} { lappend reasons "pins shorted: schematic pins [join $ps { and }] are one layout net, $net" }
    }
    if {[llength $crossed]} { lappend reasons "pins crossed (netgen's pin table in $src): [join $crossed {, }]" }
    foreach side {0 1} what {layout schematic} {
        set have [lmap r $rows {lindex $r $side}]
        set miss [lmap p $pins { if {$p in $have} continue; set p }]
        if {[llength $miss]} { lappend reasons "ota1 pins missing on the $what side of the pin table: $miss" }
    }
    return $reasons
}

# ---------------------------------------------------------------------------- finger check

# finger_check CFG LAY -- the layout-side finger check netgen cannot make (it merges parallel
# fingers and ignores nf): the transistors of .subckt ota1 in the extracted LVS netlist LAY are
# grouped into the devices of ::wuchop::xschem::ota1_devices by model, gate, bulk and the
# source/drain pair; each device must have the schematic's nf fingers, each of the schematic's
# W/nf and L within the kit's netgen tolerance (netgen_tolerance, rel_delta). Returns a dict:
# ok reasons devices (name -> {nf w l} found: finger count, distinct finger w and l).
proc ::wuchop::layout::finger_check {cfg lay} {
    set kit [dict get $cfg pdk]
    lassign [::wuchop::xschem::subckt_of $lay ota1] - xdevs
    set owner [dict create]; set want [dict create]; set found [dict create]; set tols [dict create]
    foreach {name kind nets props} [::wuchop::xschem::ota1_devices $cfg] {
        set model sky130_fd_pr__${kind}_01v8
        set key [list $model [dict get $nets G] [lsort [list [dict get $nets D] [dict get $nets S]]] [dict get $nets B]]
        dict set owner $key $name
        set nf [dict get $props nf]
        dict set want $name [list $nf [expr {double([dict get $props W]) / $nf}] [dict get $props L]]
        dict set found $name {}
        if {![dict exists $tols $model]} { dict set tols $model [netgen_tolerance $kit $model] }
        dict set tols $name [dict get $tols $model]
    }
    set reasons {}; set stray [dict create]
    dict for {x d} $xdevs {
        lassign $d model nets props
        if {[llength $nets] != 4 || ![dict exists $props w] || ![dict exists $props l]} {
            lappend reasons "$lay: transistor $x: expected 4 nets (d g s b) and w, l; got '$nets' '$props'"
            continue
        }
        lassign $nets dn g sn b
        set key [list $model $g [lsort [list $dn $sn]] $b]
        if {![dict exists $owner $key]} { dict incr stray $key; continue }
        foreach v [list [dict get $props w] [dict get $props l]] {
            if {![string is double -strict $v]} { ::wuchop::util::die "$lay: transistor $x: w/l '$v' is not a number in microns" }
        }
        dict lappend found [dict get $owner $key] [list [dict get $props w] [dict get $props l]]
    }
    dict for {key n} $stray {
        lassign $key model g sd b
        lappend reasons "$n $model fingers (gate $g, source/drain [join $sd /], bulk $b) belong to no ota1 device"
    }
    set devices [dict create]
    dict for {name fl} $found {
        lassign [dict get $want $name] nf w l
        set ws [lsort -real -unique [lmap f $fl {lindex $f 0}]]
        set ls [lsort -real -unique [lmap f $fl {lindex $f 1}]]
        dict set devices $name [list [llength $fl] $ws $ls]
        set bad {}
        if {[llength $fl] != $nf} { lappend bad "nf $nf expected, [llength $fl] found" }
        foreach k {w l} vals [list $ws $ls] ref [list $w $l] {
            set tol [dict get $tols $name $k]
            set off [lmap v $vals { if {[rel_delta $v $ref] <= $tol} continue; set v }]
            if {[llength $off]} {
                lappend bad "finger $k [join $off {, }] um against [expr {$k eq "w" ? "W/nf" : "L"}] = [format %.4g $ref] um (tolerance $tol)"
            }
        }
        if {[llength $bad]} { lappend reasons "$name: [join $bad {; }]" }
    }
    return [dict create ok [expr {![llength $reasons]}] reasons $reasons devices $devices]
}

# ---------------------------------------------------------------------------- PEX check

# pex_check CFG SPICE DIR -- an ngspice .op of the extracted ota1 at tt, biased at the
# config's supply, vcm and ibias, in DIR. Returns dict: ok vout isupply caps reason.
proc ::wuchop::layout::pex_check {cfg spice dir} {
    set kit [dict get $cfg pdk]
    ::wuchop::sim::check_ota_netlist $spice
    set caps [llength [regexp -all -inline -line -nocase {^c\S*\s} [::wuchop::util::read_file $spice]]]
    file mkdir $dir
    set models [::wuchop::kit::model_file $kit $dir tt]
    set vdd [dict get $cfg supply]; set vcm [dict get $cfg vcm]; set ib [dict get $cfg ibias]
    set deck "* ota1 post-layout operating point (written by wuchop)\n.include $models\n.include $spice\n"
    append deck "Vdd vdd 0 $vdd\nVss vss 0 0\nVp inp 0 $vcm\nVn inn 0 $vcm\nIb ibias 0 $ib\n"
    append deck "X1 vdd vss inp inn out ibias ota1\n"
    append deck ".control\nset num_threads=1\nop\nlet isup = -i(Vdd)\necho \"@P vout \$&v(out)\"\n"
    append deck "echo \"@P isup \$&isup\"\necho \"@P vtail \$&v(x1.tail)\"\n.endc\n.end\n"
    ::wuchop::sim::spiceinit $kit $dir
    ::wuchop::util::write_atomic [file join $dir op.sp] $deck
    set log [file join $dir ngspice.log]
    set rc [::wuchop::util::exec_tool $dir $log ngspice -b op.sp]
    set out [::wuchop::util::read_file $log]
    set r [dict create ok 0 caps $caps reason ""]
    foreach k {vout isup vtail} {
        if {[regexp -line "^@P $k (\\S+)" $out -> v] && [string is double -strict $v]} { dict set r $k $v }
    }
    if {$rc || ![dict exists $r vout] || ![dict exists $r isup] || ![dict exists $r vtail]} {
        dict set r reason "ngspice .op of $spice failed (rc $rc; see $log)"
    } elseif {[dict get $r isup] <= 0 || [dict get $r isup] > 1e-3} {
        dict set r reason "supply current [dict get $r isup] A is not plausible (see $log)"
    } else {
        dict set r ok 1
    }
    return $r
}

# ---------------------------------------------------------------------------- input balance

# spice_value S -- the number of a SPICE value with an optional scale suffix (3.6f, 0.22p, 0).
proc ::wuchop::layout::spice_value {s} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?} $s -> v u]} {
        ::wuchop::util::die "'$s' is not a SPICE value"
    }
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    return [expr {$u eq "" ? double($v) : $v * [dict get $scale [string tolower $u]]}]
}

# net_caps SPICE -- dict net -> total extracted capacitance (F) from that net to every other
# net, summed over the two-terminal capacitors (C... a b value) of SPICE. A capacitor between
# two nets counts on both.
proc ::wuchop::layout::net_caps {spice} {
    set tot [dict create]
    foreach line [split [::wuchop::util::read_file $spice] \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        if {$a eq $b} continue
        set c [spice_value $v]
        foreach n [list $a $b] {
            dict set tot $n [expr {([dict exists $tot $n] ? [dict get $tot $n] : 0.0) + $c}]
        }
    }
    return $tot
}

# input_balance SPICE -- the input capacitance check: dict cinp cinn delta limit ok (farads)
# and rel (delta over the larger); see bal_rel, bal_abs for the limit and its reason. C(inp)
# and C(inn) are rounded to bal_res, and the limit max(bal_rel x larger, bal_abs) too.
proc ::wuchop::layout::input_balance {spice} {
    variable bal_rel
    variable bal_abs
    variable bal_res
    set t [net_caps $spice]
    foreach n {inp inn} {
        if {![dict exists $t $n]} { ::wuchop::util::die "$spice: no extracted capacitor on net $n" PEX }
    }
    # in steps of bal_res (wide integers)
    set a [expr {round([dict get $t inp] / $bal_res)}]; set b [expr {round([dict get $t inn] / $bal_res)}]
    set big [expr {max($a, $b)}]
    set d [expr {abs($a - $b)}]
    set lim [expr {max(round($bal_rel * $big), round($bal_abs / $bal_res))}]
    return [dict create cinp [expr {$a * $bal_res}] cinn [expr {$b * $bal_res}] delta [expr {$d * $bal_res}] \
        limit [expr {$lim * $bal_res}] rel [expr {$big > 0 ? double($d) / $big : 0}] ok [expr {$d <= $lim}] caps $t]
}

# ---------------------------------------------------------------------------- CLI steps

# step_inputs OPTS -- {cfg mag} of a check step: the checked configuration and the layout it
# reads (-layout PATH, else build/JOB/layout/ota1.mag).
proc ::wuchop::layout::step_inputs {opts} {
    set cfg [::wuchop::design::sized $opts]
    set jobdir [file dirname [::wuchop::cli::job $opts $cfg layout]]
    return [list $cfg [mag_of $opts $jobdir]]
}


# layout: build/JOB/layout/ota1.mag + .gds from the config; -fault NAME plants a fault in it.
proc ::wuchop::cli::layout {opts} {
    set cfg [::wuchop::design::sized $opts]
    set dir [job $opts $cfg layout]
    set fault [expr {[dict exists $opts -fault] ? [dict get $opts -fault] : ""}]
    if {[dict exists $opts -stub] && $fault ne "inpstub"} { ::wuchop::util::die "-stub: only with -fault inpstub" }
    if {$fault ne "" && ![dict exists $::wuchop::layout::faults $fault]} {
        ::wuchop::util::die "-fault $fault: unknown; expected one of [join [dict keys $::wuchop::layout::faults] {, }]"
    }
    set r [::wuchop::layout::generate $cfg $dir [::wuchop::layout::fault_params $cfg $fault]]
    lassign [dict get $r bbox] x1 y1 x2 y2
    puts [format "layout: %s (%.2f x %.2f um = %.0f um2) in %.2f s" [dict get $r mag] \
        [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}] [dict get $r seconds]]
    puts "gds: [dict get $r gds]"
    if {$fault ne ""} {
        set detail [::wuchop::layout::plant_fault [dict get $cfg pdk] $dir $fault \
            [expr {[dict exists $opts -stub] ? [dict get $opts -stub] : 40}]]
        puts "fault planted: $fault ([lindex [dict get $::wuchop::layout::faults $fault] 1])"
        if {$detail ne ""} { puts "fault values: $detail" }
    }
}

# drc: kit full-deck DRC (must be 0) and the guard ring check; non-zero exit on either.
proc ::wuchop::cli::drc {opts} {
    lassign [::wuchop::layout::step_inputs $opts] cfg mag
    set dir [job $opts $cfg drc]
    set r [::wuchop::layout::drc [dict get $cfg pdk] $mag $dir]
    set rep "drc: $mag: [dict get $r count] errors (drc(full)) in [format %.2f [dict get $r seconds]] s\n"
    foreach {why n} [dict get $r rules] { append rep "  $why ($n error areas)\n" }
    set g [::wuchop::layout::guard_check $mag [dict get $r ext] [dict get $r nodes] [::wuchop::layout::pair_bulk $cfg]]
    if {[dict get $g ok]} {
        append rep "[::wuchop::layout::guard_ok $g]\n"
    } else {
        append rep "guard ring: FAIL: [dict get $g reason]\n"
    }
    ::wuchop::util::write_atomic [file join $dir report.txt] $rep
    puts -nonewline $rep
    set bad {}
    if {[dict get $r count] > 0} { lappend bad "[dict get $r count] DRC errors" }
    if {![dict get $g ok]} { lappend bad "guard ring check failed" }
    if {[llength $bad]} { ::wuchop::util::die "$mag: [join $bad {; }] (report: $dir/report.txt)" DRC }
}

# guard: the guard ring check alone (extracts into build/JOB/guard).
proc ::wuchop::cli::guard {opts} {
    lassign [::wuchop::layout::step_inputs $opts] cfg mag
    set dir [job $opts $cfg guard]
    set body "load [list [file rootname $mag]]\nselect top cell\nextract do local\nextract all\n"
    append body [::wuchop::layout::tap_query $mag]
    lassign [::wuchop::layout::magic [dict get $cfg pdk] $dir extract $body] log
    set g [::wuchop::layout::guard_check $mag [file join $dir ota1.ext] [::wuchop::layout::tap_nodes $log] \
        [::wuchop::layout::pair_bulk $cfg]]
    if {![dict get $g ok]} { ::wuchop::util::die "$mag: guard ring: [dict get $g reason]" GUARD }
    puts [::wuchop::layout::guard_ok $g]
}

# lvs: Magic extraction (lvs mode) against the xschem LVS netlist, by netgen, and the finger
# check on the extracted netlist (finger counts and finger sizes, which netgen merges away).
proc ::wuchop::cli::lvs {opts} {
    lassign [::wuchop::layout::step_inputs $opts] cfg mag
    set kit [dict get $cfg pdk]
    set dir [job $opts $cfg lvs]
    # the schematic side, always from the configuration (never from the layout's params)
    set schnet [dict get [::wuchop::xschem::ota1_netlists $cfg [job $opts $cfg sch]] lvs]
    lassign [::wuchop::layout::extract $kit $mag $dir lvs] lay dt
    lassign [::wuchop::xschem::subckt_of $lay ota1] lpins
    set r [::wuchop::layout::lvs_compare $kit $lay $schnet $dir]
    set reasons [dict get $r reasons]
    if {$lpins ne $::wuchop::layout::pins} {
        lappend reasons "extracted .subckt ota1 pins are '$lpins'; expected '$::wuchop::layout::pins'"
    }
    set f [::wuchop::layout::finger_check $cfg $lay]
    foreach x [dict get $f reasons] { lappend reasons "finger check: $x" }
    set rep "lvs: $mag vs $schnet\nnetgen: [dict get $r verdict]\n"
    append rep "fingers (nf, finger w, l in um):"
    dict for {n d} [dict get $f devices] {
        lassign $d k ws ls
        append rep " $n [expr {$k ? "$k x [join $ws /] / [join $ls /]" : "none"}],"
    }
    append rep [format "\ntimes: extract %.2f s, netgen %.2f s\n" $dt [dict get $r seconds]]
    if {[llength $reasons]} {
        append rep "LVS FAIL:\n  [join $reasons "\n  "]\n"
    } else {
        append rep "LVS ok: circuits match uniquely, no property errors, pins [join $::wuchop::layout::pins { }]\
            matched, each to itself; finger counts and sizes as the schematic\n"
    }
    ::wuchop::util::write_atomic [file join $dir report.txt] $rep
    puts -nonewline $rep
    if {[llength $reasons]} { ::wuchop::util::die "LVS failed: [join $reasons {; }] (see $dir/out.txt)" LVS }
}

# pex: parasitic extraction to build/JOB/pex/ota1.spice, checked by an ngspice .op and by the
# input capacitance balance (C(inp) against C(inn), limit in bal_rel/bal_abs); writes
# build/JOB/pex/report.txt. Non-zero exit on either failure.
proc ::wuchop::cli::pex {opts} {
    lassign [::wuchop::layout::step_inputs $opts] cfg mag
    set dir [job $opts $cfg pex]
    lassign [::wuchop::layout::extract [dict get $cfg pdk] $mag $dir pex] spice dt
    # what this netlist was extracted from (post-layout results record it; spec holds it)
    ::wuchop::util::write_atomic [file join $dir provenance.tcl] \
        "[list mag $mag]\n[list mag_sha [::wuchop::spec::fingerprint $mag]]\n"
    set b [::wuchop::layout::input_balance $spice]
    set r [::wuchop::layout::pex_check $cfg $spice [file join $dir op]]
    set fF {x {format %.3f [expr {$x * 1e15}]}}
    set rep [format "pex: %s (%d parasitic capacitors) in %.2f s\n" $spice [dict get $r caps] $dt]
    append rep "pex input balance: C(inp) = [apply $fF [dict get $b cinp]] fF, C(inn) =\
        [apply $fF [dict get $b cinn]] fF, mismatch [apply $fF [dict get $b delta]] fF\
        ([format %.2f [expr {[dict get $b rel] * 100}]] %), limit [apply $fF [dict get $b limit]] fF:\
        [expr {[dict get $b ok] ? "ok" : "FAIL"}]\n"
    set t [dict get $b caps]
    if {[dict exists $t out] && [dict exists $t xl]} {
        append rep "pex load nodes (not gated): C(out) = [apply $fF [dict get $t out]] fF,\
            C(xl) = [apply $fF [dict get $t xl]] fF\n"
    }
    if {[dict get $r ok]} {
        append rep [format "pex check: ngspice .op at tt: v(out) = %.4g V, v(tail) = %.4g V, supply current = %.4g uA\n" \
            [dict get $r vout] [dict get $r vtail] [expr {[dict get $r isup] * 1e6}]]
    }
    ::wuchop::util::write_atomic [file join $dir report.txt] $rep
    puts -nonewline $rep
    if {![dict get $r ok]} { ::wuchop::util::die "pex: [dict get $r reason]" PEX }
    if {![dict get $b ok]} {
        ::wuchop::util::die "pex: input capacitance unbalanced: |C(inp) - C(inn)| =\
            [apply $fF [dict get $b delta]] fF exceeds [apply $fF [dict get $b limit]] fF\
            (max of $::wuchop::layout::bal_rel x the larger, [apply $fF $::wuchop::layout::bal_abs] fF)\
            (see $dir/report.txt)" PEX
    }
}
