# The harness itself: a test that returns early, ends by break, or runs no expect fails; a test
# with a passing expect passes. Run in a child tclsh on a test file written to a run folder.

test harness-fails-early-return-and-no-expect {
    set dir [::wuchop::util::run_dir test-harness]
    ::wuchop::util::write_atomic $dir/test_inner.tcl {
test inner-good { expect {1 + 1 == 2} "arithmetic" }
test inner-returns { expect {1} "first"; return; expect {0} "never reached" }
test inner-no-expect { set x 1 }
test inner-breaks { foreach i {1 2} { expect {1} "once" }; break }
test inner-expect-error-counts { expect_error {error boom} "boom" }
test inner-fails { expect {0} "planted" }
}
    lassign [sh tclsh tests/run.tcl $dir/test_inner.tcl] rc out
    expect {$rc == 1} "the inner run fails (got $rc)"
    expect {[regexp -line {^2 passed, 4 failed$} $out]} "2 passed, 4 failed: $out"
    expect {[regexp -line {^PASS inner-good } $out] && [regexp -line {^PASS inner-expect-error-counts } $out]} "the good tests pass"
    expect {[regexp -line {^FAIL inner-returns .*returned early} $out]} "an early return fails"
    expect {[regexp -line {^FAIL inner-no-expect .*ran no expect} $out]} "a test with no expect fails"
    expect {[regexp -line {^FAIL inner-breaks .*ended early \(break} $out]} "a break fails"
    expect {[regexp -line {^FAIL inner-fails .*expect: planted} $out]} "a failed expect fails"
}
