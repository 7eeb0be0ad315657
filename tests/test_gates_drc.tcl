# Gates at their limits. Each case is planted in a copy in its own run folder
# build/test-gate-*, never in a source:
#   DRC   one manufacturing grid step under a rule fails with that rule's name, and exactly at
#         the rule passes with 0 errors: met1.2 (metal1 spacing), poly.2 (poly spacing), met1.1
#         (metal1 width). Rule values come from the rules dict of mag/ota1.tcl, and the kit deck's
#         own message must state the same value.
#   guard a gap of one contact pitch in the pair's n-tap ring fails, naming the gap; a ring on
#         the wrong net fails, naming the net found and the net expected.
#   PEX   input balance at its limit passes and one step (bal_res) past fails, on synthetic
#         netlists; on the real layout a metal2 stub on inp sized for 1.2x the limit fails and one
#         for 0.8x passes, the stub's capacitance per micron measured in the test.

# gate_layout RUN ARGS -- `wuchop layout -run RUN ARGS`, which must succeed; returns its output.
proc gate_layout {run args} {
    seed $run
    lassign [sh bin/wuchop layout -run $run {*}$args] rc out
    expect {$rc == 0} "layout $run $args generated (got $rc: $out)"
    return $out
}

# drc_rules OUT -- dict rule-name -> {error-areas why} from the drc step's report lines
# "  <why, ending in (rule)> (N error areas)".
proc drc_rules {out} {
    set r [dict create]
    foreach {- why n} [regexp -all -line -inline {^  (.*) \((\d+) error areas\)$} $out] {
        regexp {\(([^()]+)\)$} $why -> name
        dict set r $name [list $n $why]
    }
    return $r
}

# fmt3 V -- V (microns) as the fault report prints it.
proc fmt3 {v} { return [format %.3f $v] }

# drc_edge FAULT RULE KEY -- FAULT (one grid step under rule KEY of the rules dict) fails DRC
# with errors of RULE only, and FAULT-at (exactly at KEY) passes with 0 errors.
proc drc_edge {fault rule key} {
    set v [::wuchop::layout::rule $key]
    set g [::wuchop::layout::rule grid]
    set under [fmt3 [expr {$v - $g}]]
    set out [gate_layout test-gate-$fault -fault $fault]
    expect {[regexp -line {^fault values: (.*)$} $out -> planted]} "fault values reported: $out"
    expect {[string match "* $under um *" $planted]} "$fault planted at $under um (rule $key = $v um): $planted"
    lassign [sh bin/wuchop drc -run test-gate-$fault] rc out
    puts "  $fault ($under um): exit $rc; [string map [list \n { | }] [string trim $out]]"
    expect {$rc == 1} "DRC exit 1 one grid step under $rule (got $rc)"
    expect {[regexp {: ([1-9]\d*) errors \(drc\(full\)\)} $out]} "DRC counts errors: $out"
    set rules [drc_rules $out]
    expect {[dict keys $rules] eq [list $rule]} "only $rule fires, got: [dict keys $rules]"
    # the kit deck's message states the rule value: it must be the rules dict's
    expect {[regexp {< ([\d.]+)um} [lindex [dict get $rules $rule] 1] -> deck]} "the deck's value in: $rules"
    expect {abs($deck - $v) < 1e-9} "rules dict $key = $v um, kit deck $rule = $deck um"
    expect {[string match "*guard ring: ok*" $out]} "the probe leaves the guard ring alone"

    set at [fmt3 $v]
    set out [gate_layout test-gate-${fault}-at -fault ${fault}-at]
    expect {[regexp -line {^fault values: (.*)$} $out -> planted]} "fault values reported: $out"
    expect {[string match "* $at um *" $planted]} "${fault}-at planted at $at um: $planted"
    lassign [sh bin/wuchop drc -run test-gate-${fault}-at] rc out
    puts "  ${fault}-at ($at um): exit $rc; [string map [list \n { | }] [string trim $out]]"
    expect {$rc == 0} "DRC exit 0 exactly at $rule (got $rc: $out)"
    expect {[regexp {: 0 errors \(drc\(full\)\)} $out] && ![dict size [drc_rules $out]]} "0 errors at the rule: $out"
}

test drc-metal1-spacing-met1.2-under-fails-at-passes [list drc_edge spacing met1.2 m1_sp]
test drc-poly-spacing-poly.2-under-fails-at-passes [list drc_edge polyspace poly.2 poly_sp]
test drc-metal1-width-met1.1-under-fails-at-passes [list drc_edge m1width met1.1 m1_min_w]

# --------------------------------------------------------------------------- guard ring

test guard-intact-ring-passes-on-the-pair-bulk {
    set cfg [sized_design]
    set bulk [::wuchop::layout::pair_bulk $cfg]
    gate_layout test-gate-base
    lassign [sh bin/wuchop guard -run test-gate-base] rc out
    expect {$rc == 0} "guard exit 0 on the generated layout (got $rc: $out)"
    expect {[string match "*guard ring: ok*on net $bulk alone*" $out]} "ring closed and on $bulk: $out"
}

test guard-gap-of-one-contact-pitch-fails {
    set p [expr {[::wuchop::layout::rule cont] + [::wuchop::layout::rule cont_sp]}]
    gate_layout test-gate-guardgap -fault guardgap
    set m [::wuchop::layout::marks [file join $::ROOT build test-gate-guardgap layout]]
    lassign [lindex [dict get $m pair_ring_outer] 0] o1 o2 o3 o4
    lassign [lindex [dict get $m pair_ring_inner] 0] i1 i2 i3 i4
    foreach step {guard drc} {
        lassign [sh bin/wuchop $step -run test-gate-guardgap] rc out
        puts "  guardgap, $step: exit $rc; [string map [list \n { | }] [string trim $out]]"
        expect {$rc == 1} "$step exit 1 on a gap of one contact pitch (got $rc)"
        expect {[regexp {ring around the input pair is open: .* through a gap at \(([-\d.]+), ([-\d.]+)\)-\(([-\d.]+), ([-\d.]+)\) um \(([\d.]+) x ([\d.]+) um\)} \
            $out -> x1 y1 x2 y2 w h]} "$step names the gap: $out"
        expect {$w == [fmt3 $p]} "gap width $w um = contact pitch [fmt3 $p] um"
        expect {$y1 == $o2 && $y2 == $i2} "gap across the pair ring's bottom band ($o2 to $i2 um): $y1 to $y2"
    }
    # the cut itself breaks no DRC rule: only the guard check catches it
    expect {[regexp {: 0 errors \(drc\(full\)\)} $out]} "DRC clean apart from the guard: $out"
}

test guard-ring-on-the-wrong-net-fails {
    set cfg [sized_design]
    set bulk [::wuchop::layout::pair_bulk $cfg]
    gate_layout test-gate-guardnet -fault guardnet
    foreach step {guard drc} {
        lassign [sh bin/wuchop $step -run test-gate-guardnet] rc out
        puts "  guardnet, $step: exit $rc; [string map [list \n { | }] [string trim $out]]"
        expect {$rc == 1} "$step exit 1 on a ring strapped to inp (got $rc)"
        expect {[regexp {on the wrong net: found \{([^\}]*)\}, expected (\S+)} $out -> found exp]} "$step names the nets: $out"
        expect {$exp eq $bulk} "expected net $exp is the pair's bulk $bulk"
        expect {"inp" in $found} "the net found includes inp: {$found}"
        expect {[string match "*other port net(s) on the ring: inp*" $out]} "inp named as a port net on the ring"
    }
    expect {[regexp {: 0 errors \(drc\(full\)\)} $out]} "DRC clean apart from the guard: $out"
}

# --------------------------------------------------------------------------- PEX input balance

# bal_netlist NAME CINP CINN -- a synthetic extracted netlist in build/test-gate-bal: C(inp) and
# C(inn) (aF) each split over a capacitor to vss and one inp-inn capacitor (counted on both),
# written with different SPICE suffixes, plus capacitors on other nets. Returns its path.
proc bal_netlist {name cinp cinn} {
    set share 2000
    set t "* synthetic extraction (tests/test_gates_drc.tcl)\n.subckt ota1 vdd vss inp inn out ibias\n"
    append t "C0 inp vss [format %.3f [expr {($cinp - $share) / 1000.0}]]f\n"
    append t "C1 inn vss [format %.6f [expr {($cinn - $share) / 1e6}]]p\n"
    append t "C2 inp inn [expr {$share}]a\nC3 out vss 5f\nC4 xl ibias 0\n.ends\n"
    return [::wuchop::util::write_atomic [file join [::wuchop::util::run_dir test-gate-bal] $name.spice] $t]
}

test pex-balance-synthetic-at-limit-passes-one-step-past-fails {
    set rel $::wuchop::layout::bal_rel; set res $::wuchop::layout::bal_res
    set floor [expr {round($::wuchop::layout::bal_abs / $res)}]
    # relative regime: the larger is 40 fF (rel x 40 fF is above the floor); absolute-floor
    # regime: the larger is a quarter of the floor's crossover bal_abs / bal_rel
    set cases {}
    set big [expr {40000}]
    lappend cases relative $big [expr {round($rel * $big)}]
    set big [expr {round($floor / $rel / 4)}]
    lappend cases floor $big $floor
    foreach {regime big lim} $cases {
        expect {$regime ne "relative" || $lim > $floor} "relative case above the floor ($lim > $floor aF)"
        expect {$regime ne "floor" || round($rel * $big) < $floor} "floor case below the crossover"
        foreach larger {inp inn} {
            foreach {edge small ok} [list at [expr {$big - $lim}] 1 past [expr {$big - $lim - 1}] 0] {
                set name $regime-$larger-$edge
                lassign [expr {$larger eq "inp" ? [list $big $small] : [list $small $big]}] a b
                set r [::wuchop::layout::input_balance [bal_netlist $name $a $b]]
                set d [expr {round([dict get $r delta] / $res)}]; set l [expr {round([dict get $r limit] / $res)}]
                puts [format "  %-22s C(inp) %.3f fF, C(inn) %.3f fF: mismatch %d aF, limit %d aF: %s" $name \
                    [expr {[dict get $r cinp] * 1e15}] [expr {[dict get $r cinn] * 1e15}] $d $l \
                    [expr {[dict get $r ok] ? "ok" : "FAIL"}]]
                expect {round([dict get $r cinp] / $res) == $a && round([dict get $r cinn] / $res) == $b} \
                    "$name: capacitances summed from the netlist ($a, $b aF)"
                expect {$l == $lim} "$name: limit $l aF, expected $lim aF"
                expect {$d == $big - $small} "$name: mismatch $d aF, expected [expr {$big - $small}] aF"
                expect {[dict get $r ok] == $ok} "$name: ok [dict get $r ok], expected $ok"
            }
        }
    }
}

# pex_run RUN -- `wuchop pex -run RUN`: {rc output balance-dict of its netlist}.
proc pex_run {run} {
    lassign [sh bin/wuchop pex -run $run] rc out
    set spice [file join $::ROOT build $run pex ota1.spice]
    expect {[file exists $spice]} "$run: pex wrote $spice ($out)"
    return [list $rc $out [::wuchop::layout::input_balance $spice]]
}

# stub_for K B0 C0 SLOPE -- the stub length (um) for a mismatch of K times the limit, from the
# calibration C(inp) = C0 + SLOPE x length and the unstubbed C(inn) of balance dict B0.
proc stub_for {k b0 c0 slope} {
    set rel $::wuchop::layout::bal_rel; set abs $::wuchop::layout::bal_abs
    set cinn [dict get $b0 cinn]
    # relative regime: X - cinn = k rel X; else X - cinn = k abs
    set x [expr {$cinn / (1 - $k * $rel)}]
    if {$rel * $x < $abs} { set x [expr {$cinn + $k * $abs}] }
    return [format %.3f [expr {($x - $c0) / $slope}]]
}

test pex-balance-real-stub-1.2x-fails-0.8x-passes {
    gate_layout test-gate-pex0
    lassign [pex_run test-gate-pex0] rc out b0
    expect {$rc == 0 && [dict get $b0 ok]} "the generated layout is balanced (got $rc: $out)"
    # calibration by count: two stubs (the inpstub fault's default 40 um and 20 um); their slope
    # is the stub's capacitance per micron, the intercept C(inp) with the stub's end effects
    set cal {}
    foreach len {20 40} {
        set how [expr {$len == 40 ? {-fault inpstub} : [list -fault inpstub -stub $len]}]
        gate_layout test-gate-stub$len {*}$how
        lassign [pex_run test-gate-stub$len] rc out b
        expect {$rc == 1 && ![dict get $b ok]} "calibration stub $len um is caught too (got $rc)"
        dict set cal $len [dict get $b cinp]
    }
    set slope [expr {([dict get $cal 40] - [dict get $cal 20]) / 20.0}]
    set c0 [expr {[dict get $cal 20] - 20 * $slope}]
    puts [format "  stub calibration: %.4f fF/um, intercept %.3f fF (unstubbed C(inp) %.3f fF)" \
        [expr {$slope * 1e15}] [expr {$c0 * 1e15}] [expr {[dict get $b0 cinp] * 1e15}]]
    expect {$slope > 0} "a longer stub adds capacitance"
    foreach {k rcx verdict} {1.2 1 FAIL 0.8 0 ok} {
        set len [stub_for $k $b0 $c0 $slope]
        set run test-gate-stub-[string map {. p} $k]x
        gate_layout $run -fault inpstub -stub $len
        lassign [pex_run $run] rc out b
        set ratio [expr {[dict get $b delta] / [dict get $b limit]}]
        puts [format "  stub %s um for %.1fx: C(inp) %.3f fF, C(inn) %.3f fF, mismatch %.3f fF, limit %.3f fF (%.3fx): exit %d" \
            $len $k [expr {[dict get $b cinp] * 1e15}] [expr {[dict get $b cinn] * 1e15}] \
            [expr {[dict get $b delta] * 1e15}] [expr {[dict get $b limit] * 1e15}] $ratio $rc]
        expect {abs($ratio - $k) < 0.05} "stub $len um gives [format %.3f $ratio]x the limit, wanted about ${k}x"
        expect {$rc == $rcx} "pex exit $rcx at ${k}x the limit (got $rc: $out)"
        expect {[regexp "mismatch (\[\\d.\]+) fF \\(\[\\d.\]+ %\\), limit (\[\\d.\]+) fF: $verdict" $out -> dm lm]} \
            "balance figures marked $verdict: $out"
        expect {$dm == [format %.3f [expr {[dict get $b delta] * 1e15}]] && $lm == [format %.3f [expr {[dict get $b limit] * 1e15}]]} \
            "the report's figures are the check's ($dm, $lm fF)"
        expect {$rcx == 0 || [string match "*input capacitance unbalanced*" $out]} "the failure is named"
    }
}
