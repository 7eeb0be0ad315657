# The sizer: `wuchop size` from the configuration's targets and the gm/ID tables to every
# device (the committed fixture, tests/cases/gmid, lets it run without a sweep), its design file
# and its report; the planted faults, each failing its row of spec/core.tcl in
# simulation; and the errors of bad inputs (missing or stale tables, a stale or broken design).

set ::size_cfg [file join $::ROOT configs ecg-lead.cfg]
set ::size_fx [file join $::ROOT tests cases gmid]

# size_job JOB ?CFG? -- `wuchop size -run JOB -tables <fixture> -close 0`: {rc output design}.
proc size_job {job {cfg ""}} {
    if {$cfg eq ""} { set cfg $::size_cfg }
    lassign [sh bin/wuchop size -config $cfg -run $job -tables $::size_fx -close 0] rc out
    set d {}
    set p [::wuchop::design::path [::wuchop::util::run_dir $job]]
    if {[file exists $p]} { set d [::wuchop::config::read_design $p] }
    return [list $rc $out $d]
}

# derived_cfg NAME CHANGES -- a copy of the shipped configuration in build/test-size-NAME/ with
# CHANGES (key -> text); returns its path.
proc derived_cfg {name changes} {
    set dir [::wuchop::util::run_dir test-size-$name]
    return [::wuchop::config::derive $::size_cfg $dir/fault-$name.cfg $changes]
}

test size-fixture-writes-design-and-report {
    lassign [size_job test-size-fx] rc out d
    expect {$rc == 0} "size exit 0: $out"
    foreach step {{1. noise -> gm1} {2. bias} {3. gain -> Cin/Cfb} {4. bandwidth -> Cm} {5. phase margin -> gm2} {6. Rm = 1/gm2} {7. PTAT} {8. supply current}} {
        expect {[string first $step $out] >= 0} "the report has step '$step'"
    }
    expect {[string match "*no tables of ss, ff: their corner checks are not made*" $out]} "the fixture's missing corners are said"
    # every key of the design schema, checked when read back
    expect {[dict size $d] == [dict size [::wuchop::design::schema]]} "every design key: [dict size $d] of [dict size [::wuchop::design::schema]]"
    expect {[dict get $d ota1.pair.nf] % 2 == 0 && [dict get $d ota1.pair.nf] >= 2} "even pair fingers: [dict get $d ota1.pair.nf]"
    expect {[dict get $d cap.in.n] == 100 && [dict get $d cap.fb.n] == 1} "Cin/Cfb = 100 units: [dict get $d cap.in.n]:[dict get $d cap.fb.n]"
    expect {abs([dict get $d sized.cin] / [dict get $d sized.cfb] - 100) < 1e-6} "Cin/Cfb ratio 100 (40 dB)"
    expect {[dict get $d sized.gm1] > 5e-6 && [dict get $d sized.gm1] < 200e-6} "gm1 from the noise target: [dict get $d sized.gm1]"
    expect {[regexp {residual ([-+][0-9.]+) % of 1/gm2} $out -> res] && abs($res) < 1.0} "Rm within 1 % of 1/gm2"
    # the hottest pair's current by hand, twice: with a bias that holds (~T alone) and with the
    # bias's spread (~T/R1, R1 at its corner and TC, from the kit); the second inside the budget
    # less the design's idd margin (::wuchop::size::choices), and the report says so
    set run ""; set own ""; set bud ""; set f ""; set tot ""
    regexp {total at (\w+), (-?[0-9]+) C, an ideal bias [^\n]* ([0-9.]+) uA of ([0-9.]+) uA} $out -> run hot own bud
    expect {$own ne "" && $own <= $bud} "the design's own currents fit the budget at the hottest pair ($run): $own of $bud uA"
    regexp {total at \w+, -?[0-9]+ C, temperature-true \(~T/R1: x([0-9.]+)\) +([0-9.]+) uA} $out -> f tot
    expect {$f ne "" && $tot ne ""} "the temperature-true hand figure is reported: x$f, $tot uA"
    expect {$f > 1.25 && $f < 1.4} "R1's low corner adds to the PTAT's ~T at the hot pair (x1.193 from T alone): x$f"
    expect {$tot <= 0.9 * $bud && [string match "*the design holds 10 % margin at $run (choice idd): met*" $out]} "the hot pair by hand inside the budget less 10 %: $tot of $bud uA"
    expect {![string match "*missed rows*" $out]} "nothing missed"
}

# The same configuration sized twice gives the same design (no hidden state), and the fixture is
# the slice of the full table the sizer reads: sized on the full tt table alone, the same design.
test size-is-repeatable-and-the-fixture-is-exact {
    lassign [size_job test-size-fx2] rc out d2
    lassign [size_job test-size-fx] rc1 out1 d1
    expect {$rc == 0 && $d1 eq $d2} "the same design twice"
    set full [file join $::ROOT build test-sized gmid tt_27.tcl]
    expect {[file exists $full]} "the flow's full tt table exists ($full; test_flow runs first)"
    set dir [::wuchop::util::run_dir test-size-full/tables]
    file copy -force $full $dir/tt_27.tcl
    lassign [sh bin/wuchop size -config $::size_cfg -run test-size-full -tables $dir -close 0] rc out
    expect {$rc == 0} "sized on the full tt table: $out"
    set d3 [::wuchop::config::read_design [::wuchop::design::path [::wuchop::util::run_dir test-size-full]]]
    foreach k [dict keys $d1] {
        if {$k in {config config_sha chip}} continue
        expect {[dict get $d1 $k] == [dict get $d3 $k]} "$k: fixture [dict get $d1 $k], full table [dict get $d3 $k]"
    }
}

# A noise target halved gives a bigger pair (more fingers at more current: gm1 x ~4).
test size-noise-target-halved-gives-a-bigger-pair {
    lassign [size_job test-size-fx] rc out d
    set noise [dict get [::wuchop::config::load $::size_cfg] target.noise]
    set cfg [derived_cfg halfnoise [list target.noise [::wuchop::schema::fmt [expr {$noise / 2}] V/rtHz]]]
    lassign [size_job test-size-halfnoise $cfg] rc2 out2 d2
    expect {[dict size $d2]} "a design was written even if over budget: $out2"
    set w1 [expr {[dict get $d ota1.pair.nf] * [dict get $d ota1.pair.w]}]
    set w2 [expr {[dict get $d2 ota1.pair.nf] * [dict get $d2 ota1.pair.w]}]
    expect {$w2 > 2 * $w1} "pair width $w2 vs $w1"
    expect {[dict get $d2 ota1.tail.nf] > 2 * [dict get $d ota1.tail.nf]} "tail current: [dict get $d2 ota1.tail.nf] vs [dict get $d ota1.tail.nf] fingers"
    expect {[dict get $d2 sized.gm1] > 3 * [dict get $d sized.gm1]} "gm1 needed: [dict get $d2 sized.gm1] vs [dict get $d sized.gm1]"
    # four times the current does not fit the 8 uA budget: the sizer says so and fails
    expect {$rc2 == 1 && [string match "*over the budget*" $out2]} "over the budget, exit 1 (got $rc2)"
}

# Bad inputs: missing or stale tables, a stale or broken design, each a clear error.
test size-missing-tables-is-an-error {
    lassign [sh bin/wuchop size -config $::size_cfg -run test-size-notab -tables /nonexistent/gmid] rc out
    expect {$rc == 1 && [string match "*gm/ID table /nonexistent/gmid/tt_27.tcl missing: run `wuchop gmid` (make gmid) first*" $out]} "names the table and what to run: $out"
}

test size-stale-table-is-an-error {
    set dir [::wuchop::util::run_dir test-size-stale/tables]
    set t [::wuchop::util::read_file $::size_fx/tt_27.tcl]
    regsub -line {^fchop .*$} $t {fchop 20000.0} t
    ::wuchop::util::write_atomic $dir/tt_27.tcl $t
    lassign [sh bin/wuchop size -config $::size_cfg -run test-size-stale -tables $dir -close 0] rc out
    expect {$rc == 1 && [string match "*swept for fchop 20000.0 Hz, the configuration has 10000.0 Hz: stale table*" $out]} "stale fchop refused: $out"
}

test size-design-missing-or-stale-is-an-error {
    lassign [sh bin/wuchop schematic -config $::size_cfg -run test-size-nodesign] rc out
    expect {$rc == 1 && [string match "*no sized design*run `wuchop size*" $out]} "no design: $out"
    set cfg [derived_cfg staledesign {}]
    lassign [size_job test-size-staledesign $cfg] rc out d
    expect {$rc == 0} "sized: $out"
    # the configuration changes after sizing: every later step refuses the old design
    set t [::wuchop::util::read_file $cfg]
    expect {[regsub -line {^target.bw .*$} $t "target.bw         3kHz" t] == 1} "the bandwidth target changed in the copy"
    ::wuchop::util::write_atomic $cfg $t
    lassign [sh bin/wuchop schematic -config $cfg -run test-size-staledesign] rc out
    expect {$rc == 1 && [string match "*stale sized design*expected `wuchop size`*" $out]} "stale design refused: $out"
}

foreach {name change pat} {
    offgrid {ota1.pair.l 4.0001um} "*key ota1.pair.l: '4.0001um' is off the 5 nm grid*"
    odd     {ota1.pair.nf 7}      "*key ota1.pair.nf: 7 is odd; expected an even number*"
    unit    {ibias 1uV}           "*key ibias: unit 'uV' where A was expected*"
    range   {core.cm.n 5000}      "*key core.cm.n: '5000' is out of range*"
} {
    test size-broken-design-is-refused-$name [string map [list @c $change @p $pat] {
        lassign [size_job test-size-fx] rc out d
        set src [::wuchop::design::path [::wuchop::util::run_dir test-size-fx]]
        set dst [file join [::wuchop::util::run_dir test-size-broken] design.cfg]
        ::wuchop::design::derive $src $dst [list @c]
        set msg [expect_error {::wuchop::config::read_design $dst} "@p"]
        expect {[string match "$dst: *" $msg]} "names the file: $msg"
    }]
}

# ---------------------------------------------------------------------------- closed by simulation
# The planted faults, each simulated on the shared sized design (build/test-sized) in its own
# run folder and held against its row of spec/core.tcl (limits resolved from the configuration
# and the design the run used).

# core_fault JOB CHANGES CFGCHANGES RUNS OVER -- the shared design with design keys CHANGES and
# configuration keys CFGCHANGES (both text) in build/JOB, its core simulated at RUNS with bench
# parameters OVER; returns {cfg results table}.
proc core_fault {job changes cfgchanges runs {over {}}} {
    set cfg [seed $job]
    set dir [::wuchop::util::run_dir $job]
    if {[dict size $changes]} {
        ::wuchop::design::derive [::wuchop::design::path [::wuchop::util::run_dir $::sized_job]] [::wuchop::design::path $dir] $changes
    }
    set cfgpath [file join $::ROOT configs ecg-lead.cfg]
    set c [::wuchop::design::sized [list -config $cfgpath -run $job]]
    dict for {k v} $cfgchanges { lassign [::wuchop::schema::check $k $v] st val; dict set c $k $val }
    set res [::wuchop::core::run $c $dir $runs 3 "" $over]
    set t [::wuchop::spec::resolve [::wuchop::spec::load [file join $::ROOT spec core.tcl]] $c]
    return [list $c $res $t]
}

# verdicts T RES ROW -- {run status value} of ROW of table T on results RES.
proc verdicts {t res row} {
    set lines [::wuchop::spec::check $t $res {}]
    return [lmap l $lines {expr {[dict get $l row] eq $row && [dict exists $res [dict get $l run]] ? [list [dict get $l run] [dict get $l status] [dict get $l value]] : [continue]}}]
}

# Every row of the shipped design passes at every corner pair, or fails where the one unmet list
# (spec/unmet.txt) holds the row; a listed row fails somewhere (else it must leave the list).
test size-shipped-design-meets-its-core-rows {
    lassign [core_fault test-size-shipped {} {} {tt ss ff mc}] c res t
    set u [::wuchop::size::unmet $c]
    foreach {name r} [dict get $t rows] {
        set sts {}
        foreach v [verdicts $t $res $name] {
            lassign $v run st val
            set listed [::wuchop::spec::listed $u core/$name $run]
            if {$listed} { lappend sts $st }
            set ok [expr {$st eq "pass" || ($st eq "miss" && [::wuchop::util::dget $r class binding] eq "stretch") || ($st eq "FAIL" && $listed)}]
            expect {$ok} "core/$name at $run: $val ([dict get $r unit]) against [::wuchop::spec::limit_text $r]: $st[expr {$listed ? " (listed unmet)" : ""}]"
        }
        if {[dict exists $u core/$name]} { expect {"FAIL" in $sts} "core/$name is listed unmet and fails at a run it is listed at: $sts" }
    }
    # the supply at the hot pair with 10 % margin under the budget (the sizer's idd choice), simulated
    set bud [dict get $t rows supply_current max]
    foreach v [verdicts $t $res supply_current] {
        lassign $v run st val
        expect {$val <= 0.9 * $bud} "core supply at $run: $val uA, 10 % under the $bud uA budget"
    }
}

test size-noise-target-halved-old-pair-fails-the-noise-row {
    set noise [dict get [::wuchop::config::load $::size_cfg] target.noise]
    lassign [core_fault test-size-halfnoise-sim {} [list target.noise [::wuchop::schema::fmt [expr {$noise / 2}] V/rtHz]] {tt} {powerup {}}] c res t
    lassign [lindex [verdicts $t $res noise] 0] run st val
    expect {$st eq "FAIL"} "noise $val nV/rtHz against the halved target [dict get $t rows noise max]: $st"
}

test size-cl-doubled-at-old-gm2-fails-the-phase-margin-row {
    set cl [dict get [::wuchop::core::conditions] load]
    lassign [core_fault test-size-cl2 {} {} {tt ff} [dict create cl [expr {2 * $cl}] powerup {}]] c res t
    set bad [lmap v [verdicts $t $res pm_cm] {expr {[lindex $v 1] eq "FAIL" ? $v : [continue]}}]
    expect {[llength $bad] >= 1} "CL doubled: the CMFB loop's phase margin fails: [verdicts $t $res pm_cm]"
    # the run says what it ran at
    expect {abs([dict get $res tt load_F] - 2 * $cl) < 1e-18 && [dict get $res tt planted cl] == 2 * $cl} "the run records CL [dict get $res tt load_F]"
}

test size-ptat-resistor-quarter-fails-gm1-over-temperature {
    set d [sized_design]
    # a quarter of R1's length, on the 5 nm grid
    set l [::wuchop::schema::fmt [expr {round([dict get $d ptat.r.l] / 4 / 5e-9) * 5e-9}] m]
    lassign [core_fault test-size-rquarter [list ptat.r.l $l] {} {tt ss ff} {powerup {}}] c res t
    # gm1 at 27 C (tt), -40 C (ss) and 85 C (ff): the bias gives ~4x the current at every one
    foreach g [verdicts $t $res gm1] {
        expect {[lindex $g 1] eq "FAIL"} "gm1 at [lindex $g 0] with R1/4: [lindex $g 2] uS against [::wuchop::spec::limit_text [dict get $t rows gm1]]: [lindex $g 1]"
    }
    expect {[llength [verdicts $t $res gm1]] == 3} "three temperatures held"
    set drift [dict get $res tt drift]
    expect {[dict exists $res tt figures gm1_drift]} "gm1 measured at every temperature: $drift"
    puts "  R1/4: gm1 [dict get $res tt figures gm1] uS, drift [dict get $res tt figures gm1_drift] %, ibias [dict get $res tt ibias_A] A"
}

# ---------------------------------------------------------------------------- the bias
# The bias with R1 in res_xhigh_po is an earlier design as wuchop wrote it (tests/cases/bias: its
# core and its PTAT, R1 in res_xhigh_po, the start-up that relaxes), planted in place of the
# design's netlists with its own Cin/Cfb; the start-up that keeps firing is a design change.

set ::bias_cases [file join $::ROOT tests cases bias]

# xhigh_over ?KEY VALUE ...? -- the bench parameters that plant the core and PTAT with R1 in
# res_xhigh_po.
proc xhigh_over {args} {
    return [dict merge [dict create netlists [dict create core $::bias_cases/core-r1-xhigh.spice ptat $::bias_cases/ptat-r1-xhigh.spice] \
        cin 16.7445e-12 cfb 167.445e-15] [dict create {*}$args]]
}

# The xhigh_po bias, temperature-true at the hot pair (ff MOS, R low, 85 C): R1's negative TC and its
# low corner put the supply over the budget (10.07 uA at the card's TC, 9.53 at the ref's).
test size-xhigh-r1-bias-fails-the-supply-row-at-the-hot-pair {
    lassign [core_fault test-size-bias-xhigh-hot {} {} {ff} [xhigh_over powerup {}]] c res t
    lassign [lindex [verdicts $t $res supply_current] 0] run st val
    expect {$st eq "FAIL" && $val > [dict get $t rows supply_current max]} "xhigh_po bias at ff: supply $val uA against [::wuchop::spec::limit_text [dict get $t rows supply_current]]: $st"
    expect {[string match *ptat-r1-xhigh.spice [dict get $res ff planted netlists ptat]]} "the run records the planted PTAT: [dict get $res ff planted netlists]"
}

# The xhigh_po PTAT after a 1 us supply ramp relaxes at ~500 kHz and never settles: the power-up row
# fails (and its own loop's phase margin, 46 deg, fails the bias_pm row).
test size-relaxing-ptat-fails-the-power-up-row {
    lassign [core_fault test-size-bias-xhigh-pu {} {} {tt} [xhigh_over powerup {ramps {1e-6} stop 6e-4 band 0.01}]] c res t
    lassign [lindex [verdicts $t $res powerup] 0] run st val
    expect {$st eq "FAIL"} "xhigh_po PTAT, 1 us ramp: power-up $val us against [::wuchop::spec::limit_text [dict get $t rows powerup]]: $st"
    set q [lindex [dict get $res tt ctx powerup ramps] 0]
    set off [expr {abs([dict get $q idd_end_A] / [dict get $res tt ctx powerup idd_op_A] - 1)}]
    expect {![dict get $q settled] && $off > 0.1} "still relaxing at the end: [dict get $q idd_end_A] A against the .op's [dict get $res tt ctx powerup idd_op_A] A"
    lassign [lindex [verdicts $t $res bias_pm] 0] run st val
    expect {$st eq "FAIL"} "xhigh_po PTAT's own loop: PM $val deg: $st"
}

# A start-up whose hold (MXD, gated by vs) overpowers its release (MSX, a copy of the branch that
# lifts x): after a power-up it latches on and keeps firing; the .op finds the released state.
test size-startup-that-keeps-firing-fails-the-power-up-row {
    lassign [core_fault test-size-bias-firing [list ptat.sh.w 4um ptat.sh.l 0.5um] {} {tt} {powerup {ramps {1e-6} stop 6e-4 band 0.01}}] c res t
    lassign [lindex [verdicts $t $res powerup] 0] run st val
    expect {$st eq "FAIL"} "hold 4/0.5 um: power-up $val us against [::wuchop::spec::limit_text [dict get $t rows powerup]]: $st"
    set q [lindex [dict get $res tt ctx powerup ramps] 0]
    expect {[dict get $q idd_end_A] > 2 * [dict get $res tt ctx powerup idd_op_A]} "the start-up still fires at the end: [dict get $q idd_end_A] A against the .op's [dict get $res tt ctx powerup idd_op_A] A"
}


# ---------------------------------------------------------------------------- the second stage's offset
# A second stage on narrow fingers (every pfet mirror of the bias diode on 1 um / 2 um
# fingers, so the second stage's pfet sources too, and its nfet on 1 um / 8 um fingers), derived
# from the sized design at the same finger counts (the same W/L, currents and gm's): its offset over A1
# fails both residual rows over the fixed-seed MC (sigma ~11 uV against 5; samples past 20 uV),
# where the sized design passes (size-shipped-design-meets-its-core-rows).
test size-narrow-finger-second-stage-fails-the-residual-offset-rows {
    set ch {}
    foreach r {ota1.bias ota1.tail core.pnb core.p2} { lappend ch $r.w 1um $r.l 2um }
    lappend ch core.n2.w 1um core.n2.l 8um
    lassign [core_fault test-size-os-narrow $ch {} {mc}] c res t
    foreach row {residual_sigma residual_offset} {
        lassign [lindex [verdicts $t $res $row] 0] run st val
        expect {$st eq "FAIL"} "narrow-finger second stage: $row $val uV against [::wuchop::spec::limit_text [dict get $t rows $row]]: $st"
    }
    set x [dict get $res mc readings card]
    puts "  narrow-finger second stage: residual sigma [format %.2f [dict get $x figures residual_sigma]] uV (Pelgrom [format %.2f [dict get $x second residual_sigma pelgrom]]), A1 [format %.0f [dict get $x ctx a1_mean]], sVT [dict get $x ctx sigma_vt_V]"
    # the MC drew the declared count at the declared seed
    expect {[llength [dict get $x samples residual_offset]] == [dict get $t conditions mc runs] && [dict get $res mc mc_seed] == [dict get $t conditions mc seed]} \
        "[llength [dict get $x samples residual_offset]] samples at seed [dict get $res mc mc_seed]"
}
