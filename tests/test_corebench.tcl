# The core bench (lib/wuchop/corebench.tcl): the fixture core + ptat (tests/cases/corebench/) in
# the CCIA bench at tt 27 C (with .op and gm1 again at -40 and 85 C), ss -40 C and ff 85 C, and
# two planted faults run the same way (tt with CL doubled; a core copy with the second-stage
# current quartered): five ngspice processes, 3 at a time (about 6 s on the project's machine).
# Every figure is present and finite and each second measurement agrees within its tolerance;
# the figures agree with the test's own hand analysis of the fixture (the netlists' values, the
# kit's MiM expression and the committed gm/ID table slice; the run's .op only for the bias
# point); the faults, a truncated log and planted sanity failures (outputs off vocm, a node past
# a rail) are caught.
if {![namespace exists ::wuchop::corebench]} { source [file join $::ROOT lib wuchop corebench.tcl] }

set ::cb_cases [file join $::ROOT tests cases corebench]
set ::cb_kit sky130A

# cb_p MODELS SECTION TEMP ?OVER? -- P of a run on the fixture netlists (OVER: keys replaced).
proc cb_p {mdir section temp {over {}}} {
    set core [file join $::cb_cases core.spice]; set ptat [cb_ptat_lb]
    set p [dict create models [file join $mdir $section.spice] section $section temp $temp core $core ptat $ptat \
        supply 1.8 vcm 0.2 vocm 0.9 cin 20e-12 cfb 0.2e-12 cl 4.5e-12 fchop 1e4 drift_temps {} \
        devices [dict create core [::wuchop::corebench::devices $core core] ptat [::wuchop::corebench::devices $ptat ptat]] \
        gm1_dev XM1 gm2_dev XM5 bias_break {net vg drivers {MN3 D MP4 D}} noise_post $::wuchop::core::noise_post \
        sat_exempt {ptat {XMS1 XMS2A XMS2B XMS3 XMG1 XMG2 XMG3} core {XMD}}]
    return [dict merge $p $over]
}

# cb_ptat_lb -- the bench's copy of the fixture ptat with the bias loop's break (once a process).
proc cb_ptat_lb {} {
    set dir [::wuchop::util::run_dir test-corebench/netlists]
    set p [file join $dir ptat.spice]
    if {![info exists ::cb_lb]} {
        ::wuchop::util::fresh_dir $dir
        file copy -force [file join $::cb_cases ptat.spice] $p
        ::wuchop::corebench::break_copy $p ptat vg {MN3 D MP4 D}
        set ::cb_lb 1
    }
    return $p
}

# cb_quartered_core DIR -- a copy of the fixture core in DIR whose second-stage pfet sources
# (XM7, XM8: 2 fingers W 1 L 2 um, mirroring XMB's 4 such fingers) become 1 finger W 1 L 4 um:
# W/L 1/4 instead of 2/2, a quarter of the current (1/8 of the bias a side instead of 1/2).
proc cb_quartered_core {dir} {
    set t [::wuchop::util::read_file [file join $::cb_cases core.spice]]
    set n [regsub -all -line {^(XM[78]\s+\S+\s+ibias\s+vdd\s+vdd\s+sky130_fd_pr__pfet_01v8) L=2 W=2 nf=2} $t {\1 L=4 W=1 nf=1} t]
    if {$n != 2} { error "cb_quartered_core: XM7/XM8 lines not found in the fixture core" }
    return [::wuchop::util::write_atomic [file join $dir core_quarter.spice] $t]
}

# cb_runs -- the five runs (once a process): dict name -> {p P log LOG res RESULT-or-error
# rc RC seconds S}; wall time in ::cb_wall.
proc cb_runs {} {
    if {[info exists ::cb_done]} { return $::cb_done }
    set t0 [::tcl::clock::milliseconds]
    set mdir [::wuchop::util::run_dir test-corebench/models]
    foreach s {tt ss ff} { ::wuchop::kit::model_file $::cb_kit $mdir $s }
    set qdir [::wuchop::util::run_dir test-corebench/quarter-netlist]
    set plan [dict create \
        tt      [cb_p $mdir tt 27 {drift_temps {-40 85}}] \
        ss      [cb_p $mdir ss -40] \
        ff      [cb_p $mdir ff 85] \
        cl9     [cb_p $mdir tt 27 {cl 9e-12}] \
        quarter [cb_p $mdir tt 27 [list core [cb_quartered_core $qdir]]]]
    set runs [dict create]
    dict for {name p} $plan {
        set dir [::wuchop::util::run_dir test-corebench/$name]
        dict set runs $name [::wuchop::sim::prepare $::cb_kit $dir [::wuchop::corebench::deck $p]]
    }
    set done [::wuchop::sim::pool $runs 3]
    set out [dict create]
    dict for {name p} $plan {
        lassign [dict get $done $name] rc secs
        set log [file join [dict get $runs $name] ngspice.log]
        set res ""
        if {$rc == 0} { catch {::wuchop::corebench::parse $log $p} res }
        dict set out $name [dict create p $p log $log rc $rc seconds $secs res $res]
    }
    set ::cb_wall [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    puts "corebench: 5 runs in $::cb_wall s ([join [lmap n [dict keys $out] {format "%s %.1f s" $n [dict get $out $n seconds]}] {, }])"
    set ::cb_done $out
    return $out
}

# cb_res NAME -- the parsed result of run NAME (an error with the parser's message if none).
proc cb_res {name} {
    set r [dict get [cb_runs] $name]
    if {[dict get $r rc]} { error "run $name: ngspice exited [dict get $r rc] (see [dict get $r log])" }
    if {[catch {dict get [dict get $r res] figures}]} { error "run $name: [dict get $r res]" }
    return [dict get $r res]
}

# cb_fig RES NAME -- a main figure.
proc cb_fig {res name} { return [dict get $res figures $name] }

# ---------------------------------------------------------------------------- hand analysis
# The test's own expectations of the figures, derived from the fixture netlists' values (W, L,
# m, Cm's and Rm's drawn sizes), the bench's (Cin, Cfb, CL, vocm), the kit's MiM expression
# (::wuchop::kit::value), the committed gm/ID table slice (tests/cases/gmid/tt_27.tcl: the kit's
# devices swept alone at tt 27 C, read with ::wuchop::gmid::curve_at) and, from the run's .op,
# only the bias point: the PTAT's output current and the node voltages each device's |VDS| is
# read at. The bench's loop-gain, closed-loop and AC analyses are never read. Where the table has
# no corner (ss -40, ff 85 C) the small-signal parameters are the run's .op's (`cb_op_devices`):
# the same formulas, then independent of the bench's AC analyses only.
set ::cb_table [file join $::ROOT tests cases gmid tt_27.tcl]

# cb_inst PATH CELL NAME -- instance NAME of .subckt CELL in PATH (dict name nets model params).
proc cb_inst {path cell name} {
    foreach i [::wuchop::corebench::instances $path $cell] {
        if {[string equal -nocase [dict get $i name] $name]} { return $i }
    }
    error "$path: no instance $name in .subckt $cell"
}

# cb_ratio PATH CELL A B -- the drain current of MOS A over that of B at the same VGS, by their
# drawn sizes: (W/L x m)_A / (W/L x m)_B (W the total width).
proc cb_ratio {path cell a b} {
    set s {{path cell n} {
        set q [dict get [cb_inst $path $cell $n] params]
        expr {double([dict get $q w]) / [dict get $q l] * [::wuchop::util::dget $q m 1]}
    }}
    return [expr {[apply $s $path $cell $a] / [apply $s $path $cell $b]}]
}

# cb_currents CORE PTAT IB -- dict cell -> inst -> drain current (A) of every MOS of the fixture's
# bias and signal branches, from IB (the PTAT's output, XMN7) through the mirror ratios:
#   ptat  XMN6 = IB / (XMN7/XMN6); XMP5 = XMN6; XMP1, XMP2 = XMP5 x (XMPk/XMP5);
#         XMN5 (the error amplifier's tail) = XMN6 x (XMN5/XMN6); XMP3 = XMP4 = XMN5 / 2
#   core  XMB = IB (the PTAT sinks it); XMT, XMPNB, XM7, XM8 = IB x (X/XMB); XM1 = XM2 = XMT / 2;
#         XMNB = XMPNB; XM3, XM4, XMCT1, XMCT2 = XMNB x (X/XMNB); XM5 = XM7; the CMFB's loads
#         take the rest of d1: XM3C = XM1 - XM3; XMNZ = XM3C / (XM3C/XMNZ); XMPZ = XMNZ;
#         XMPY = XMPZ / (XMPZ/XMPY); the sense devices half a tail each; XMPX the tails' rest.
proc cb_currents {core ptat ib} {
    set i [dict create XMN7 $ib]
    dict set i XMN6 [expr {$ib / [cb_ratio $ptat ptat XMN7 XMN6]}]
    dict set i XMP5 [dict get $i XMN6]
    foreach d {XMP1 XMP2} { dict set i $d [expr {[dict get $i XMP5] * [cb_ratio $ptat ptat $d XMP5]}] }
    dict set i XMN5 [expr {[dict get $i XMN6] * [cb_ratio $ptat ptat XMN5 XMN6]}]
    foreach d {XMP3 XMP4} { dict set i $d [expr {[dict get $i XMN5] / 2.0}] }
    set c [dict create XMB $ib]
    foreach d {XMT XMPNB XM7 XM8} { dict set c $d [expr {$ib * [cb_ratio $core core $d XMB]}] }
    foreach d {XM1 XM2} { dict set c $d [expr {[dict get $c XMT] / 2.0}] }
    dict set c XMNB [dict get $c XMPNB]
    foreach d {XM3 XM4 XMCT1 XMCT2} { dict set c $d [expr {[dict get $c XMNB] * [cb_ratio $core core $d XMNB]}] }
    foreach {d a b} {XM3C XM1 XM3 XM4C XM2 XM4} { dict set c $d [expr {[dict get $c $a] - [dict get $c $b]}] }
    foreach d {XM5 XM6} { dict set c $d [dict get $c XM7] }
    dict set c XMNZ [expr {[dict get $c XM3C] / [cb_ratio $core core XM3C XMNZ]}]
    dict set c XMPZ [dict get $c XMNZ]
    dict set c XMPY [expr {[dict get $c XMPZ] / [cb_ratio $core core XMPZ XMPY]}]
    foreach d {XMS1 XMS2} { dict set c $d [expr {[dict get $c XMCT1] / 2.0}] }
    foreach d {XMS3 XMS4} { dict set c $d [expr {[dict get $c XMCT2] / 2.0}] }
    dict set c XMPX [expr {[dict get $c XMCT1] + [dict get $c XMCT2] - [dict get $c XMPY]}]
    return [dict create core $c ptat $i]
}

# cb_tab T KIND WF L VDS ID WTOT -- the table's quantities (gm gds cgg cdd cgd cgdo vdsat vgs ...)
# of a KIND device of total width WTOT (um) and length L carrying ID (A), read on the curves of
# finger width WF at its current density ID/WTOT: linear in VDS between the two curves the slice
# holds around VDS (log(gds)), the nearer end's curve outside them; scaled to WTOT.
proc cb_tab {t kind wf l vds id wtot} {
    set vs [lsort -real [lmap k [dict keys [dict get $t curves]] {expr {[lrange $k 0 2] eq [list $kind $wf $l] ? [lindex $k 3] : [continue]}}]]
    if {![llength $vs]} { error "[dict get $t path]: no curve of $kind W $wf L $l in the slice" }
    if {$vds <= [lindex $vs 0]} {
        set pts [list [lindex $vs 0] 1.0]
    } elseif {$vds >= [lindex $vs end]} {
        set pts [list [lindex $vs end] 1.0]
    } else {
        set k 0
        while {[lindex $vs $k+1] < $vds} { incr k }
        set a [lindex $vs $k]; set b [lindex $vs $k+1]
        set pts [list $a [expr {($b - $vds) / ($b - $a)}] $b [expr {($vds - $a) / ($b - $a)}]]
    }
    set out [dict create]
    foreach {v w} $pts {
        dict for {q x} [::wuchop::gmid::curve_at $t [list $kind $wf $l $v] [expr {$id / ($wtot * 1e-6)}] jd] {
            dict set out $q [expr {[::wuchop::util::dget $out $q 0.0] + $w * ($q eq "gds" ? log($x) : $x)}]
        }
    }
    dict set out gds [expr {exp([dict get $out gds])}]
    foreach q {id gm gds cgg cdd cgd cgdo} { dict set out $q [expr {[dict get $out $q] * $wtot / $wf}] }
    return $out
}

# cb_table_devices T CORE CUR NODES -- dict inst -> the table's quantities (`cb_tab`) of every MOS
# of .subckt core in CORE at its current (CUR: inst -> A) and at the |VDS| of the .op's NODES,
# plus vds. A finger width the table lacks is read at the nearest swept one per unit width
# (XM1's 10 um fingers at 8 um, the 0.5 um devices at 1 um).
proc cb_table_devices {t core cur nodes} {
    set widths [dict get $t grid W]
    set out [dict create]
    foreach i [::wuchop::corebench::instances $core core] {
        if {![regexp {^sky130_fd_pr__([np]fet)_01v8$} [dict get $i model] -> kind]} continue
        set n [dict get $i name]; set q [dict get $i params]
        set wf [expr {double([dict get $q w]) / [::wuchop::util::dget $q nf 1]}]
        set near [lindex [lsort -real -index 1 [lmap w $widths {list $w [expr {abs(log($w / $wf))}]}]] 0 0]
        set v [lmap net [lrange [dict get $i nets] 0 2] {
            set x [::wuchop::corebench::node core $net]
            expr {$x eq "0" ? 0.0 : [dict get $nodes $x]}
        }]
        set vds [expr {abs([lindex $v 0] - [lindex $v 2])}]
        dict set out $n [cb_tab $t $kind $near [dict get $q l] $vds [dict get $cur $n] [expr {[dict get $q w] * [::wuchop::util::dget $q m 1]}]]
        dict set out $n vds $vds
    }
    return $out
}

# cb_op_devices RES -- dict inst -> the run's .op quantities of every core MOS (magnitudes).
proc cb_op_devices {res} {
    return [dict map {n q} [dict get $res op devices core] { dict map {k v} $q { expr {abs($v)} } }]
}

# cb_cm_rm CORE MODELS T -- {Cm Rm}: the Miller MiM (XCM1: the kit's carea expression at its W, L
# and mult, times m) and the nulling resistor (XRM1: the table's res_xhigh_po strips at its W,
# linear in L; ngspice gives this body no TC and the tt/ss/ff sections the nominal sheet).
proc cb_cm_rm {core models t} {
    set cell sky130_fd_pr__cap_mim_m3_1
    set q [dict get [cb_inst $core core XCM1] params]
    set sc [::wuchop::kit::scope $models $cell [dict create w [dict get $q w] l [dict get $q l] mult [::wuchop::util::dget $q mult 1]]]
    set cm [expr {[::wuchop::kit::value [dict get [::wuchop::kit::subckt $models $cell] params carea] $sc] * [::wuchop::util::dget $q m 1]}]
    set r [dict get [cb_inst $core core XRM1] params]
    return [list $cm [::wuchop::gmid::res_value $t sky130_fd_pr__res_xhigh_po [dict get $r w] [dict get $r l]]]
}

# cb_loop FU P2 TZ POLES -- {fc pm}: the crossover (Hz) and phase margin (deg) of the loop
#   T(s) = (wu/s) (1 + s TZ) / ((1 + s/p2) prod (1 + s/p)),   p in POLES (Hz), wu = 2 pi FU:
# |T(j 2 pi fc)| = 1 by fixed-point iteration (fc = FU / |the rest|), and
#   pm = 90 - atan(fc/p2) + atan(2 pi fc TZ) - sum atan(fc/p).
proc cb_loop {fu p2 tz poles} {
    set pi [expr {acos(-1)}]
    set f $fu
    for {set k 0} {$k < 100} {incr k} {
        set d [expr {sqrt(1 + ($f / $p2) ** 2) / sqrt(1 + (2 * $pi * $f * $tz) ** 2)}]
        foreach p $poles { set d [expr {$d * sqrt(1 + ($f / $p) ** 2)}] }
        set f [expr {$fu / $d}]
    }
    set pm [expr {90 - atan($f / $p2) * 180 / $pi + atan(2 * $pi * $f * $tz) * 180 / $pi}]
    foreach p $poles { set pm [expr {$pm - atan($f / $p) * 180 / $pi}] }
    return [list $f $pm]
}

# cb_hand S P CM RM ?CL? -- the loops by hand from the small-signal quantities S (inst -> gm gds
# cgg cdd ..., from `cb_table_devices` or `cb_op_devices`), the bench's P, Cm and Rm; CL (F)
# replaces P's. Returns dict gm1 gm2 (uS), loop_gain (dB; only when S has the pair's cgd),
# fc bw fc_cm (Hz), pm pm_cm (deg), ctx (the intermediate values):
#   beta   = Cfb / (Cin + Cfb + Cp), Cp = Cgg(XM1): the feedback factor at the pair's gate
#   fu     = beta gm1 / (2 pi Cm): the Miller loop's unity-gain frequency; bw = fu (one pole)
#   A1     = gm1 / (gds1 + gds3 + gds3C), A2 = gm5 / (gds5 + gds7)
#   T0     = beta0 A1 A2, beta0 = Cfb / (Cin + Cfb + Cp + A1 Cgd1): at DC the pair's Cgd
#            (cgd + cgdo) carries A1 times the gate's swing back from d1 (Miller)
#   CL'    = CL + Cfb (Cin + Cp)/(Cin + Cfb + Cp) + Cdd5 + Cdd7 + Cgg(XMS1) (the CMFB's sense gate)
#   C1     = Cdd1 + Cdd3 + Cdd3C + Cgg5
#   p2     = gm5 Cm / (2 pi (C1 CL' + Cm (C1 + CL'))), the Rm zero's time constant Cm (Rm - 1/gm5)
#   fc, pm = `cb_loop` fu p2
#   CM:    a CM rise v at the outputs moves each sense pair's reference-side current by
#          -v gmA gmB/(gmA + gmB) (XMS1/XMS2 on one tail; two pairs into cy), XMPY -> XMPZ ->
#          XMNZ -> XM3C mirror it into d1 with their gm ratios: gcm = 2 gmA gmB/(gmA + gmB)
#          (gmPZ/gmPY) (gm3C/gmNZ), the Miller stage integrates it on Cm: fu_cm = gcm/(2 pi Cm);
#          the CMFB's poles pZ = gmNZ / (2 pi (Cgg NZ + Cgg 3C + Cgg 4C + Cdd NZ + Cdd PZ)),
#          pY = gmPY / (2 pi (Cgg PY + Cgg PZ + Cdd PY + Cdd S2 + Cdd S4)); fc_cm, pm_cm = `cb_loop`
#          fu_cm p2 with pZ and pY.
proc cb_hand {s p cm rm {cl ""}} {
    set pi [expr {acos(-1)}]
    if {$cl eq ""} { set cl [dict get $p cl] }
    set g {{d q} { upvar s s; dict get $s $d $q }}
    set cin [dict get $p cin]; set cfb [dict get $p cfb]
    set gm1 [apply $g XM1 gm]; set gm2 [apply $g XM5 gm]; set cp [apply $g XM1 cgg]
    set beta [expr {$cfb / ($cin + $cfb + $cp)}]
    set fu [expr {$beta * $gm1 / (2 * $pi * $cm)}]
    set a1 [expr {$gm1 / ([apply $g XM1 gds] + [apply $g XM3 gds] + [apply $g XM3C gds])}]
    set a2 [expr {$gm2 / ([apply $g XM5 gds] + [apply $g XM7 gds])}]
    set clp [expr {$cl + $cfb * ($cin + $cp) / ($cin + $cfb + $cp) + [apply $g XM5 cdd] + [apply $g XM7 cdd] + [apply $g XMS1 cgg]}]
    set c1 [expr {[apply $g XM1 cdd] + [apply $g XM3 cdd] + [apply $g XM3C cdd] + [apply $g XM5 cgg]}]
    set p2 [expr {$gm2 * $cm / (2 * $pi * ($c1 * $clp + $cm * ($c1 + $clp)))}]
    set tz [expr {$cm * ($rm - 1.0 / $gm2)}]
    lassign [cb_loop $fu $p2 $tz {}] fc pm
    set ga [apply $g XMS1 gm]; set gb [apply $g XMS2 gm]
    set gcm [expr {2 * $ga * $gb / ($ga + $gb) * [apply $g XMPZ gm] / [apply $g XMPY gm] * [apply $g XM3C gm] / [apply $g XMNZ gm]}]
    set fucm [expr {$gcm / (2 * $pi * $cm)}]
    set pz [expr {[apply $g XMNZ gm] / (2 * $pi * ([apply $g XMNZ cgg] + [apply $g XM3C cgg] + [apply $g XM4C cgg] + [apply $g XMNZ cdd] + [apply $g XMPZ cdd]))}]
    set py [expr {[apply $g XMPY gm] / (2 * $pi * ([apply $g XMPY cgg] + [apply $g XMPZ cgg] + [apply $g XMPY cdd] + [apply $g XMS2 cdd] + [apply $g XMS4 cdd]))}]
    lassign [cb_loop $fucm $p2 $tz [list $pz $py]] fccm pmcm
    set out [dict create gm1 [expr {1e6 * $gm1}] gm2 [expr {1e6 * $gm2}] fc $fc pm $pm bw $fu fc_cm $fccm pm_cm $pmcm \
        ctx [dict create beta $beta fu_Hz $fu A1 $a1 A2 $a2 CLp_F $clp C1_F $c1 Cm_F $cm Rm_ohm $rm p2_Hz $p2 fu_cm_Hz $fucm pZ_Hz $pz pY_Hz $py]]
    if {[dict exists $s XM1 cgd]} {
        set b0 [expr {$cfb / ($cin + $cfb + $cp + $a1 * ([apply $g XM1 cgd] + [apply $g XM1 cgdo]))}]
        dict set out loop_gain [expr {20 * log10($b0 * $a1 * $a2)}]
        dict set out ctx beta0 $b0
    }
    return $out
}

# cb_expect RES P ?CORE? -- the hand analysis of a tt 27 C run (RES, its P) of the fixture, or of
# the core netlist CORE in its place: `cb_hand` on the table's devices (`cb_table_devices`), and
#   idd        the branches from vdd (every MOS whose source is vdd, its `cb_currents` current)
#              but the PTAT's start-up stack (XMS2A: a trickle that no mirror sets)
#   sat_margin the least |VDS| - vdsat(table) over the core's MOS; ctx worst: the devices at it
#   out_cm     the sense pairs' imbalance over their gm: (I(XMS1) - I(XMS2)) / ((gmS1 + gmS2)/2)
#              from the .op's currents and gm (mV): the CMFB's pair is balanced at vocm
#   ib         the PTAT's output by its law: (kT/q) ln(m(XQ2)/m(XQ1)) / R1 across R1 (the
#              table's res_xhigh_po at XR1's W, L), times the output's mirror (XMN7 / XMP2).
proc cb_expect {res p {core ""}} {
    if {$core eq ""} { set core [file join $::cb_cases core.spice] }
    set ptat [file join $::cb_cases ptat.spice]
    set t [::wuchop::gmid::load $::cb_table]
    set ib [dict get $res op devices ptat XMN7 id]
    set cur [cb_currents $core $ptat $ib]
    set s [cb_table_devices $t $core [dict get $cur core] [dict get $res op nodes]]
    lassign [cb_cm_rm $core [dict get $p models] $t] cm rm
    set e [cb_hand $s $p $cm $rm]
    set idd 0.0
    foreach cell {core ptat} path [list $core $ptat] {
        foreach i [::wuchop::corebench::instances $path $cell] {
            if {[lindex [dict get $i nets] 2] ne "vdd" || "$cell [dict get $i name]" eq "ptat XMS2A"} continue
            set idd [expr {$idd + [dict get $cur $cell [dict get $i name]]}]
        }
    }
    dict set e idd [expr {1e6 * $idd}]
    set m [lsort -real -index 1 [lmap {n q} $s {list $n [expr {1e3 * ([dict get $q vds] - [dict get $q vdsat])}]}]]
    dict set e sat_margin [lindex $m 0 1]
    dict set e ctx worst [lmap x $m {expr {abs([lindex $x 1] - [lindex $m 0 1]) < 1e-9 ? [lindex $x 0] : [continue]}}]
    set o [cb_op_devices $res]
    dict set e out_cm [expr {1e3 * ([dict get $o XMS1 id] - [dict get $o XMS2 id]) / (([dict get $o XMS1 gm] + [dict get $o XMS2 gm]) / 2)}]
    set q1 [dict get [cb_inst $ptat ptat XQ1] params]; set q2 [dict get [cb_inst $ptat ptat XQ2] params]
    set r1 [dict get [cb_inst $ptat ptat XR1] params]
    set vt [expr {1.380649e-23 * ([dict get $p temp] + 273.15) / 1.602176634e-19}]
    dict set e ctx ib_law [expr {$vt * log(double([dict get $q2 m]) / [dict get $q1 m]) / [::wuchop::gmid::res_value $t sky130_fd_pr__res_xhigh_po [dict get $r1 w] [dict get $r1 l]] \
        * [dict get $cur ptat XMN7] / [dict get $cur ptat XMP2]}]
    dict set e ctx ib $ib
    dict set e ctx devices $s
    return $e
}

# Windows of the bench's figures around the hand's, {rel FRACTION} or {abs VALUE-in-its-unit}:
# each the hand's own error budget, each well inside what it must catch (a factor of 2, a
# swapped sign, the best device for the worst, CL doubled: -12 deg of pm_cm by hand).
#   gm1 gm2    the table's promise on gm (its cross-check, ::wuchop::gmid::check_tol); XM1's
#              10 um fingers are read at 8 um, and every current comes through mirrors whose
#              |VDS| differs from their diode's (~1 %)
#   loop_gain  the table's promise on gm/gds (check_gds_tol) on each of the two stages:
#              20 log10((1 + tol)^2) dB
#   fc bw      as gm1 (beta and Cm are the netlist's); bw: a one-pole closed loop (p2 ~ 50 fc)
#   pm         0.5 deg: gm2's 5 % moves Rm - 1/gm2 by 10 kohm, 0.18 deg of the Rm zero at fc;
#              the pair's Cgd feed-forward and the CMFB's poles are left out (~0.1 deg)
#   pm_cm fc_cm  the table has no 0.5 um finger (XMNZ read at 1 um per unit width: the narrow
#              device's lower gm raises the Z mirror's small-signal gain above W/L's 2) and no
#              source above its bulk (the sense pairs' sources sit ~0.38 V up: their gm/ID is
#              above the table's); together fc_cm up to ~6 %, pm_cm ~1.5 deg; CL doubled moves
#              pm_cm by 12 deg, gmS doubled fc_cm by 2x
#   idd        every mirror's channel-length modulation (~1 %, one sign: the copies sit at lower
#              |VDS| than their diodes) and the start-up stack's trickle left out
#   sat_margin 10 mV: XMCT's 0.5 um finger read at 1 um (the narrower device's vdsat is higher);
#              the best device's margin is ~1 V
#   out_cm     10 %: the mean gm linearizes a pair whose gm differ by ~15 % at this imbalance,
#              and the tails' and sense devices' gds carry part of it
set ::cb_window [dict create \
    gm1 [list rel $::wuchop::gmid::check_tol] gm2 [list rel $::wuchop::gmid::check_tol] \
    loop_gain [list abs [expr {40 * log10(1 + $::wuchop::gmid::check_gds_tol)}]] \
    fc [list rel $::wuchop::gmid::check_tol] bw [list rel $::wuchop::gmid::check_tol] pm {abs 0.5} \
    pm_cm {abs 2.0} fc_cm {rel 0.08} idd {rel 0.02} sat_margin {abs 10.0} out_cm {rel 0.10}]

# cb_misses RES WANT ?FIGURES? -- the figures of RES (default: every one WANT and the windows
# share) outside their window around WANT's: {figure value "expected +-window"} each.
proc cb_misses {res want {figs ""}} {
    if {$figs eq ""} { set figs [lmap k [dict keys $::cb_window] {expr {[dict exists $want $k] ? $k : [continue]}}] }
    set miss {}
    foreach k $figs {
        lassign [dict get $::cb_window $k] kind d
        set v [dict get $want $k]; set x [cb_fig $res $k]
        set lim [expr {$kind eq "rel" ? $d * abs($v) : $d}]
        if {!(abs($x - $v) <= $lim)} { lappend miss [list $k $x "[format %.4g $v] +-[format %.3g $lim]"] }
    }
    return $miss
}

# cb_show RES WANT -- the printed comparison of the bench's figures with the hand's.
proc cb_show {res want} {
    set t ""
    foreach k [dict keys $::cb_window] {
        if {![dict exists $want $k]} continue
        set v [dict get $want $k]; set x [cb_fig $res $k]
        append t [format "  %-10s bench %11.5g  hand %11.5g  %+8.3g\n" $k $x $v [expr {$x - $v}]]
    }
    return $t
}

# cb_planted_log NAME SCRIPT -- a copy of the tt run's log in build/test-corebench/NAME/, its
# text (variable t) changed by SCRIPT; returns the copy's path.
proc cb_planted_log {name script} {
    set t [::wuchop::util::read_file [dict get [cb_runs] tt log]]
    eval $script
    return [::wuchop::util::write_atomic [file join [::wuchop::util::run_dir test-corebench/$name] ngspice.log] $t]
}

test corebench-every-figure-and-its-second-measurement {
    foreach run {tt ss ff} {
        set res [cb_res $run]
        set lines [::wuchop::corebench::compare $res]
        puts "== $run ([dict get [cb_runs] $run seconds] s)\n[::wuchop::corebench::table $lines]"
        dict for {f u} $::wuchop::corebench::units {
            if {$f eq "gm1_drift" && $run ne "tt"} continue
            # the power-up and the MC's residual offset are decks of their own (core::run;
            # tests/test_size.tcl, test_flow.tcl)
            if {$f in {powerup residual_offset residual_sigma residual_mean}} continue
            expect {[dict exists $res figures $f] && [string is double -strict [cb_fig $res $f]] && [cb_fig $res $f] == [cb_fig $res $f] && abs([cb_fig $res $f]) < 1e30} \
                "$run: figure $f present and finite"
        }
        foreach l $lines {
            expect {[dict get $l status] eq "pass"} \
                "$run: [dict get $l figure]/[dict get $l method]: [dict get $l main] vs [dict get $l second] [dict get $l unit], limit [dict get $l limit] ([dict get $l tol])"
        }
        # every figure of `methods` has at least one pair in the run
        foreach f [dict keys $::wuchop::corebench::methods] {
            if {($f eq "gm1_drift" && $run ne "tt") || $f in {powerup residual_offset residual_sigma}} continue
            expect {[llength [lmap l $lines {expr {[dict get $l figure] eq $f ? 1 : [continue]}}]] >= 1} "$run: $f has a second measurement"
        }
        # the op part: every listed device's quantities, node voltages
        foreach cell {core ptat} {
            foreach d [dict get [dict get [cb_runs] $run p] devices $cell] {
                foreach q {id gm gds vds vdsat} {
                    expect {[string is double -strict [dict get $res op devices $cell [lindex $d 0] $q]]} "$run: op $cell [lindex $d 0] $q"
                }
            }
        }
        expect {[dict exists $res op nodes xcore.tail] && [dict exists $res op nodes xptat.vn]} "$run: op node voltages of both cells"
    }
}

test corebench-tt-agrees-with-the-hand-analysis {
    set res [cb_res tt]
    set want [cb_expect $res [dict get [cb_runs] tt p]]
    puts "tt against the hand analysis:\n[cb_show $res $want]"
    set miss [cb_misses $res $want]
    expect {![llength $miss]} "tt figures within their windows of the hand analysis: misses $miss"
    # the least margin is the device the hand finds least (the CMFB tails: they sit a sense VGS,
    # with its body effect, below vocm and need the vdsat of an L = 20 um device)
    expect {[lindex [dict get $res op worst_device] 1] in [dict get $want ctx worst]} \
        "tt worst device [dict get $res op worst_device] is the hand's [dict get $want ctx worst]"
    # the bias: the PTAT's output by its law; 3 %: the law takes ideal bipolars and no offset of
    # the error amplifier (1 mV is 2 % of (kT/q) ln 8)
    set law [dict get $want ctx ib_law]; set ib [dict get $want ctx ib]
    expect {abs($ib / $law - 1) < 0.03} "PTAT output [format %.4g $ib] A within 3 % of (kT/q) ln 8 / R1 x 2 = [format %.4g $law] A"
    # gm1 at every temperature, and the drift is the largest deviation
    set d [dict get $res drift]
    expect {[lsort -real [dict keys $d]] eq {-40 27 85}} "gm1 at -40, 27, 85 C (got [dict keys $d])"
    set worst [tcl::mathfunc::max {*}[lmap t {-40 85} {expr {100 * abs([dict get $d $t gm1] / [dict get $d 27 gm1] - 1)}}]]
    expect {abs($worst - [cb_fig $res gm1_drift]) < 1e-9} "gm1_drift is the largest |gm1(T)/gm1(27) - 1| ($worst vs [cb_fig $res gm1_drift])"
    # the PTAT holds gm1: gm = I/(n kT/q) in weak inversion, so gm1(T)/gm1(27) follows
    # Ib(T)/Ib(27) x 300.15 K / T; 3 %: the pair is in moderate inversion (gm/ID ~17 against
    # 1/(n kT/q) ~29), where gm/ID falls slower than 1/T, and n moves with T
    set o [::wuchop::corebench::lines [dict get [cb_runs] tt log]]
    set ib27 [dict get $o D op ptat XMN7 id]
    set k 0
    foreach t {-40 85} {
        set hand [expr {[dict get $o D t$k ptat XMN7 id] / $ib27 * (27 + 273.15) / ($t + 273.15)}]
        set r [expr {[dict get $d $t gm1] / [dict get $d 27 gm1]}]
        expect {abs($r / $hand - 1) < 0.03} "gm1($t C)/gm1(27 C) [format %.4f $r] within 3 % of the PTAT's [format %.4f $hand]"
        incr k
    }
    # noise: above the pair's own channel noise, 4kT/gm1 at the input for the two devices
    # (gamma >= 1/2), referred through the gate's divider (Cin + Cfb + Cp)/Cin; noise_10 adds 1/f
    set p [dict get [cb_runs] tt p]
    set kt [expr {1.380649e-23 * (27 + 273.15)}]
    set floor [expr {1e9 * sqrt(4 * $kt / (1e-6 * [dict get $want gm1])) * ([dict get $p cin] + [dict get $p cfb] + [dict get $want ctx devices XM1 cgg]) / [dict get $p cin]}]
    expect {[cb_fig $res noise_10] > [cb_fig $res noise_fchop] && [cb_fig $res noise_fchop] > $floor} \
        "noise_10 [cb_fig $res noise_10] > noise_fchop [cb_fig $res noise_fchop] > the pair's floor [format %.1f $floor] nV/rtHz"
    # the closed loop: Cin/Cfb in band (the loop gain's 1/T: < 0.01 dB)
    set g [expr {[dict get $p cin] / [dict get $p cfb]}]
    expect {abs([dict get $res ctx cl_gain_dB] - 20 * log10($g)) < 0.05} "closed-loop gain [dict get $res ctx cl_gain_dB] dB: 20 log10(Cin/Cfb) = [format %.2f [expr {20 * log10($g)}]]"
    # polarity: the loop is negative feedback and inp -> outp is non-inverting (+Cin/Cfb to the step)
    expect {abs([dict get $res ctx dm_step gain] / $g - 1) < 0.005} "a differential input step gives +Cin/Cfb = [format %g $g] at v(outp,outn), got [dict get $res ctx dm_step gain]"
}

test corebench-ss-ff-agree-with-the-hand-analysis {
    # No table at ss -40 or ff 85 C: the loops by hand on each run's .op small-signal values
    # (`cb_op_devices`), Cm and Rm as at tt (nominal R and C in these sections). The PTAT bias
    # (less current cold, more hot) holds the weak-inversion gm's, so gm1 follows tt's by
    # Ib(run)/Ib(tt) x T(tt)/T(run), within 3 % (moderate inversion, n with T and process).
    set tt [cb_res tt]
    set ttp [dict get [cb_runs] tt p]
    set ttwant [cb_expect $tt $ttp]
    foreach run {ss ff} {
        set res [cb_res $run]
        set p [dict get [cb_runs] $run p]
        lassign [cb_cm_rm [dict get $p core] [dict get $p models] [::wuchop::gmid::load $::cb_table]] cm rm
        # (gm1, gm2 and bw of this hand are the .op's own or checked at tt: not compared here)
        set want [dict remove [cb_hand [cb_op_devices $res] $p $cm $rm] gm1 gm2 bw]
        dict set want out_cm [expr {1e3 * ([dict get $res op devices core XMS1 id] - [dict get $res op devices core XMS2 id]) \
            / (([dict get $res op devices core XMS1 gm] + [dict get $res op devices core XMS2 gm]) / 2)}]
        puts "$run against the hand analysis on its .op:\n[cb_show $res $want]"
        # the .op's own small-signal values: pm and pm_cm to 1 deg (what remains is the left-out
        # poles and feed-forward), fc and fc_cm to 5 %
        foreach {k kind d} {pm abs 1.0 pm_cm abs 1.0 fc rel 0.05 fc_cm rel 0.05 out_cm rel 0.10} {
            set v [dict get $want $k]; set x [cb_fig $res $k]
            set lim [expr {$kind eq "rel" ? $d * abs($v) : $d}]
            expect {abs($x - $v) <= $lim} "$run: $k [format %.5g $x] within [format %.3g $lim] of the hand's [format %.5g $v]"
        }
        set ratio [expr {[dict get $res op devices ptat XMN7 id] / [dict get $tt op devices ptat XMN7 id] \
            * ([dict get $ttp temp] + 273.15) / ([dict get $p temp] + 273.15)}]
        expect {abs([cb_fig $res gm1] / ([cb_fig $tt gm1] * $ratio) - 1) < 0.03} \
            "$run: gm1 [cb_fig $res gm1] within 3 % of tt's x the PTAT's [format %.4f $ratio]"
        expect {[lindex [dict get $res op worst_device] 1] in [dict get $ttwant ctx worst] && [cb_fig $res sat_margin] > 0} \
            "$run: every device saturated, the least margin at the hand's tt worst [dict get $ttwant ctx worst] (got [dict get $res op worst_device] [cb_fig $res sat_margin] mV)"
    }
}

test corebench-fault-cl-doubled {
    # CL doubled halves p2 (CL' dominates it): pm_cm falls by the hand's drop; the drop is read
    # on the same table values as tt's, so their common error cancels (1 deg)
    set a [cb_res tt]; set b [cb_res cl9]
    set p [dict get [cb_runs] cl9 p]
    set ha [cb_expect $a [dict get [cb_runs] tt p]]
    set hb [cb_expect $b $p]
    set drop [expr {[dict get $ha pm_cm] - [dict get $hb pm_cm]}]
    set got [expr {[cb_fig $a pm_cm] - [cb_fig $b pm_cm]}]
    puts "CL [dict get $p cl] F: pm_cm [format %.2f [cb_fig $b pm_cm]] deg (hand [format %.2f [dict get $hb pm_cm]]), drop [format %.2f $got] (hand [format %.2f $drop])"
    expect {$drop > [lindex [dict get $::cb_window pm_cm] 1] && abs($got - $drop) < 1.0} "CL doubled drops pm_cm by the hand's [format %.2f $drop] deg within 1 deg: [cb_fig $a pm_cm] -> [cb_fig $b pm_cm]"
    set miss [cb_misses $b $hb {pm pm_cm fc_cm}]
    expect {![llength $miss]} "cl9: pm, pm_cm, fc_cm within their windows of the hand at CL 9 pF: misses $miss"
    # and the design's windows (CL 4.5 pF) catch it
    set miss [cb_misses $b $ha]
    expect {"pm_cm" in [lmap m $miss {lindex $m 0}]} "cl9 misses the hand's pm_cm at CL 4.5 pF (misses $miss)"
    # the second measurements follow the fault (they measure, they do not copy the first)
    foreach l [::wuchop::corebench::compare $b] {
        expect {[dict get $l status] eq "pass"} "cl9: [dict get $l figure]/[dict get $l method] agrees ([dict get $l main] vs [dict get $l second])"
    }
}

test corebench-fault-second-stage-quartered {
    set res [cb_res quarter]
    set lines [::wuchop::corebench::compare $res]
    puts "quartered I2:\n[::wuchop::corebench::table $lines]"
    # against the fixture's hand analysis (the design): gm2 and the CM loop miss
    set want [cb_expect $res [dict get [cb_runs] quarter p] [file join $::cb_cases core.spice]]
    set miss [cb_misses $res $want]
    expect {"pm_cm" in [lmap m $miss {lindex $m 0}] && "gm2" in [lmap m $miss {lindex $m 0}]} "the quartered core misses the design's gm2 and pm_cm (got $miss)"
    # the quartered netlist's own hand analysis: gm2 at its current (the table), and the CM loop
    # on its .op: Rm gm2 < 1 puts the Rm zero in the right half plane, the hand's pm_cm < 0;
    # 3 deg: the crossover moves to ~2x, nearer the CMFB's left-out nodes
    set q [dict get [cb_runs] quarter p core]
    set i2 [expr {[dict get $res op devices ptat XMN7 id] * [cb_ratio $q core XM7 XMB]}]
    set x [dict get [cb_inst $q core XM5] params]
    set gm2 [expr {1e6 * [dict get [cb_tab [::wuchop::gmid::load $::cb_table] nfet [dict get $x w] [dict get $x l] [dict get $res op nodes outp] $i2 [dict get $x w]] gm]}]
    expect {abs([cb_fig $res gm2] / $gm2 - 1) < $::wuchop::gmid::check_tol} "quartered: gm2 [cb_fig $res gm2] uS within the table's promise of its [format %.4g $gm2] uS at [format %.3g $i2] A"
    lassign [cb_cm_rm $q [dict get [cb_runs] quarter p models] [::wuchop::gmid::load $::cb_table]] cm rm
    set h [cb_hand [cb_op_devices $res] [dict get [cb_runs] quarter p] $cm $rm]
    expect {[dict get $h pm_cm] < 0 && abs([cb_fig $res pm_cm] - [dict get $h pm_cm]) < 3.0} \
        "quartered: pm_cm [cb_fig $res pm_cm] deg within 3 deg of the hand's [format %.2f [dict get $h pm_cm]] (< 0: unstable)"
    set bad [lmap l $lines {expr {[dict get $l status] eq "pass" ? [continue] : "[dict get $l figure]/[dict get $l method]"}}]
    expect {"out_cm/tran" in $bad && "bw/step" in $bad} "the unstable CM loop also fails its transient second measurements (got $bad)"
}

test corebench-truncated-log-is-an-error {
    set log [cb_planted_log truncated {set t [string range $t 0 [expr {[string length $t] * 6 / 10}]]}]
    expect_error {::wuchop::corebench::parse $log [dict get [cb_runs] tt p]} "$log: ngspice did not finish*"
}

test corebench-sanity-stuck-cmfb-and-spurious-node {
    set p [dict get [cb_runs] tt p]
    set log [cb_planted_log stuck {regsub -line {^@V op outp \S+$} $t {@V op outp 1.79} t}]
    expect_error {::wuchop::corebench::parse $log $p} "$log: .op 'op': outp = 1.79 V, expected vocm*"
    set log [cb_planted_log stuck-drift {regsub -line {^@V t0 outn \S+$} $t {@V t0 outn 0.84} t}]
    expect_error {::wuchop::corebench::parse $log $p} "$log: .op 't0': outn = 0.84 V, expected vocm*"
    set log [cb_planted_log spurious {regsub -line {^@V op xptat.vb \S+$} $t {@V op xptat.vb -10234.5} t}]
    expect_error {::wuchop::corebench::parse $log $p} "$log: .op 'op': node xptat.vb = -10234.5 V, outside the rails*"
    set log [cb_planted_log failed-meas {regsub -line {^@R cm_pm_deg \S+$} $t {@R cm_pm_deg} t}]
    expect_error {::wuchop::corebench::parse $log $p} "$log: cm_pm_deg is nothing; expected a number*"
}

test corebench-compare-passes-at-its-limit-fails-past-it {
    # each pair on its own: the second value at 1, the main at the limit and just past it
    set units $::wuchop::corebench::units
    dict for {f ms} $::wuchop::corebench::methods {
        foreach {m tn} $ms {
            # a tolerance that is an expression of the run's context (the MC's n) at n = 40
            set tv [::wuchop::xcheck::tolerance $tn {n 40} $::wuchop::corebench::tol]
            set kind [dict get $tv kind]; set v [dict get $tv value]
            foreach {side k want} {1 0.999999 pass 1 1.01 FAIL -1 0.999999 pass -1 1.01 FAIL} {
                set s 50.0
                set main [expr {$kind eq "rel" ? $s * (1 + $side * $k * $v) : $s + $side * $k * $v}]
                set res [dict create figures [dict create $f $main] second [dict create $f [dict create $m $s]] ctx {n 40}]
                set l [lsearch -inline -index 3 [lmap x [::wuchop::corebench::compare $res] {list [dict get $x figure] [dict get $x method] [dict get $x status] "[dict get $x figure]/[dict get $x method]"}] $f/$m]
                expect {[lindex $l 2] eq $want} "$f/$m ($tn, $kind $v): main at [expr {$side * $k}] x the limit is $want (got [lindex $l 2])"
            }
        }
    }
    # a figure whose second measurement has no value is missing, never a pass
    set l [::wuchop::corebench::compare [dict create figures {pm_cm 40.0} second {pm_cm {closed_ac {}}}]]
    expect {[dict get [lindex $l 0] status] eq "missing"} "a second measurement without a value is missing (got [dict get [lindex $l 0] status])"
}

test corebench-deck-shape {
    set p [dict get [cb_runs] tt p]
    set d [::wuchop::corebench::deck $p]
    expect {[regexp -all -line {^\.control$} $d] == 1 && [regexp -all -line {^set num_threads=1$} $d] == 1} "one .control block with num_threads=1"
    expect {[regexp -all -line {^\.include } $d] == 3} "three includes: models, core, ptat"
    expect {[regexp -line {^Cfbp xp inn } $d] && [regexp -line {^Vxp xp outp } $d] && [regexp -line {^Cfbn xn inp } $d]} "Cfb from outp to the inn gate (through Vxp), from outn to the inp gate"
    expect {[regexp -line {^Vbp g2p d1p } $d] && [regexp -line {^Vbn g2n d1n } $d]} "d1 reaches g2 through the gap's series sources"
    expect {[regexp -line {^xcore vdd 0 inp inn d1p d1n g2p g2n outp outn vocm ibias core$} $d] && [regexp -line {^xptat vdd 0 ibias ptat$} $d]} "core and ptat share ibias"
    expect_error {::wuchop::corebench::deck [dict remove $p cfb]} "corebench: P has no key 'cfb'*"
    expect_error {::wuchop::corebench::deck [dict set p devices core {{XM99 nfet_01v8}}]} "*no instance XM99 in .subckt core*"
}

# The power-up's parse on synthetic runs: a copy settles when the supply current stays
# within the band of the .op's to the end (at the band passes, one step past fails); a copy whose
# last value is out never settles; a node past a rail by more than a junction's drop (the
# xhigh_po model's -4.6e9 V solution) and a start-up kick still firing at the .op count the whole
# run after the ramp.
test corebench-powerup-settling-rails-and-kick {
    set dir [::wuchop::util::run_dir test-corebench/pu-synth]
    set p [dict create supply 1.8 powerup {ramps {1e-6 1e-4} stop 1e-3 band 0.01} bias_kick {kick MS1 branch MP1 frac 0.01}]
    set idd 5e-6; set ib 5e-7
    # settle: the value at the band edge is inside, the next one past is out
    set edge [expr {$idd * 1.01}]
    while {abs($edge - $idd) > 0.01 * $idd} { set edge [::wuchop::spec::next_after $edge -1] }
    while {abs([::wuchop::spec::next_after $edge 1] - $idd) <= 0.01 * $idd} { set edge [::wuchop::spec::next_after $edge 1] }
    lassign [::wuchop::corebench::settle {0 1 2 3} [list 0 [::wuchop::spec::next_after $edge 1] $edge $idd] $idd 0.01] t ok
    expect {$ok && $t == 2} "settled from the sample at the band's edge: t $t ok $ok"
    lassign [::wuchop::corebench::settle {0 1 2 3} [list 0 $idd $idd [::wuchop::spec::next_after $edge 1]] $idd 0.01] t ok
    expect {!$ok} "a last value one step past the band never settled"
    # write DIR's files: copy 1 settles at 40 us after its 1 us ramp, copy 2 at 150 us after its 100 us ramp
    set write {{lo2} {
        upvar dir dir idd idd ib ib
        set rows "time isup_1 isup_2 ibias_1 ibias_2\n"
        foreach t {0 1e-6 2e-5 4.1e-5 1e-4 2e-4 2.5e-4 5e-4 1e-3} {
            set a [expr {$t < 4.1e-5 ? 2 * $idd : $idd}]; set b [expr {$t < 2.5e-4 ? 0.5 * $idd : $idd}]
            append rows "$t $a $b $ib $ib\n"
        }
        foreach f {pu1.txt pu2.txt} { ::wuchop::util::write_atomic $dir/$f $rows }
        ::wuchop::util::write_atomic $dir/ngspice.log "@U vdd_1 0 1.8\n@U xptat_1.vb 0 0.7\n@U vdd_2 0 1.8\n@U xptat_2.vb $lo2 0.7\n@R done 1\n"
    }}
    ::wuchop::util::fresh_dir $dir
    apply $write -0.5
    set r [::wuchop::corebench::powerup_parse $dir $p $idd $ib 1e-6]
    set per [dict get $r ctx ramps]
    expect {abs([dict get [lindex $per 0] settle_us] - 40) < 1e-6 && abs([dict get [lindex $per 1] settle_us] - 150) < 1e-6} "settle after each ramp: [lmap q $per {dict get $q settle_us}] us"
    expect {abs([dict get $r powerup] - 150) < 1e-6} "the figure is the slowest copy: [dict get $r powerup] us"
    # a junction's drop below a rail is a clamp; past it, a spurious solution
    apply $write -4.6e9
    set r [::wuchop::corebench::powerup_parse $dir $p $idd $ib 1e-6]
    set q [lindex [dict get $r ctx ramps] 1]
    expect {![dict get $q settled] && abs([dict get $r powerup] - 900) < 1e-6 && [string match "xptat_2.vb -4.6e9*" [lindex [dict get $q off_rails] 0]]} "a node at -4.6e9 V: copy 2 counts the whole 900 us after its ramp ([dict get $r powerup] us, [dict get $q off_rails])"
    expect {[dict get [lindex [dict get $r ctx ramps] 0] settled]} "copy 1's nodes are its own (xptat_1.vb is not copy 2's)"
    apply $write -0.5
    set r [::wuchop::corebench::powerup_parse $dir $p $idd $ib 0.02]
    expect {abs([dict get $r powerup] - 999) < 1e-6} "a kick at 2 % of a branch at the .op: every copy counts its whole run ([dict get $r powerup] us)"
}
