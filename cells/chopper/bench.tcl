# chopper bench: the on-resistance of the CCIA's three choppers (input xchi, demodulator xchd,
# feedback xchf) at their own operating voltages (P: ::wuchop::cellbench::run).
#
# Figure: from the CCIA's checked .op (::wuchop::cell::ccia::op): for each chopper, the TGs that
#   are on in the .op's phase (ph1: MN1/MP1 in1-out1 and MN2/MP2 in2-out2; ph2: MN3/MP3 in1-out2
#   and MN4/MP4 in2-out1), each R = 1/(gds_n + gds_p) of its two devices with each device's
#   diffusion series resistance added, rsh x (nrs + nrd) (BSIM4 puts it outside the intrinsic
#   device whose gds the .op gives: ~0.3 kohm for the 1 um nfet, 38 % of its R at vcm; rsh of the
#   model bin read by `showmod` in the standalone deck), i.e. the two paths
#   1/gds + Rs in parallel; the figure is the larger of the two TGs, in kohm.
# Second (deck `ron`): one chopper subcircuit of the run's netlist alone (the design's chop.n,
#   chop.p), phase 1 on (ph1 at the supply, ph1b at 0), its TG in1-out1 biased at V with +1 mV and
#   -1 mV across (two copies), V swept 0 .. supply in `step`: R(V) = 2 mV / (I+ - I-); R at the
#   .op's TG voltage (the mean of its two terminals) by linear interpolation of the conductance.
namespace eval ::wuchop::cell::chopper {
    # the standalone sweep: step (V) and the voltage across (V, each sign)
    variable sweep {step 0.005 dv 1e-3}
    # the second method's agreement (relative)
    variable tol {ron 0.05}
    # the three choppers: instance -> row
    variable rows {xchi ron_in xchd ron_dm xchf ron_fb}
}

# decks P -- `ron`: the standalone TG sweep.
proc ::wuchop::cell::chopper::decks {p} {
    variable sweep
    set f ::wuchop::sim::fmt
    set vdd [dict get $p supply]
    set dv [dict get $sweep dv]
    set t [::wuchop::cell::ccia::circuit $p]
    append t "* one chopper of the design, phase 1 on: TG in1-out1 at V, +dv (xa) and -dv (xb) across\n"
    append t "Vdd vdd 0 DC [$f $vdd]\nVph1 ph1 0 DC [$f $vdd]\nVph1b ph1b 0 DC 0\nVph2 ph2 0 DC 0\nVph2b ph2b 0 DC [$f $vdd]\n"
    append t "Vin n 0 DC 0\nVpa pa n DC [$f $dv]\nVna na n DC [$f [expr {-$dv}]]\n"
    append t "xa vdd 0 n n pa n ph1 ph1b ph2 ph2b chopper\nxb vdd 0 n n na n ph1 ph1b ph2 ph2b chopper\n"
    append t ".control\nset num_threads=1\nset noaskquit\noption reltol=1e-6 abstol=1e-16\n"
    append t "dc Vin 0 [$f $vdd] [$f [dict get $sweep step]]\n"
    append t "let g = (i(vna) - i(vpa)) / [$f [expr {2 * $dv}]]\n"
    append t "set wr_singlescale\nset wr_vecnames\nwrdata ron.dat g\n"
    # the sheet resistance of the devices' model bins (the diffusion's series resistance is
    # rsh x (nrs + nrd), outside the intrinsic device whose gds the .op gives)
    append t "echo \"@M nfet\"\nshowmod m.xa.xmn1.msky130_fd_pr__nfet_01v8 : rsh\necho \"@M pfet\"\nshowmod m.xa.xmp1.msky130_fd_pr__pfet_01v8 : rsh\n"
    append t "echo \"@R done 1\"\n.endc\n.end\n"
    return [dict create ron $t]
}

# tgs PHASE -- the TGs on in PHASE: {n p from to ...} (devices and the chopper pins they join).
proc ::wuchop::cell::chopper::tgs {phase} {
    if {$phase eq "ph1"} { return {mn1 mp1 in1 out1 mn2 mp2 in2 out2} }
    return {mn3 mp3 in1 out2 mn4 mp4 in2 out1}
}

# sweep_g P DIRS -- {V G}: the standalone deck's voltages and conductances (S).
proc ::wuchop::cell::chopper::sweep_g {p dirs} {
    set dir [dict get $dirs chopper.ron]
    set e [::wuchop::cellbench::echoes [file join $dir ngspice.log]]
    ::wuchop::cellbench::num $e done "chopper ron deck at [dict get $p run].[dict get $p reading]"
    set c [::wuchop::cellbench::columns [file join $dir ron.dat]]
    set v [lindex [dict values $c] 0]
    set g [dict get $c g]
    if {[llength $v] < 2 || [llength $v] != [llength $g]} { ::wuchop::util::die "chopper ron deck: $dir/ron.dat holds no sweep" CCIA }
    return [list $v $g]
}

# rsh P DIRS -- dict nfet pfet -> the model bin's rsh (ohm/sq) the standalone deck printed.
proc ::wuchop::cell::chopper::rsh {p dirs} {
    set log [file join [dict get $dirs chopper.ron] ngspice.log]
    set out [dict create]; set kind ""
    foreach line [split [::wuchop::util::read_file $log] \n] {
        if {[regexp {^@M (\S+)} $line -> kind]} continue
        if {$kind ne "" && ![dict exists $out $kind] && [regexp {^\s*rsh\s+(\S+)\s*$} $line -> v] && [string is double -strict $v]} { dict set out $kind $v }
    }
    foreach k {nfet pfet} { if {![dict exists $out $k]} { ::wuchop::util::die "chopper ron deck: no rsh of the $k in $log" CCIA } }
    return $out
}

# series P RSH -- dict nfet pfet -> each device's diffusion series resistance (ohm): rsh x (nrs +
# nrd), nrs = nrd = 0.29 um / W (the finger's W in um: the netlist's nrd='0.29 / W').
proc ::wuchop::cell::chopper::series {p rsh} {
    set cfg [dict get $p cfg]
    set out [dict create]
    foreach {k role} {nfet chop.n pfet chop.p} {
        set w [expr {[dict get $cfg $role.w] * 1e6}]
        dict set out $k [expr {[dict get $rsh $k] * 2 * 0.29 / $w}]
    }
    return $out
}

# path_g G RS -- the conductance of a device of intrinsic conductance G with RS in series (0 when off).
proc ::wuchop::cell::chopper::path_g {g rs} { return [expr {$g > 0 ? 1.0 / (1.0 / $g + $rs) : 0.0}] }

# interp XS YS X -- YS linearly interpolated at X (XS ascending; an error outside them).
proc ::wuchop::cell::chopper::interp {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} { ::wuchop::util::die "chopper: voltage $x V outside the sweep [lindex $xs 0] .. [lindex $xs end] V" CCIA }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$i - 1}]]; set y0 [lindex $ys [expr {$i - 1}]]; set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# parse P DIRS -- ron_in, ron_dm, ron_fb (kohm), each with the standalone sweep as its second.
proc ::wuchop::cell::chopper::parse {p dirs} {
    variable rows; variable tol
    set e [::wuchop::cell::ccia::op $p $dirs]
    set where "chopper at [dict get $p run].[dict get $p reading]"
    set phase [dict get $e phase]
    lassign [sweep_g $p $dirs] vs gs
    set rs [series $p [rsh $p $dirs]]
    set insts [::wuchop::cells::instances [dict get $p top] [dict get $p cfg]]
    set figs [dict create]; set second [dict create]; set ctx [dict create phase $phase series_ohm $rs]
    foreach {inst row} $rows {
        set nets [lindex $insts [expr {[lsearch -exact $insts $inst] + 2}]]
        set worst ""
        foreach {n pd a b} [tgs $phase] {
            set gn [::wuchop::cellbench::num $e dev_${inst}_${n}_gds $where]
            set gp [::wuchop::cellbench::num $e dev_${inst}_${pd}_gds $where]
            set va [::wuchop::cellbench::num $e op_[dict get $nets $a] $where]
            set vb [::wuchop::cellbench::num $e op_[dict get $nets $b] $where]
            set r [expr {1.0 / ([path_g $gn [dict get $rs nfet]] + [path_g $gp [dict get $rs pfet]])}]
            dict set ctx ${row}_intrinsic_kohm_[string toupper $n$pd] [expr {1e-3 / ($gn + $gp)}]
            set v [expr {($va + $vb) / 2}]
            dict set ctx ${row}_[string toupper $n$pd] [dict create kohm [expr {$r / 1e3}] v $v]
            if {$worst eq "" || $r > [lindex $worst 0]} { set worst [list $r $v [string toupper $n/$pd] [dict get $nets $a] [dict get $nets $b]] }
        }
        lassign $worst r v tg na nb
        set r2 [expr {1.0 / [interp $vs $gs $v]}]
        dict set figs $row [expr {$r / 1e3}]
        dict set second $row [dict create value [expr {$r2 / 1e3}] rel [dict get $tol ron] \
            method "one chopper alone (phase 1 on, TG in1-out1), .dc of its voltage with +-[expr {1e3 * [dict get $::wuchop::cell::chopper::sweep dv]}] mV across, R = dV/dI at [format %.4f $v] V (the .op's $tg between $na and $nb, phase $phase)"]
    }
    return [dict create figures $figs second $second ctx $ctx]
}
