# Set-up check: every tool and the kit wuchop drives, with a clear word on what is missing.
set missing {}
foreach t {ngspice xschem magic netgen} {
    if {[auto_execok $t] eq ""} { lappend missing "tool $t (not on PATH)" }
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A/libs.tech]} {
    puts stderr "nokit: sky130A (PDK_ROOT=[expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : {unset}}])"
    exit 3
}
if {[llength $missing]} {
    puts stderr "missing: [join $missing {; }] -- this machine kind ships them; see README, set-up"
    exit 1
}
puts "tools: ngspice xschem magic netgen, kit sky130A at $env(PDK_ROOT): ok"
