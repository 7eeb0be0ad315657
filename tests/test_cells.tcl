# The benches of the chopper, arrays and pseudores cells (cells/NAME/bench.tcl): their figures at tt
# from the flow's own run (build/test-sized): every figure present, finite and within its second
# method's tolerance;
# each table loads and the design passes it; two planted faults: the pseudo-resistors' wells at
# vdd (a copy of the top netlist), which the CCIA's .op check refuses before dc_err is read, and a
# derived design with cap.fb.n = 2, whose arrays ratio_err row fails.
set ::cl_job test-cells

# the decks these three cells read (the CCIA's main deck for its .op, their own)
set ::cl_over [dict create decks {ccia.main chopper.* arrays.* pseudores.*} only {chopper arrays pseudores}]

# cl_run -- {cfg jobdir result}: the flow's own results of chopper arrays pseudores at tt (once a process).
proc cl_run {} {
    if {![info exists ::cl_done]} { set ::cl_done [flow_results {chopper arrays pseudores}] }
    return $::cl_done
}

test cells_tables_load {
    foreach {cell rows} {chopper {ron_in ron_dm ron_fb} arrays {ratio_err noise_gain} pseudores {r dc_err}} {
        set t [::wuchop::spec::named $cell]
        expect {[dict get $t table cell] eq $cell} "cells/$cell/spec.tcl holds cell $cell"
        expect {[dict keys [dict get $t rows]] eq $rows} "$cell rows [dict keys [dict get $t rows]], expected $rows"
        set mine [dict get $t conditions]; set chip [dict get [::wuchop::spec::named ecg-lead] conditions]
        expect {[lsort [dict keys $mine]] eq {corners load supply}} "$cell conditions: supply, load, corners (no mc, no post)"
        expect {[dict get $mine supply] == [dict get $chip supply] && [dict get $mine load] == [dict get $chip load]} "$cell: the chip's supply and load"
        expect {[dict keys [dict get $mine corners]] eq [dict keys [dict get $chip corners]]} "$cell: the chip's corners"
        dict for {run rc} [dict get $chip corners] {
            foreach k [dict keys $rc] {
                if {$k eq "tc"} {
                    # its TC readings: some of the chip's (a cell no resistor's TC moves declares one)
                    set tc [dict get $mine corners $run tc]
                    expect {[llength $tc] >= 1 && [llength [lmap x $tc {expr {$x in [dict get $rc tc] ? [continue] : $x}}]] == 0} "$cell: corner $run's TC readings {$tc} among the chip's {[dict get $rc tc]}"
                    continue
                }
                expect {[join [dict get $mine corners $run $k]] eq [join [dict get $rc $k]]} "$cell: corner $run $k as the chip's"
            }
        }
        foreach {name r} [dict get $t rows] {
            expect {[dict get $r runs] eq {tt ss ff}} "$cell/$name runs tt ss ff"
            expect {[string trim [::wuchop::util::dget $r how ""]] ne ""} "$cell/$name says how it is measured"
        }
    }
}

test cells_figures_against_second {
    lassign [cl_run] cfg jobdir res
    foreach {cell figs} {chopper {ron_in ron_dm ron_fb} arrays {ratio_err noise_gain} pseudores {r dc_err}} {
        expect {[dict exists $res $cell tt]} "a result of $cell at tt"
        set x [dict get $res $cell tt]
        foreach rd [dict keys [dict get $x readings]] {
            set f [dict get $x readings $rd]
            foreach name $figs {
                set v [dict get $f figures $name]
                set s [dict get $f second $name]
                expect {[::wuchop::spec::finite $v] && [::wuchop::spec::finite [dict get $s value]]} "$cell $name ($rd) finite: $v, second [dict get $s value]"
                expect {[::wuchop::cellbench::agrees $v $s]} "$cell $name ($rd): $v against its second [dict get $s value] ([dict get $s method])"
            }
        }
        # the second's tolerance recomputed here (the bench's `agrees` is not taken on trust)
        set f [dict get $x figures]; set s [dict get $x second]
        switch -- $cell {
            chopper {
                foreach n $figs { expect {abs([dict get $s $n value] / [dict get $f $n] - 1) <= 0.05} "chopper $n [dict get $f $n] kohm vs [dict get $s $n value] (5 %)" }
            }
            arrays {
                expect {abs([dict get $s ratio_err value] - [dict get $f ratio_err]) <= 0.05} "arrays ratio_err [dict get $f ratio_err] vs [dict get $s ratio_err value] % (0.05 % points)"
                expect {abs([dict get $s noise_gain value] / [dict get $f noise_gain] - 1) <= 1e-3} "arrays noise_gain [dict get $f noise_gain] vs [dict get $s noise_gain value]"
            }
            pseudores {
                expect {abs([dict get $s r value] / [dict get $f r] - 1) <= 0.05} "pseudores r [dict get $f r] vs [dict get $s r value] Gohm (5 %)"
                expect {abs([dict get $s dc_err value] - [dict get $f dc_err]) <= 0.01} "pseudores dc_err [dict get $f dc_err] vs [dict get $s dc_err value] mV"
            }
        }
        foreach l [tt_lines $cell $x] {
            expect {[dict get $l status] eq "pass"} "$cell/[dict get $l row] at tt: [dict get $l status] ([dict get $l value] [dict get $l unit], limit [dict get $l limit])"
        }
    }
}

# the pseudo-resistors with their wells on vdd instead of their own nets: a copy of the top netlist
# with a copy of the pseudores subcircuit (pseudores_wv, a vdd pin, every device's bulk on it)
# that the top's two instances use (the cell's own subcircuit stays, for its standalone deck).
test cells_pseudores_wells_at_vdd_refused {
    lassign [cl_run] cfg jobdir res
    set src [file join $jobdir sch ccia sim ccia.spice]
    set t [::wuchop::util::read_file $src]
    expect {[regexp {(?n)^\.subckt pseudores a b\n(?:.*\n)*?\.ends\n} $t sub]} "the top netlist holds the pseudores subcircuit"
    set n1 [regsub {^\.subckt pseudores a b} $sub {.subckt pseudores_wv a b vdd} wv]
    set n2 [regsub -all -line {^(XM[AB][0-9]+ \S+ \S+ \S+) \S+ (sky130_fd_pr__pfet_01v8)} $wv {\1 vdd \2} wv]
    set n3 [regsub -all -line {^(xpr[pn] \S+ vcm) pseudores$} $t {\1 vdd pseudores_wv} t]
    expect {$n1 == 1 && $n2 == 2 && $n3 == 2} "the planted copy: subcircuit ($n1), its devices' bulk ($n2), the top's two instances ($n3)"
    append t "\n$wv"
    set dir [fault_job $::cl_job-wells]
    set net [::wuchop::util::write_atomic [file join $dir ccia_wells_vdd.spice] $t]
    set err [expect_error {::wuchop::cellbench::run $cfg $dir {tt} 2 [dict merge $::cl_over [dict create netlist $net op_only 1]]} "*operating point refused*"]
    foreach c {pseudores chopper arrays} {
        expect {[string match "*$c at tt.*operating point refused*" $err]} "$c's parse refused the planted .op"
    }
    # the planted cell is a fault indeed: alone on a floating node at vcm, its DC pulls the node
    # off vcm by far more than the dc_err row's 10 mV (the design's cell leaves it at vcm)
    set models [::wuchop::kit::run_models sky130A [file join $dir models] [dict get [::wuchop::spec::named pseudores] conditions corners tt]]
    foreach {which inst} [list planted "xa a vcm vdd pseudores_wv" design "xa a vcm pseudores"] {
        set d [::wuchop::util::fresh_dir [file join $dir alone-$which]]
        ::wuchop::sim::spiceinit sky130A $d
        ::wuchop::util::write_atomic $d/run.sp "* the pseudo-resistor alone: $which\n.include $models\n.include $net\n.temp 27\nVdd vdd 0 1.8\nVcm vcm 0 0.2\n$inst\nCa a 0 13p\n.control\nset num_threads=1\nop\necho \"@R va \$&v(a)\"\n.endc\n.end\n"
        set done [::wuchop::sim::pool [dict create a $d] 1]
        set va [dict get [::wuchop::cellbench::echoes $d/ngspice.log] va]
        if {$which eq "planted"} {
            expect {$va - 0.2 > 0.1} "the planted cell pulls its node to $va V, off vcm 0.2 V by over 0.1 V"
        } else {
            expect {abs($va - 0.2) < 0.01} "the design's cell leaves its node at $va V (vcm 0.2 V)"
        }
    }
}

test cells_arrays_ratio_fails_fb2 {
    lassign [cl_run] cfg jobdir res
    set job $::cl_job-fb2
    set dir [fault_job $::cl_job-fb2]
    file mkdir [file dirname [::wuchop::design::path $dir]]
    ::wuchop::design::derive [::wuchop::design::path $jobdir] [::wuchop::design::path $dir] {cap.fb.n 2}
    set cfg2 [::wuchop::design::sized [list -config [file join $::ROOT configs ecg-lead.cfg] -run $job]]
    expect {[dict get $cfg2 cap.fb.n] == 2} "the derived design has cap.fb.n 2"
    # the core's .op does not see the arrays (its bench has ideal Cin, Cfb): its tt result holds
    set r2 [::wuchop::cellbench::run $cfg2 $dir {tt} 2 [dict create decks {ccia.main arrays.*} only {arrays} op_only 1]]
    set x [dict get $r2 arrays tt]
    expect {abs([dict get $x figures ratio_err] + 50) < 0.5} "ratio_err [dict get $x figures ratio_err] %: Cin/Cfb 50 against the gain's 100"
    set st [lmap l [tt_lines arrays $x] {expr {[dict get $l row] eq "ratio_err" ? [dict get $l status] : [continue]}}]
    expect {$st eq "FAIL"} "arrays/ratio_err at tt on cap.fb.n 2: $st"
}
