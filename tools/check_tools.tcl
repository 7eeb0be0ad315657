# Set-up check: every tool and the kit wuchop drives, with a clear word on what is missing.
# Exit 3 (nokit: sky130A) without the kit, 1 when a tool is missing, 0 when all are present.
set missing {}
foreach {t why} {
    ngspice "every bench"  xschem "schematics and netlists"  magic "layout, DRC, extraction"
    netgen "LVS"  awk "the kit's model sections"  gnuplot "the ripple plots (ngspice's gnuplot)"
} {
    if {[auto_execok $t] eq ""} { lappend missing "$t ($why: not on PATH)" }
}
if {[catch {package require sha256}]} { lappend missing "tcllib (sha256, for result fingerprints: Debian package tcllib)" }
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A/libs.tech]} {
    puts stderr "nokit: sky130A (PDK_ROOT=[expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : {unset}}])"
    exit 3
}
if {[llength $missing]} {
    puts stderr "missing: [join $missing {; }] -- run tools/setup.sh (Debian packages); the EDA tools come with the machine kind"
    exit 1
}
set note ""
if {[auto_execok klayout] eq ""} { set note " (klayout absent: only `make png` needs it)" }
puts "tools: ngspice xschem magic netgen awk gnuplot tcllib, kit sky130A at $env(PDK_ROOT): ok$note"
