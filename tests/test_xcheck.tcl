# The cross-check (lib/wuchop/xcheck.tcl): every figure of the spec table, in every run it
# names, measured a second time by another method and held to the main figure; and the
# comparison shown to fail when one side is planted wrong. Plants are made in copies of the
# results files in their own run folder; only the comparison is rerun (no ngspice).

# the flow's run folder (test_flow ran `make` there: every main result and second bench)
set ::xc_dir [file join $::ROOT build $::sized_job]

# xc_lines MAIN -- the comparison of MAIN (dict run -> main result) with the normal run's
# second measurements.
proc xc_lines {main} {
    set x [::wuchop::xcheck::read [::wuchop::sim::result_path $::xc_dir ota1 xcheck]]
    set rows [dict get [::wuchop::spec::load [file join $::ROOT spec ota1.tcl]] rows]
    return [::wuchop::xcheck::compare $rows $main [dict get $x second]]
}

# xc_main -- dict run -> main result of the normal run.
proc xc_main {} { return [::wuchop::spec::results $::xc_dir ota1] }

# plant NAME RUN SCRIPT -- copy results/ota1/RUN.tcl of the normal run into the run folder
# build/test-xcheck-plant-NAME, apply SCRIPT to it (variable r: the result dict), write it
# there and read it back; returns the main results with RUN replaced by the planted copy.
proc plant {name run script} {
    set dir [::wuchop::util::run_dir test-xcheck-plant-$name]
    set r [::wuchop::sim::read_result [::wuchop::sim::result_path $::xc_dir ota1 $run]]
    eval $script
    set p [::wuchop::sim::result_path $dir ota1 $run]
    ::wuchop::sim::write_result [file dirname $p] $run $r
    set main [xc_main]
    dict set main $run [::wuchop::sim::read_result $p]
    return $main
}

# copy_job NAME -- build/NAME with a copy of the normal run's results and bench netlist (what
# `wuchop xcheck` reads), without its cross-check result; returns the folder.
proc copy_job {name} {
    set dir [::wuchop::util::run_dir $name]
    seed $name
    file delete -force $dir/results $dir/sch $dir/layout
    file mkdir $dir/results $dir/sch $dir/layout
    file copy -force $::xc_dir/results/ota1 $dir/results/ota1
    file copy -force $::xc_dir/results/core $dir/results/core
    file copy -force $::xc_dir/sch/bench $dir/sch/bench
    # the layout the post result was extracted from (spec::stale holds its fingerprint)
    file copy -force $::xc_dir/layout/ota1.mag $dir/layout/ota1.mag
    file delete -force $dir/results/ota1/xcheck.tcl
    return $dir
}

# status_of LINES FIG RUN ?METHOD? -- the statuses of the matching comparison lines.
proc status_of {lines fig run {method *}} {
    lmap l $lines {expr {[dict get $l figure] eq $fig && [dict get $l run] eq $run && [string match $method [dict get $l method]] ? [dict get $l status] : [continue]}}
}

# only_failing LINES KEYS -- expect every line whose figure/run/method is in KEYS to fail and
# every other line to pass (the plant is caught, and by nothing else).
proc only_failing {lines keys what} {
    foreach k $keys {
        lassign [split $k /] f r m
        set s [status_of $lines $f $r [expr {$m eq "" ? "*" : $m}]]
        expect {[llength $s] && "pass" ni $s} "$what: $k fails (got $s)"
    }
    foreach l $lines {
        set k "[dict get $l figure]/[dict get $l run]"
        if {$k in $keys || "$k/[dict get $l method]" in $keys} continue
        expect {[dict get $l status] eq "pass"} "$what: $k/[dict get $l method] still passes (got [dict get $l status] [dict get $l note])"
    }
}

test xcheck-normal-run-every-figure-has-its-pair {
    sized_design
    # the flow's results (test_flow ran `make` there); made again when missing or stale (this
    # file run alone, or after a change of the design)
    set run [list sh bin/wuchop xcheck -run $::sized_job -netlist [file join $::xc_dir pex ota1.spice]]
    lassign [{*}$run] rc out
    if {$rc && ([string match "*stale result*" $out] || [string match "*no *result*" $out] || ![file exists [file join $::xc_dir pex ota1.spice]])} {
        lassign [sh make RUN=$::sized_job xcheck] mrc mout
        expect {$mrc == 0} "make xcheck on the flow's folder (got $mrc)"
        lassign [{*}$run] rc out
    }
    puts [join [lrange [split $out \n] end-60 end] \n]
    expect {$rc == 0} "wuchop xcheck exit 0 (got $rc)"
    set x [::wuchop::xcheck::read [::wuchop::sim::result_path $::xc_dir ota1 xcheck]]
    set lines [dict get $x lines]
    # the list of pairs comes from the spec table: a new row without a cross-check fails here
    set rows [dict get [::wuchop::spec::load [file join $::ROOT spec ota1.tcl]] rows]
    foreach {name r} $rows {
        foreach run [dict get $r runs] {
            set mine [lmap l $lines {expr {[dict get $l figure] eq [dict get $r figure] && [dict get $l run] eq $run ? $l : [continue]}}]
            expect {[llength $mine] >= 1} "row $name: a second measurement at $run"
            foreach l $mine {
                expect {[dict get $l status] eq "pass"} "$name/$run/[dict get $l method]: [dict get $l main] vs [dict get $l second] within [dict get $l tol] ([dict get $l note])"
                expect {[regexp -line "^[dict get $r figure] +$run +[dict get $l method] +\\S+ +\\S+ .* pass" $out]} "$name/$run/[dict get $l method] printed as pass"
                expect {[string is double -strict [dict get $l second]] && [dict get $l second] != 0} "$name/$run: a second value ([dict get $l second])"
            }
        }
    }
    # MC: every sample's offset again, and the same seed drew the same samples (supply current)
    foreach f {offset_sample supply_sample} {
        set l [lindex [lmap l $lines {expr {[dict get $l figure] eq $f ? $l : [continue]}}] 0]
        expect {$l ne "" && [dict get $l status] eq "pass"} "$f: every sample agrees ($l)"
        expect {[string match "worst of 40 samples*0 outside" [dict get $l note]]} "$f over 40 samples: [dict get $l note]"
    }
    expect {[regexp {(\d+) pairs: (\d+) agree, 0 disagree} $out -> n a] && $n == $a} "summary line: all agree"
    set rep [::wuchop::util::read_file [file join $::xc_dir xcheck report.txt]]
    expect {[string match "*tolerances (lib/wuchop/xcheck.tcl*" $rep] && [regexp {\d+ pairs: \d+ agree} $rep]} "report.txt written with the table and the tolerances"
}

# A spec row whose figure has no second method fails the comparison (here phase_ugf, which
# the main runs report but nothing measures a second time).
test xcheck-row-without-second-method-fails {
    set x [::wuchop::xcheck::read [::wuchop::sim::result_path $::xc_dir ota1 xcheck]]
    set rows [dict get [::wuchop::spec::load [file join $::ROOT spec ota1.tcl]] rows]
    lappend rows phase_ugf {figure phase_ugf unit deg min 45 runs {tt ss} reason "test row"}
    set lines [::wuchop::xcheck::compare $rows [xc_main] [dict get $x second]]
    foreach run {tt ss} {
        set l [lindex [lmap l $lines {expr {[dict get $l figure] eq "phase_ugf" && [dict get $l run] eq $run ? $l : [continue]}}] 0]
        expect {$l ne "" && [dict get $l status] eq "missing"} "phase_ugf/$run: missing ($l)"
        expect {[string match "no second method for phase_ugf*" [dict get $l note]]} "the reason is named: [dict get $l note]"
    }
    # the same through the command, on ota1's table with that row added (a derived copy)
    set dir [copy_job test-xcheck-extra]
    set t [::wuchop::spec::load [file join $::ROOT spec ota1.tcl]]
    dict set t rows $rows
    ::wuchop::util::write_atomic $dir/spec/ota1.tcl [::wuchop::spec::text $t]
    lassign [sh tclsh bin/wuchop xcheck -run test-xcheck-extra -runs tt -spec $dir/spec/ota1.tcl] rc out
    expect {$rc == 1 && [string match "*cross-check disagrees: phase_ugf/tt/-*" $out]} "the command fails on it (rc $rc): [string range $out end-300 end]"
}

# The second benches run in the main runs' own corner: section, temperature, netlist and
# models file of each main result; supply, vcm, ibias and CL of the configuration.
test xcheck-decks-use-the-main-runs-corners {
    set cfg [sized_design]
    dict for {run m} [xc_main] {
        set deck [::wuchop::util::read_file [file join $::xc_dir xcheck $run [expr {$run eq "mc" ? "circuit.sp" : "run.sp"}]]]
        set models [::wuchop::kit::run_models sky130A [file join $::xc_dir models] [::wuchop::spec::run_conditions [::wuchop::sim::conditions] $run]]
        expect {$models eq [dict get $m models]} "$run: the main run loaded the corner pair's models $models ([dict get $m models])"
        expect {[string first ".include $models\n" $deck] >= 0} "$run: includes $models"
        expect {[string first ".include [dict get $m netlist]\n" $deck] >= 0} "$run: includes the main run's netlist [dict get $m netlist]"
        expect {[regexp -line "^\\.temp [dict get $m temp_C]$" $deck]} "$run: .temp [dict get $m temp_C]"
        foreach {line what} [list "Vdd vdd 0 DC [::wuchop::sim::fmt [dict get $cfg supply]]" supply \
                "Ib ibias 0 [::wuchop::sim::fmt [dict get $cfg ibias]]" ibias \
                "CL out 0 [::wuchop::sim::fmt [dict get $cfg bench.cl]]" CL \
                "Vcm cmn 0 DC [::wuchop::sim::fmt [dict get $cfg vcm]]" vcm] {
            expect {[regexp -line "^[string map {. \\.} $line]$" $deck]} "$run: $what from the configuration ($line)"
        }
        expect {![regexp -line {^[EG]s } $deck]} "$run: no servo in the second bench"
    }
    set mc [::wuchop::util::read_file [file join $::xc_dir xcheck mc run.sp]]
    expect {[regexp -line "^setseed [dict get $cfg mc.seed]$" $mc] && [string match "*while s < [dict get $cfg mc.runs]*" $mc]} "mc: the configuration's seed and run count"
}

# The kit's mismatch slopes are read from its model files: sigma_VT * sqrt(W L) of the pfet
# pair is the kit's sw_mm_vth0 for pfet_01v8 (no geometry factor on its mismatch term); the
# nfet load's carries the kit's geometry factor (a few % at 4 x 20 um).
test xcheck-pelgrom-reads-the-kit {
    set x [::wuchop::xcheck::read [::wuchop::sim::result_path $::xc_dir ota1 xcheck]]
    set sig [dict get $x second mc ctx sigma_vt_V]
    set sec [dict get [::wuchop::sim::read_result [::wuchop::sim::result_path $::xc_dir ota1 mc]] models]
    set cfg [sized_design]
    foreach {role kind} {M1 pfet M3 nfet} {
        set g [::wuchop::xcheck::lower [dict get [::wuchop::xcheck::kit_model $sec $kind] globals]]
        set avt [dict get $g sw_mm_vth0_sky130_fd_pr__${kind}_01v8]
        set p [::wuchop::xschem::fingers $cfg [expr {$role eq "M1" ? "pair" : "load"}]]
        set a [expr {[dict get $sig $role] * sqrt([dict get $p W] * [dict get $p L])}]
        if {$kind eq "pfet"} {
            expect {abs($a / $avt - 1) < 1e-9} "$role: sigma_VT sqrt(WL) = [expr {$a * 1e3}] mV um is the kit's $avt V um"
        } else {
            expect {abs($a / $avt - 1) > 1e-3 && abs($a / $avt - 1) < 0.1} "$role: the kit's geometry factor [expr {$a / $avt}] on $avt V um"
        }
    }
    set tt [::wuchop::sim::read_result [::wuchop::sim::result_path $::xc_dir ota1 tt]]
    set r [dict get $x second mc ctx gm3_over_gm1]
    expect {abs($r - [dict get $tt op M3 gm] / [dict get $tt op M1 gm]) < 1e-9} "gm3/gm1 from the tt .op ($r)"
    expect_error {::wuchop::xcheck::kit_eval {sw_no_such_param*2} {} 1.0} "*parameter 'sw_no_such_param' is not defined*"
}

# Planted: a figure doubled, a sign flipped, min taken for max, 10 Hz swapped with 10 kHz.
test xcheck-fails-supply-current-doubled {
    set main [plant supply2 tt { dict set r figures supply_current [expr {2 * [dict get $r figures supply_current]}] }]
    only_failing [xc_lines $main] {supply_current/tt} "tt supply current doubled"
}

test xcheck-fails-offset-sign-flipped {
    set main [plant offsetsign tt { dict set r figures offset [expr {-[dict get $r figures offset]}] }]
    only_failing [xc_lines $main] {offset/tt} "tt offset sign flipped"
}

test xcheck-fails-offset-doubled-at-ss {
    # the smallest systematic offset of the corners: the tightest case for a factor of 2
    set main [plant offset2 ss { dict set r figures offset [expr {2 * [dict get $r figures offset]}] }]
    only_failing [xc_lines $main] {offset/ss} "ss offset doubled"
}

# best_device R -- {device margin} of the device with the largest saturation margin in ota1
# result R (the opposite of the worst one).
proc best_device {r} {
    set best ""
    dict for {dev ps} [dict get $r op] {
        if {[catch {dict get $ps sat_margin_mV} m]} continue
        if {$best eq "" || $m > $bm} { set best $dev; set bm $m }
    }
    return [list $best $bm]
}

test xcheck-fails-sat-margin-best-device {
    # min taken for max: the margin (and name) of the best device instead of the worst
    set main [plant satmax tt {
        lassign [best_device $r] best bm
        dict set r figures sat_margin $bm
        dict set r op worst_device $best
    }]
    set lines [xc_lines $main]
    only_failing $lines {sat_margin/tt} "tt sat_margin of the best device"
    set l [lindex [lmap l $lines {expr {[dict get $l figure] eq "sat_margin" && [dict get $l run] eq "tt" ? $l : [continue]}}] 0]
    expect {[string match "worst device * in the main run, * here" [dict get $l note]]} "the other worst device is named: [dict get $l note]"
}

test xcheck-fails-sat-margin-worst-device-renamed {
    # the right number under another device's name is caught too
    # renamed to the device with the largest margin (whatever the sizes make the worst one)
    set main [plant satname ff { dict set r op worst_device [lindex [best_device $r] 0] }]
    only_failing [xc_lines $main] {sat_margin/ff} "ff worst device renamed"
}

test xcheck-fails-noise-10-swapped-with-10k {
    set main [plant noiseswap tt {
        set a [dict get $r figures noise_10]
        dict set r figures noise_10 [dict get $r figures noise_10k]
        dict set r figures noise_10k $a
    }]
    only_failing [xc_lines $main] {noise_10/tt noise_10k/tt} "tt noise at 10 Hz and 10 kHz swapped"
}

test xcheck-fails-gain-slope-positive {
    # out rising with inn (inputs swapped) with the same gain magnitude: caught by the sign
    set x [::wuchop::xcheck::read [::wuchop::sim::result_path $::xc_dir ota1 xcheck]]
    set second [dict get $x second]
    dict set second tt ctx slope [expr {abs([dict get $second tt ctx slope])}]
    set rows [dict get [::wuchop::spec::load [file join $::ROOT spec ota1.tcl]] rows]
    set lines [::wuchop::xcheck::compare $rows [xc_main] $second]
    only_failing $lines {dc_gain/tt} "a positive .dc slope at tt"
    set l [lindex [lmap l $lines {expr {[dict get $l figure] eq "dc_gain" && [dict get $l run] eq "tt" ? $l : [continue]}}] 0]
    expect {[string match "out rises with inn*" [dict get $l note]]} "the reason is named: [dict get $l note]"
}

test xcheck-fails-gain-and-ugf-doubled {
    set main [plant gain2 post { dict set r figures dc_gain [expr {[dict get $r figures dc_gain] + 20 * log10(2)}] }]
    only_failing [xc_lines $main] {dc_gain/post} "post dc_gain doubled"
    set main [plant ugf2 ff { dict set r figures ugf [expr {2 * [dict get $r figures ugf]}] }]
    only_failing [xc_lines $main] {ugf/ff} "ff ugf doubled"
    set main [plant ugfhalf ss { dict set r figures ugf [expr {0.5 * [dict get $r figures ugf]}] }]
    only_failing [xc_lines $main] {ugf/ss} "ss ugf halved"
}

test xcheck-fails-mc-sigma-doubled-and-mean-sign {
    set main [plant sigma2 mc { dict set r figures offset_sigma [expr {2 * [dict get $r figures offset_sigma]}] }]
    only_failing [xc_lines $main] {offset_sigma/mc/dc_samples offset_sigma/mc/pelgrom} "mc offset_sigma doubled"
    # a flipped mean is caught by the same samples' mean (the statistical check alone cannot:
    # the mean is within 2 sigma/sqrt(n) of zero)
    set main [plant meansign mc { dict set r figures offset_mean [expr {-[dict get $r figures offset_mean]}] }]
    set lines [xc_lines $main]
    expect {[status_of $lines offset_mean mc dc_samples] eq "FAIL"} "mc offset_mean sign flipped: dc_samples fails"
    set main [plant sample mc {
        set v [dict get $r samples_uV]
        dict set r samples_uV [lreplace $v 7 7 [expr {-[lindex $v 7]}]]
    }]
    only_failing [xc_lines $main] {offset_sample/mc} "one MC sample's offset sign flipped"
}

# Each pair at its edge: the main figure at 0.99 of the limit from the second passes, at 1.01
# fails (both sides of the second value).
test xcheck-tolerance-edges {
    set main [xc_main]
    set lines [xc_lines $main]
    set n 0
    foreach l $lines {
        if {[dict get $l figure] in {offset_sample supply_sample}} continue
        set fig [dict get $l figure]; set run [dict get $l run]; set m [dict get $l method]
        foreach {k want} {0.99 pass 1.01 FAIL -0.99 pass -1.01 FAIL} {
            set p $main
            dict set p $run figures $fig [expr {[dict get $l second] + $k * [dict get $l limit]}]
            set s [status_of [xc_lines $p] $fig $run $m]
            expect {$s eq $want} "$fig/$run/$m with main at second + $k limit: $want (got $s)"
            incr n
        }
    }
    expect {$n >= 4 * 45} "every pair tried at its edges ($n cases)"
}

# Other draws are told apart: an MC with another seed fails the draws check and the samples.
test xcheck-other-seed-fails-the-draws {
    # the normal run's MC deck with another seed (the configuration may not name one: sim runs
    # the seed the table declares), run in its own folder and read as the main MC result
    set dir [::wuchop::util::run_dir test-xcheck-seed/mc]
    foreach f {run.sp circuit.sp .spiceinit} { file copy -force [file join $::xc_dir sim mc $f] $dir/$f }
    set deck [::wuchop::util::read_file $dir/run.sp]
    expect {[regsub -line {^setseed 42$} $deck "setseed 43" deck] == 1} "the MC deck seeds 42; reseeded 43"
    regsub -line {^source .*$} $deck "source $dir/circuit.sp" deck
    ::wuchop::util::write_atomic $dir/run.sp $deck
    set done [::wuchop::sim::pool [dict create mc $dir] 1]
    expect {[lindex [dict get $done mc] 0] == 0} "mc with seed 43 ran"
    set main [xc_main]
    lassign [::wuchop::sim::parse_log $dir/ngspice.log] r d m
    set runs [llength $m]
    dict set main mc [::wuchop::sim::mc_figures $m $runs [dict merge [dict get $main mc] [dict create log $dir/ngspice.log]]]
    set lines [xc_lines $main]
    expect {[status_of $lines supply_sample mc] eq "FAIL"} "seed 43's supply currents are not seed 42's"
    expect {[status_of $lines offset_sample mc] eq "FAIL"} "seed 43's offsets are not seed 42's"
}

# The command fails (exit 1) and names the pair when a results file disagrees: a copy of the
# normal run's results with the tt supply current doubled, in its own run folder.
test xcheck-cli-exit-1-on-disagreement {
    set dir [copy_job test-xcheck-cli]
    set p [::wuchop::sim::result_path $dir ota1 tt]
    set r [::wuchop::sim::read_result $p]
    dict set r figures supply_current [expr {2 * [dict get $r figures supply_current]}]
    ::wuchop::sim::write_result [file dirname $p] tt $r
    lassign [sh bin/wuchop xcheck -run test-xcheck-cli -runs tt] rc out
    expect {$rc == 1} "exit 1 (got $rc): $out"
    expect {[regexp -line {^supply_current +tt +tran_avg .* FAIL} $out]} "the pair is printed as FAIL"
    expect {[string match "*cross-check disagrees: supply_current/tt/tran_avg*" $out]} "the failing pair is named"
}

# ---------------------------------------------------------------------------- the core
# The core's figures carry their second measurements in their own results (another analysis in
# the same run, lib/wuchop/corebench.tcl); `wuchop xcheck` holds them to the core's tolerances.

# core_plant NAME RUN.READING SCRIPT -- build/test-xcheck-core-NAME with the flow's core results,
# the result of RUN at TC reading READING changed by SCRIPT (variable r); returns the comparison
# lines of that job (their runs are RUN.READING).
proc core_plant {name runrd script} {
    lassign [split $runrd .] run rd
    set job test-xcheck-core-$name
    set dir [::wuchop::util::run_dir $job]
    set cfg [seed $job]
    file delete -force $dir/results/core
    file mkdir $dir/results
    file copy -force $::xc_dir/results/core $dir/results/core
    set p [::wuchop::sim::result_path $dir core $run]
    set res [::wuchop::sim::read_result $p]
    set r [dict get $res readings $rd]
    eval $script
    dict set res readings $rd $r
    ::wuchop::sim::write_result [file dirname $p] $run $res
    return [::wuchop::xcheck::core_lines $cfg $dir]
}

test xcheck-core-every-row-has-its-pair {
    set lines [core_plant none tt.card {}]
    set t [::wuchop::spec::load [file join $::ROOT spec core.tcl]]
    foreach {name r} [dict get $t rows] {
        foreach run [concat {*}[lmap x [dict get $r runs] {lmap rd [dict get [::wuchop::spec::run_conditions [dict get $t conditions] $x] tc] {string cat $x . $rd}}]] {
            set mine [lmap l $lines {expr {[dict get $l figure] eq "core/[dict get $r figure]" && [dict get $l run] eq $run ? $l : [continue]}}]
            expect {[llength $mine] >= 1} "core row $name: a second measurement at $run"
            foreach l $mine { expect {[dict get $l status] eq "pass"} "core/$name/$run/[dict get $l method]: [dict get $l main] vs [dict get $l second] ([dict get $l note])" }
        }
    }
    # a core row without a second method fails (a figure the bench reports that nothing checks)
    set rows [concat [dict get $t rows] {fc {figure fc unit Hz min 1 runs {tt} reason "test row"}}]
    set main [::wuchop::spec::results $::xc_dir core]
    set second [dict create]
    dict for {run r} $main { dict set second $run [dict create figures [dict get $r second] ctx {}] }
    set m $::wuchop::corebench::methods
    dict unset m fc
    set l [lindex [lmap l [::wuchop::xcheck::compare $rows $main $second $m $::wuchop::corebench::tol] {expr {[dict get $l figure] eq "fc" ? $l : [continue]}}] 0]
    expect {[dict get $l status] eq "missing" && [string match "no second method for fc*" [dict get $l note]]} "fc without a method: missing ($l)"
}

foreach {name run fig script} {
    pmcm2   ss.ref pm_cm      { dict set r figures pm_cm [expr {2 * [dict get $r figures pm_cm]}] }
    gm1x2   ff.card gm1   { dict set r figures gm1 [expr {2 * [dict get $r figures gm1]}] }
    outsign tt.card out_cm { dict set r figures out_cm [expr {-[dict get $r figures out_cm]}] }
    noise2  tt.ref noise_chop { dict set r figures noise_chop [expr {2 * [dict get $r figures noise_chop]}] }
    wholefold ss.card noise_chop { dict set r figures noise_chop [dict get $r ctx noise_fold whole_fold_nV] }
    ressign mc.card residual_offset { dict set r samples residual_offset [lmap x [dict get $r samples residual_offset] {expr {-$x}}] }
    ressig2 mc.card residual_sigma { dict set r figures residual_sigma [expr {2 * [dict get $r figures residual_sigma]}] }
    lg2     tt.card loop_gain { dict set r figures loop_gain [expr {[dict get $r figures loop_gain] + 20 * log10(2)}] }
    drift2  tt.ref gm1_drift { dict set r figures gm1_drift [expr {2 * [dict get $r figures gm1_drift]}] }
    satbest tt.card sat_margin {
        set best -1e9
        dict for {cell devs} [dict get $r op margins] { dict for {d v} $devs { if {[lindex $v 0] > $best} { set best [lindex $v 0] } } }
        dict set r figures sat_margin $best
    }
} {
    test xcheck-core-fails-$name [string map [list @n $name @r $run @f $fig @s $script] {
        set lines [core_plant @n @r {@s}]
        set bad [lmap l $lines {expr {[dict get $l status] eq "pass" ? [continue] : "[dict get $l figure]/[dict get $l run]"}}]
        expect {"core/@f/@r" in $bad} "planted @n: core/@f/@r fails (failing: $bad)"
        foreach b $bad { expect {$b eq "core/@f/@r"} "only the planted pair fails: $b" }
    }]
}
