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

# schematic: ota1.sch, its LVS netlist (sch/lvs/ota1.spice) and simulation netlist (sch/sim/).
proc ::wuchop::cli::schematic {opts} {
    set cfg [::wuchop::design::sized $opts]
    set n [::wuchop::xschem::ota1_netlists $cfg [job $opts $cfg sch]]
    puts "schematic: [dict get $n sch]\nlvs netlist: [dict get $n lvs]\nsim netlist: [dict get $n sim]"
}
