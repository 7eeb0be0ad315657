# ccia benches: the whole CCIA at a run of the chip's table (P: ::wuchop::cellbench::run).
#
# main (one ngspice process, three files): settle.cir powers the CCIA up from 0 V with the clock
#   pin held and the bench-only servo on (the circuit's own start-up picks the bias's state and the
#   divider's); its settled node voltages (`wrnodev`) are the nodesets of bench.cir's .op and the
#   initial conditions of its transient. bench.cir: an .op with the choppers static, the servo at
#   the Miller nodes g2 holding outp = outn (the input nodes conserve their differential charge:
#   an output difference at the .op would freeze beta x Vout onto them), checked against the
#   design before anything is reported (`op`: bias current, supply current, input nodes, output
#   common mode, clock phases); an .ac at `f_ac` with the choppers static (the gain's second
#   method); then the transient, in which the servo fades out within 1 us, the clock runs from the
#   clock pin and a differential input of +dv then -dv is applied after `first_step`: the
#   gain is the change of the output averaged over whole chop periods, both polarities; the supply
#   current is I(vdd) averaged over whole chop periods before the first step, the clock generator
#   included; the chop period is checked.
# pu_deck (the start-up, a process a ramp, run by the reset cell's bench: cells/reset/bench.tcl):
#   the CCIA from 0 V (`uic`) with the clock running from t = 0 and the on-chip power-on reset.
namespace eval ::wuchop::cell::ccia {
    # the transient bench: input step dv (V), first step at `first_step` (s), each level held `hold`
    # (s), averaged over the last `avg` chop periods of each level; gear, tmax (s); the clock
    # pin's edges (s), its PWL corners' steps through an edge and after it for `edge_hold` (s:
    # clk_source); the .ac's frequency for the static gain (Hz); the settling power-up before
    # the .op: its ramp and length (s: past the reset's release at every corner, the reset's table)
    variable bench {dv 1e-3 first_step 1e-3 hold 1e-3 avg 5 tmax 2e-6 edge 20e-9 edge_step 1e-9 hold_step 20e-9 edge_hold 200e-9 f_ac 10 ramp 10e-6 settle_for 1.5e-3}
    # the operating-point check: the bias current the core's bias diode carries within `ibias`
    # (relative) of the core bench's own .op at the same run and reading (results/core); the
    # supply current above it by the new cells' static share, `idd_extra` {min max} (A); the input
    # nodes within `x` (V) of vcm; the output common mode within `ocm` (V) of vocm and the output
    # difference within `vod` (V); every clock phase within `rail` (V) of a rail, one phase on
    variable opcheck {ibias 0.02 idd_extra {-20e-9 0.5e-6} x 0.02 ocm 0.05 vod 5e-3 rail 0.1}
    # tolerances of the second methods: the chopped gain against the static .ac (dB); the supply
    # current against the .op plus the clock generator's C V f (relative)
    variable tol {gain_db 0.1 supply 0.02}
}

# at P NAME -- a node or device of the top as the bench sees it: xccia.NAME.
proc ::wuchop::cell::ccia::at {name} { return xccia.$name }

# circuit P -- the head every deck shares: the title, the corner pair's models, the top's
# temperature-true netlist, the temperature and the kit truth (the resistors' body factors).
proc ::wuchop::cell::ccia::circuit {p} {
    set cfg [dict get $p cfg]
    set t "* wuchop ccia bench: [dict get $cfg chip] at [dict get $p run] ([dict get $p section], [dict get $p temp] C, TC reading [dict get $p reading]) (written by wuchop)\n"
    append t ".include [dict get $p models]\n.include [dict get $p netlist]\n.temp [dict get $p temp]\n"
    append t [::wuchop::kit::ktc_lines [dict get $p truth kit] [dict get $p models] [dict get $p temp] [dict get $p truth reading] [dict get $p truth resistors]]
    return $t
}

# clk_source NAME NODE P STOP ?AMP? -- the clock pin's source: 2 fchop, 50 % duty, edges `edge`
# long, from t = T/4 to STOP (s), a PWL with a corner every `edge_step` through each edge and every
# `hold_step` for `edge_hold` after it: each corner is a breakpoint, so the simulator steps finely
# while the divider and the phase generator switch (gear with its tmax steps across an edge lets
# a flip-flop land in its other state: a toggle missed or doubled), and takes its long steps
# between edges. AMP: the high level (default the supply; 1 for a source a B element scales).
proc ::wuchop::cell::ccia::clk_source {name node p stop {amp ""}} {
    variable bench
    set per [expr {0.5 / [dict get $p cfg fchop]}]
    set e [dict get $bench edge]
    if {$amp eq ""} { set amp [dict get $p supply] }
    lassign [lmap k {edge_step hold_step edge_hold} {dict get $bench $k}] es hs hold
    set ne [expr {max(1, int(round($e / $es)))}]
    set nh [expr {int(round($hold / $hs))}]
    set pts [list 0 0]
    set lv 0.0
    for {set t0 [expr {$per / 4}]} {$t0 < $stop} {set t0 [expr {$t0 + $per / 2}]} {
        set hv [expr {$lv > 0 ? 0.0 : $amp}]
        for {set k 0} {$k <= $ne} {incr k} { lappend pts [expr {$t0 + $e * $k / $ne}] [expr {$lv + ($hv - $lv) * $k / $ne}] }
        for {set k 1} {$k <= $nh} {incr k} { lappend pts [expr {$t0 + $e + $hs * $k}] $hv }
        set lv $hv
    }
    set t "$name $node 0 PWL("
    set col 0
    foreach {a b} $pts {
        append t [format "%.10g %.6g " $a $b]
        if {[incr col] % 8 == 0} { append t "\n+ " }
    }
    return "[string trimright $t] )\n"
}

# op_echo P -- control lines echoing the .op the check and the cells' rows read.
proc ::wuchop::cell::ccia::op_echo {p} {
    set c "let isup = -i(vdd)\necho \"@R op_idd \$&isup\"\n"
    foreach n {outp outn} { append c "echo \"@R op_$n \$&v($n)\"\n" }
    foreach n {xp xn ph1 ph1b ph2 ph2b d1p d1n g2p g2n ibias} { append c "echo \"@R op_$n \$&v([at $n])\"\n" }
    # the choppers' and arrays' other nets (cells/chopper, cells/arrays read them)
    foreach n {inp inn} { append c "echo \"@R op_$n \$&v($n)\"\n" }
    foreach n {ap an fp fn} { append c "echo \"@R op_$n \$&v([at $n])\"\n" }
    # the input pair's Cgg (Cp of the noise gain, cells/arrays)
    append c "echo \"@R op_cgg1 \$&@m.[at xcore.xm1].msky130_fd_pr__pfet_01v8\[cgg\]\"\n"
    append c "echo \"@R op_ibias_A \$&@m.[at xcore.xmb].msky130_fd_pr__pfet_01v8\[id\]\"\n"
    # every device's op the cells' benches read (gds, id of the choppers, pseudo-resistors, reset)
    foreach {inst cell} {xchi chopper xchd chopper xchf chopper xprp pseudores xprn pseudores xrst reset} {
        foreach {dn kind nets props} [::wuchop::cells::devices $cell [dict get $p cfg]] {
            if {$kind ni {nfet pfet}} continue
            set m [expr {$kind eq "nfet" ? "nfet_01v8" : "pfet_01v8"}]
            # gds, id; and the junctions' currents (ibd, ibs, igidl: a cell's leakage to its wells)
            foreach q [expr {$inst eq "xrst" ? {gds id ibd ibs igidl} : {gds id}}] {
                append c "echo \"@R dev_${inst}_[string tolower $dn]_$q \$&@m.[at $inst].x[string tolower $dn].msky130_fd_pr__$m\[$q\]\"\n"
            }
        }
    }
    # the pseudo-resistors' drain junctions (with ngspice's gmin in them) and VDS (cells/pseudores)
    foreach inst {xprp xprn} {
        foreach {dn kind nets props} [::wuchop::cells::devices pseudores [dict get $p cfg]] {
            foreach q {gbd vds} {
                append c "echo \"@R dev_${inst}_[string tolower $dn]_$q \$&@m.[at $inst].x[string tolower $dn].msky130_fd_pr__pfet_01v8\[$q\]\"\n"
            }
        }
    }
    return $c
}

# bench_circuit P KIND -- the bench's circuit: KIND bench (the supply and the pins at their
# values, the clock pin running, the input's steps; the servo fading with `en`; the settled state
# as nodesets, ns.inc, for the .op, and as initial conditions, ic.inc, for the transient; P's
# `settle` 0, a planted fault's, leaves them out) or settle (the supply and the pins ramped from 0 V
# in `ramp`, the clock pin held, the input at its common mode, the servo on throughout, the divider
# pulled to phase 1).
proc ::wuchop::cell::ccia::bench_circuit {p kind} {
    variable bench
    set f ::wuchop::sim::fmt
    set cfg [dict get $p cfg]
    set vdd [dict get $p supply]; set vcm [dict get $cfg vcm]; set vocm [dict get $cfg vocm]
    lassign [lmap k {dv first_step hold ramp} {dict get $bench $k}] dv t1 hold ramp
    set t2 [expr {$t1 + $hold}]
    set t [circuit $p]
    if {$kind eq "settle"} {
        set pwl {{v} { upvar ramp ramp f f; return "PWL(0 0 [$f $ramp] [$f $v])" }}
        append t "Vdd vdd 0 [apply $pwl $vdd]\nVcm vcm 0 [apply $pwl $vcm]\nVocm vocm 0 [apply $pwl $vocm]\nVrst rst 0 DC 0\nVclk clk 0 DC 0\n"
        append t "Vicm icm 0 [apply $pwl $vcm]\nVid vid 0 DC 0\nVen en 0 DC 1\n"
        # the divider settles in phase 1 (its q high): a bench-only pull (0.1 uS toward the supply)
        # on q, in the settling run only; the bench's .op and transient start from there
        append t "Bq 0 [at xclk.q] I=1e-7*(v(vdd)-v([at xclk.q]))\n"
    } else {
        append t "Vdd vdd 0 DC [$f $vdd]\nVcm vcm 0 DC [$f $vcm]\nVocm vocm 0 DC [$f $vocm]\nVrst rst 0 DC 0\n"
        append t [clk_source Vclk clk $p [expr {$t2 + $hold}]]
        append t "* input: vid split +-1/2 around the input common mode (vcm)\n"
        append t "Vicm icm 0 DC [$f $vcm]\nVid vid 0 DC 0 AC 1 PWL(0 0 [$f $t1] 0 [$f [expr {$t1 + 1e-6}]] [$f $dv] [$f $t2] [$f $dv] [$f [expr {$t2 + 1e-6}]] [$f [expr {-$dv}]])\n"
        append t "Ven en 0 PWL(0 1 1u 0)\n"
    }
    append t "Eip inp icm vid 0 0.5\nEin inn icm vid 0 -0.5\n"
    append t "xccia vdd 0 inp inn outp outn clk rst vcm vocm [dict get $p top]\n"
    append t "CLp outp 0 [$f [dict get $p load]]\nCLn outn 0 [$f [dict get $p load]]\n"
    append t "* bench-only servo: integrates outp - outn and drives the Miller nodes g2 against it (the .op:\n* zero output difference); it fades out within 1 us of the transient (en) and is open above 1 mHz\n"
    append t "Gsv 0 sv outp outn 1\nCsv sv 0 1\n"
    append t "Bsp 0 [at g2p] I=1e-6*v(sv)*v(en)\nBsn [at g2n] 0 I=1e-6*v(sv)*v(en)\n"
    if {$kind eq "bench"} {
        if {[::wuchop::util::dget $p settle 1]} { append t ".include ns.inc\n.include ic.inc\n" }
        # planted faults only: nodesets of another state (relative to the top's instance)
        dict for {n v} [::wuchop::util::dget $p nodesets {}] { append t ".nodeset v([at $n])=[$f $v]\n" }
    }
    return "$t.end\n"
}

# decks P -- main (see the header). main is three files: settle.cir and
# bench.cir, and run.sp, which settles (a power-up from 0 V with the clock held, the reset and the
# servo at work: the circuit's own start-up, not a homotopy, picks the bias's state and the
# divider's), writes the settled node voltages as nodesets (ns.inc, `wrnodev`), then loads the
# bench and computes its .op from there.
proc ::wuchop::cell::ccia::decks {p} {
    variable bench
    set f ::wuchop::sim::fmt
    set cfg [dict get $p cfg]
    set per [expr {1.0 / [dict get $cfg fchop]}]
    lassign [lmap k {dv first_step hold avg tmax f_ac settle_for} {dict get $bench $k}] dv t1 hold navg tmax fac tset
    set t2 [expr {$t1 + $hold}]; set tend [expr {$t2 + $hold}]
    set t "* wuchop ccia bench (main): settle, then the bench from its .op (written by wuchop)\n"
    append t "* (the deck's own circuit is empty: its control loads settle.cir, then bench.cir)\nRdum0 dum0 0 1\nVdum0 dum0 0 0\n"
    append t ".control\nset num_threads=1\nset noaskquit\n"
    if {[::wuchop::util::dget $p settle 1]} {
        append t "source settle.cir\noption method=gear reltol=1e-4 trtol=1\ntran [$f [expr {$tmax / 4}]] [$f $tset] 0 [$f [expr {4 * $tmax}]] uic\n"
        append t "wrnodev ns.txt\nshell sh -c \"sed 's/^\\.ic /.nodeset /' ns.txt > ns.inc; cp ns.txt ic.inc\"\necho \"@R settled 1\"\n"
    }
    append t "source bench.cir\noption method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7\nop\n"
    append t [op_echo $p]
    # planted faults only: stop after the .op (the check refuses it before any figure)
    if {[::wuchop::util::dget $p op_only 0]} { return [dict create main [list files [list run.sp "$t.endc\n.end\n" settle.cir [bench_circuit $p settle] bench.cir [bench_circuit $p bench]]]] }
    append t "ac lin 1 [$f $fac] [$f $fac]\nlet g = v(outp) - v(outn)\nlet gr = real(g)\nlet gi = imag(g)\necho \"@R ac_gain_re \$&gr\"\necho \"@R ac_gain_im \$&gi\"\n"
    # the transient at ngspice's default abstol and vntol (the .op's tighter ones let gear step
    # across a clock edge into a solution past the rails)
    # from the settled state itself (its node voltages as .ic, uic): a transient that computes its
    # own initial .op first has failed Newton at the first clock edge
    append t "option abstol=1e-12 vntol=1e-6 trtol=1\ntran [$f [expr {$tmax / 4}]] [$f $tend] 0 [$f $tmax][expr {[::wuchop::util::dget $p settle 1] ? " uic" : ""}]\n"
    append t "let vod = v(outp) - v(outn)\nlet voc = (v(outp) + v(outn)) / 2\nlet isup = -i(vdd)\n"
    set k 0
    foreach te [list $t1 $t2 $tend] {
        set a [expr {$te - $navg * $per}]
        append t "meas tran vod$k avg vod from=[$f $a] to=[$f $te]\nmeas tran voc$k avg voc from=[$f $a] to=[$f $te]\n"
        append t "echo \"@R tr_vod$k \$&vod$k\"\necho \"@R tr_voc$k \$&voc$k\"\n"
        incr k
    }
    set a [expr {$t1 - $navg * $per}]
    append t "meas tran idd avg isup from=[$f $a] to=[$f $t1]\necho \"@R tr_idd \$&idd\"\n"
    # the chop period the divider made (a missed or doubled toggle is a broken run, not a figure)
    append t "meas tran tph_a when v([at ph1])=[$f [expr {[dict get $p supply] / 2}]] rise=2\nmeas tran tph_b when v([at ph1])=[$f [expr {[dict get $p supply] / 2}]] rise=22\n"
    append t "let tper = (tph_b - tph_a) / 20\necho \"@R tr_period \$&tper\"\n"
    append t "echo \"@R done 1\"\n.endc\n.end\n"
    return [dict create main [list files [list run.sp $t settle.cir [bench_circuit $p settle] bench.cir [bench_circuit $p bench]]]]
}

# startup -- the power-up's conditions, from the reset cell's table (cells/reset/spec.tcl
# `powerup`: the supply ramps, the run's length, the settling bands).
proc ::wuchop::cell::ccia::startup {} {
    return [dict get [::wuchop::spec::named reset] conditions powerup]
}

# pu_deck P RAMP -- the start-up at one ramp of `startup` (its own process: two copies in one
# deck let gear's shared step control throw the fast ramp's copy past the rails), from 0 V
# (`uic`): the supply, vcm, vocm and the input's common mode ramp together in RAMP (s), the clock
# pin runs from t = 0 at the supply's level, rst low (the power-on reset is the cell's own).
# Writes pu.txt: time, the outputs, the input nodes, the reset's drive and the supply current.
proc ::wuchop::cell::ccia::pu_deck {p tr} {
    variable bench
    set f ::wuchop::sim::fmt
    set cfg [dict get $p cfg]
    set su [startup]
    set t [circuit $p]
    set per [expr {0.5 / [dict get $cfg fchop]}]
    set e [dict get $bench edge]
    append t [clk_source Vck ck $p [dict get $su stop] 1]
    set pwl {{v} { upvar tr tr f f; return "PWL(0 0 [$f $tr] [$f $v])" }}
    append t "* the supply and the pins ramp in [$f $tr] s\n"
    append t "Vdd vdd 0 [apply $pwl [dict get $p supply]]\nVcm vcm 0 [apply $pwl [dict get $cfg vcm]]\n"
    append t "Vocm vocm 0 [apply $pwl [dict get $cfg vocm]]\nVin in 0 [apply $pwl [dict get $cfg vcm]]\n"
    append t "Bclk clk 0 V=v(vdd)*v(ck)\n"
    append t "xccia vdd 0 in in outp outn clk 0 vcm vocm [dict get $p top]\n"
    append t "CLp outp 0 [$f [dict get $p load]]\nCLn outn 0 [$f [dict get $p load]]\n"
    set stop [dict get $su stop]
    set tmax [dict get $bench tmax]
    append t ".control\nset num_threads=1\nset noaskquit\nset wr_singlescale\nset wr_vecnames\noption method=gear reltol=1e-4 trtol=1\n"
    append t "tran [$f [expr {$tmax / 4}]] [$f $stop] 0 [$f $tmax] uic\nlet isup = -i(vdd)\n"
    append t "wrdata pu.txt v(outp) v(outn) v([at xp]) v([at xn]) v([at xrst.rsti]) isup\necho \"@R done 1\"\n.endc\n.end\n"
    return $t
}

# ---------------------------------------------------------------------------- reading

# op P DIRS -- the main deck's .op, checked against the design (`opcheck`): a dict of the op's
# echoes; an error naming every departure, so that no figure of a wrong operating point is ever
# reported (a homotopy fall-back once found the bias at 13x its current, silently).
proc ::wuchop::cell::ccia::op {p dirs} {
    variable opcheck
    set log [::wuchop::cellbench::log $dirs ccia.main]
    set e [::wuchop::cellbench::echoes $log]
    set where "ccia .op at [dict get $p run].[dict get $p reading] ($log)"
    set n {apply {{e k w} { ::wuchop::cellbench::num $e $k $w }}}
    set cfg [dict get $p cfg]
    set errs {}
    # the design's: the core bench's .op at the same run and reading
    set cp [::wuchop::sim::result_path [dict get $p jobdir] core [dict get $p run]]
    if {![file exists $cp]} { ::wuchop::util::die "$where: no core result $cp to hold the .op against: run `wuchop sim` (make sim) first" CCIA }
    set core [dict get [::wuchop::spec::readings [::wuchop::sim::read_result $cp]] [dict get $p reading]]
    set ib0 [dict get $core ibias_A]
    set idd0 [expr {1e-6 * [dict get $core figures idd]}]
    set ib [expr {abs([{*}$n $e op_ibias_A $where])}]
    if {abs($ib / $ib0 - 1) > [dict get $opcheck ibias]} {
        lappend errs "bias current [format %.4g $ib] A, the core's own .op [format %.4g $ib0] A (off by [format %.1f [expr {100 * ($ib / $ib0 - 1)}]] %, more than [expr {100 * [dict get $opcheck ibias]}] %)"
    }
    set idd [{*}$n $e op_idd $where]
    lassign [dict get $opcheck idd_extra] lo hi
    if {$idd - $idd0 < $lo || $idd - $idd0 > $hi} {
        lappend errs "supply current [format %.4g $idd] A, the core's [format %.4g $idd0] A plus [format %.3g $lo]..[format %.3g $hi] A expected (the other cells' static share)"
    }
    set vcm [dict get $cfg vcm]
    foreach x {xp xn} {
        set v [{*}$n $e op_$x $where]
        if {abs($v - $vcm) > [dict get $opcheck x]} { lappend errs "input node $x at [format %.4g $v] V, vcm [format %.4g $vcm] V +- [dict get $opcheck x]" }
    }
    set op [{*}$n $e op_outp $where]; set on [{*}$n $e op_outn $where]
    if {abs(($op + $on) / 2 - [dict get $cfg vocm]) > [dict get $opcheck ocm]} { lappend errs "output common mode [format %.4g [expr {($op + $on) / 2}]] V, vocm [dict get $cfg vocm] V +- [dict get $opcheck ocm]" }
    if {abs($op - $on) > [dict get $opcheck vod]} { lappend errs "output difference [format %.4g [expr {$op - $on}]] V at the .op (the servo holds it at 0)" }
    set vdd [dict get $p supply]; set rail [dict get $opcheck rail]
    set on_ {}
    foreach {ph phb} {ph1 ph1b ph2 ph2b} {
        set a [{*}$n $e op_$ph $where]; set b [{*}$n $e op_$phb $where]
        foreach {nm v} [list $ph $a $phb $b] {
            if {$v > $rail && $v < $vdd - $rail} { lappend errs "clock phase $nm at [format %.4g $v] V, not at a rail" }
        }
        if {($a > $vdd / 2) == ($b > $vdd / 2)} { lappend errs "clock phase $ph and $phb at the same level" }
        if {$a > $vdd / 2} { lappend on_ $ph }
    }
    if {[llength $on_] != 1} { lappend errs "clock phases on: {$on_}; expected exactly one (the choppers static in one phase)" }
    if {[llength $errs]} { ::wuchop::util::die "$where: operating point refused: [join $errs {; }]" CCIA }
    dict set e phase [lindex $on_ 0]
    return $e
}

# parse P DIRS -- the top's figures (the chip's table): gain (dB) and supply_current (uA), each
# with its second method.
proc ::wuchop::cell::ccia::parse {p dirs} {
    variable bench
    variable tol
    set e [op $p $dirs]
    set log [::wuchop::cellbench::log $dirs ccia.main]
    set where "ccia at [dict get $p run].[dict get $p reading] ($log)"
    set n {apply {{e k w} { ::wuchop::cellbench::num $e $k $w }}}
    set dv [dict get $bench dv]
    set v0 [{*}$n $e tr_vod0 $where]; set v1 [{*}$n $e tr_vod1 $where]; set v2 [{*}$n $e tr_vod2 $where]
    # both polarities, each against the level before the steps
    set gp [expr {($v1 - $v0) / $dv}]; set gn [expr {($v0 - $v2) / $dv}]
    if {$gp * $gn <= 0} { ::wuchop::util::die "$where: the gain's polarities disagree in sign (+dv: [format %.4g $gp], -dv: [format %.4g $gn])" CCIA }
    set g [expr {($gp + $gn) / 2}]
    set gain [expr {20 * log10(abs($g))}]
    set re [{*}$n $e ac_gain_re $where]; set im [{*}$n $e ac_gain_im $where]
    set gac [expr {20 * log10(hypot($re, $im))}]
    # the sign: the static .ac's real part and the transient's gain agree
    set sign_ok [expr {($re > 0) == ($g > 0)}]
    set tper [{*}$n $e tr_period $where]
    if {abs($tper * [dict get $p cfg fchop] - 1) > 1e-3} {
        ::wuchop::util::die "$where: the chop period in the transient is [format %.5g $tper] s, not 1/fchop: the clock's divider missed or doubled a toggle" CCIA
    }
    set idd [{*}$n $e tr_idd $where]
    set idd_op [{*}$n $e op_idd $where]
    set cvf [clock_cvf $p $dirs]
    return [dict create \
        figures [dict create gain $gain supply_current [expr {1e6 * $idd}]] \
        second [dict create \
            gain [dict create value $gac method ".ac at [dict get $bench f_ac] Hz with the choppers static (phase [dict get $e phase])" \
                abs [dict get $tol gain_db] sign_agrees $sign_ok plus_db [expr {20 * log10(abs($gp))}] minus_db [expr {20 * log10(abs($gn))}]] \
            supply_current [dict create value [expr {1e6 * ($idd_op + $cvf)}] method ".op with the choppers static plus the clock generator's C V f" \
                op_uA [expr {1e6 * $idd_op}] cvf_uA [expr {1e6 * $cvf}] rel [dict get $tol supply]]] \
        ctx [dict create gain_plus [expr {20 * log10(abs($gp))}] gain_minus [expr {20 * log10(abs($gn))}] inverting [expr {$g < 0}] \
            vod_settled [expr {1e3 * $v0}] voc_settled [{*}$n $e tr_voc0 $where] phase_at_op [dict get $e phase]] \
        op [dict filter $e key op_*]]
}

# clock_cvf P DIRS -- the clock generator's dynamic supply current, C V f, as its own bench
# measured it at this run (cells/clock: the clock with the three choppers' gates as its load).
proc ::wuchop::cell::ccia::clock_cvf {p dirs} {
    # the clock's bench runs at its own table's TC reading (no resistor in it): this run's, at any
    set logs [lsort [glob -nocomplain [file join [dict get $p jobdir] sim ccia-[dict get $p run].* clock.main ngspice.log]]]
    if {[dict exists $dirs clock.main]} { set logs [list [::wuchop::cellbench::log $dirs clock.main]] }
    if {![llength $logs]} { ::wuchop::util::die "ccia at [dict get $p run].[dict get $p reading]: no clock bench of this run (its C V f is the supply current's second method)" CCIA }
    set e [::wuchop::cellbench::echoes [lindex $logs 0]]
    return [::wuchop::cellbench::num $e idd_avg "clock bench at [dict get $p run].[dict get $p reading]"]
}
