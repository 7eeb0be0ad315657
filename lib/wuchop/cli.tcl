# wuchop::cli -- one proc a step; each takes the option dict of bin/wuchop.
namespace eval ::wuchop::cli {}

# job OPTS CFG SUB -- the folder of step SUB inside this flow's run folder: build/JOB/SUB where
# JOB is -run, else the chip's name. Every step of one flow shares build/JOB (sch/, sim/,
# layout/, pex/, results/ ...); concurrent flows use different JOBs.
proc ::wuchop::cli::job {opts cfg sub} {
    set j [dict get $opts -run]
    if {$j eq ""} { set j [dict get $cfg chip] }
    return [::wuchop::util::run_dir $j/$sub]
}

proc ::wuchop::cli::check {opts} {
    set cfg [::wuchop::config::load [dict get $opts -config]]
    puts "[dict get $opts -config]: [dict size $cfg] keys, all valid"
}

# schematic: ota1.sch, its LVS netlist (sch/ota1.spice) and simulation netlist (sim/ota1.spice).
proc ::wuchop::cli::schematic {opts} {
    set cfg [::wuchop::config::load [dict get $opts -config]]
    set dir [job $opts $cfg sch]
    set sch [::wuchop::util::write_atomic [file join $dir ota1.sch] [::wuchop::xschem::ota1_sch $cfg]]
    set kit [dict get $cfg pdk]
    set lvs [::wuchop::xschem::netlist $kit $sch [file join $dir lvs] 1]
    set sim [::wuchop::xschem::netlist $kit $sch [file join $dir sim] 0]
    ::wuchop::xschem::check_netlist $cfg $lvs
    puts "schematic: $sch\nlvs netlist: $lvs\nsim netlist: $sim"
}
