# wuchop::sim -- ota1 benches in ngspice: per-corner model files, the xschem bench, control
# scripts, parallel runs and result dicts.
#
# Layout of a job folder build/JOB:
#   sch/       ota1.sch ota1.sym tb_ota1.sch (xschem), sim/ota1.spice, bench/tb_ota1.spice
#   models/    <section>.spice   the kit's .lib section with its .include lines made absolute
#   sim/<run>/ one folder per ngspice process: .spiceinit, run.sp, ngspice.log
#   results/   <cell>/<run>.tcl  a Tcl dict of the run's figures (spec units: see `units`);
#              cell ota1 (the sub-block table spec/ota1.tcl), run tt ss ff mc post
#
# Runs: tt ss ff (corners, all analyses after one model load), mc (fixed-seed mismatch
# Monte Carlo on the tt_mm section) and post (the tt benches on another ota1 netlist).
namespace eval ::wuchop::sim {
    # The runs' conditions (kit .lib section, temperature) are those spec/ota1.tcl declares:
    # see `conditions`. The sub-block table whose conditions the ota1 benches run at:
    variable table ota1
    # Figures a run reports, with the unit they are held in.
    variable units {supply_current uA dc_gain dB ugf MHz phase_ugf deg noise_10 nV/rtHz noise_1k nV/rtHz noise_10k nV/rtHz offset uV sat_margin mV offset_mean uV offset_sigma uV}
    # ota1 devices whose operating point is reported (names in the xschem netlist).
    variable devices {MB pfet MT pfet M1 pfet M2 pfet M3 nfet M4 nfet}
    # Servo of the bench: transconductance (S), integrating capacitor (F), its DC shunt (ohm).
    # Loop crossover ~ k*A/(2 pi C) ~ 1e-6 Hz: far below every analysis frequency (its loop gain
    # at the .ac's 0.1 Hz ~ 1e-5). Its DC gain k r = 1e4 leaves the input vcm/(k r A) ~ 0.04 uV
    # off the balance point (at k 1e-9: 0.35 uV, a third of ota1's 1.0 uV offset at ss; at 1e-7
    # the .op found a spurious solution at ff).
    variable servo {k 1e-8 c 1 r 1e12}
    # The .op's convergence (main and MC decks): at ngspice's reltol 1e-3 the output converges to
    # ~1 mV, 1.6 uV at the input through A ~ 570, as large as ota1's systematic offset at ss (1.3
    # uV): reltol 1e-5 and vntol 1e-8 put it at 0.02 uV, so the offset's cross-check catches a
    # factor of 2 (xcheck's newton_uV reads these).
    variable op_tol {reltol 1e-5 vntol 1e-8}
    # Noise and AC sweeps (points by count).
    variable noise_sweep {dec 10 10 1e4}
    variable ac_sweep    {dec 20 0.1 1e9}
}

# spec_table -- the ota1 spec table whose conditions the benches run at (read once a process).
proc ::wuchop::sim::spec_table {} {
    variable table
    return [::wuchop::spec::named $table]
}

# conditions -- the `conditions` dict of the ota1 spec table (supply load corners mc post): the
# one place that says at which section and temperature each run is simulated.
proc ::wuchop::sim::conditions {} {
    return [dict get [spec_table] conditions]
}

# ---------------------------------------------------------------------------- models

# ---------------------------------------------------------------------------- bench schematic

# sym_pins SYM -- dict pin -> {x y} of the pin boxes of xschem symbol file SYM.
proc ::wuchop::sim::sym_pins {sym} {
    set pins [dict create]
    foreach line [split [::wuchop::util::read_file $sym] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*name=(\S+)} $line -> x1 y1 x2 y2 n]} {
            dict set pins $n [list [expr {round(($x1 + $x2) / 2.0)}] [expr {round(($y1 + $y2) / 2.0)}]]
        }
    }
    if {![dict size $pins]} { ::wuchop::util::die "$sym: no pins found (not an xschem symbol?)" }
    return $pins
}

# ota1_symbol SCH -- make ota1.sym beside SCH with `xschem make_symbol` in batch.
proc ::wuchop::sim::ota1_symbol {kit sch} {
    set dir [file dirname $sch]
    set sym [file rootname $sch].sym
    file delete -force $sym
    ::wuchop::util::exec_tool $dir [file join $dir make_symbol.log] xschem -q -x \
        --rcfile [::wuchop::xschem::xschemrc $kit] --command "xschem make_symbol" [file tail $sch]
    if {![file exists $sym]} { ::wuchop::util::die "xschem made no symbol for $sch (see $dir/make_symbol.log)" }
    return $sym
}

# replica_current CFG -- the current of one ota1 branch: ibias times the tail/bias mirror ratio, halved.
proc ::wuchop::sim::branch_current {cfg} {
    set r [expr {([dict get $cfg ota1.tail.w] * [dict get $cfg ota1.tail.nf] / [dict get $cfg ota1.tail.l]) /
                 ([dict get $cfg ota1.bias.w] * [dict get $cfg ota1.bias.nf] / [dict get $cfg ota1.bias.l])}]
    return [expr {[dict get $cfg ibias] * $r / 2.0}]
}

# bench_sch CFG SYMPINS -- text of tb_ota1.sch: ota1 (symbol ota1.sym) with supply, bias
# current sink, input source, load CL, and a DC servo that holds out at the level of a
# replica of the mirror diode (what the nfet second stage holds it at in the core):
#   inn = v(x);  C(x) integrates k*(v(out) - v(tgt));  tgt = replica nfet diode at the branch
#   current. DC: out = tgt, v(inn) - v(inp) is the input offset. Above ~1e-6 Hz inn is AC
#   grounded: open loop for AC and noise. Ideal elements are in the bench only.
proc ::wuchop::sim::bench_sch {cfg sympins} {
    variable servo
    set ::wuchop::xschem::_n 0
    set L ::wuchop::xschem::label
    set t $::wuchop::xschem::header
    append t "T {tb_ota1: open-loop bench of ota1 with a DC output servo (written by wuchop)} -400 -500 0 0 0.4 0.4 {}\n"
    append t "C {ota1.sym} 0 0 0 0 {name=x1}\n"
    dict for {pin xy} $sympins {
        lassign $xy x y
        append t [$L $x $y $pin]
    }
    set sup [dict get $cfg supply]; set vcm [dict get $cfg vcm]
    append t [::wuchop::xschem::two_pin Vdd devices/vsource.sym 400 -300 vdd 0 "value=\"DC [fmt $sup]\""]
    append t [::wuchop::xschem::two_pin Vss devices/vsource.sym 500 -300 vss 0 "value=0"]
    append t [::wuchop::xschem::two_pin Ib  devices/isource.sym 600 -300 ibias 0 "value=[fmt [dict get $cfg ibias]]"]
    append t [::wuchop::xschem::two_pin Vinp devices/vsource.sym -400 -300 inp 0 "value=\"DC [fmt $vcm] AC 1\""]
    append t [::wuchop::xschem::two_pin CL devices/capa.sym 400 200 out 0 "value=[fmt [dict get $cfg bench.cl]] m=1"]
    # servo: E (inn = x), G (into x), C and R at x
    append t [controlled Es devices/vcvs.sym -400 200 inn 0 x 0 1]
    append t [controlled Gs devices/vccs.sym -200 200 0 x out tgt [dict get $servo k]]
    append t [::wuchop::xschem::two_pin Cs devices/capa.sym -100 200 x 0 "value=[dict get $servo c] m=1"]
    append t [::wuchop::xschem::two_pin Rs devices/res.sym 0 200 x 0 "value=[dict get $servo r] m=1"]
    # output-level replica: load nfet as a diode at the branch current
    append t [::wuchop::xschem::two_pin Irep devices/isource.sym 100 200 0 tgt "value=[fmt [branch_current $cfg]]"]
    append t [::wuchop::xschem::mos XR nfet 250 200 {D tgt G tgt S 0 B 0} [::wuchop::xschem::fingers $cfg load]]
    return $t
}

proc ::wuchop::sim::fmt {v} { return [format %.6g $v] }

# controlled NAME SYM X Y P M CP CM VALUE -- a vcvs/vccs symbol with its four nets labelled.
proc ::wuchop::sim::controlled {name sym x y p m cp cm value} {
    set t "C {$sym} $x $y 0 0 {name=$name value=$value}\n"
    append t [::wuchop::xschem::label $x [expr {$y - 30}] $p] [::wuchop::xschem::label $x [expr {$y + 30}] $m]
    append t [::wuchop::xschem::label [expr {$x - 40}] [expr {$y - 20}] $cp]
    append t [::wuchop::xschem::label [expr {$x - 40}] [expr {$y + 20}] $cm]
    return $t
}

# bench CFG SCHDIR -- write ota1.sch, ota1.sym, tb_ota1.sch into SCHDIR; netlist ota1 (sim
# form) and the bench with xschem in batch. Returns {ota1_netlist bench_body}: the bench
# netlist with ota1's own .subckt removed (runs include the ota1 netlist they are given).
proc ::wuchop::sim::bench {cfg schdir} {
    set kit [dict get $cfg pdk]
    set n [::wuchop::xschem::ota1_netlists $cfg $schdir]
    set sch [dict get $n sch]
    set ota [dict get $n sim]
    set sym [ota1_symbol $kit $sch]
    set tb [::wuchop::util::write_atomic [file join $schdir tb_ota1.sch] [bench_sch $cfg [sym_pins $sym]]]
    set outdir [file join $schdir bench]
    file mkdir $outdir
    set out [file join $outdir tb_ota1.spice]
    file delete -force $out
    set log [file join $outdir tb_ota1.xschem.log]
    ::wuchop::util::exec_tool $schdir $log xschem -n -s -q -x --rcfile [::wuchop::xschem::xschemrc $kit] \
        --tcl "set lvs_netlist 0; set top_subckt 0" -o $outdir -N tb_ota1.spice [file normalize $tb]
    if {![file exists $out]} { ::wuchop::util::die "xschem wrote no bench netlist for $tb (see $log)" }
    # keep the top level only: drop the ota1 .subckt xschem wrote, the .end and comments.
    set body {}; set skip 0
    foreach line [split [::wuchop::util::read_file $out] \n] {
        set l [string tolower [string trim $line]]
        if {[string match ".subckt ota1 *" $l]} { set skip 1; continue }
        if {$skip} { if {$l eq ".ends"} { set skip 0 }; continue }
        if {$l eq ".end" || [string match "*.subckt*" $l] || [string match "*.ends*" $l]} continue
        lappend body $line
    }
    set body [join $body \n]
    foreach need {{^x1 vdd vss inp inn out ibias ota1} {^Vdd vdd 0} {^Gs 0 x out tgt}} {
        if {![regexp -line -nocase $need $body]} {
            ::wuchop::util::die "$out: bench netlist lacks a line matching '$need' (xschem bench changed?)"
        }
    }
    ::wuchop::util::write_atomic [file join $outdir tb_ota1.body.spice] $body\n
    return [list $ota [file join $outdir tb_ota1.body.spice]]
}

# ---------------------------------------------------------------------------- decks

# check_ota_netlist PATH -- error unless PATH defines .subckt ota1 with the six pins in order.
proc ::wuchop::sim::check_ota_netlist {path} {
    set text [::wuchop::util::read_file $path]
    regsub -all {\n\+} $text " " text
    if {![regexp -line -nocase {^\s*\.subckt\s+ota1\s+(.*)$} $text -> pins]} {
        ::wuchop::util::die "$path: no .subckt ota1; expected .subckt ota1 vdd vss inp inn out ibias"
    }
    set pins [lsearch -all -inline -not [regexp -all -inline {\S+} $pins] *=*]
    set want [dict keys [::wuchop::xschem::ota1_pins]]
    if {[string tolower $pins] ne $want} {
        ::wuchop::util::die "$path: .subckt ota1 pins are '$pins'; expected '$want' in that order"
    }
}

# header MODELS OTA BODY TEMP -- the circuit part of a deck.
proc ::wuchop::sim::circuit {title models ota body temp} {
    variable op_tol
    # the .op's tolerances in the netlist itself: the MC's mc_source reloads it for every sample
    set opts ".options reltol=[dict get $op_tol reltol] vntol=[dict get $op_tol vntol]\n"
    return "* $title (written by wuchop)\n.include $models\n.include $ota\n.include $body\n.temp $temp\n$opts"
}

# main_control DEVOPS -- control script of a corner run: op (supply current, offset, device
# operating points), AC (DC gain, UGF, phase), noise (10 Hz, 1 kHz). Every figure is echoed
# as `@R key value` for the parser; devices only when DEVOPS (the schematic's device names).
proc ::wuchop::sim::main_control {devops} {
    variable devices; variable noise_sweep; variable ac_sweep
    set c ".control\nset num_threads=1\nset noaskquit\nop\n"
    append c "let isup = -i(Vdd)\necho \"@R supply_current_A \$&isup\"\n"
    append c "let vos = v(inn) - v(inp)\necho \"@R offset_V \$&vos\"\n"
    append c "echo \"@R vout_V \$&v(out)\"\necho \"@R vtail_V \$&v(x1.tail)\"\n"
    if {$devops} {
        foreach {d k} $devices {
            set m "@m.x1.x[string tolower $d].msky130_fd_pr__${k}_01v8"
            foreach p {id vgs vds vth vdsat gm gds} {
                append c "echo \"@D $d $p \$&$m\[$p\]\"\n"
            }
        }
    }
    append c "ac $ac_sweep\n"
    append c "let gdb = vdb(out)\nlet a0 = gdb\[0\]\necho \"@R dc_gain_dB \$&a0\"\n"
    append c "meas ac ugf when vdb(out)=0 fall=1\n"
    append c "if ugf > 0\n  meas ac phu find vp(out) at=ugf\n  let phd = 180 + phu*180/pi\n  echo \"@R ugf_Hz \$&ugf\"\n  echo \"@R phase_ugf_deg \$&phd\"\nend\n"
    append c "noise v(out) Vinp $noise_sweep\nsetplot noise1\n"
    # dec 10 from 10 Hz: index 0 is 10 Hz, 20 is 1 kHz, 30 is 10 kHz (checked by the parser)
    foreach {k i} {10 0 1k 20 10k 30} {
        append c "let f$k = frequency\[$i\]\nlet n$k = inoise_spectrum\[$i\]\n"
        append c "echo \"@R noise_f${k}_Hz \$&f$k\"\necho \"@R noise_${k}_V \$&n$k\"\n"
    }
    append c "echo \"@R done 1\"\n.endc\n.end\n"
    return $c
}

# mc_deck TITLE CIRCUIT RUNS SEED VAR BODY -- the .control deck of a mismatch Monte Carlo (every
# MC of the project samples this way, so a seed repeats exactly): setseed SEED, source CIRCUIT
# (the first sample), then RUNS samples, each after the first drawn again by mc_source; BODY
# (control lines) runs on each, the sample's index in the vector VAR (kept in the const plot: a
# vector lives in its analysis's plot); ends with `@R done 1`.
proc ::wuchop::sim::mc_deck {title circuit runs seed var body} {
    set c "* $title (written by wuchop)\n.control\nset num_threads=1\nset noaskquit\n"
    append c "setseed $seed\nsource $circuit\nlet $var = 0\nwhile $var < $runs\n  if $var > 0\n    mc_source\n  end\n"
    append c $body
    append c "  setplot const\n  let $var = $var + 1\nend\necho \"@R done 1\"\n.endc\n.end\n"
    return $c
}

# mc_control CIRCUIT RUNS SEED -- control deck of the mismatch MC (`mc_deck`): op each sample,
# echo the offset.
proc ::wuchop::sim::mc_control {circuit runs seed} {
    return [mc_deck "ota1 mismatch Monte Carlo" $circuit $runs $seed k \
        "  op\n  let vos = v(inn) - v(inp)\n  let isup = -i(Vdd)\n  echo \"@M \$&k \$&vos \$&isup\"\n"]
}

# ---------------------------------------------------------------------------- runs

# spiceinit KIT DIR -- the kit's spinit copied as DIR/.spiceinit (ngspice reads it from the
# folder it runs in).
proc ::wuchop::sim::spiceinit {kit dir} {
    set spinit [::wuchop::kit::techfile $kit combined/spinit]
    ::wuchop::util::write_atomic [file join $dir .spiceinit] [::wuchop::util::read_file $spinit]
}

# prepare KIT DIR DECK -- a run folder: the kit's spinit as .spiceinit, the deck as run.sp.
proc ::wuchop::sim::prepare {kit dir deck} {
    ::wuchop::util::fresh_dir $dir
    spiceinit $kit $dir
    ::wuchop::util::write_atomic [file join $dir run.sp] $deck
    return $dir
}

# pool RUNS NJOBS -- run ngspice in each folder of RUNS (dict name -> dir), at most NJOBS at
# once; returns dict name -> {rc seconds}. Standard output goes to DIR/ngspice.log, standard
# error to DIR/ngspice.err (kept apart: interleaved, they split the echoed result lines).
proc ::wuchop::sim::pool {runs njobs} {
    set ng [::wuchop::util::need_tool ngspice]
    set queue [dict keys $runs]
    set ::wuchop::sim::_live 0
    set ::wuchop::sim::_done [dict create]
    set here [pwd]
    while {[llength $queue] || $::wuchop::sim::_live} {
        while {[llength $queue] && $::wuchop::sim::_live < $njobs} {
            set queue [lassign $queue name]
            set dir [dict get $runs $name]
            cd $dir
            set ch [open [list | $ng -b run.sp </dev/null 2> [file join $dir ngspice.err]] r]
            cd $here
            set log [open [file join $dir ngspice.log] w]
            fconfigure $ch -blocking 0
            set t0 [::tcl::clock::milliseconds]
            fileevent $ch readable [list ::wuchop::sim::_finish $ch $log $name $t0]
            incr ::wuchop::sim::_live
        }
        vwait ::wuchop::sim::_live
    }
    return $::wuchop::sim::_done
}

proc ::wuchop::sim::_finish {ch log name t0} {
    puts -nonewline $log [read $ch]
    if {![eof $ch]} return
    close $log
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    dict set ::wuchop::sim::_done $name [list $rc [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]]
    incr ::wuchop::sim::_live -1
}

# parse_log LOG -- {R D M}: dicts of `@R key value`, `@D dev param value` and the list of
# `@M k vos isup` lines ngspice echoed; errors name the log when the run did not finish.
proc ::wuchop::sim::parse_log {log} {
    set r [dict create]; set d [dict create]; set m {}
    foreach line [split [::wuchop::util::read_file $log] \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            @R { if {[llength $w] == 3} { dict set r [lindex $w 1] [lindex $w 2] } }
            @D { if {[llength $w] == 4} { dict set d [lindex $w 1] [lindex $w 2] [lindex $w 3] } }
            @M { if {[llength $w] == 4} { lappend m [lrange $w 1 end] } }
        }
    }
    if {![dict exists $r done]} {
        set tail [lrange [split [string trim [::wuchop::util::read_file $log]] \n] end-5 end]
        ::wuchop::util::die "$log: ngspice did not finish its analyses; last lines:\n  [join $tail "\n  "]"
    }
    return [list $r $d $m]
}

# figures R D -- the run's figures in spec units, plus its operating point.
proc ::wuchop::sim::figures {r d info} {
    foreach k {supply_current_A offset_V dc_gain_dB noise_10_V noise_1k_V noise_10k_V noise_f10_Hz noise_f1k_Hz noise_f10k_Hz} {
        if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]]} {
            ::wuchop::util::die "[dict get $info log]: no value for $k"
        }
    }
    foreach {k want} {noise_f10_Hz 10 noise_f1k_Hz 1000 noise_f10k_Hz 10000} {
        if {abs([dict get $r $k] / $want - 1) > 1e-6} {
            ::wuchop::util::die "[dict get $info log]: noise point $k is at [dict get $r $k] Hz, expected $want Hz"
        }
    }
    set f [dict create]
    dict set f supply_current [expr {[dict get $r supply_current_A] * 1e6}]
    dict set f dc_gain [dict get $r dc_gain_dB]
    # no 0 dB crossing: UGF 0 (fails a min row, clearly)
    dict set f ugf [expr {[dict exists $r ugf_Hz] ? [dict get $r ugf_Hz] / 1e6 : 0.0}]
    dict set f phase_ugf [expr {[dict exists $r phase_ugf_deg] ? [dict get $r phase_ugf_deg] : 0.0}]
    dict set f noise_10 [expr {[dict get $r noise_10_V] * 1e9}]
    dict set f noise_1k [expr {[dict get $r noise_1k_V] * 1e9}]
    dict set f noise_10k [expr {[dict get $r noise_10k_V] * 1e9}]
    dict set f offset [expr {[dict get $r offset_V] * 1e6}]
    set op [dict create vout [dict get $r vout_V] vtail [expr {[dict exists $r vtail_V] ? [dict get $r vtail_V] : ""}]]
    if {[dict size $d]} {
        set worst ""
        dict for {dev ps} $d {
            set m [expr {(abs([dict get $ps vds]) - abs([dict get $ps vdsat])) * 1e3}]
            dict set ps sat_margin_mV $m
            dict set op $dev $ps
            if {$worst eq "" || $m < $worst} { set worst $m; set wdev $dev }
        }
        dict set f sat_margin $worst
        dict set op worst_device $wdev
    }
    return [dict merge $info [dict create figures $f op $op]]
}

# mc_figures M INFO -- offset mean and sigma (sample, N-1) of the MC samples; the samples'
# offsets (uV) and supply currents (uA).
proc ::wuchop::sim::mc_figures {m runs info} {
    if {[llength $m] != $runs} {
        ::wuchop::util::die "[dict get $info log]: $runs MC runs expected, [llength $m] reported"
    }
    set v [lmap s $m {expr {[lindex $s 1] * 1e6}}]
    lassign [::wuchop::util::mean_sigma $v] mean sigma
    set f [dict create offset_mean $mean offset_sigma $sigma]
    # each sample's supply current: lets a rerun of the same seed show it drew the same samples
    set i [lmap s $m {expr {[lindex $s 2] * 1e6}}]
    return [dict merge $info [dict create figures $f samples_uV $v samples_isup_uA $i]]
}

# result_path JOBDIR CELL RUN -- where run RUN of cell CELL keeps its figures:
# JOBDIR/results/CELL/RUN.tcl (the one place that says so; spec and tests read it here).
proc ::wuchop::sim::result_path {jobdir cell run} {
    return [file join $jobdir results $cell $run.tcl]
}

# write_result DIR NAME DICT -- results/NAME.tcl, a Tcl dict (one key a line).
proc ::wuchop::sim::write_result {dir name res} {
    set t "# wuchop sim result $name: a Tcl dict (figures in the units of key units)\n"
    dict for {k v} $res { append t [list $k $v] \n }
    return [::wuchop::util::write_atomic [file join $dir $name.tcl] $t]
}

# read_result PATH -- the dict of a results file.
proc ::wuchop::sim::read_result {path} {
    set t [regsub -all -line {^#.*$} [::wuchop::util::read_file $path] ""]
    if {[catch {dict size $t}] || ![dict exists $t figures]} { ::wuchop::util::die "$path: not a wuchop result dict" }
    return $t
}

# run CFG JOBDIR WHAT NETLIST NJOBS -- the benches: WHAT is a list of tt ss ff mc post; post
# uses NETLIST as ota1. Writes JOBDIR/results/ota1/*.tcl; returns dict name -> result file.
proc ::wuchop::sim::run {cfg jobdir what netlist njobs} {
    variable units
    set cond [conditions]
    set kit [dict get $cfg pdk]
    set t0 [::tcl::clock::milliseconds]
    lassign [bench $cfg [file join $jobdir sch]] ota body
    set mdir [file join $jobdir models]
    set runs [dict create]; set meta [dict create]
    foreach name $what {
        switch -- $name {
            mc   { set net $ota; set devops 0 }
            post {
                if {$netlist eq ""} { ::wuchop::util::die "run post: no -netlist PATH given (the layout's extracted ota1)" }
                set net [file normalize $netlist]; set devops 0
                check_ota_netlist $net
            }
            default { set net $ota; set devops 1 }
        }
        set c [::wuchop::spec::run_conditions $cond $name]
        if {![dict size $c]} {
            ::wuchop::util::die "sim: unknown run '$name'; expected mc, post or a corner of spec/ota1.tcl ([dict keys [dict get $cond corners]])"
        }
        set sec [dict get $c section]; set temp [dict get $c temp]
        set mf [::wuchop::kit::run_models $kit $mdir $c]
        set dir [file join $jobdir sim $name]
        file mkdir $dir
        set circ [circuit "ota1 bench, run $name, section $sec, $temp C, [dict get $cfg supply] V" $mf $net $body $temp]
        if {$name eq "mc"} {
            ::wuchop::util::write_atomic [file join $dir circuit.sp] "$circ.end\n"
            set deck [mc_control [file join $dir circuit.sp] [dict get $cfg mc.runs] [dict get $cfg mc.seed]]
            ::wuchop::util::write_atomic [file join $dir run.sp] $deck
            spiceinit $kit $dir
        } else {
            prepare $kit $dir "$circ[main_control $devops]"
        }
        dict set runs $name $dir
        dict set meta $name [dict create run $name chip [dict get $cfg chip] section $sec res [::wuchop::util::dget $c res ""] \
            cap [::wuchop::util::dget $c cap ""] models $mf temp_C $temp supply_V [dict get $cfg supply] \
            netlist $net log [file join $dir ngspice.log] units $units config $cfg]
        if {$name eq "post"} { dict set meta $name [dict merge [dict get $meta $name] [provenance $net]] }
    }
    set done [pool $runs $njobs]
    set out [dict create]; set errs {}
    foreach name $what {
        lassign [dict get $done $name] rc secs
        set info [dict merge [dict get $meta $name] [dict create seconds $secs]]
        if {$rc} { lappend errs "run $name: ngspice exited $rc (see [dict get $info log])"; continue }
        if {[catch {
            lassign [parse_log [dict get $info log]] r d m
            if {$name eq "mc"} {
                dict set info mc_runs [dict get $cfg mc.runs]; dict set info mc_seed [dict get $cfg mc.seed]
                set res [mc_figures $m [dict get $cfg mc.runs] $info]
            } else {
                set res [figures $r $d $info]
            }
            set p [result_path $jobdir ota1 $name]
            dict set out $name [write_result [file dirname $p] [file rootname [file tail $p]] $res]
        } err]} { lappend errs $err }
    }
    if {[llength $errs]} { ::wuchop::util::die [join $errs \n] }
    dict set out seconds [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    return $out
}

# provenance NETLIST -- what a post-layout result records of where its netlist came from: the
# netlist's fingerprint, and the layout (and its fingerprint) that the pex step extracted it
# from (provenance.tcl beside the netlist). `wuchop spec` holds them against the present files.
proc ::wuchop::sim::provenance {net} {
    set p [dict create netlist_sha [::wuchop::spec::fingerprint $net]]
    set pf [file join [file dirname $net] provenance.tcl]
    if {[file exists $pf]} {
        set d [::wuchop::util::read_file $pf]
        foreach k {mag mag_sha} { if {[dict exists $d $k]} { dict set p $k [dict get $d $k] } }
    }
    return $p
}

# ---------------------------------------------------------------------------- CLI

# sim: wuchop sim ?-config C? ?-run JOB? ?-runs "tt ss ff mc"? ?-netlist PEX? ?-jobs N?
# With -netlist, post (the tt benches on that ota1 netlist) is added to the runs.
proc ::wuchop::cli::sim {opts} {
    set cfg [::wuchop::design::sized $opts]
    # the benches run at the conditions the ota1 table declares: refuse a configuration that
    # would run them at others (supply, load, MC count and seed)
    set errs [::wuchop::spec::config_errors [::wuchop::sim::spec_table] $cfg [dict get $opts -config]]
    if {[llength $errs]} { ::wuchop::util::die [join $errs \n] CONFIG }
    # the flow's folder build/JOB (sch/ models/ sim/ results/ pex/ inside)
    set dir [file dirname [job $opts $cfg sim]]
    set netlist [expr {[dict exists $opts -netlist] ? [dict get $opts -netlist] : ""}]
    set what {tt ss ff mc}
    if {[dict exists $opts -runs]} { set what [dict get $opts -runs] }
    if {$netlist ne "" && "post" ni $what} { lappend what post }
    set n [expr {[dict exists $opts -jobs] ? [dict get $opts -jobs] : [::wuchop::sim::ncpu]}]
    if {![string is integer -strict $n] || $n < 1} {
        ::wuchop::util::die "option -jobs: '$n'; expected a whole number >= 1"
    }
    set out [::wuchop::sim::run $cfg $dir $what $netlist $n]
    foreach name $what {
        set r [::wuchop::sim::read_result [dict get $out $name]]
        set f [dict get $r figures]
        puts [format "%-5s %5.1fs  %s" $name [dict get $r seconds] \
            [join [lmap {k v} $f {format "%s=%.4g" $k $v}] "  "]]
    }
    puts "sim: results in [file join $dir results ota1] ([format %.1f [dict get $out seconds]] s)"
    # the sized core with its PTAT bias at the runs of spec/core.tcl that were asked for (its corner
    # pairs and its MC)
    set cruns [lmap r [::wuchop::core::runs] {expr {$r in $what ? $r : [continue]}}]
    if {[llength $cruns]} {
        set t0 [::tcl::clock::milliseconds]
        set res [::wuchop::core::run $cfg $dir $cruns $n]
        dict for {name r} $res {
            puts [format "core %-3s %5.1fs  %s" $name [dict get $r seconds] \
                [join [lmap {k v} [dict get $r figures] {format "%s=%.4g" $k $v}] "  "]]
        }
        puts "sim: core results in [file join $dir results core] ([format %.1f [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]] s)"
    }
}

# ncpu -- processors available (nproc), 2 when unknown.
proc ::wuchop::sim::ncpu {} {
    if {[catch {exec nproc} n] || ![string is integer -strict [string trim $n]]} { return 2 }
    return [string trim $n]
}
