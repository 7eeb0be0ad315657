# Schematic: wuchop writes ota1.sch from the configuration; xschem netlists it in batch; the
# netlist holds .subckt ota1 with its six pins and the configuration's device sizes.

set cfg [seed test-sch]

test schematic-netlists-with-sizes {
    lassign [sh bin/wuchop schematic -run test-sch] rc out
    expect {$rc == 0} "schematic step exit 0: $out"
    set net [file join $::ROOT build test-sch sch lvs ota1.spice]
    lassign [::wuchop::xschem::subckt_of $net ota1] pins devs
    expect {$pins eq "vdd vss inp inn out ibias"} "six pins in order, got '$pins'"
    lassign [dict get $devs M1] model nets props
    set w [expr {[dict get $cfg ota1.pair.w] * 1e6 * [dict get $cfg ota1.pair.nf]}]
    expect {$model eq "sky130_fd_pr__pfet_01v8"} "M1 is a pfet_01v8 ($model)"
    expect {abs([dict get $props w] - $w) < 1e-6} "M1 W = pair.w x nf = $w (got [dict get $props w])"
    expect {[dict get $props nf] == [dict get $cfg ota1.pair.nf]} "M1 nf from the config"
    expect {[::wuchop::xschem::check_netlist $cfg $net]} "check_netlist accepts it"
    expect {[string match "*PININFO*" [::wuchop::util::read_file $net]]} "LVS netlist has *.PININFO"
}

# The netlist check itself must fail on a wrong size and on a lost pin (planted in a copy).
test schematic-check-catches-wrong-size {
    set net [file join $::ROOT build test-sch sch lvs ota1.spice]
    set bad [file join $::ROOT build test-sch sch lvs bad-size.spice]
    set t [::wuchop::util::read_file $net]
    regsub {(XM1 [^\n]* W=)([0-9.]+)} $t {\1999} t
    ::wuchop::util::write_atomic $bad $t
    expect_error {::wuchop::xschem::check_netlist $cfg $bad} "*M1: W=999, expected*"
}

test schematic-check-catches-lost-pin {
    set net [file join $::ROOT build test-sch sch lvs ota1.spice]
    set bad [file join $::ROOT build test-sch sch lvs bad-pin.spice]
    set t [::wuchop::util::read_file $net]
    regsub {\.subckt ota1 vdd vss inp inn out ibias} $t {.subckt ota1 vdd vss inp inn out} t
    ::wuchop::util::write_atomic $bad $t
    expect_error {::wuchop::xschem::check_netlist $cfg $bad} "*pins are 'vdd vss inp inn out', expected*"
}

test schematic-writes-atomically {
    set sch [file join $::ROOT build test-sch sch ota1.sch]
    expect {[file exists $sch]} "ota1.sch written"
    expect {![llength [glob -nocomplain -directory [file dirname $sch] *.tmp*]]} "no temporary left behind"
    expect {[string first "xschem version=3.4" [::wuchop::util::read_file $sch]] >= 0} "xschem 3.4 file"
}
