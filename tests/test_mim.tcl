# MiM arrays and mismatch: the kit's cap_mim_m3_1 draws its mismatch as
# sw_mm_cmim/sqrt(wc lc mult) (relative, wc = w + dw), and ngspice's m= only multiplies the
# unit: an array of n units netlisted without mult=n has the mismatch of ONE unit, sqrt(n) too
# much. The cell writer (lib/wuchop/xschem.tcl, sim_format) gives the simulation form mult=;
# here every MiM role of the sized design (the core's Miller arrays, the CCIA's Cin and Cfb, the
# PTAT's two) is netlisted through the writer into one cell, and a fixed-seed mismatch Monte
# Carlo on the kit's tt_mm section measures each capacitor; each sample sigma is held to the
# kit's law, read from the kit's files, and so is the sigma of Cin/Cfb. The same cell netlisted
# without mult= (a copy of the simulation netlist, edited) must fail the same check.
# Run folder: build/test-mim.
#
# The Monte Carlo: one ngspice run of `mim_samples` copies of the cell. The tt_mm section sets
# MC_MM_SWITCH=1, so every instance of the kit's subckt draws its own AGAUSS when the netlist
# is expanded: the copies are independent samples (one load of the models, not one
# mc_source reload a sample). Each capacitor is driven by its own 1 V AC source at 1 kHz and
# C = |i| / (2 pi f).
#
# The statistics. For n samples of a normal variable the sample sigma's relative standard error
# is 1/sqrt(2(n-1)) (2.24 % at n = 1000); a check passes within mim_k = 4 of them (8.9 %): a
# correct model fails one check with probability ~6e-5 whatever the seed (the seed is fixed, so
# the run repeats exactly), while an array of n >= 2 units without mult= is sqrt(n) >= 1.41 x the
# law (+41 %, 18 standard errors); Cin (100 units) is 10 x. The mean is held to the kit's nominal
# within mim_k of its own standard error (sigma/sqrt(n)): the measurement reads the right device.

set ::mim_samples 1000
set ::mim_seed 17
set ::mim_k 4.0
set ::mim_freq 1e3
set ::mim_ratio {cap.in cap.fb}

# mim_roles CFG -- the MiM roles of the design (kind mim in ::wuchop::design::roles), each a
# list {role device-name props}: props W L MF from ::wuchop::core::mim.
proc mim_roles {cfg} {
    set out {}
    dict for {role r} $::wuchop::design::roles {
        if {[lindex $r 0] ne "mim"} continue
        lappend out [list $role [string map {. _} $role] [::wuchop::core::mim $cfg $role]]
    }
    return $out
}

# mim_cell CFG DIR -- the test cell (one MiM per role: c0 on its own pin t_<name>, c1 on x)
# written and netlisted by the cell writer into DIR; returns {sch lvs sim} and the pins/devices.
proc mim_cell {cfg dir} {
    set pins {}; set devs {}
    foreach d [mim_roles $cfg] {
        lassign $d role name props
        lappend pins t_$name iopin
        lappend devs C_$name mim [dict create c0 t_$name c1 x] $props
    }
    lappend pins x iopin
    set n [::wuchop::xschem::cell_netlists mimarr "mimarr: every MiM role of the design (test of the MiM mismatch law)" \
        $pins $devs sky130A $dir]
    return [list $n $pins $devs]
}

# mim_deck CELLSIM MODELS NAMES N SEED -- {ckt control}: N copies of mimarr, each capacitor NAME
# driven by its own AC source; the control deck sources the circuit after setseed and echoes
# "@C k C_name1 C_name2 ..." (farads) for each copy.
proc mim_deck {cellsim models names n seed} {
    set pins [lmap nm $names {string cat t_ $nm}]
    set ckt "* mimarr x $n: mismatch Monte Carlo copies (written by test_mim)\n.include $models\n.include $cellsim\n"
    for {set k 0} {$k < $n} {incr k} {
        append ckt "X$k [join [lmap p $pins {string cat $p _ $k}]] 0 mimarr\n"
        foreach p $pins { append ckt "V${p}_$k ${p}_$k 0 0 AC 1\n" }
    }
    append ckt ".end\n"
    set w [expr {2 * acos(-1) * $::mim_freq}]
    set c "* MiM mismatch MC (written by test_mim)\n.control\nset num_threads=1\nset noaskquit\n"
    append c "setseed $seed\nsource ckt.sp\nac lin 1 $::mim_freq $::mim_freq\n"
    for {set k 0} {$k < $n} {incr k} {
        set out "@C $k"
        foreach p $pins { append c "let ${p} = mag(i(V${p}_$k)) / $w\n"; append out " \$&$p" }
        append c "echo \"$out\"\n"
    }
    append c "echo \"@R done 1\"\n.endc\n.end\n"
    return [list $ckt $c]
}

# mim_stats XS -- {mean relative-sigma} of the samples XS (sample sigma, n-1).
proc mim_stats {xs} {
    set n [llength $xs]
    set m [expr {[::tcl::mathop::+ {*}$xs] / double($n)}]
    set q 0.0
    foreach x $xs { set q [expr {$q + ($x - $m) ** 2}] }
    return [list $m [expr {sqrt($q / ($n - 1)) / $m}]]
}

# mim_tol N -- the sigma check's relative tolerance for N samples: mim_k standard errors.
proc mim_tol {n} { return [expr {$::mim_k / sqrt(2.0 * ($n - 1))}] }

# mim_sigma_ok SIGMA LAW N -- 1 when the sample sigma SIGMA of N samples is within mim_tol of LAW.
proc mim_sigma_ok {sigma law n} { return [expr {abs($sigma / $law - 1) <= [mim_tol $n]}] }

# mim_mc CFG TAGS -- the MC of each netlist of TAGS (dict tag -> simulation netlist of mimarr)
# in build/test-mim/mc-TAG, two at once; returns dict tag -> {rc finished dir samples}, samples
# a dict device name -> list of C (farads).
proc mim_mc {cfg tags} {
    set base [::wuchop::util::run_dir test-mim]
    set models [::wuchop::kit::model_file sky130A [file join $base models] tt_mm]
    set names [lmap d [mim_roles $cfg] {lindex $d 1}]
    set runs [dict create]
    dict for {tag cellsim} $tags {
        lassign [mim_deck $cellsim $models $names $::mim_samples $::mim_seed] ckt ctl
        set dir [::wuchop::sim::prepare sky130A [file join $base mc-$tag] $ctl]
        ::wuchop::util::write_atomic [file join $dir ckt.sp] $ckt
        dict set runs $tag $dir
    }
    set done [::wuchop::sim::pool $runs 2]
    set out [dict create]
    dict for {tag dir} $runs {
        set res [dict create]
        set fin 0
        foreach line [split [::wuchop::util::read_file [file join $dir ngspice.log]] \n] {
            set w [regexp -all -inline {\S+} $line]
            if {[lindex $w 0] eq "@R"} { set fin 1 }
            if {[lindex $w 0] ne "@C" || [llength $w] != [llength $names] + 2} continue
            foreach nm $names v [lrange $w 2 end] { dict lappend res $nm $v }
        }
        dict set out $tag [dict create rc [lindex [dict get $done $tag] 0] finished $fin dir $dir samples $res]
    }
    return $out
}

set ::mim_cfg [seed test-mim]

# mim_setup -- once: the cell netlisted, the fault copy (every mult= dropped from the MiM lines
# of the simulation netlist: an array with one unit's mismatch), the kit law of each role,
# and both MCs. Returns a dict.
proc mim_setup {} {
    if {[info exists ::mim_s]} { return $::mim_s }
    set t0 [::tcl::clock::milliseconds]
    set base [::wuchop::util::run_dir test-mim]
    lassign [mim_cell $::mim_cfg [file join $base cell]] n pins devs
    set t [::wuchop::util::read_file [dict get $n sim]]
    set dropped [regsub -all -line {^(XC_\S+ .*sky130_fd_pr__cap_mim_m3_1 .*) mult=\S+(.*)$} $t {\1\2} t]
    set fault [::wuchop::util::write_atomic [file join $base fault no-mult.spice] $t]
    set models [::wuchop::kit::model_file sky130A [file join $base models] tt_mm]
    set law [dict create]
    foreach d [mim_roles $::mim_cfg] {
        lassign $d role name props
        dict set law $name [::wuchop::kit::mim_sigma $models $props [dict get $props MF]]
        dict set law $name,unit [::wuchop::kit::mim_sigma $models $props 1]
    }
    set mc [mim_mc $::mim_cfg [dict create ok [dict get $n sim] fault $fault]]
    set ::mim_s [dict create n $n pins $pins devs $devs fault $fault dropped $dropped law $law mc $mc \
        seconds [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]]
    puts "  mim: $::mim_samples samples, seed $::mim_seed, [dict get $::mim_s seconds] s (netlists, law, both MCs)"
    return $::mim_s
}

# mim_report TAG -- lines "name n=.. sigma .. law .. (x..)" of run TAG, printed for the record.
proc mim_report {s tag} {
    set samples [dict get $s mc $tag samples]
    foreach d [mim_roles $::mim_cfg] {
        lassign $d role name props
        lassign [mim_stats [dict get $samples $name]] m sg
        set law [lindex [dict get $s law $name] 0]
        puts [format "  mim %-5s %-8s %3d x %5.2f um: C %.4g F, sigma %.3e (law %.3e, x%.3f)" $tag $role \
            [dict get $props MF] [dict get $props W] $m $sg $law [expr {$sg / $law}]]
    }
}

test mim-sim-netlist-carries-mult-lvs-unchanged {
    set s [mim_setup]
    set n [dict get $s n]
    lassign [::wuchop::xschem::subckt_of [dict get $n sim] mimarr] - sim
    lassign [::wuchop::xschem::subckt_of [dict get $n lvs] mimarr] - lvs
    foreach d [mim_roles $::mim_cfg] {
        lassign $d role name props
        set mf [dict get $props MF]
        set sp [lindex [dict get $sim C_$name] 2]
        set lp [lindex [dict get $lvs C_$name] 2]
        expect {[::wuchop::util::dget $sp mult none] == $mf && [dict get $sp m] == $mf} \
            "sim form of $role ($mf units): mult=[::wuchop::util::dget $sp mult none] m=[dict get $sp m], expected both $mf"
        expect {[lsort [dict keys $lp]] eq {l m w} && [dict get $lp m] == $mf} \
            "LVS form of $role as the kit symbol's lvs_format writes it (W L m=$mf): $lp"
    }
    expect {[::wuchop::xschem::check_cell [dict get $n sim] mimarr [dict get $s pins] [dict get $s devs] sky130A sim]} \
        "check_cell (sim form) accepts the writer's netlist"
    # the fault copy: check_cell refuses it, naming mult, for every array of more than one unit
    expect {[dict get $s dropped] == [llength [mim_roles $::mim_cfg]]} "mult= dropped from every MiM line of the copy ([dict get $s dropped])"
    set err [expect_error {::wuchop::xschem::check_cell [dict get $s fault] mimarr [dict get $s pins] [dict get $s devs] sky130A} \
        "*no-mult.spice:*mult=none, expected*"]
    foreach d [mim_roles $::mim_cfg] {
        lassign $d role name props
        expect {[string match "*C_$name: mult=none, expected [dict get $props MF]*" $err]} "check_cell names C_$name: $err"
    }
}

test mim-mismatch-follows-kit-area-law {
    set s [mim_setup]
    set r [dict get $s mc ok]
    expect {[dict get $r rc] == 0 && [dict get $r finished]} "ngspice ran the MC (see [dict get $r dir]/ngspice.log)"
    mim_report $s ok
    set samples [dict get $r samples]
    set tol [mim_tol $::mim_samples]
    set units {}
    foreach d [mim_roles $::mim_cfg] {
        lassign $d role name props
        set xs [::wuchop::util::dget $samples $name {}]
        expect {[llength $xs] == $::mim_samples} "$role: $::mim_samples samples, got [llength $xs]"
        lassign [mim_stats $xs] m sg
        lassign [dict get $s law $name] law c1
        set nom [expr {$c1 * [dict get $props MF]}]
        expect {[mim_sigma_ok $sg $law $::mim_samples]} \
            "$role ([dict get $props MF] x [dict get $props W] um): sigma [format %.4g $sg], the kit's law [format %.4g $law] (tolerance [format %.3f $tol] relative)"
        expect {abs($m / $nom - 1) <= $::mim_k * $law / sqrt($::mim_samples)} \
            "$role: mean C [format %.6g $m] F, the kit's nominal [format %.6g $nom] F"
        lappend units [dict get $props MF]
    }
    expect {[::tcl::mathfunc::max {*}$units] > 1} "the design has an array of more than one unit (units $units)"
    # the 100:1 ratio Cin/Cfb: independent draws, so its relative sigma is the root sum of squares
    lassign [lmap role $::mim_ratio {string map {. _} $role}] a b
    set ratio [lmap x [dict get $samples $a] y [dict get $samples $b] {expr {$x / $y}}]
    lassign [mim_stats $ratio] m sg
    set law [expr {hypot([lindex [dict get $s law $a] 0], [lindex [dict get $s law $b] 0])}]
    puts [format "  mim ok    ratio    %s/%s %.5g: sigma %.3e (law %.3e, x%.3f)" $a $b $m $sg $law [expr {$sg / $law}]]
    expect {[mim_sigma_ok $sg $law $::mim_samples]} "ratio $a/$b: sigma [format %.4g $sg], law [format %.4g $law]"
}

# The planted fault: the same cell without mult= fails the same check (an array's sigma is
# sqrt(units) x the law: the law with mult=1); a unit is unchanged and still passes.
test mim-mismatch-fault-without-mult-fails {
    set s [mim_setup]
    set r [dict get $s mc fault]
    expect {[dict get $r rc] == 0 && [dict get $r finished]} "ngspice ran the fault's MC (see [dict get $r dir]/ngspice.log)"
    mim_report $s fault
    set samples [dict get $r samples]
    set arrays 0
    foreach d [mim_roles $::mim_cfg] {
        lassign $d role name props
        lassign [mim_stats [dict get $samples $name]] m sg
        set law [lindex [dict get $s law $name] 0]
        set unit [lindex [dict get $s law $name,unit] 0]
        if {[dict get $props MF] > 1} {
            incr arrays
            expect {![mim_sigma_ok $sg $law $::mim_samples]} \
                "fault: $role ([dict get $props MF] units) without mult=: sigma [format %.4g $sg] must fail the law [format %.4g $law]"
            expect {[mim_sigma_ok $sg $unit $::mim_samples]} \
                "fault: $role without mult= has one unit's mismatch ([format %.4g $sg] vs [format %.4g $unit])"
        } else {
            expect {[mim_sigma_ok $sg $law $::mim_samples]} "fault: $role (one unit) is unchanged: sigma [format %.4g $sg], law [format %.4g $law]"
        }
    }
    expect {$arrays >= 1} "the fault was planted on at least one array ($arrays)"
    lassign [lmap role $::mim_ratio {string map {. _} $role}] a b
    lassign [mim_stats [lmap x [dict get $samples $a] y [dict get $samples $b] {expr {$x / $y}}]] m sg
    set law [expr {hypot([lindex [dict get $s law $a] 0], [lindex [dict get $s law $b] 0])}]
    puts [format "  mim fault ratio    %s/%s %.5g: sigma %.3e (law %.3e, x%.3f)" $a $b $m $sg $law [expr {$sg / $law}]]
    expect {![mim_sigma_ok $sg $law $::mim_samples]} "fault: ratio $a/$b sigma [format %.4g $sg] must fail the law [format %.4g $law]"
}

# The sigma check at its limit: passes at mim_k standard errors on each side, fails just past.
test mim-sigma-check-limit-edges {
    set n $::mim_samples
    set tol [mim_tol $n]
    foreach f {1 -1} {
        expect {[mim_sigma_ok [expr {1e-4 * (1 + $f * $tol * 0.999)}] 1e-4 $n]} "sigma at ${f} x 0.999 tolerance passes"
        expect {![mim_sigma_ok [expr {1e-4 * (1 + $f * $tol * 1.001)}] 1e-4 $n]} "sigma at ${f} x 1.001 tolerance fails"
    }
    expect {abs($tol - 4.0 / sqrt(2.0 * ($n - 1))) < 1e-12} "tolerance is mim_k/sqrt(2(n-1)) = [format %.4f $tol]"
}
