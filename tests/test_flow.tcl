# The whole flow on the shipped configuration, as the README's main command runs it: gm/ID
# tables, sizing closed by simulation, schematic, three corners and Monte Carlo, layout, full DRC,
# guard ring, LVS, PEX, post-layout benches, cross-checks, spec tables. Every gate must pass and
# every row be measured. Run folder: the tests' shared build/test-sized.

test flow-ecg-lead-every-gate {
    lassign [flow_run] rc out
    set ::flow_out $out
    puts $out
    expect {$rc == 0} "make exit 0 (got $rc)"
    expect {[regexp {drc: \S+: 0 errors \(drc\(full\)\)} $out]} "DRC 0 errors"
    expect {[string match "*guard ring: ok*" $out]} "guard ring check ok"
    expect {[string match "*netgen: Circuits match uniquely.*" $out]} "netgen matches uniquely"
    expect {[string match "*LVS ok*pins vdd vss inp inn out ibias matched*" $out]} "LVS ok with six pins"
    expect {[regexp {pex input balance: .*: ok} $out]} "input capacitance balanced (C(inp) vs C(inn))"
    expect {[regexp {(\d+) checks: (\d+) pass, 0 fail, (\d+) unmet} $out -> n p u]} "spec: no failing row"
    # unmet only at the (row, run) pairs the unmet list names (spec/unmet.txt: a row at every run
    # it is held at, or at the runs its entry names), none else
    set pairs 0
    dict for {k e} [::wuchop::size::unmet [sized_design]] {
        if {[dict get $e kind] ne "row"} continue
        set row [lindex [split $k /] 1]
        set tab [::wuchop::spec::named [lindex [split $k /] 0]]
        incr pairs [expr {[llength [dict get $e runs]] ? [llength [dict get $e runs]] : [llength [dict get $tab rows $row runs]]}]
    }
    expect {$u == $pairs} "unmet: every (row, run) pair the unmet list names, none else: $u of $pairs"
    # the CCIA's gain and supply current measured at its corner pairs
    foreach row {gain supply_current} {
        foreach run {tt ss ff} {
            expect {[regexp -line "^\\| $row .*\\| $run .*\\| pass" $out] || [regexp -line "^ *$row +$run +\\S+ .* pass" $out]} "ecg-lead/$row at $run passes"
        }
    }
    expect {[string match "*unmet list (unmet.txt):*" $out]} "the unmet list is printed"
    # every item the specification names is built and passing, or listed: none failing
    set n [dict size $::wuchop::specification::items]
    expect {[regexp "; $n items, 0 failing" $out]} "the specification's $n items held: none failing"
    foreach key [dict keys $::wuchop::specification::items] {
        expect {[regexp -line "^  $key +(built, passes +-|not built +listed|built, fails +listed) " $out]} "item $key printed: built and passing, or listed"
    }
    # the sizer ran from the tables and closed its design by simulation; what it could not meet
    # is held by the unmet list
    set rep [::wuchop::util::read_file [file join $::ROOT build $::sized_job size report.txt]]
    expect {[regexp {closed by simulation.*(every target met|no correction of the sizer's mends these misses); the design stands} $rep]} "the sizing closed by simulation"
    expect {![string match "*missed rows*" $rep] || [string match "*held in spec/unmet.txt: all*" $rep]} "every row the sizer missed is held by the unmet list"
    # the hot pair's supply current two ways: the sizer's hand figure (the PTAT's ~T/R1 with R1's
    # corner and TC read from the kit) and the simulated core with its temperature-true netlist
    expect {[regexp {total at (\w+), -?[0-9]+ C, temperature-true \(~T/R1: x[0-9.]+\) +([0-9.]+) uA} $rep -> hot hand]} "the size report has the hot pair's temperature-true hand figure"
    set r [::wuchop::sim::read_result [::wuchop::sim::result_path [file join $::ROOT build $::sized_job] core $hot]]
    set sim [tcl::mathfunc::max {*}[lmap {rd x} [dict get $r readings] {dict get $x figures idd}]]
    expect {abs($hand / $sim - 1) < 0.05} "hot pair $hot: hand $hand uA, simulated $sim uA (within 5 %)"
}

# Every row of the ota1 table is measured in every run it names (tt ss ff mc post); every row of
# the ecg-lead table, none measured yet, is printed as unmet, each run it names.
test flow-every-row-measured {
    set out [split $::flow_out \n]
    set i [lsearch -glob $out "spec ota1 *"]; set k [lsearch -glob $out "spec core *"]; set j [lsearch -glob $out "spec ecg-lead *"]
    expect {$i >= 0 && $k > $i && $j > $k} "the three tables printed: ota1, core, ecg-lead"
    set ota [join [lrange $out $i $k] \n]; set core [join [lrange $out $k $j] \n]; set ccia [join [lrange $out $j end] \n]
    foreach {name r} [dict get [::wuchop::spec::load [file join $::ROOT spec ota1.tcl]] rows] {
        foreach run [dict get $r runs] {
            expect {[regexp -line "^$name +$run +-?\[0-9\].* pass$" $ota]} "ota1 row $name measured and passing at $run"
        }
    }
    set u [::wuchop::size::unmet [sized_design]]
    foreach {name r} [dict get [::wuchop::spec::load [file join $::ROOT spec core.tcl]] rows] {
        foreach run [dict get $r runs] {
            if {[::wuchop::spec::listed $u core/$name $run]} {
                expect {[regexp -line "^$name +$run +-?\[0-9\].* unmet \\(worst of the TC readings\[: \].*$" $core]} "core row $name measured at $run, failing and listed unmet there"
            } elseif {[::wuchop::util::dget $r class binding] eq "stretch"} {
                expect {[regexp -line "^$name +$run +-?\[0-9\].* (pass|miss) \\(worst of the TC readings\[: \].*$" $core]} "core stretch row $name measured at $run"
            } else {
                # an mc row: the worst of its TC readings, or of its samples (a per-sample figure)
                set how [expr {$run eq "mc" ? "(worst of the TC readings|worst of \[0-9\]+ samples)" : "worst of the TC readings"}]
                expect {[regexp -line "^$name +$run +-?\[0-9\].* pass \\($how\[: \].*$" $core]} "core row $name measured and passing at $run, at every TC reading ($how)"
            }
        }
    }
    # the specification's table: measured and passing where the unmet list does not hold the row,
    # printed unmet where it does (not measured yet)
    foreach {name r} [dict get [::wuchop::spec::load [file join $::ROOT spec ecg-lead.tcl]] rows] {
        foreach run [dict get $r runs] {
            if {[::wuchop::spec::listed $u ecg-lead/$name $run]} {
                expect {[regexp -line "^$name +$run +- .* unmet \\((no result of run $run|run $run reports no \\S+)\\)$" $ccia]} "ecg-lead row $name at $run printed unmet"
            } else {
                expect {[regexp -line "^$name +$run +-?\[0-9\].* pass \\(worst of the TC readings\[: \].*$" $ccia]} "ecg-lead row $name measured and passing at $run, at every TC reading"
            }
        }
    }
}

# The Monte Carlo repeats exactly with its fixed seed (another run folder, same figures).
test flow-mc-repeats {
    seed test-mc2
    lassign [sh bin/wuchop sim -run test-mc2 -runs mc] rc out
    expect {$rc == 0} "mc rerun exit 0: $out"
    set a [::wuchop::sim::read_result [::wuchop::sim::result_path [file join $::ROOT build $::sized_job] ota1 mc]]
    set b [::wuchop::sim::read_result [::wuchop::sim::result_path [file join $::ROOT build test-mc2] ota1 mc]]
    expect {[dict get $a figures] eq [dict get $b figures]} "same figures: [dict get $a figures] vs [dict get $b figures]"
}

# deck_facts DIR -- what the deck in DIR actually ran, read back from run.sp and the files it
# includes or sources: the model file and what its .include lines load (fet, res and cap: the
# corners their parameter files name; section: the fet corner, _mm when MC_MM_SWITCH=1), temp,
# supply (Vdd), load (CL), the MC's seed and loop count, and kit truth: the TC reading the deck
# names, its body-factor parameters (.param), each later temperature's (alterparam before option
# temp), and in the netlists it includes every res_xhigh_po instance (FILE: the deck's file in DIR,
# run.sp unless a deck's circuit lives apart) and how many of them are
# temperature-true (L scaled by the parameter) with their body noise element.
proc deck_facts {dir {file run.sp}} {
    set text [::wuchop::util::read_file $dir/$file]
    set f [dict create reading "" ktc {} retemp {} strips 0 true_strips 0 noise 0]
    if {[regexp -line {^source (\S+)} $text -> circ]} { append text \n[::wuchop::util::read_file $circ] }
    foreach inc [regexp -all -line -inline {^\.include (\S+)} $text] {
        if {[string match .include* $inc]} continue
        if {[file pathtype $inc] ne "absolute"} { set inc [file join $dir $inc] }
        set t [::wuchop::util::read_file $inc]
        if {[regexp {parameters_fet_\w+\.spice} $t]} {
            set l [::wuchop::kit::loaded $inc]
            dict set f models $inc
            foreach k {fet res cap} { dict set f $k [dict get $l $k] }
            set mm [expr {"MC_MM_SWITCH=1" in [dict get $l params]}]
            dict set f section [expr {$mm ? "[dict get $l fet]_mm" : [dict get $l fet]}]
            continue
        }
        if {[regexp -line -nocase {^Vdd vdd 0 DC (\S+)} $t -> v]} { dict set f supply $v }
        if {[regexp -line -nocase {^CL out 0 (\S+)} $t -> c]} { dict set f load $c }
        foreach line [split $t \n] {
            if {![regexp -nocase {^X\S+ .* sky130_fd_pr__res_xhigh_po (.*)$} $line -> props]} continue
            dict incr f strips
            if {[regexp -nocase {L=\{[-0-9.e+]+\+[-0-9.e+]+\*wuchop_ktc_xhigh_po\}} $props]} { dict incr f true_strips }
        }
        dict incr f noise [regexp -all -line {^RN_\S+ \S+ \S+ \{[0-9.e+]+\*wuchop_ktc_xhigh_po\}$} $t]
    }
    if {[regexp -line -nocase {^Vdd vdd 0 DC (\S+)} $text -> v]} { dict set f supply $v }
    if {[regexp -line {^\.temp (\S+)} $text -> t]} { dict set f temp $t }
    if {[regexp -line {^setseed (\d+)} $text -> s]} { dict set f seed $s }
    if {[regexp -line {^while k < (\d+)} $text -> n]} { dict set f runs $n }
    regexp -line {^\* wuchop kit truth: \S+ body TC, reading (\S+) } $text -> rd
    if {[info exists rd]} { dict set f reading $rd }
    foreach {- p k} [regexp -all -line -inline {^\.param (wuchop_ktc_\S+) = (\S+)$} $text] { dict set f ktc $p $k }
    foreach {- p k t} [regexp -all -inline {alterparam (wuchop_ktc_\S+) = (\S+)\nreset\noption temp=(\S+)\n} $text] { dict lappend f retemp [list $p $k $t] }
    return $f
}

# deck_misfits FACTS WANT COND -- where a deck's FACTS disagree with the run conditions WANT its
# table declares (COND the table's conditions): the corner pair's fet, res and cap (res and cap
# default to those of the MOS section's own), temperature, supply, the MC's count and seed, and
# for a deck with kit resistors its TC reading (one the run declares) and every body factor, at
# the deck's temperature and at each later one, against the kit's card for that reading; every
# strip temperature-true with its noise. A list of messages (empty: the deck ran as declared).
proc deck_misfits {f want cond} {
    set bad {}
    set own [::wuchop::kit::section_corners sky130A [dict get $want section]]
    set wfet [regsub {_mm$} [dict get $want section] ""]
    foreach {k w} [list fet $wfet res [::wuchop::util::dget $want res [dict get $own res]] cap [::wuchop::util::dget $want cap [dict get $own cap]]] {
        if {[::wuchop::util::dget $f $k none] ne $w} { lappend bad "loads $k '[::wuchop::util::dget $f $k none]', declared '$w'" }
    }
    if {[::wuchop::util::dget $f section none] ne [dict get $want section]} { lappend bad "section [::wuchop::util::dget $f section none], declared [dict get $want section]" }
    if {[::wuchop::util::dget $f temp x] != [dict get $want temp]} { lappend bad "at [::wuchop::util::dget $f temp none] C, declared [dict get $want temp]" }
    if {[::wuchop::util::dget $f supply x] != [dict get $cond supply]} { lappend bad "at [::wuchop::util::dget $f supply none] V, declared [dict get $cond supply]" }
    foreach k {runs seed} {
        if {[dict exists $want $k] && [::wuchop::util::dget $f $k x] != [dict get $want $k]} { lappend bad "mc $k [::wuchop::util::dget $f $k none], declared [dict get $want $k]" }
    }
    if {[dict get $f strips]} {
        set rd [dict get $f reading]
        if {$rd ni [::wuchop::util::dget $want tc {}]} { lappend bad "TC reading '$rd', declared [::wuchop::util::dget $want tc none]" }
        if {[dict get $f true_strips] != [dict get $f strips] || [dict get $f noise] != [dict get $f strips]} {
            lappend bad "[dict get $f true_strips] of [dict get $f strips] res_xhigh_po strips temperature-true, [dict get $f noise] with body noise"
        }
        if {$rd in [dict keys $::wuchop::kit::readings] && [dict exists $f models]} {
            set tc [::wuchop::kit::tc sky130A [dict get $f models] sky130_fd_pr__res_xhigh_po $rd]
            set pairs [concat [list [list wuchop_ktc_xhigh_po [::wuchop::util::dget [dict get $f ktc] wuchop_ktc_xhigh_po none] [dict get $f temp]]] [dict get $f retemp]]
            foreach x $pairs {
                lassign $x p k t
                set kw [::wuchop::kit::factor $tc $t]
                if {![string is double -strict $k] || abs($k / $kw - 1) > 1e-6} { lappend bad "body factor $p = $k at $t C; the $rd reading gives [format %.9g $kw]" }
            }
        }
    }
    return $bad
}

# pu_facts DIR -- what a power-up deck (core-RUN.READING.pu) ran: dict ramps (each copy's supply
# ramp, s, in copy order), finals (the supply each ramps to, V), stop (s, every tran's), uic (1 when
# every tran starts from 0 V), temp, reading and the model file's loads (as deck_facts).
proc pu_facts {dir} {
    set f [deck_facts $dir]
    set text [::wuchop::util::read_file $dir/run.sp]
    set ramps {}; set finals {}
    foreach {- k tr v} [regexp -all -line -inline {^Vdd_(\d+) vdd_\d+ 0 PWL\(0 0 (\S+) (\S+)\)$} $text] { lappend ramps $tr; lappend finals $v }
    set stops [lsort -unique [lmap {- s} [regexp -all -line -inline {^tran \S+ (\S+) 0 \S+ uic$} $text] {set s}]]
    dict set f ramps $ramps
    dict set f finals $finals
    dict set f stop $stops
    dict set f trans [regexp -all -line {^tran } $text]
    dict set f uic [regexp -all -line {^tran .* uic$} $text]
    return $f
}

# pu_misfits FACTS WANT COND -- where a power-up deck's FACTS disagree with its run's conditions
# (deck_misfits less the supply's DC line) and the table's powerup (ramps, stop) and supply.
proc pu_misfits {f want cond} {
    set bad [lsearch -all -inline -not -glob [deck_misfits $f $want $cond] "at * V, declared *"]
    set pu [dict get $cond powerup]
    if {[llength [dict get $f ramps]] != [llength [dict get $pu ramps]] || [llength [lmap a [dict get $f ramps] b [dict get $pu ramps] {expr {abs($a - $b) <= 1e-9 * $b ? [continue] : $a}}]]} {
        lappend bad "ramps [dict get $f ramps], declared [dict get $pu ramps]"
    }
    foreach v [dict get $f finals] { if {abs($v - [dict get $cond supply]) > 1e-9} { lappend bad "a supply ramped to $v V, declared [dict get $cond supply]" } }
    if {[llength [dict get $f stop]] != 1 || abs([lindex [dict get $f stop] 0] - [dict get $pu stop]) > 1e-12} { lappend bad "runs to [dict get $f stop] s, declared [dict get $pu stop]" }
    if {[dict get $f trans] < 1 || [dict get $f uic] != [dict get $f trans]} { lappend bad "[dict get $f uic] of [dict get $f trans] transients from 0 V (uic)" }
    return $bad
}

# The decks that ran (corners, MC, post) against the conditions spec/ota1.tcl declares.
test flow-decks-ran-declared-conditions {
    set c [dict get [::wuchop::spec::load [file join $::ROOT spec ota1.tcl]] conditions]
    set runs [concat [dict keys [dict get $c corners]] mc post]
    expect {[llength $runs] >= 5} "tt, two extreme corners, mc and post declared: $runs"
    foreach run $runs {
        set want [::wuchop::spec::run_conditions $c $run]
        set got [deck_facts [file join $::ROOT build $::sized_job sim $run]]
        set bad [deck_misfits $got $want $c]
        expect {![llength $bad]} "ota1 $run ran as declared ([dict get $got fet] MOS, res [dict get $got res], cap [dict get $got cap], [dict get $got temp] C): [join $bad {; }]"
        expect {[dict get $got load] == [dict get $c load]} "$run ran with CL [dict get $got load], declared [dict get $c load]"
        if {$run eq "mc"} { expect {[dict get $want runs] >= 20 && [dict get $want runs] <= 60} "the specification's 20-60 runs" }
    }
    set temps [lmap r [dict keys [dict get $c corners]] {dict get $c corners $r temp}]
    expect {[tcl::mathfunc::min {*}$temps] <= -40 && [tcl::mathfunc::max {*}$temps] >= 85} "corners span -40..85 C: $temps"
}

# The core's decks, one a corner pair and TC reading, against the conditions spec/core.tcl
# declares: the fet, res and cap parameter files their model file loads, the temperature and the
# TC reading (its body factors at the deck's temperature and at the tt deck's drift temperatures,
# against the kit's card), the supply and the load on each output; the bench's Cin/Cfb are the
# sized design's; the tt decks measure gm1 at the bias temperatures too. The extreme corners are
# pairs that move R and C.
test flow-core-decks-ran-declared-conditions {
    set c [dict get [::wuchop::spec::load [file join $::ROOT spec core.tcl]] conditions]
    set cfg [sized_design]
    set temps {}
    dict for {run want} [dict get $c corners] {
        set ran {}
        foreach dir [lsort [glob -directory [file join $::ROOT build $::sized_job sim] core-$run.*]] {
            if {[string match *.pu $dir]} {
                # the power-up deck beside it: the same pair, temperature and reading, the declared ramps
                set got [pu_facts $dir]
                set bad [pu_misfits $got $want $c]
                expect {![llength $bad]} "core [file tail $dir] ran as declared (ramps [dict get $got ramps] s to [dict get $got stop] s, [dict get $got temp] C, TC [dict get $got reading]): [join $bad {; }]"
                continue
            }
            set deck [::wuchop::util::read_file $dir/run.sp]
            set got [deck_facts $dir]
            lappend ran [dict get $got reading]
            set bad [deck_misfits $got $want $c]
            expect {![llength $bad]} "core [file tail $dir] ran as declared ([dict get $got fet] MOS, res [dict get $got res], cap [dict get $got cap], [dict get $got temp] C, TC [dict get $got reading]): [join $bad {; }]"
            expect {[dict get $got strips] >= 2} "core [file tail $dir]: its res_xhigh_po strips read back ([dict get $got strips])"
            foreach side {p n} {
                set cl none; set ci 0
                regexp -line "^CL$side out$side 0 (\\S+)$" $deck -> cl
                regexp -line "^Cin$side \\S+ in$side (\\S+)$" $deck -> ci
                expect {$cl == [dict get $c load]} "core $run: CL on out$side $cl, declared [dict get $c load]"
                expect {abs($ci / [dict get $cfg sized.cin] - 1) < 1e-5} "core $run: Cin on in$side $ci, the design's [dict get $cfg sized.cin]"
            }
            set drift [regexp -all -line {^option temp=(-?[0-9.]+)$} $deck]
            expect {$run eq "tt" ? $drift == [llength $::wuchop::core::drift_temps] && [llength [dict get $got retemp]] == $drift : $drift == 0} "core $run: gm1 measured again at the bias temperatures only at tt, each with its body factor ($drift)"
        }
        expect {[lsort $ran] eq [lsort [dict get $want tc]]} "core $run ran at the TC readings [lsort $ran], declared [dict get $want tc]"
        lappend temps [dict get $want temp]
        if {$run ne "tt"} { expect {[dict get $want res] ne "nom" && [dict get $want cap] ne "nom"} "core $run: an extreme corner moves R and C ([dict get $want res], [dict get $want cap])" }
    }
    expect {[tcl::mathfunc::min {*}$temps] <= -40 && [tcl::mathfunc::max {*}$temps] >= 85} "core corners span -40..85 C: $temps"
    # the MC of the second stage's offset: its section (per-instance mismatch), count,
    # seed, temperature, supply and TC reading as declared
    set want [dict get $c mc]
    expect {[dict get $want runs] >= 20 && [dict get $want runs] <= 60} "the core's MC at the specification's 20-60 runs: [dict get $want runs]"
    foreach rd [dict get $want tc] {
        set dir [file join $::ROOT build $::sized_job sim core-mc.$rd]
        set got [deck_facts $dir]
        set bad [deck_misfits $got $want $c]
        expect {![llength $bad]} "core mc.$rd ran as declared ([dict get $got section], [dict get $got runs] runs at seed [dict get $got seed], [dict get $got temp] C): [join $bad {; }]"
    }
}

# The read-back catches decks that ran otherwise (planted, each in a copy of a deck the flow ran
# in its own folder): nominal resistors at an extreme corner; the body's TC left out (a factor of 1
# at -40 C); the other reading's factor under this reading's name; a strip not made
# temperature-true; the drift temperatures at the nominal factor.
test flow-core-deck-readback-catches-planted-decks {
    set c [dict get [::wuchop::spec::load [file join $::ROOT spec core.tcl]] conditions]
    set src [file join $::ROOT build $::sized_job sim]
    set mdir [file join $::ROOT build $::sized_job models]
    set nom [::wuchop::kit::model_file sky130A [::wuchop::util::run_dir test-readback/models] ss]
    # the body factors the decks hold, from the kit (the same format as the decks write)
    set m sky130_fd_pr__res_xhigh_po
    set k {{run rd t} {
        upvar c c mdir mdir m m
        set mf [::wuchop::kit::run_models sky130A $mdir [dict get $c corners $run]]
        return [format %.9g [::wuchop::kit::factor [::wuchop::kit::tc sky130A $mf $m $rd] $t]]
    }}
    set ss [dict get $c corners ss temp]; set tt [dict get $c corners tt temp]; set cold [lindex $::wuchop::core::drift_temps 0]
    set cases [list \
        nominal-r  ss.card [list [::wuchop::kit::run_models sky130A $mdir [dict get $c corners ss]] $nom] "*loads res 'nom', declared 'high'*" \
        tc-out     ss.card [list "= [apply $k ss card $ss]" "= 1"] "*body factor wuchop_ktc_xhigh_po = 1 at $ss C; the card reading gives [apply $k ss card $ss]*" \
        reading    ss.ref  [list "= [apply $k ss ref $ss]" "= [apply $k ss card $ss]"] "*body factor wuchop_ktc_xhigh_po = [apply $k ss card $ss] at $ss C; the ref reading gives [apply $k ss ref $ss]*" \
        flat-strip ff.card {{*wuchop_ktc_xhigh_po} {*1}} "*res_xhigh_po strips temperature-true*" \
        drift      tt.card [list "alterparam wuchop_ktc_xhigh_po = [apply $k tt card $cold]" "alterparam wuchop_ktc_xhigh_po = [apply $k tt card $tt]"] \
                   "*body factor wuchop_ktc_xhigh_po = [apply $k tt card $tt] at $cold C*" \
        pu-ramp    tt.card.pu {{PWL(0 0 1e-06 } {PWL(0 0 5e-06 }} "*ramps 5e-06 *, declared 1e-6 *" \
        pu-stop    ff.card.pu {{0.003 0 } {0.0006 0 }} "*runs to 0.0006 s, declared 3e-3*" \
        pu-op      ss.ref.pu {{ uic} {}} "*transients from 0 V (uic)*" \
        mc-seed    mc.card [list "setseed [dict get $c mc seed]" "setseed 7"] "*mc seed 7, declared [dict get $c mc seed]*" \
        mc-runs    mc.card [list "while k < [dict get $c mc runs]" "while k < 10"] "*mc runs 10, declared [dict get $c mc runs]*"]
    foreach {name run edit pat} $cases {
        set dir [::wuchop::util::run_dir test-readback/$name]
        ::wuchop::util::fresh_dir $dir
        foreach fp [glob -directory $src/core-$run *] { file copy -force $fp $dir }
        lassign $edit from to
        # the deck, and its netlists (the copies, included by the copied deck)
        set deck [string map [list $src/core-$run $dir] [::wuchop::util::read_file $dir/run.sp]]
        set n [expr {[string first $from $deck] >= 0}]
        set deck [string map [list $from $to] $deck]
        if {$name eq "flat-strip"} {
            set net [::wuchop::util::read_file $dir/core.spice]
            set n [regsub -line {(L=\{[-0-9.e+]+\+[-0-9.e+]+)\*wuchop_ktc_xhigh_po\}} $net "\\1*1\}" net]
            ::wuchop::util::write_atomic $dir/core.spice $net
        }
        ::wuchop::util::write_atomic $dir/run.sp $deck
        expect {$n >= 1} "$name: planted in the copy of core-$run"
        set want [::wuchop::spec::run_conditions $c [lindex [split $run .] 0]]
        set bad [expr {[string match *.pu $run] ? [pu_misfits [pu_facts $dir] $want $c] : [deck_misfits [deck_facts $dir] $want $c]}]
        expect {[string match $pat [join $bad {; }]]} "$name: the read-back fails it: [join $bad {; }]"
    }
}

# The CCIA's decks (`wuchop ccia`, build/JOB/sim/ccia-RUN.READING/CELL.DECK) against the conditions
# of the tables that hold them: the main bench (its circuit, bench.cir) at the chip's corner
# pairs, each at both TC readings; the reset's start-up decks at its own; the corner pair's model
# files, the temperature, the supply, the load on each output and the TC reading with its body
# factors; the start-up's ramps and length as the reset's table declares. And a planted deck that
# ran otherwise (another temperature, another load) is caught.
proc ccia_facts {dir file} {
    set f [deck_facts $dir $file]
    set t [::wuchop::util::read_file $dir/$file]
    set loads {}
    foreach {- c} [regexp -all -line -inline {^CL[pn] out[pn] 0 (\S+)$} $t] { lappend loads $c }
    dict set f loads $loads
    if {[regexp -line {^Vdd vdd 0 PWL\(0 0 (\S+) (\S+)\)$} $t -> tr v]} { dict set f ramp $tr; dict set f supply $v }
    if {[regexp -line {^tran \S+ (\S+) 0 \S+ uic$} $t -> stop]} { dict set f stop $stop }
    return $f
}

proc ccia_misfits {f want cond} {
    set bad [deck_misfits $f $want $cond]
    if {[llength [dict get $f loads]] != 2 || [llength [lmap c [dict get $f loads] {expr {abs($c - [dict get $cond load]) <= 1e-9 * [dict get $cond load] ? [continue] : $c}}]]} {
        lappend bad "loads [dict get $f loads] F on the outputs, declared [dict get $cond load]"
    }
    return $bad
}

test flow-ccia-decks-ran-declared-conditions {
    set chip [dict get [::wuchop::spec::named ecg-lead] conditions]
    set rst [dict get [::wuchop::spec::named reset] conditions]
    set sim [file join $::ROOT build $::sized_job sim]
    dict for {run want} [dict get $chip corners] {
        set ran {}
        foreach dir [lsort [glob -directory $sim ccia-$run.*]] {
            set rd [lindex [split [file tail $dir] .] end]
            set got [ccia_facts $dir/ccia.main bench.cir]
            lappend ran [dict get $got reading]
            set bad [ccia_misfits $got $want $chip]
            expect {![llength $bad]} "ccia [file tail $dir] main ran as declared ([dict get $got fet] MOS, res [dict get $got res], cap [dict get $got cap], [dict get $got temp] C, TC [dict get $got reading], loads [dict get $got loads]): [join $bad {; }]"
            if {$rd in [dict get $rst corners $run tc]} {
                set k 0
                foreach tr [dict get $rst powerup ramps] {
                    incr k
                    set pu [ccia_facts $dir/reset.pu$k run.sp]
                    set bad [ccia_misfits $pu [dict get $rst corners $run] $rst]
                    if {abs([::wuchop::util::dget $pu ramp 0] - $tr) > 1e-9 * $tr} { lappend bad "ramp [::wuchop::util::dget $pu ramp none] s, declared $tr" }
                    if {abs([::wuchop::util::dget $pu stop 0] - [dict get $rst powerup stop]) > 1e-12} { lappend bad "runs to [::wuchop::util::dget $pu stop none] s, declared [dict get $rst powerup stop]" }
                    expect {![llength $bad]} "ccia [file tail $dir] start-up $k ran as declared (ramp [::wuchop::util::dget $pu ramp none] s, [dict get $pu temp] C): [join $bad {; }]"
                }
            }
        }
        expect {[lsort $ran] eq [lsort [dict get $want tc]]} "ccia $run ran at the TC readings [lsort $ran], declared [dict get $want tc]"
    }
    # planted: the main deck of the cold pair at 27 C, and with 2 pF on one output
    foreach {name from to pat} {temp {.temp -40} {.temp 27} "*at 27 C, declared -40*" load {CLp outp 0 4.5e-12} {CLp outp 0 2e-12} "*loads 2e-12 4.5e-12 F on the outputs*"} {
        set dir [::wuchop::util::fresh_dir [::wuchop::util::run_dir test-readback/ccia-$name]]
        foreach fp [glob -directory $sim/ccia-ss.card/ccia.main *] { file copy -force $fp $dir }
        set t [::wuchop::util::read_file $dir/bench.cir]
        set n [expr {[string first $from $t] >= 0}]
        ::wuchop::util::write_atomic $dir/bench.cir [string map [list $from $to] $t]
        expect {$n} "$name: planted in a copy of the cold pair's main deck"
        set bad [ccia_misfits [ccia_facts $dir bench.cir] [dict get $chip corners ss] $chip]
        expect {[string match $pat [join $bad {; }]]} "$name: the read-back fails it: [join $bad {; }]"
    }
}
