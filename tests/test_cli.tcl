# The command line (bin/wuchop): help on stdout with success, a missing or unknown step on
# stderr with exit 2, and a usage text that names every step.

# streams ARGS -- {rc stdout stderr} of bin/wuchop ARGS: each stream alone, through the shell
# (the `sh` helper merges them).
proc streams {args} {
    set cmd "bin/wuchop [join $args { }]"
    lassign [sh sh -c "$cmd 2>/dev/null"] rc out
    lassign [sh sh -c "$cmd >/dev/null"] rc2 err
    if {$rc != $rc2} { error "bin/wuchop $args exited $rc, then $rc2" }
    # Tcl's exec appends this line to the output of a command that exits non-zero
    foreach v {out err} { regsub {\n?child process exited abnormally$} [set $v] "" $v }
    return [list $rc $out $err]
}

# the steps: every proc of ::wuchop::cli that takes the option dict alone (`job`, a helper,
# takes more)
set ::cli_steps [lmap c [info commands ::wuchop::cli::*] {
    expr {[info args $c] eq "opts" ? [namespace tail $c] : [continue]}
}]

foreach word {help --help -h} {
    test cli-help-$word-on-stdout-exit-0 {
        lassign [streams $word] rc out err
        expect {$rc == 0} "wuchop $word exits 0 (got $rc; stderr: $err)"
        expect {[string match "usage: wuchop STEP *" $out]} "the usage on stdout: [string range $out 0 200]"
        expect {[regexp -line {^steps:$} $out]} "the whole usage, with its steps, on stdout"
        expect {$err eq ""} "nothing on stderr: $err"
    }
}

test cli-no-step-usage-on-stderr-exit-2 {
    lassign [streams] rc out err
    expect {$rc == 2} "exit 2 without a step (got $rc)"
    expect {[string match "usage: wuchop STEP *" $err]} "the usage on stderr: [string range $err 0 200]"
    expect {$out eq ""} "nothing on stdout: $out"
}

test cli-unknown-step-message-and-usage-on-stderr-exit-2 {
    foreach step {frobnicate job} {
        lassign [streams $step -config configs/ecg-lead.cfg] rc out err
        expect {$rc == 2} "$step: exit 2 (got $rc: $err)"
        expect {[string match "wuchop: unknown step '$step'*" $err]} "$step: the message names the step: [string range $err 0 200]"
        expect {[regexp -line {^usage: wuchop STEP } $err]} "$step: the usage follows on stderr"
        expect {$out eq ""} "$step: nothing on stdout: $out"
    }
}

test cli-usage-lists-every-step {
    lassign [streams help] rc out err
    expect {$rc == 0} "help exits 0"
    expect {[llength $::cli_steps] >= 18} "the steps found: $::cli_steps"
    foreach step $::cli_steps {
        expect {[regexp -line "^  $step " $out]} "usage names step $step"
    }
    # and names no step that is gone: every name at a step's indent is a step
    set listed [regexp -all -line -inline {^  ([a-z][a-z-]*) } $out]
    expect {[llength $listed] >= 2 * [llength $::cli_steps]} "usage lists [expr {[llength $listed] / 2}] steps"
    foreach {- name} $listed {
        expect {$name in $::cli_steps} "usage lists '$name', which is a step"
    }
}
