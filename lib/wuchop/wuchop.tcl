# wuchop -- sizing and generation of capacitively-coupled chopper instrumentation amplifiers.
# Loading this file loads every part of the package.
package require Tcl 8.6
namespace eval ::wuchop {
    variable version 0.1
}
foreach part {util linalg schema config kit xschem cli sim specification spec readme noise layout ripple macro xcheck gmid design size core corebench cells cellbench} {
    source [file join [file dirname [info script]] $part.tcl]
}
# the cells (cells/NAME/cell.tcl, bench.tcl)
::wuchop::cells::load_all
package provide wuchop $::wuchop::version
