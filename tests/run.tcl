#!/usr/bin/env tclsh
# wuchop test runner: tclsh tests/run.tcl ?tests/test_x.tcl ...?
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::ROOT lib]
package require wuchop
source [file join $::ROOT tests harness.tcl]
set files $argv
if {![llength $files]} { set files [lsort [glob -directory [file join $::ROOT tests] test_*.tcl]] }
foreach f $files {
    puts "== [file tail $f]"
    if {[catch {source $f} err]} {
        incr ::th::failed
        lappend ::th::failures [file tail $f]
        puts "FAIL [file tail $f]: could not be read: $err"
    }
}
if {$::th::failed} { puts "failed: [join $::th::failures {, }]" }
puts "$::th::passed passed, $::th::failed failed"
exit [expr {$::th::failed || !$::th::passed ? 1 : 0}]
