# wuchop::xcheck -- every figure `wuchop sim` reports for ota1, measured a second time by
# another analysis or method in the same run (model section, temperature, supply, load and
# ota1 netlist), and held to the main figure within a written tolerance.
#
# The second benches are plain SPICE around the ota1 subckt, without the main bench's servo:
# inp sits at vcm (AC 1), inn = vcm + Vd, and a .dc sweep of Vd finds the balance point where
# out reaches the level of the bench's own replica diode (its instance line is read from the
# bench netlist, not retyped). One ngspice process a run, in build/JOB/xcheck/RUN/, through
# ::wuchop::sim::pool. Second measurements:
#   supply_current  mean of the supply current over a short transient at DC (tran_avg)
#   offset          the .dc balance point (dc_cross); dc_gain: the .dc slope there (dc_slope)
#   ugf             gm1 into CL + Cout with the mirror's pole-zero doublet (gm3, C of the mirror
#                   node from the .op capacitance matrix), solved for |H| = 1 (hand_doublet)
#   noise_*         output noise of a .noise over |H| of a separate .ac at the same frequency
#                   (out_over_ac); and 2 Sv1 + 2 (gm3/gm1)^2 Sv3 from the single devices' own
#                   noise at the same bias (hand_formula)
#   sat_margin      |V(D) - V(S)| from node voltages minus the device's vdsat, worst device
#                   (node_vds); the worst device must be the same
#   mc              the same seed's samples again, each offset by the .dc crossing (dc_samples:
#                   mean, sigma and every sample; the draws are verified by each sample's supply
#                   current); offset_sigma against Pelgrom with the kit's own VT mismatch
#                   slopes (pelgrom); offset_mean against the tt systematic offset (tt_offset)
# The comparison (`compare`) takes the main results and the second measurements as dicts, so a
# planted error is checked without running ngspice again.
namespace eval ::wuchop::xcheck {
    # Balance search: a coarse .dc of Vd over +-span (5 Pelgrom sigmas of the MC offset; a
    # sample beyond fails loudly: no crossing), then a fine one of +-fine_span around the
    # coarse crossing (the coarse linear interpolation was off by <= 16 uV over the 40 MC
    # samples). Crossing and slope: a quadratic through three fine points around the sign
    # change (error ~ step^3 A'''/A: < 0.01 uV). Few points: in the kit's hsa mode every .dc
    # point falls back to gmin stepping (~4 ms), and the MC sweeps each of its samples.
    variable sweep {span 2.5e-3 step 0.5e-3 fine_span 60e-6 fine_step 20e-6}
    # Transient at DC for the supply current: step and length (s), by count of points.
    variable tran {step 1e-9 stop 1e-6}
    # The single devices whose own noise enters the hand formula, and the quantities echoed
    # from every ota1 device at the balance point (the 16 intrinsic charge derivatives, the
    # overlap and junction capacitances).
    variable noise_roles {M1 M3}
    variable devparams {id gm gds vds vdsat cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb cbg cbd cbs cbb cgso cgdo cgbo capbd capbs}
    # Newton tolerances: the main benches' .op runs at ::wuchop::sim::op_tol, so a main .op node
    # voltage V is converged to about reltol |V| + vntol; the second benches run tighter still
    # (own), so their own numerical error is negligible in every tolerance below.
    variable newton $::wuchop::sim::op_tol
    variable own    {reltol 1e-6 vntol 1e-9}
    # Tolerances: name -> {kind value reason}. kind rel: |main - second| <= value * |second|;
    # abs: |main - second| <= value (in the figure's unit). A value may be an expression of the
    # run's context (`corner_second`, `mc_second`): servo_uV, the servo's residual at the input
    # vcm/(k r A); newton_uV, the main .op's convergence at the input (reltol vout + vntol)/A;
    # reltol, vntol, supply; n, the MC samples; sigma_pel_uV, Pelgrom's sigma.
    variable tol {
        supply_tran {rel {2 * $reltol}
            "a transient at DC stays on its .op; the main .op's supply current converges to reltol (1e-3), doubled; the servo's output shift moves the tail current by CLM < 1e-5"}
        gain_dc {abs 0.05
            ".ac at 0.1 Hz vs the .dc slope: the ~4 kHz pole costs 3e-10 dB, inn vs inp drive differ by Acm/Ad ~ 1e-5, the servo shift and the .op's convergence (< 1 mV at out) move gds < 0.3 %: 0.03 dB"}
        ugf_hand {rel 0.05
            "neglected: cdg of M1 and M4 (omega cdg/gm ~ 0.16, in quadrature on the mirror half: ~1.3 % each), the tail node (cancels with an ideal mirror: ~1 %), C between xl and out: < 5 %"}
        noise_ac {rel 0.01
            "the same small-signal network at the .dc balance instead of the servo's (0.2 mV at out, .op within 1 mV): gm and the noise bias change < 0.1 %"}
        noise_hand {rel 0.02
            "neglected: tail and bias noise (common mode: reaches out through gds/gm3 ~ 0.5 %), gds in the mirror (~0.5 %), gm1 vs gm2 and gm3 vs gm4 (< 0.1 %), the mirror pole (> 1 MHz)"}
        offset_dc {abs {$servo_uV + $newton_uV + 0.05}
            "the servo holds out above the replica by vcm/(k r) (servo_uV at the input); the main .op's out is converged to reltol vout + vntol (newton_uV); the fine grid's interpolation < 0.05 uV"}
        sat_nodes {abs {1e3 * ($reltol * $supply + $vntol) + 0.3}
            "the same .op quantities: the main .op's node voltages converge to reltol V + vntol (<= 1.8 mV at 1.8 V); the servo's 0.2 mV output shift moves VDS of M2, M4 and the tail by < 0.3 mV"}
        draws {rel 1e-4
            "the same draws give the same supply current up to the servo shift and the .op's convergence (< 1e-5); other draws differ by the MB/MT mirror's mismatch (sigma ~ 3 %)"}
        sigma_pelgrom {rel {3.0 / sqrt(2.0 * ($n - 1)) + 0.05}
            "a sample sigma of n normal draws spreads by 1/sqrt(2(n-1)) (11 % at n = 40): 3 of those, plus 5 % for the formula's first-order gm3/gm1 weighting"}
        mean_tt {abs {3.0 * $sigma_pel_uV / sqrt($n)}
            "the mean of n draws scatters by sigma/sqrt(n) around the systematic offset (tt_mm without draws is tt): 3 of those, sigma from Pelgrom"}
    }
    # figure -> its second measurements: {method tolerance ...}. A spec row whose figure is
    # not here (or has no value in a run it names) fails the check.
    variable methods {
        supply_current {tran_avg supply_tran}
        dc_gain        {dc_slope gain_dc}
        ugf            {hand_doublet ugf_hand}
        noise_10       {out_over_ac noise_ac hand_formula noise_hand}
        noise_1k       {out_over_ac noise_ac hand_formula noise_hand}
        noise_10k      {out_over_ac noise_ac hand_formula noise_hand}
        offset         {dc_cross offset_dc}
        offset_mean    {dc_samples offset_dc tt_offset mean_tt}
        offset_sigma   {dc_samples offset_dc pelgrom sigma_pelgrom}
        sat_margin     {node_vds sat_nodes}
    }
}

# ---------------------------------------------------------------------------- netlists

# joined TEXT -- TEXT without comments (* lines; ; and $ to the end of a line), continuation
# lines joined to their line (a kit model line continues after comment lines).
proc ::wuchop::xcheck::joined {text} {
    regsub -all -line {\s[;$].*$} $text "" text
    regsub -all {\n[ \t]*\*[^\n]*} "\n$text" "" text
    regsub -all {\n\+} $text " " text
    return [string range $text 1 end]
}

# instances NETLIST -- the kit MOS instances inside .subckt ota1 of NETLIST: a list of dicts
# {name d g s b model rest} (rest: the line after the model, parameters as written).
proc ::wuchop::xcheck::instances {netlist} {
    set in 0; set out {}
    foreach line [split [joined [::wuchop::util::read_file $netlist]] \n] {
        set l [string trim $line]
        if {[regexp -nocase {^\.subckt\s+ota1\s} $l]} { set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $l]} break
        if {[regexp {^([XxMm]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)(\s.*)?$} $l -> name d g s b model rest]} {
            lappend out [dict create name $name d $d g $g s $s b $b model $model rest $rest]
        }
    }
    if {![llength $out]} { ::wuchop::util::die "$netlist: no nfet_01v8/pfet_01v8 instance inside .subckt ota1" XCHECK }
    return $out
}

# roles CFG INSTS NETLIST -- dict instance name -> {role R swapped 0|1}: each instance matched to
# its device of ::wuchop::xschem::ota1_devices by kind, gate, bulk and the {drain source} pair
# (an extracted finger may have drain and source swapped). Error on an instance of no role.
proc ::wuchop::xcheck::roles {cfg insts netlist} {
    set out [dict create]
    foreach i $insts {
        set kind [expr {[string match *nfet* [dict get $i model]] ? "nfet" : "pfet"}]
        set hit ""
        foreach {role k nets props} [::wuchop::xschem::ota1_devices $cfg] {
            if {$k ne $kind || [dict get $nets G] ne [dict get $i g] || [dict get $nets B] ne [dict get $i b]} continue
            set ds [list [dict get $nets D] [dict get $nets S]]
            if {[dict get $i d] eq [lindex $ds 0] && [dict get $i s] eq [lindex $ds 1]} { set hit [list role $role swapped 0]; break }
            if {[dict get $i s] eq [lindex $ds 0] && [dict get $i d] eq [lindex $ds 1]} { set hit [list role $role swapped 1]; break }
        }
        if {$hit eq ""} {
            ::wuchop::util::die "$netlist: instance [dict get $i name] ([dict get $i d] [dict get $i g] [dict get $i s] [dict get $i b]) is no device of ota1; expected one of ota1_devices" XCHECK
        }
        dict set out [dict get $i name] $hit
    }
    return $out
}

# node NET -- the ngspice name of ota1 net NET in the decks: a pin is the bench net of the same
# name, an inner net is x1.NET.
proc ::wuchop::xcheck::node {net} {
    return [expr {$net in [dict keys [::wuchop::xschem::ota1_pins]] ? $net : "x1.$net"}]
}

# devref INST KIND PARAM -- the ngspice reference of PARAM of ota1 instance INST.
proc ::wuchop::xcheck::devref {inst model param} {
    return "@m.x1.[string tolower $inst].m$model\[$param\]"
}

# replica BODY -- the instance line of the bench's replica diode (drain and gate at tgt) from
# the bench netlist body: the level the main servo holds out at.
proc ::wuchop::xcheck::replica {body} {
    foreach line [split [joined [::wuchop::util::read_file $body]] \n] {
        if {[regexp -nocase {^x\S*\s+tgt\s+tgt\s+0\s+0\s+sky130_fd_pr__nfet_01v8\s} $line]} { return $line }
    }
    ::wuchop::util::die "$body: no replica diode line (X... tgt tgt 0 0 sky130_fd_pr__nfet_01v8); the bench changed?" XCHECK
}

# ---------------------------------------------------------------------------- decks

# bench CFG TITLE MODELS OTA REPLICA TEMP TESTS -- the circuit of a second bench (no servo).
# TESTS: list of {role instances} whose single-device copies are biased by sources (set after
# the balance .op) for their own noise.
proc ::wuchop::xcheck::bench {cfg title models ota replica temp tests} {
    variable own
    set f ::wuchop::sim::fmt
    set vcm [$f [dict get $cfg vcm]]
    set t "* $title (written by wuchop xcheck)\n.include $models\n.include $ota\n.temp $temp\n"
    append t ".options reltol=[dict get $own reltol] vntol=[dict get $own vntol]\n"
    append t "x1 vdd vss inp inn out ibias ota1\n"
    append t "Vdd vdd 0 DC [$f [dict get $cfg supply]]\nVss vss 0 0\nIb ibias 0 [$f [dict get $cfg ibias]]\n"
    append t "Vinp inp 0 DC $vcm AC 1\nVcm cmn 0 DC $vcm\nVd inn cmn DC 0\n"
    append t "CL out 0 [$f [dict get $cfg bench.cl]]\n"
    append t "Irep 0 tgt [$f [::wuchop::sim::branch_current $cfg]]\n$replica\n"
    foreach {role insts} $tests {
        set p t[string tolower $role]
        append t "* $role alone, biased at its ota1 operating point (set after the balance .op)\n"
        append t "V${p}g ${p}g 0 DC 0 AC 1\nV${p}s ${p}s 0 DC 0\nV${p}b ${p}b 0 DC 0\nV${p}d ${p}dd 0 DC 0\n"
        append t "V${p}m ${p}d ${p}dd 0\nH${p} ${p}o 0 V${p}m 1\n"
        foreach i $insts {
            lassign [expr {[dict get $i swapped] ? {s d} : {d s}}] dn sn
            append t "X${p}_[dict get $i name] ${p}$dn ${p}g ${p}$sn ${p}b [dict get $i model][dict get $i rest]\n"
        }
    }
    return $t
}

# balance TAG -- control lines: the coarse and fine .dc of Vd, the coarse crossing by meas (a
# failed meas leaves vx at 1 V: the fine sweep then finds no crossing, reported by the parser),
# and every fine point echoed as `@S TAG k vd out-tgt isup tgt`; vxf is the fine meas crossing.
proc ::wuchop::xcheck::balance {tag} {
    variable sweep
    dict with sweep {}
    set c "dc Vd [expr {-$span}] $span $step\nlet d = v(out) - v(tgt)\nlet vx = 1\nmeas dc vx when d=0\n"
    append c "let lo = vx - $fine_span\nlet hi = vx + $fine_span\ndc Vd \$&lo \$&hi $fine_step\n"
    append c "let d = v(out) - v(tgt)\nlet vos = v(inn) - v(inp)\nlet isup = -i(Vdd)\nlet vxf = 1\nmeas dc vxf when d=0\n"
    append c "let n = length(d)\nlet k = 0\nwhile k < n\n  let a = vos\[k\]\n  let b = d\[k\]\n  let c = isup\[k\]\n  let e = v(tgt)\[k\]\n"
    append c "  echo \"@S $tag \$&k \$&a \$&b \$&c \$&e\"\n  let k = k + 1\nend\n"
    return $c
}

# freqs ROWS -- dict noise figure -> its frequency (Hz), read from the figure names of the spec
# rows (noise_10, noise_1k, noise_10k: the number and an optional k).
proc ::wuchop::xcheck::freqs {rows} {
    set out [dict create]
    foreach {name r} $rows {
        set fig [dict get $r figure]
        if {[regexp {^noise_(\d+(?:\.\d+)?)(k?)$} $fig -> n k]} {
            dict set out $fig [expr {$n * ($k eq "k" ? 1e3 : 1.0)}]
        }
    }
    return $out
}

# corner_control CFG INSTS TESTS FREQS -- control script of a corner run (tt ss ff post): balance;
# .op there (supply, node voltages, every device's quantities); the single devices biased at
# their roles' node voltages; transient at DC; per frequency an .ac, the .noise of out and each
# single device's own gate-referred noise.
proc ::wuchop::xcheck::corner_control {cfg insts tests freqs} {
    variable tran; variable devparams
    set c ".control\nset num_threads=1\nset noaskquit\n[balance 0]"
    append c "alter Vd dc = \$&vxf\nop\nlet isup = -i(Vdd)\necho \"@R supply_op_A \$&isup\"\n"
    set nets {}
    foreach {role k n p} [::wuchop::xschem::ota1_devices $cfg] { lappend nets {*}[dict values $n] }
    foreach net [lsort -unique [concat $nets out tgt]] {
        set v [expr {$net eq "tgt" ? "tgt" : [node $net]}]
        append c "echo \"@V $net \$&v($v)\"\n"
    }
    foreach i $insts {
        foreach p $devparams {
            append c "echo \"@D [dict get $i name] $p \$&[devref [dict get $i name] [dict get $i model] $p]\"\n"
        }
    }
    foreach {role tinsts} $tests {
        set pre t[string tolower $role]
        set nets [dict get [device $cfg $role] nets]
        foreach {pin src} {G g S s B b D d} {
            append c "let vb = v([node [dict get $nets $pin]])\nalter V$pre$src dc = \$&vb\n"
        }
    }
    append c "tran [dict get $tran step] [dict get $tran stop]\n"
    append c "meas tran iavg avg i(Vdd) from=0 to=[dict get $tran stop]\nlet iavg = -iavg\necho \"@R supply_tran_A \$&iavg\"\n"
    dict for {fig f} $freqs {
        append c "ac lin 1 $f $f\nlet h = vm(out)\nlet ff = frequency\necho \"@A $fig \$&ff \$&h\"\n"
        append c "noise v(out) Vinp lin 1 $f $f\nlet on = onoise_spectrum\nlet ff = frequency\necho \"@N $fig out \$&ff \$&on\"\n"
        foreach {role tinsts} $tests {
            set pre t[string tolower $role]
            append c "noise v(${pre}o) V${pre}g lin 1 $f $f\nlet in = inoise_spectrum\nlet ff = frequency\necho \"@N $fig $role \$&ff \$&in\"\n"
        }
    }
    # the single devices' currents at their bias (checked against their roles' currents)
    append c "op\n"
    foreach {role tinsts} $tests {
        set pre t[string tolower $role]
        append c "let it = i(V${pre}m)\necho \"@T $role \$&it\"\n"
    }
    append c "echo \"@R done 1\"\n.endc\n.end\n"
    return $c
}

# device CFG ROLE -- dict kind nets props of ROLE in ota1_devices.
proc ::wuchop::xcheck::device {cfg role} {
    foreach {r k n p} [::wuchop::xschem::ota1_devices $cfg] {
        if {$r eq $role} { return [dict create kind $k nets $n props $p] }
    }
    ::wuchop::util::die "ota1 has no device $role (ota1_devices)" XCHECK
}

# mc_control CIRCUIT RUNS SEED -- the main MC's sampling (setseed, source, mc_source) with the
# balance search on each sample.
proc ::wuchop::xcheck::mc_control {circuit runs seed} {
    # the sample's index in s (`balance` loops over its sweep in k)
    return [::wuchop::sim::mc_deck "ota1 cross-check of the mismatch MC" $circuit $runs $seed s [balance {$&s}]]
}

# ---------------------------------------------------------------------------- parsing

# parse_log LOG -- dict of what a second bench echoed: R (key value), V (net volts), D (inst
# param value), S (tag -> list of {vd d isup tgt}), A and N (noise/ac lines), T (role current).
proc ::wuchop::xcheck::parse_log {log} {
    set o [dict create R {} V {} D {} S {} A {} N {} T {}]
    foreach line [split [::wuchop::util::read_file $log] \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            @R { if {[llength $w] == 3} { dict set o R [lindex $w 1] [lindex $w 2] } }
            @V { if {[llength $w] == 3} { dict set o V [lindex $w 1] [lindex $w 2] } }
            @D { if {[llength $w] == 4} { dict set o D [lindex $w 1] [lindex $w 2] [lindex $w 3] } }
            @S {
                if {[llength $w] == 7} {
                    set tag [lindex $w 1]
                    set pts [expr {[dict exists $o S $tag] ? [dict get $o S $tag] : {}}]
                    dict set o S $tag [lappend pts [lrange $w 3 6]]
                }
            }
            @A { if {[llength $w] == 4} { dict set o A [lindex $w 1] [lrange $w 2 3] } }
            @N { if {[llength $w] == 5} { dict set o N [lindex $w 1] [lindex $w 2] [lrange $w 3 4] } }
            @T { if {[llength $w] == 3} { dict set o T [lindex $w 1] [lindex $w 2] } }
        }
    }
    if {![dict exists $o R done]} {
        set tail [lrange [split [string trim [::wuchop::util::read_file $log]] \n] end-5 end]
        ::wuchop::util::die "$log: ngspice did not finish the cross-check; last lines:\n  [join $tail "\n  "]" XCHECK
    }
    return $o
}

# num WHERE V -- V as a number, or an error naming WHERE.
proc ::wuchop::xcheck::num {where v} {
    if {![string is double -strict $v]} { ::wuchop::util::die "$where: '$v' is not a number" XCHECK }
    return $v
}

# crossing POINTS WHERE -- {vos slope isup} at the balance point from the fine sweep POINTS
# ({vd d isup tgt}, d = out - tgt): a quadratic through three points around the sign change, its
# root (Newton from the linear interpolation) and its slope there; isup linear.
proc ::wuchop::xcheck::crossing {pts where} {
    set pts [lsort -real -index 0 [lmap p $pts {lmap x $p {num $where $x}}]]
    set n [llength $pts]
    set i -1
    for {set k 0} {$k < $n - 1} {incr k} {
        set a [lindex $pts $k 1]; set b [lindex $pts [expr {$k + 1}] 1]
        if {$a == 0 || $a * $b < 0} { set i $k; break }
    }
    if {$i < 0 || $n < 3} {
        ::wuchop::util::die "$where: out does not cross the replica level in the fine sweep ([llength $pts] points); the coarse sweep (+-[dict get $::wuchop::xcheck::sweep span] V) found no balance" XCHECK
    }
    set j [expr {min(max($i - 1 + ($i == 0), 0), $n - 3)}]
    lassign [lindex $pts $j] x0 y0; lassign [lindex $pts $j+1] x1 y1; lassign [lindex $pts $j+2] x2 y2
    # Newton form: p(x) = y0 + c1 (x - x0) + c2 (x - x0)(x - x1)
    set c1 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set c2 [expr {(($y2 - $y1) / ($x2 - $x1) - $c1) / ($x2 - $x0)}]
    lassign [lindex $pts $i] xa ya; lassign [lindex $pts $i+1] xb yb
    set x [expr {$ya == $yb ? $xa : $xa - $ya * ($xb - $xa) / ($yb - $ya)}]
    for {set it 0} {$it < 20} {incr it} {
        set p [expr {$y0 + $c1 * ($x - $x0) + $c2 * ($x - $x0) * ($x - $x1)}]
        set dp [expr {$c1 + $c2 * (2 * $x - $x0 - $x1)}]
        set x [expr {$x - $p / $dp}]
    }
    set slope [expr {$c1 + $c2 * (2 * $x - $x0 - $x1)}]
    lassign [lindex $pts $i] - - ia; lassign [lindex $pts $i+1] - - ib
    set isup [expr {$xb == $xa ? $ia : $ia + ($ib - $ia) * ($x - $xa) / ($xb - $xa)}]
    return [list $x $slope $isup]
}

# ---------------------------------------------------------------------------- hand models

# node_cap DEVS INSTS NET -- the capacitance (F) at ota1 net NET from the devices' .op values
# with every other net held: per instance, the intrinsic charge derivatives C_ij of its
# terminals i, j on NET, plus the overlap and junction capacitances from a terminal on NET to
# one off it. BSIM4 reports a reverse-mode device (its reported vds < 0: an extracted finger
# with drain and source swapped) with the intrinsic and overlap terms in its own drain/source
# order, the junction terms (capbd, capbs) in the netlist's: d and s are swapped for the former.
proc ::wuchop::xcheck::node_cap {devs insts net} {
    set c 0.0
    foreach i $insts {
        set name [dict get $i name]
        set on [lmap t {g d s b} {expr {[dict get $i $t] eq $net ? $t : [continue]}}]
        if {![llength $on]} continue
        set q [dict get $devs $name]
        set mode [expr {[dict get $q vds] < 0 ? [string map {d s s d} $on] : $on}]
        foreach a $mode { foreach b $mode { set c [expr {$c + [dict get $q c$a$b]}] } }
        foreach {a b p} {g s cgso g d cgdo g b cgbo} {
            if {($a in $mode) != ($b in $mode)} { set c [expr {$c + [dict get $q $p]}] }
        }
        foreach {a b p} {b d capbd b s capbs} {
            if {($a in $on) != ($b in $on)} { set c [expr {$c + [dict get $q $p]}] }
        }
    }
    return $c
}

# role_sum DEVS ROLES ROLE PARAM -- PARAM summed over the instances of ROLE.
proc ::wuchop::xcheck::role_sum {devs roles role param} {
    set s 0.0
    dict for {name r} $roles {
        if {[dict get $r role] eq $role} { set s [expr {$s + abs([dict get $devs $name $param])}] }
    }
    return $s
}

# ugf_doublet GM1 GM3 GOUT CM COUT -- the frequency (Hz) where
#   |H| = gm1 |1 + s/(2 wm)| / (|1 + s/wm| |gout + s Cout|) = 1,  wm = gm3/Cm
# (the mirror path's pole wm and the zero at 2 wm); |H| falls monotonically: bisection on log f.
proc ::wuchop::xcheck::ugf_doublet {gm1 gm3 gout cm cout} {
    set h {{gm1 gm3 gout cm cout f} {
        set w [expr {2 * acos(-1) * $f}]; set wm [expr {$gm3 / $cm}]
        expr {$gm1 * sqrt(1 + ($w / (2 * $wm))**2) / (sqrt(1 + ($w / $wm)**2) * sqrt($gout**2 + ($w * $cout)**2))}
    }}
    set lo 1.0; set hi 1e12
    if {[apply $h $gm1 $gm3 $gout $cm $cout $lo] < 1} { return 0.0 }
    for {set k 0} {$k < 100} {incr k} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[apply $h $gm1 $gm3 $gout $cm $cout $mid] > 1} { set lo $mid } else { set hi $mid }
    }
    return [expr {sqrt($lo * $hi)}]
}

# ---------------------------------------------------------------------------- kit mismatch

# kit_files SECTIONFILE -- the section file and every file it includes (recursively).
proc ::wuchop::xcheck::kit_files {path {seen {}}} {
    lappend seen $path
    foreach line [split [::wuchop::util::read_file $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> f]} {
            if {[file pathtype $f] ne "absolute"} { set f [file join [file dirname $path] $f] }
            if {$f ni $seen} { set seen [kit_files $f $seen] }
        }
    }
    return $seen
}

# assignments TEXT -- dict name -> value text of the `name = value` pairs in TEXT (values {..},
# '..' or a word).
proc ::wuchop::xcheck::assignments {text} {
    set out [dict create]
    foreach {- k v} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*(\{[^\}]*\}|'[^']*'|[^\s=]+)} $text] {
        dict set out $k [string trim $v "{}'"]
    }
    return $out
}

# kit_model SECTIONFILE KIND -- dict globals (the top-level .params of the section and the files
# it includes), params (the .param lines of .subckt sky130_fd_pr__KIND_01v8) and inst (the
# parameters of its M line), as written in the kit; keys in lower case. Read once a section.
proc ::wuchop::xcheck::kit_model {section kind} {
    variable _kit
    if {![info exists _kit] || ![dict exists $_kit $section]} {
        set globals [dict create]; set cells [dict create]
        foreach f [kit_files $section] {
            set in ""
            foreach line [split [joined [::wuchop::util::read_file $f]] \n] {
                set l [string trim $line]
                if {[regexp -nocase {^\.subckt\s+(sky130_fd_pr__[np]fet_01v8)\s} $l -> c]} { set in $c; continue }
                if {[regexp -nocase {^\.subckt\s} $l]} { set in -; continue }
                if {[regexp -nocase {^\.ends} $l]} { set in ""; continue }
                if {$in eq "" && [regexp -nocase {^\.param\s(.*)$} $l -> rest]} {
                    set globals [dict merge $globals [assignments $rest]]
                } elseif {$in ni {"" -} && [regexp -nocase {^\.param\s(.*)$} $l -> rest]} {
                    dict set cells $in params [dict merge [::wuchop::util::dget [::wuchop::util::dget $cells $in {}] params {}] [assignments $rest]]
                } elseif {$in ni {"" -} && [regexp -nocase "^m$in\\s" $l]} {
                    dict set cells $in inst [assignments $l]
                }
            }
        }
        dict set _kit $section [dict create globals $globals cells $cells]
    }
    set cell sky130_fd_pr__${kind}_01v8
    set k [dict get $_kit $section]
    if {![dict exists $k cells $cell inst]} { ::wuchop::util::die "$section: no .subckt $cell with its M line in the kit's model files" XCHECK }
    return [dict create globals [dict get $k globals] params [::wuchop::util::dget [dict get $k cells $cell] params {}] inst [dict get $k cells $cell inst]]
}

# kit_eval EXPR SCOPE G -- the value of kit expression EXPR; identifiers are looked up (lower
# case) in the dict SCOPE and evaluated in turn; AGAUSS(...) is G.
proc ::wuchop::xcheck::kit_eval {e scope g {depth 0}} {
    if {$depth > 20} { ::wuchop::util::die "kit expression nested too deep: $e" XCHECK }
    regsub -all -nocase {agauss\([^()]*\)} $e "($g)" e
    set out ""
    foreach tok [regexp -all -inline {(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[A-Za-z_]\w*|\s+|.} $e] {
        if {[regexp {^[A-Za-z_]} $tok] && [string tolower $tok] ni {sqrt exp log abs max min pow}} {
            set key [string tolower $tok]
            if {![dict exists $scope $key]} { ::wuchop::util::die "kit expression '$e': parameter '$tok' is not defined in the kit's model files" XCHECK }
            append out "([kit_eval [dict get $scope $key] $scope $g [expr {$depth + 1}]])"
        } elseif {[string is double -strict $tok]} {
            append out [expr {double($tok)}]
        } else {
            append out [string tolower $tok]
        }
    }
    if {[catch {expr $out} v]} { ::wuchop::util::die "kit expression '$e' does not evaluate: $v" XCHECK }
    return $v
}

# lower D -- dict D with its keys in lower case.
proc ::wuchop::xcheck::lower {d} {
    set o [dict create]
    dict for {k v} $d { dict set o [string tolower $k] $v }
    return $o
}

# vt_sigma SECTION KIND W L MULT -- the sigma (V) of one device's VT under the kit's mismatch:
# d(delvto)/d(AGAUSS) of .subckt sky130_fd_pr__KIND_01v8 at W L MULT (the instance's values,
# um), with the parameters of SECTION's files (a _mm section sets MC_MM_SWITCH, mismatch_factor).
proc ::wuchop::xcheck::vt_sigma {section kind w l mult} {
    set m [kit_model $section $kind]
    set inst [lower [dict get $m inst]]
    if {![dict exists $inst delvto]} { ::wuchop::util::die "$section: sky130_fd_pr__${kind}_01v8 has no delvto (its mismatch term)" XCHECK }
    set scope [dict merge [lower [dict get $m globals]] [lower [dict get $m params]] [dict create w $w l $l mult $mult]]
    set e [dict get $inst delvto]
    return [expr {abs([kit_eval $e $scope 1.0] - [kit_eval $e $scope 0.0])}]
}

# ---------------------------------------------------------------------------- second measurements

# residuals CFG SLOPES -- the context the tolerances name, for balance points SLOPES (a list of
# {slope tgt}), the largest over them: servo_uV (the main servo's residual at the input,
# vcm/(k r A)), newton_uV (the main .op's convergence of out at the input, (reltol tgt +
# vntol)/A), reltol vntol (::wuchop::xcheck::newton), supply.
proc ::wuchop::xcheck::residuals {cfg slopes} {
    variable newton
    set servo $::wuchop::sim::servo
    set sv 0.0; set nw 0.0
    foreach p $slopes {
        lassign $p sl tgt
        set a [expr {abs([num slope $sl])}]
        set sv [expr {max($sv, abs([dict get $cfg vcm]) / ([dict get $servo k] * [dict get $servo r] * $a) * 1e6)}]
        set nw [expr {max($nw, ([dict get $newton reltol] * abs([num tgt $tgt]) + [dict get $newton vntol]) / $a * 1e6)}]
    }
    return [dict create servo_uV $sv newton_uV $nw reltol [dict get $newton reltol] vntol [dict get $newton vntol] supply [dict get $cfg supply]]
}

# corner_second CFG LOG INSTS ROLES FREQS NETLIST -- the second measurements of a corner run:
# dict figure -> method -> value (spec units), and ctx (values the tolerances and the report use).
proc ::wuchop::xcheck::corner_second {cfg log insts roles freqs netlist} {
    variable noise_roles
    set o [parse_log $log]
    if {![dict exists $o S 0]} { ::wuchop::util::die "$log: no balance sweep points" XCHECK }
    lassign [crossing [dict get $o S 0] $log] vos slope isup
    set s [dict create]
    set devs [dict get $o D]
    foreach i $insts {
        foreach p $::wuchop::xcheck::devparams {
            if {![dict exists $devs [dict get $i name] $p]} { ::wuchop::util::die "$log: no $p of [dict get $i name]" XCHECK }
            num "$log: [dict get $i name] $p" [dict get $devs [dict get $i name] $p]
        }
    }
    dict set s supply_current tran_avg [expr {[num $log [dict get $o R supply_tran_A]] * 1e6}]
    dict set s offset dc_cross [expr {$vos * 1e6}]
    # dB of the .dc slope; the slope must be negative (out falls as inn rises)
    dict set s dc_gain dc_slope [expr {20 * log10(abs($slope))}]
    # UGF: gm1 into CL + C(out), the mirror doublet gm3 / C(xl); parasitic C from the netlist
    set pex [::wuchop::layout::net_caps $netlist]
    set cm [expr {[node_cap $devs $insts xl] + [::wuchop::util::dget $pex xl 0.0]}]
    set cout [expr {[dict get $cfg bench.cl] + [node_cap $devs $insts out] + [::wuchop::util::dget $pex out 0.0]}]
    set gm1 [role_sum $devs $roles M1 gm]; set gm3 [role_sum $devs $roles M3 gm]
    set gout [expr {[role_sum $devs $roles M2 gds] + [role_sum $devs $roles M4 gds]}]
    dict set s ugf hand_doublet [expr {[ugf_doublet $gm1 $gm3 $gout $cm $cout] / 1e6}]
    # noise at each frequency: out / |H|, and the hand formula from the single devices
    dict for {fig f} $freqs {
        foreach k [list "A $fig" "N $fig out" "N $fig M1" "N $fig M3"] {
            if {![dict exists $o {*}$k]} { ::wuchop::util::die "$log: no [lrange $k 1 end] line at $f Hz" XCHECK }
        }
        lassign [dict get $o A $fig] fa h
        lassign [dict get $o N $fig out] fn on
        foreach {what got} [list ac $fa noise $fn] {
            if {abs([num $log $got] / $f - 1) > 1e-6} { ::wuchop::util::die "$log: $what point of $fig at $got Hz, expected $f Hz" XCHECK }
        }
        dict set s $fig out_over_ac [expr {[num $log $on] / [num $log $h] * 1e9}]
        set sv1 [expr {[num $log [lindex [dict get $o N $fig M1] 1]] ** 2}]
        set sv3 [expr {[num $log [lindex [dict get $o N $fig M3] 1]] ** 2}]
        dict set s $fig hand_formula [expr {sqrt(2 * $sv1 + 2 * ($gm3 / $gm1) ** 2 * $sv3) * 1e9}]
    }
    # saturation margin from node voltages, worst device (the main's device list)
    set v [dict get $o V]
    set byname [dict create]
    foreach i $insts { dict set byname [dict get $i name] $i }
    set worst ""; set margins [dict create]
    foreach {dev kind} $::wuchop::sim::devices {
        dict for {name r} $roles {
            if {[dict get $r role] ne $dev} continue
            set i [dict get $byname $name]
            set vds [expr {abs([num $log [dict get $v [dict get $i d]]] - [num $log [dict get $v [dict get $i s]]])}]
            set m [expr {($vds - abs([dict get $devs $name vdsat])) * 1e3}]
            if {![dict exists $margins $dev] || $m < [dict get $margins $dev]} { dict set margins $dev $m }
        }
        if {![dict exists $margins $dev]} { ::wuchop::util::die "$log: no instance of $dev in the netlist" XCHECK }
        if {$worst eq "" || [dict get $margins $dev] < [dict get $margins $worst]} { set worst $dev }
    }
    dict set s sat_margin node_vds [dict get $margins $worst]
    # the single devices must sit at their roles' currents (else their noise is not the role's)
    set bias {}
    foreach role $noise_roles {
        if {![dict exists $o T $role]} { ::wuchop::util::die "$log: no current of the single $role" XCHECK }
        set it [num $log [dict get $o T $role]]
        set id [role_sum $devs $roles $role id]
        set e [expr {abs($it) / $id - 1}]
        if {abs($e) > 1e-3} {
            ::wuchop::util::die "$log: the single $role carries [format %.4g $it] A, its role in ota1 [format %.4g $id] A; expected the same bias (within 0.1 %)" XCHECK
        }
        lappend bias $role $e
    }
    set ctx [dict merge [residuals $cfg [list [list $slope [dict get $v tgt]]]] [dict create gain [expr {abs($slope)}] slope $slope vos_uV [expr {$vos * 1e6}] \
        supply_op_uA [expr {[num $log [dict get $o R supply_op_A]] * 1e6}] isup_balance_uA [expr {$isup * 1e6}] \
        gm1 $gm1 gm3 $gm3 gout $gout cm $cm cout $cout worst_device $worst margins $margins bias_error $bias \
        tgt [dict get $v tgt] vout [dict get $v out]]]
    return [dict create figures $s ctx $ctx]
}

# mc_second CFG LOG RUNS SECTION NETLIST INSTS ROLES TT -- the MC run's second measurements:
# each sample's offset and supply current by the .dc crossing, their mean and sigma; Pelgrom's
# sigma with the kit's VT slopes at the configured sizes and gm3/gm1 of TT (the main tt .op).
proc ::wuchop::xcheck::mc_second {cfg log runs section insts roles tt} {
    set o [parse_log $log]
    set vos {}; set isup {}; set slopes {}
    for {set k 0} {$k < $runs} {incr k} {
        if {![dict exists $o S $k]} { ::wuchop::util::die "$log: sample $k has no balance sweep ($runs expected)" XCHECK }
        lassign [crossing [dict get $o S $k] "$log sample $k"] x sl i
        lappend vos [expr {$x * 1e6}]; lappend isup [expr {$i * 1e6}]
        lappend slopes [list $sl [lindex [dict get $o S $k] 0 3]]
    }
    set n [llength $vos]
    lassign [::wuchop::util::mean_sigma $vos] mean sigma
    # Pelgrom: sqrt(2) sqrt(sigma_VT(pair)^2 + (gm3/gm1)^2 sigma_VT(load)^2)
    set sig [dict create]
    foreach role {M1 M3} {
        set name [lindex [dict keys [dict filter $roles script {k r} {expr {[dict get $r role] eq $role}}]] 0]
        set i [lindex [lmap x $insts {expr {[dict get $x name] eq $name ? $x : [continue]}}] 0]
        set p [lower [assignments [dict get $i rest]]]
        foreach k {w l} {
            if {![dict exists $p $k]} { ::wuchop::util::die "[dict get $i name]: no $k= on its line in the MC netlist" XCHECK }
        }
        dict set sig $role [vt_sigma $section [dict get [device $cfg $role] kind] [dict get $p w] [dict get $p l] [::wuchop::util::dget $p mult 1]]
    }
    set ratio ""
    if {[dict exists $tt op M1 gm] && [dict exists $tt op M3 gm]} {
        set ratio [expr {[dict get $tt op M3 gm] / [dict get $tt op M1 gm]}]
    }
    set s [dict create]
    dict set s offset_mean dc_samples $mean
    dict set s offset_sigma dc_samples $sigma
    set pel ""
    if {$ratio ne ""} {
        set pel [expr {sqrt(2) * sqrt([dict get $sig M1] ** 2 + ($ratio * [dict get $sig M3]) ** 2) * 1e6}]
        dict set s offset_sigma pelgrom $pel
    }
    if {[dict exists $tt figures offset]} { dict set s offset_mean tt_offset [dict get $tt figures offset] }
    set ctx [dict merge [residuals $cfg $slopes] [dict create n $n samples_uV $vos samples_isup_uA $isup \
        sigma_vt_V $sig gm3_over_gm1 $ratio sigma_pel_uV $pel]]
    return [dict create figures $s ctx $ctx]
}

# ---------------------------------------------------------------------------- comparison

# tolerance NAME CTX -- dict kind value why of tolerance NAME evaluated in the run context CTX
# (value "" when CTX lacks what it needs).
proc ::wuchop::xcheck::tolerance {name ctx {tols ""}} {
    variable tol
    if {$tols eq ""} { set tols $tol }
    if {![dict exists $tols $name]} { ::wuchop::util::die "no tolerance named $name (::wuchop::xcheck::tol, or the cell's own)" XCHECK }
    lassign [dict get $tols $name] kind e why
    set v [apply {{ctx e} {
        dict with ctx {}
        if {[catch {expr $e} v]} { return "" }
        return $v
    }} $ctx $e]
    return [dict create kind $kind value $v why $why]
}

# pair FIG RUN METHOD TOLNAME MAIN SECOND CTX UNIT ?PROBLEM? -- one comparison line: dict figure
# run method main second unit diff (main - second) tol kind limit status note. status pass
# when |diff| <= limit and there is no PROBLEM (a failure the numbers alone do not show).
proc ::wuchop::xcheck::pair {fig run method tolname main second ctx unit {problem ""} {tols ""}} {
    set t [tolerance $tolname $ctx $tols]
    set l [dict create figure $fig run $run method $method main $main second $second unit $unit \
        tol [dict get $t value] kind [dict get $t kind] diff "" limit "" status FAIL note $problem]
    if {![string is double -strict $main] || ![string is double -strict $second] || [dict get $t value] eq ""} {
        dict set l status missing
        dict set l note [expr {![string is double -strict $main] ? "no main value" : (![string is double -strict $second] ? "no second value" : "tolerance $tolname not computable")}]
        return $l
    }
    set d [expr {$main - $second}]
    set lim [expr {[dict get $t kind] eq "rel" ? [dict get $t value] * abs($second) : [dict get $t value]}]
    dict set l diff $d
    dict set l limit $lim
    if {abs($d) <= $lim && $problem eq ""} { dict set l status pass }
    return $l
}

# problem FIG RUN MAIN CTX VALUE LIMIT -- what a pair's numbers alone do not show: a positive
# .dc slope (out must fall as inn rises); a worst device other than the second method's
# when their margins differ by more than LIMIT.
proc ::wuchop::xcheck::problem {fig run main ctx limit} {
    if {$fig eq "dc_gain" && [dict exists $ctx slope] && [dict get $ctx slope] > 0} {
        return "out rises with inn: the .dc slope is positive"
    }
    if {$fig eq "sat_margin" && [dict exists $main $run op worst_device] && [dict exists $ctx worst_device]} {
        set wm [dict get $main $run op worst_device]; set ws [dict get $ctx worst_device]
        if {$wm ne $ws && $limit ne ""} {
            if {![dict exists $ctx margins $wm] || [dict get $ctx margins $wm] - [dict get $ctx margins $ws] > $limit} {
                return "worst device $wm in the main run, $ws here"
            }
        }
    }
    return ""
}

# samples WHAT MAINS SECONDS TOLNAME CTX UNIT ?RUN METHOD TOLS? -- one line for a list of
# per-sample pairs: the sample furthest out (relative to its limit), and how many are outside.
proc ::wuchop::xcheck::samples {what ms xs tolname ctx unit {run mc} {method dc_samples} {tols ""}} {
    if {[llength $ms] != [llength $xs] || ![llength $ms]} {
        return [dict create figure $what run $run method $method main [llength $ms] second [llength $xs] unit $unit \
            tol "" kind "" diff "" limit "" status missing note "[llength $ms] main samples, [llength $xs] second samples"]
    }
    set worst ""; set wr -1; set bad 0; set k 0
    foreach a $ms b $xs {
        set l [pair $what $run $method $tolname $a $b $ctx $unit "" $tols]
        if {[dict get $l status] ne "pass"} { incr bad }
        set r [expr {[dict get $l limit] eq "" ? 1e300 : abs([dict get $l diff]) / max([dict get $l limit], 1e-300)}]
        if {$r > $wr} { set wr $r; set worst $l; dict set worst sample $k }
        incr k
    }
    dict set worst note "worst of [llength $ms] samples (#[dict get $worst sample]); $bad outside"
    dict set worst status [expr {$bad ? "FAIL" : "pass"}]
    return $worst
}

# compare ROWS MAIN SECOND -- the comparison: for every spec row, every run it names that MAIN
# (dict run -> main result) holds, every second measurement of its figure (SECOND: dict run ->
# {figures ctx}); a figure without one fails. With mc: every sample's offset, and the draws
# (every sample's supply current).
proc ::wuchop::xcheck::compare {rows main second {meths ""} {tols ""}} {
    variable methods
    if {$meths ne ""} { set methods_ $meths } else { set methods_ $methods }
    set lines {}
    foreach {name r} $rows {
        set fig [dict get $r figure]
        set unit [dict get $r unit]
        foreach run [dict get $r runs] {
            if {![dict exists $main $run]} continue
            set mv [::wuchop::util::dget [dict get $main $run figures] $fig ""]
            if {![dict exists $methods_ $fig]} {
                lappend lines [dict create figure $fig run $run method - main $mv second "" unit $unit \
                    tol "" kind "" diff "" limit "" status missing note "no second method for $fig (::wuchop::xcheck::methods, or the cell's own)"]
                continue
            }
            set ctx [expr {[dict exists $second $run ctx] ? [dict get $second $run ctx] : {}}]
            # a per-sample figure (an mc run): every sample held to its second
            if {$mv eq "" && [dict exists $main $run samples $fig]} {
                foreach {method tolname} [dict get $methods_ $fig] {
                    set xs [expr {[dict exists $second $run figures $fig $method] ? [dict get $second $run figures $fig $method] : {}}]
                    lappend lines [samples $fig [dict get $main $run samples $fig] $xs $tolname $ctx $unit $run $method $tols]
                }
                continue
            }
            foreach {method tolname} [dict get $methods_ $fig] {
                set sv ""
                if {[dict exists $second $run figures $fig $method]} { set sv [dict get $second $run figures $fig $method] }
                set why [problem $fig $run $main $ctx [dict get [tolerance $tolname $ctx $tols] value]]
                lappend lines [pair $fig $run $method $tolname $mv $sv $ctx $unit $why $tols]
            }
        }
    }
    if {[dict exists $main mc] && [dict exists $second mc ctx]} {
        set ctx [dict get $second mc ctx]
        lappend lines [samples offset_sample [::wuchop::util::dget [dict get $main mc] samples_uV {}] \
            [::wuchop::util::dget $ctx samples_uV {}] offset_dc $ctx uV]
        lappend lines [samples supply_sample [::wuchop::util::dget [dict get $main mc] samples_isup_uA {}] \
            [::wuchop::util::dget $ctx samples_isup_uA {}] draws $ctx uA]
    }
    return $lines
}

# table LINES -- the printed comparison.
proc ::wuchop::xcheck::table {lines} {
    set fmt "%-15s %-8s %-13s %12s %12s %-8s %12s %12s  %-7s %s"
    set t [format $fmt figure run method main second unit difference tolerance status note]\n
    foreach l $lines {
        set u [dict get $l unit]
        set m [dict get $l main]; set s [dict get $l second]; set d [dict get $l diff]
        set tv [dict get $l tol]
        set dt [expr {$d eq "" ? "-" : ([dict get $l kind] eq "rel" && $s != 0 ? [format %+.3g%% [expr {100.0 * $d / abs($s)}]] : [format %+.3g $d])}]
        set tt [expr {$tv eq "" ? "-" : ([dict get $l kind] eq "rel" ? [format %.3g%% [expr {100.0 * $tv}]] : [format %.3g $tv])}]
        append t [format $fmt [dict get $l figure] [dict get $l run] [dict get $l method] \
            [expr {[string is double -strict $m] ? [format %.6g $m] : $m}] [expr {[string is double -strict $s] ? [format %.6g $s] : $s}] \
            $u $dt $tt [dict get $l status] [dict get $l note]] \n
    }
    return $t
}

# reasons -- the tolerance lines for the report: name kind value: reason.
proc ::wuchop::xcheck::reasons {} {
    variable tol
    set t ""
    dict for {name v} $tol {
        lassign $v kind e why
        append t [format "  %-14s %-3s %-40s %s\n" $name $kind $e $why]
    }
    return $t
}

# ---------------------------------------------------------------------------- runs

# run_setup RUN -- dict section temp of RUN: the conditions the ota1 table declares, which the
# main benches run at too (::wuchop::sim::conditions).
proc ::wuchop::xcheck::run_setup {run} {
    set c [::wuchop::spec::run_conditions [::wuchop::sim::conditions] $run]
    if {![dict size $c]} { ::wuchop::util::die "xcheck: unknown run '$run'; expected some of tt ss ff mc post" XCHECK }
    return $c
}

# run CFG JOBDIR RUNS MAIN ROWS NJOBS -- write and run the second benches of RUNS (each against
# the netlist, section and temperature of its main result in MAIN); returns dict run ->
# {figures ctx}.
proc ::wuchop::xcheck::run {cfg jobdir runs main rows njobs} {
    set kit [dict get $cfg pdk]
    set body [file join $jobdir sch bench tb_ota1.body.spice]
    set rep [replica $body]
    set freqs [freqs $rows]
    set pool [dict create]; set meta [dict create]
    # the MC takes longest: first into the pool, the corner runs share the other processes
    foreach run [concat [lsearch -all -inline $runs mc] [lsearch -all -inline -not $runs mc]] {
        if {![dict exists $main $run]} { ::wuchop::util::die "xcheck: no main result of run $run in [file join $jobdir results ota1]; run `wuchop sim` first" XCHECK }
        set m [dict get $main $run]
        set setup [run_setup $run]
        set sec [dict get $setup section]; set temp [dict get $setup temp]
        foreach {k want} [list section $sec temp_C $temp supply_V [dict get $cfg supply]] {
            if {[::wuchop::util::dget $m $k ""] != $want} {
                ::wuchop::util::die "xcheck: main result of run $run has $k = [::wuchop::util::dget $m $k none], the run is $k = $want; expected a fresh `wuchop sim`" XCHECK
            }
        }
        set net [dict get $m netlist]
        ::wuchop::sim::check_ota_netlist $net
        set insts [instances $net]
        set roles [roles $cfg $insts $net]
        set mf [::wuchop::kit::run_models $kit [file join $jobdir models] $setup]
        set dir [file join $jobdir xcheck $run]
        set title "ota1 cross-check bench, run $run, section $sec, $temp C, [dict get $cfg supply] V"
        if {$run eq "mc"} {
            # the same kit instances in the same order as the main MC (x1, then the replica):
            # the same seed draws the same samples (checked by each sample's supply current)
            ::wuchop::util::fresh_dir $dir
            set circ [bench $cfg $title $mf $net $rep $temp {}]
            ::wuchop::util::write_atomic [file join $dir circuit.sp] "$circ.end\n"
            ::wuchop::util::write_atomic [file join $dir run.sp] \
                [mc_control [file join $dir circuit.sp] [dict get $cfg mc.runs] [dict get $cfg mc.seed]]
            ::wuchop::sim::spiceinit $kit $dir
        } else {
            set tests {}
            foreach role $::wuchop::xcheck::noise_roles {
                set ti {}
                dict for {name r} $roles {
                    if {[dict get $r role] ne $role} continue
                    set i [lindex [lmap x $insts {expr {[dict get $x name] eq $name ? $x : [continue]}}] 0]
                    lappend ti [dict merge $i [dict create swapped [dict get $r swapped]]]
                }
                lappend tests $role $ti
            }
            ::wuchop::sim::prepare $kit $dir "[bench $cfg $title $mf $net $rep $temp $tests][corner_control $cfg $insts $tests $freqs]"
        }
        dict set pool $run $dir
        dict set meta $run [dict create log [file join $dir ngspice.log] net $net insts $insts roles $roles mf $mf]
    }
    set done [::wuchop::sim::pool $pool $njobs]
    set out [dict create]; set errs {}
    foreach run $runs {
        lassign [dict get $done $run] rc secs
        set log [dict get $meta $run log]
        if {$rc} { lappend errs "xcheck run $run: ngspice exited $rc (see $log)"; continue }
        if {[catch {
            if {$run eq "mc"} {
                set tt [expr {[dict exists $main tt] ? [dict get $main tt] : {}}]
                set s [mc_second $cfg $log [dict get $cfg mc.runs] [dict get $meta $run mf] [dict get $meta $run insts] [dict get $meta $run roles] $tt]
            } else {
                set s [corner_second $cfg $log [dict get $meta $run insts] [dict get $meta $run roles] $freqs [dict get $meta $run net]]
            }
            dict set s ctx seconds $secs
            dict set out $run $s
        } err]} { lappend errs $err }
    }
    if {[llength $errs]} { ::wuchop::util::die [join $errs \n] XCHECK }
    return $out
}

# core_lines CFG JOBDIR -- the comparison lines of the core's table: every row's figure in every
# run it names, held against the second measurements its main result carries (`second`), with
# the core bench's methods and tolerances (::wuchop::corebench::methods, ::tol). A missing or
# stale core result is an error naming what to run.
proc ::wuchop::xcheck::core_lines {cfg jobdir} {
    set t [::wuchop::spec::named core]
    set main [::wuchop::spec::results $jobdir core]
    set want [::wuchop::core::runs]
    foreach run $want {
        if {![dict exists $main $run]} { ::wuchop::util::die "xcheck: no core result of run $run in [file join $jobdir results core]: run `wuchop sim` first" XCHECK }
        set why [::wuchop::spec::stale [dict get $main $run] $run $cfg $jobdir [dict get $t conditions]]
        if {$why ne ""} { ::wuchop::util::die "xcheck: core run $run: stale result: $why (rerun `wuchop sim`)" XCHECK }
    }
    # each TC reading of a run is a run of its own here (RUN.READING): every reading's figures
    # are held to their own second measurements
    set flat [dict create]; set second [dict create]; set names [dict create]
    dict for {run r} $main {
        dict for {rd x} [::wuchop::spec::readings $r] {
            set n [expr {$rd eq "" ? $run : "$run.$rd"}]
            dict set flat $n $x
            dict set second $n [dict create figures [::wuchop::util::dget $x second {}] ctx [::wuchop::util::dget $x ctx {}]]
            dict lappend names $run $n
        }
    }
    set rows [dict map {name r} [dict get $t rows] {
        dict set r runs [concat {*}[lmap run [dict get $r runs] {::wuchop::util::dget $names $run $run}]]
    }]
    set lines [compare $rows $flat $second $::wuchop::corebench::methods $::wuchop::corebench::tol]
    return [lmap l $lines {dict set l figure core/[dict get $l figure]}]
}

# write PATH DICT -- a cross-check result file (a Tcl dict, one key a line).
proc ::wuchop::xcheck::write {path res} {
    set t "# wuchop xcheck result: second measurements per run (figures, ctx), the comparison lines, tolerances\n"
    dict for {k v} $res { append t [list $k $v] \n }
    return [::wuchop::util::write_atomic $path $t]
}

# read PATH -- the dict of a cross-check result file.
proc ::wuchop::xcheck::read {path} {
    set t [regsub -all -line {^#.*$} [::wuchop::util::read_file $path] ""]
    if {[catch {dict size $t}] || ![dict exists $t second]} { ::wuchop::util::die "$path: not a wuchop xcheck result" XCHECK }
    return $t
}

# ---------------------------------------------------------------------------- CLI

# xcheck: wuchop xcheck ?-config C? ?-run JOB? ?-runs "tt ss ff mc post"? ?-netlist PEX? ?-jobs N?
# ?-spec spec/ota1.tcl? -- every figure of the spec table in every run a second time; prints
# the table, writes build/JOB/xcheck/report.txt and results/ota1/xcheck.tcl; exit 1 on any
# disagreement or missing pair.
proc ::wuchop::cli::xcheck {opts} {
    set t0 [::tcl::clock::milliseconds]
    set cfg [::wuchop::design::sized $opts]
    set dir [file dirname [job $opts $cfg sim]]
    set sp [expr {[dict exists $opts -spec] ? [dict get $opts -spec] : [file join [::wuchop::util::root] spec ota1.tcl]}]
    set t [::wuchop::spec::load $sp]
    set rows [dict get $t rows]
    set main [::wuchop::spec::results $dir ota1]
    set rdir [file join $dir results ota1]
    # the main results must describe the present design, at the table's conditions
    dict for {run r} $main {
        set why [::wuchop::spec::stale $r $run $cfg $dir [dict get $t conditions]]
        if {$why ne ""} { ::wuchop::util::die "xcheck: $rdir: run $run: stale result: $why (rerun `wuchop sim`)" XCHECK }
    }
    set runs [expr {[dict exists $opts -runs] ? [dict get $opts -runs] : [lmap r {tt ss ff mc post} {expr {[dict exists $main $r] ? $r : [continue]}}]}]
    if {[dict exists $opts -netlist]} {
        if {"post" ni $runs} { lappend runs post }
        set want [file normalize [dict get $opts -netlist]]
        set got [expr {[dict exists $main post netlist] ? [dict get $main post netlist] : "none"}]
        if {$got ne $want} {
            ::wuchop::util::die "xcheck: -netlist $want, but the main post result was made on $got; expected the same netlist (rerun `wuchop sim -runs post -netlist ...`)" XCHECK
        }
    }
    if {![llength $runs]} { ::wuchop::util::die "xcheck: no main results in $rdir: run `wuchop sim` first" XCHECK }
    set n [expr {[dict exists $opts -jobs] ? [dict get $opts -jobs] : [::wuchop::sim::ncpu]}]
    if {![string is integer -strict $n] || $n < 1} { ::wuchop::util::die "option -jobs: '$n'; expected a whole number >= 1" }
    set mainsel [dict filter $main script {k v} {expr {$k in $runs}}]
    # the whole of main: the MC's Pelgrom and mean checks read the tt run's .op and offset
    set second [::wuchop::xcheck::run $cfg $dir $runs $main $rows $n]
    set lines [::wuchop::xcheck::compare $rows $mainsel $second]
    # the core (spec/core.tcl): its benches measured every figure a second time in the same run
    # (lib/wuchop/corebench.tcl: another analysis each); held here to the core's own tolerances
    if {![dict exists $opts -spec]} {
        set lines [concat $lines [::wuchop::xcheck::core_lines $cfg $dir]]
        # the CCIA's cells and its top (`wuchop ccia`): their benches measured every figure a
        # second time in the same run, each with its own tolerance (cells/NAME/bench.tcl)
        set lines [concat $lines [::wuchop::cellbench::lines $cfg $dir]]
    }
    set secs [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    set bad [lmap l $lines {expr {[dict get $l status] eq "pass" ? [continue] : "[dict get $l figure]/[dict get $l run]/[dict get $l method]"}}]
    set rep "xcheck [file tail $sp] on $rdir: second measurements in [file join $dir xcheck] (runs: $runs)\n"
    append rep [::wuchop::xcheck::table $lines]
    append rep "tolerances (lib/wuchop/xcheck.tcl, ::wuchop::xcheck::tol):\n[::wuchop::xcheck::reasons]"
    append rep "[llength $lines] pairs: [expr {[llength $lines] - [llength $bad]}] agree, [llength $bad] disagree ([format %.1f $secs] s)\n"
    puts -nonewline $rep
    ::wuchop::util::write_atomic [file join $dir xcheck report.txt] $rep
    ::wuchop::xcheck::write [::wuchop::sim::result_path $dir ota1 xcheck] \
        [dict create runs $runs second $second lines $lines tol $::wuchop::xcheck::tol seconds $secs]
    if {[llength $bad]} { ::wuchop::util::die "cross-check disagrees: [join $bad {, }]" XCHECK }
}
