# Configuration: the shipped configuration reads; each malformed case in tests/cases/ is refused
# with the error its first line expects (file, key and expectation named).

test config-ecg-lead-reads {
    set cfg [::wuchop::config::load [file join $::ROOT configs ecg-lead.cfg]]
    expect {[dict size $cfg] == [llength [::wuchop::schema::keys]]} "all schema keys present"
    expect {abs([dict get $cfg supply] - 1.8) < 1e-12} "supply 1.8V read as 1.8 (V)"
    expect {abs([dict get $cfg target.noise] - 65e-9) < 1e-20} "65nV/rtHz read as 65e-9 (V/rtHz)"
    expect {abs([dict get $cfg target.gain] - 40) < 1e-12} "40dB read as 40 (dB)"
    expect {abs([dict get $cfg fchop] - 1e4) < 1e-6} "10kHz read as 1e4 (Hz)"
}

foreach case [lsort [glob -directory [file join $::ROOT tests cases] bad-*.cfg nokit*.cfg]] {
    test config-refuses-[file rootname [file tail $case]] {
        set first [lindex [split [::wuchop::util::read_file $case] \n] 0]
        expect {[regexp {^# expect: (.*)$} $first -> pattern]} "case has an '# expect:' line"
        set msg [expect_error {::wuchop::config::load $case} $pattern]
        expect {[string match "$case: *" $msg] || [string match "nokit: *" $msg]} "error names the file: $msg"
    }
}

test config-cli-error-exit {
    lassign [sh bin/wuchop check -config tests/cases/bad-unit.cfg] rc out
    expect {$rc == 1} "exit 1 on a bad configuration (got $rc)"
    expect {[string match "*bad-unit.cfg: key supply: *" $out]} "message names file and key: $out"
}

test nokit-unknown-kit {
    lassign [sh bin/wuchop check -config tests/cases/nokit.cfg] rc out
    expect {$rc == 3 && [string match "*nokit: nokit (unknown kit*" $out]} "nokit: nokit, exit 3 (got $rc: $out)"
}

test nokit-kit-not-installed {
    set keep $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nonexistent/pdk
    set r [catch {sh bin/wuchop check} res]
    set ::env(PDK_ROOT) $keep
    lassign $res rc out
    expect {$rc == 3 && [string match "*nokit: sky130A*not installed*" $out]} "nokit: sky130A when absent (got $rc: $out)"
}

test config-file-missing {
    expect_error {::wuchop::config::load /nonexistent/x.cfg} "/nonexistent/x.cfg: file not found*"
}

# The set-up check names every missing tool (PATH holding tclsh alone) and the missing kit.
test setup-check-names-what-is-missing {
    set dir [::wuchop::util::run_dir test-setup/bin]
    file delete -force $dir/tclsh
    file link -symbolic $dir/tclsh [auto_execok tclsh]
    set keep $::env(PATH)
    set ::env(PATH) $dir
    set r [sh $dir/tclsh tools/check_tools.tcl]
    set ::env(PATH) $keep
    lassign $r rc out
    expect {$rc == 1} "exit 1 with tools missing (got $rc: $out)"
    foreach t {ngspice xschem magic netgen awk gnuplot} { expect {[string match "*$t (*not on PATH*" $out]} "names $t: $out" }
    set keep $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nonexistent
    lassign [sh tclsh tools/check_tools.tcl] rc out
    set ::env(PDK_ROOT) $keep
    expect {$rc == 3 && [string match "nokit: sky130A*" $out]} "nokit: sky130A (got $rc: $out)"
    lassign [sh tclsh tools/check_tools.tcl] rc out
    expect {$rc == 0 && [string match "*: ok*" $out]} "all present here: $out"
}

# The command line without a step prints the steps (the new ones too) and exits 2.
test cli-usage-lists-the-steps {
    lassign [sh bin/wuchop] rc out
    expect {$rc == 2} "exit 2 without a step (got $rc)"
    foreach step {check gmid size schematic sim layout drc lvs pex xcheck spec ripple} {
        expect {[regexp -line "^  $step " $out]} "usage names $step"
    }
}
