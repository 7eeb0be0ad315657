# Kit truth (lib/wuchop/kit.tcl): the corner pairs composed from the kit's own files,
# the TC readings read from the kit, the temperature-true netlist, and the kit check (`wuchop
# kitcheck`): every kit resistor the design draws, as a lone strip, as the flow runs it, against
# its card; it fails with the TC left out, and its limits hold at their edges.

set ::kit_kit sky130A
set ::kit_res sky130_fd_pr__res_xhigh_po

# kit_models -- dict corner -> model file of each corner pair of spec/core.tcl (build/test-kit).
proc kit_models {} {
    set mdir [file join [::wuchop::util::run_dir test-kit] models]
    return [dict map {run rc} [dict get [::wuchop::spec::named core] conditions corners] {
        ::wuchop::kit::run_models $::kit_kit $mdir $rc
    }]
}

# Each pair's model file loads the fet lines of its MOS section and the res, cap and rescap lines
# of the kit's section with its R and C corners, every file the kit's own; the nominal pair loads
# what the kit's tt section loads.
test kit-corner-pairs-compose-from-the-kit {
    set c [dict get [::wuchop::spec::named core] conditions corners]
    set kdir [::wuchop::kit::combined $::kit_kit]
    set secs [::wuchop::kit::sections $::kit_kit]
    dict for {run mf} [kit_models] {
        set want [dict get $c $run]
        set l [::wuchop::kit::loaded $mf]
        foreach k {fet res cap} w [list [dict get $want section] [dict get $want res] [dict get $want cap]] {
            expect {[dict get $l $k] eq $w} "$run: loads $k [dict get $l $k], declared $w"
        }
        set from [::wuchop::kit::rc_section $::kit_kit [dict get $want res] [dict get $want cap]]
        set files [lmap line [split [::wuchop::util::read_file $mf] \n] {
            expr {[set f [::wuchop::kit::include_path $line]] eq "" ? [continue] : $f}}]
        foreach fp $files { expect {[string first $kdir/ $fp] == 0 && [file exists $fp]} "$run: $fp is the kit's own file" }
        set rel [lmap f $files {string range $f [string length $kdir/] end}]
        foreach {kinds sec} [list {fet common} [dict get $want section] {res cap rescap} $from] {
            set theirs [lmap line [dict get $secs $sec] {
                expr {[set f [::wuchop::kit::include_path $line]] ne "" && [::wuchop::kit::kind_of $f] in $kinds ? $f : [continue]}}]
            set mine [lmap f $rel {expr {[::wuchop::kit::kind_of $f] in $kinds ? $f : [continue]}}]
            expect {$mine eq $theirs} "$run: its $kinds lines are section $sec's: $mine"
        }
    }
    set tt [::wuchop::kit::loaded [dict get [kit_models] tt]]
    set kt [lmap line [dict get $secs tt] {expr {[set f [::wuchop::kit::include_path $line]] eq "" ? [continue] : $f}}]
    expect {[concat {*}[dict values [dict get $tt files]]] ne "" && [lsort [concat {*}[dict values [dict get $tt files]]]] eq [lsort $kt]} "the nominal pair loads what the kit's tt loads"
    set dir [::wuchop::util::run_dir test-kit/bad]
    expect_error {::wuchop::kit::model_file $::kit_kit $dir ss nom high} "*no section with R corner 'nom' and C corner 'high'*hh (high/high)*"
    expect_error {::wuchop::kit::model_file $::kit_kit $dir ss huge high} "*res corner 'huge'; expected one of nom low high*"
    expect_error {::wuchop::kit::model_file $::kit_kit $dir xx high high} "*section 'xx' not found*"
}

# The spec tables' corner pairs are checked when a table is read: R and C go together, corners
# and TC readings the kit has.
test kit-spec-pairs-are-checked {
    set t [::wuchop::spec::named core]
    set dir [::wuchop::util::run_dir test-kit/spec]
    foreach {name edit pat} {
        onlyres {cap high} "*run ss: res and cap go together*"
        badres  {res hot}  "*run ss: res 'hot'; expected one of nom low high*"
        badtc   {tc {card spice}} "*run ss: tc reading 'spice'; expected some of card ref*"
        unknown {mos ss}   "*run ss: unknown key 'mos'*"
    } {
        set c [dict get $t conditions]
        set rc [dict get $c corners ss]
        if {$name eq "onlyres"} { dict unset rc cap } else { dict set rc {*}$edit }
        dict set c corners ss $rc
        set path [file join $dir $name.tcl]
        ::wuchop::util::write_atomic $path [::wuchop::spec::text [dict set t conditions $c]]
        expect_error [list ::wuchop::spec::load $path] $pat
    }
}

# The TC the flow applies is what ngspice itself does with a card of that TC: a linear kit-free
# resistor with the reading's tc1, tc2 and tnom on a .model card, at -40, 27 and 85 C, against
# ::wuchop::kit::factor (a second implementation of the same law: ngspice's).
test kit-tc-law-is-ngspice-s-own {
    set mf [dict get [kit_models] tt]
    set dir [::wuchop::util::run_dir test-kit/law]
    ::wuchop::util::fresh_dir $dir
    set d "* TC law (written by wuchop's tests)\n"
    set i 0
    foreach rd {card ref} {
        set tc [::wuchop::kit::tc $::kit_kit $mf $::kit_res $rd]
        incr i
        append d [format ".model rm$i r tc1=%.9g tc2=%.9g tnom=%g\nR$i n$i 0 rm$i r=1e5\nI$i 0 n$i DC 1e-6\n" [dict get $tc tc1] [dict get $tc tc2] [dict get $tc tnom]]
    }
    append d ".control\nset num_threads=1\n"
    foreach t {-40 27 85} { append d "option temp=$t\nop\necho \"@L $t \$&v(n1) \$&v(n2)\"\n" }
    append d ".endc\n.end\n"
    ::wuchop::util::write_atomic $dir/run.sp $d
    lassign [sh ngspice -b $dir/run.sp] rc out
    expect {$rc == 0} "ngspice ran: $out"
    set n 0
    foreach {- t a b} [regexp -all -line -inline {^@L (\S+) (\S+) (\S+)$} $out] {
        foreach rd {card ref} v [list $a $b] {
            set kw [::wuchop::kit::factor [::wuchop::kit::tc $::kit_kit $mf $::kit_res $rd] $t]
            expect {abs($v / 0.1 / $kw - 1) < 2e-5} "$rd at $t C: ngspice [expr {$v / 0.1}], factor $kw"
            incr n
        }
    }
    expect {$n == 6} "three temperatures, two readings ($n)"
    # the two readings bound the truth apart by the card's sheet term (not one reading twice)
    set a [::wuchop::kit::tc $::kit_kit $mf $::kit_res card]; set b [::wuchop::kit::tc $::kit_kit $mf $::kit_res ref]
    expect {[dict get $a tc1] < [dict get $b tc1] - 5e-4} "card tc1 [dict get $a tc1] below ref tc1 [dict get $b tc1]"
    # the card's tc1 follows the corner's sheet resistance (the high-R pair's more negative)
    set hi [::wuchop::kit::tc $::kit_kit [dict get [kit_models] ss] $::kit_res card]
    expect {[dict get $hi tc1] < [dict get $a tc1]} "card tc1 at high R [dict get $hi tc1] < at nominal [dict get $a tc1]"
}

# The temperature-true netlist: only the kit resistors' lines change (L through the deck
# parameter, with the kit's L0), each followed by its body-noise element; every other line as
# it was; the body value is the kit's (held against ngspice by the kit check).
test kit-temperature-true-netlist {
    set mf [dict get [kit_models] tt]
    set dir [::wuchop::util::run_dir test-kit/net]
    set src [::wuchop::util::write_atomic $dir/src.spice ".subckt c a b s\nXR1 a m s sky130_fd_pr__res_xhigh_po W=0.69 L=34.44 mult=1 m=1\nXM1 b a s s sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1\nXC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n.ends\n"]
    set dst [::wuchop::kit::temperature_true $mf $src $dir/true.spice]
    set t [::wuchop::util::read_file $dst]
    set l0 [::wuchop::kit::length_offset $mf $::kit_res 0.69]
    expect {$l0 > 0 && $l0 < 1} "L0 from the kit's own equation: $l0 um"
    expect {[regexp -line {^XR1 a m s sky130_fd_pr__res_xhigh_po W=0.69 L=\{([0-9.]+)\+([0-9.]+)\*wuchop_ktc_xhigh_po\} mult=1 m=1$} $t -> a b]} "XR1's L scaled by the parameter: $t"
    expect {abs($a - $l0) < 1e-5 && abs($a + $b - 34.44) < 1e-5} "L0 $a + (L - L0) $b = 34.44"
    set rb [::wuchop::kit::body_r $mf $::kit_res 0.69 34.44]
    expect {[regexp -line "^RN_XR1 wn_XR1 s \\{(\[0-9.e+]+)\\*wuchop_ktc_xhigh_po\\}$" $t -> r] && abs($r / $rb - 1) < 1e-8} "the noise resistor is the body's value ($rb)"
    expect {[regexp -line {^VN_XR1 wn_XR1 s 0$} $t] && [regexp -line {^FN_XR1 a m VN_XR1 \{} $t]} "its current, shorted, put across the strip"
    foreach line {"XM1 b a s s sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1" "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1" ".subckt c a b s" ".ends"} {
        expect {[string first "$line\n" $t] >= 0} "unchanged: $line"
    }
    expect {[::wuchop::kit::noise_elements $dst] eq {rn_xr1}} "the noise elements are named: [::wuchop::kit::noise_elements $dst]"
    ::wuchop::util::write_atomic $dir/unknown.spice "XR2 a b s sky130_fd_pr__res_xhigh_po W=0.69 mult=1\n"
    expect_error {::wuchop::kit::temperature_true $mf $dir/unknown.spice $dir/u2.spice} "*XR2 (sky130_fd_pr__res_xhigh_po): no numeric l=*"
    expect_error {::wuchop::kit::resistor sky130_fd_pr__res_generic_po} "*its TC and noise in ngspice are not checked*"
    # a native resistor (high_po: ngspice applies its card) passes through as it is
    ::wuchop::util::write_atomic $dir/hp.spice ".subckt h a b s\nXR3 a b s sky130_fd_pr__res_high_po W=0.35 L=39.65 mult=1 m=1\n.ends\n"
    set t [::wuchop::util::read_file [::wuchop::kit::temperature_true $mf $dir/hp.spice $dir/hp_true.spice]]
    expect {[string first "XR3 a b s sky130_fd_pr__res_high_po W=0.35 L=39.65 mult=1 m=1\n" $t] >= 0 && ![llength [::wuchop::kit::noise_elements $dir/hp_true.spice]]} "high_po unchanged, no noise element: $t"
}

# kit_run ARGS -- `wuchop kitcheck -run test-kit ARGS`: {rc out result}.
proc kit_run {args} {
    lassign [sh bin/wuchop kitcheck -run test-kit {*}$args] rc out
    set f [file join $::ROOT build test-kit kit [expr {[llength $args] ? "check-[lindex $args 1]" : "check"}].tcl]
    set res [expr {[file exists $f] ? [dict get [::wuchop::util::read_file $f] result] : {}}]
    return [list $rc $out $res]
}

# The kit check passes on the flow: at every corner pair and TC reading, every strip of every
# width the design may draw follows its reading within 0.5 % at -40, 27 and 85 C, and carries its
# body's 4kTR within 1 %; ngspice alone holds the strip flat (the TC it drops).
test kit-check-passes {
    lassign [kit_run] rc out res
    expect {$rc == 0 && [string match "*pass: every strip follows its card*" $out]} "kitcheck exit 0: [string range $out end-400 end]"
    set pairs [dict keys [dict get [::wuchop::spec::named core] conditions corners]]
    expect {[lsort [dict keys $res]] eq [lsort [concat {*}[lmap p $pairs {list $p/card $p/ref}]]]} "every pair at both readings: [dict keys $res]"
    expect {[::wuchop::kit::drawn_resistors] eq {sky130_fd_pr__res_high_po sky130_fd_pr__res_xhigh_po}} "the drawn resistors: [::wuchop::kit::drawn_resistors]"
    set n 0
    foreach m [::wuchop::kit::drawn_resistors] { incr n [llength [::wuchop::kit::check_strips $m]] }
    expect {$n == 5 * [llength $::wuchop::kit::check_l]} "the gm/ID tables' widths (xhigh_po 3, high_po 2) at each length: $n strips"
    dict for {name r} $res {
        expect {[dict size [dict get $r rows]] == $n * 3} "$name: $n strips at three temperatures"
        dict for {key row} [dict get $r rows] {
            lassign $key m w l t
            expect {abs([dict get $row err]) <= $::wuchop::kit::check_tol && abs([dict get $row noise_err]) <= $::wuchop::kit::check_noise_tol} \
                "$name $m $w x $l at $t C: R err [dict get $row err], noise err [dict get $row noise_err]"
        }
        # xhigh_po: the kit alone flat within the heads' own TC (1e-3), while the flow moves it by
        # the card; high_po: ngspice applies its card itself (+0.5e-3/K: the flow is the kit's run)
        set c [dict get $r rows [list $::kit_res 0.69 40 -40]]; set h [dict get $r rows [list $::kit_res 0.69 40 85]]
        expect {abs(double([dict get $c r_plain]) / [dict get $h r_plain] - 1) < 1e-3} "$name: ngspice alone, -40 vs 85 C: [dict get $c r_plain] vs [dict get $h r_plain]"
        expect {double([dict get $c r_flow]) / [dict get $h r_flow] > 1.15} "$name: the flow's strip, -40 vs 85 C: [dict get $c r_flow] vs [dict get $h r_flow]"
        set c [dict get $r rows [list sky130_fd_pr__res_high_po 0.35 40 -40]]; set h [dict get $r rows [list sky130_fd_pr__res_high_po 0.35 40 85]]
        set k [expr {double([dict get $h r_flow]) / [dict get $c r_flow]}]
        expect {[dict get $c r_plain] == [dict get $c r_flow] && $k > 1.05 && $k < 1.08} "$name: high_po, the kit's own run, 85 vs -40 C: x$k"
    }
}

# The planted fault: the card's TC left out of the temperature runs fails the kit check, at the
# cold and the hot temperature of every pair, on every strip.
test kit-check-fails-with-the-tc-left-out {
    lassign [kit_run -fault notc] rc out res
    expect {$rc == 1 && [string match "*kit check: * rows past their limit*" $out]} "kitcheck -fault notc exit 1: [string range $out end-300 end]"
    set bad [::wuchop::kit::check_failures $res]
    set n [llength [::wuchop::kit::check_strips $::kit_res]]
    set pairs [dict size [dict get [::wuchop::spec::named core] conditions corners]]
    foreach t {-40 85} {
        set k [llength [lsearch -all $bad "* at $t C: R *"]]
        expect {$k == $n * $pairs} "TC left out: $k rows fail at $t C (of $n xhigh_po strips x $pairs pairs)"
        # high_po's TC is ngspice's own: the fault cannot touch it
        expect {![llength [lsearch -all $bad "*res_high_po *"]]} "high_po untouched: [lsearch -all -inline $bad *res_high_po*]"
    }
}

# The kit check's limits at their edges, on a synthetic log (values the deck would echo): the
# last value inside each limit passes, the next one past it fails, above and below, for R (0.5 %)
# and for the noise (1 %).
test kit-check-limit-edges {
    set mf [dict get [kit_models] tt]
    set dir [::wuchop::util::run_dir test-kit/edges]
    set strips {}
    foreach m [::wuchop::kit::drawn_resistors] { foreach s [::wuchop::kit::check_strips $m] { lappend strips [list $m {*}$s] } }
    # edge WANT TOL SIDE -- {inside outside}: the last double with |x/want - 1| <= tol, and the next
    set edge {{want tol side} {
        set x [expr {$want * (1 + $side * $tol)}]
        while {abs($x / $want - 1) > $tol} { set x [::wuchop::spec::next_after $x [expr {-$side}]] }
        while {abs([::wuchop::spec::next_after $x $side] / $want - 1) <= $tol} { set x [::wuchop::spec::next_after $x $side] }
        return [list $x [::wuchop::spec::next_after $x $side]]
    }}
    foreach what {r noise} {
        foreach side {1 -1} {
            foreach pick {0 1} {
                set log ""
                set i 0
                foreach s $strips {
                    lassign $s m w l
                    incr i
                    set tc [::wuchop::kit::tc $::kit_kit $mf $m card]
                    set rb [::wuchop::kit::body_r $mf $m $w $l]
                    foreach t {27 -40 85} {
                        # dropped (xhigh_po): the kit alone flat, the card's factor added; native
                        # (high_po): the kit's own run is heads + body x the card's factor
                        if {[::wuchop::kit::native $m]} {
                            set rf [expr {[::wuchop::kit::heads_r $mf $m $w $l] + $rb * [::wuchop::kit::factor $tc $t]}]
                            set rp $rf
                        } else {
                            set rp 1e5
                            set rf [expr {$rp + $rb * ([::wuchop::kit::factor $tc $t] - 1)}]
                        }
                        set nz [expr {sqrt(4 * $::wuchop::kit::kb * ($t + 273.15) * $rf)}]
                        if {$i == 1 && $t == 85} {
                            if {$what eq "r"} {
                                set rf [lindex [apply $edge $rf $::wuchop::kit::check_tol $side] $pick]
                                set nz [expr {sqrt(4 * $::wuchop::kit::kb * ($t + 273.15) * $rf)}]
                            } else {
                                set nz [lindex [apply $edge $nz $::wuchop::kit::check_noise_tol $side] $pick]
                            }
                        }
                        append log [format "@K %s %d %.17g %.17g\n@N %s %d %.17g\n" $t $i $rf $rp $t $i $nz]
                    }
                }
                append log "@K done\n"
                ::wuchop::util::write_atomic $dir/log $log
                set rows [::wuchop::kit::check_rows $::kit_kit $mf card $dir/log]
                set bad [::wuchop::kit::check_failures [dict create tt/card [dict create rows $rows]]]
                set tag "$what [expr {$side > 0 ? "above" : "below"}] [expr {$pick ? "one step past" : "at"}] the limit"
                if {$pick} {
                    expect {[llength $bad] == 1 && [string match "tt/card *x* um at 85 C: *" [lindex $bad 0]]} "$tag fails: $bad"
                } else {
                    expect {![llength $bad]} "$tag passes: $bad"
                }
            }
        }
    }
}
