# core -- the two-stage Miller core of the CCIA (sized by `wuchop size`; its table spec/core.tcl,
# its benches lib/wuchop/corebench.tcl, which it shares with ptat: they are simulated together).
# Fully differential: pfet pair with nfet loads (a quarter of each load driven by the CMFB), nfet
# common-source second stage with pfet sources, Cm + Rm from each second-stage input to its output
# (the Miller integrator wraps the second stage alone: the demodulating chopper sits between d1 and
# g2 in the CCIA), and one continuous CMFB loop: an nfet differential-difference pair senses
# outp/outn against vocm and drives the loads' CMFB part.
namespace eval ::wuchop::cell::core {
    variable pins {vdd iopin vss iopin inp ipin inn ipin d1p opin d1n opin g2p ipin g2n ipin outp opin outn opin vocm ipin ibias iopin}
    # its sizes are the sizer's own (lib/wuchop/size.tcl, ::wuchop::design::roles)
    variable roles {}
}

# title CFG -- the schematic's title.
proc ::wuchop::cell::core::title {cfg} { return "core: two-stage Miller core of [dict get $cfg chip] (written by wuchop)" }

# devices CFG -- the core's devices.
proc ::wuchop::cell::core::devices {cfg} {
    set nl [dict get $cfg ota1.load.nf]
    set ldc [dict get $cfg core.ldc]
    if {$ldc >= $nl} { ::wuchop::util::die "design: core.ldc $ldc of the load's $nl fingers: expected fewer (a fixed part must remain)" CORE }
    set d [list \
        MB   pfet {D ibias G ibias S vdd  B vdd} [::wuchop::core::mos $cfg ota1.bias] \
        MT   pfet {D tail  G ibias S vdd  B vdd} [::wuchop::core::mos $cfg ota1.tail] \
        M1   pfet {D d1p   G inp   S tail B vdd} [::wuchop::core::mos $cfg ota1.pair] \
        M2   pfet {D d1n   G inn   S tail B vdd} [::wuchop::core::mos $cfg ota1.pair] \
        MD   pfet {D vdd   G vdd   S vdd  B vdd} [::wuchop::core::mos $cfg ota1.pair [expr {2 * [dict get $cfg ota1.pair.dummies]}]] \
        M3   nfet {D d1p   G nb    S vss  B vss} [::wuchop::core::mos $cfg ota1.load [expr {$nl - $ldc}]] \
        M4   nfet {D d1n   G nb    S vss  B vss} [::wuchop::core::mos $cfg ota1.load [expr {$nl - $ldc}]] \
        M3C  nfet {D d1p   G cmc   S vss  B vss} [::wuchop::core::mos $cfg ota1.load $ldc] \
        M4C  nfet {D d1n   G cmc   S vss  B vss} [::wuchop::core::mos $cfg ota1.load $ldc] \
        MPNB pfet {D nb    G ibias S vdd  B vdd} [::wuchop::core::mos $cfg core.pnb] \
        MNB  nfet {D nb    G nb    S vss  B vss} [::wuchop::core::mos $cfg core.nb] \
        M5   nfet {D outp  G g2p   S vss  B vss} [::wuchop::core::mos $cfg core.n2] \
        M6   nfet {D outn  G g2n   S vss  B vss} [::wuchop::core::mos $cfg core.n2] \
        M7   pfet {D outp  G ibias S vdd  B vdd} [::wuchop::core::mos $cfg core.p2] \
        M8   pfet {D outn  G ibias S vdd  B vdd} [::wuchop::core::mos $cfg core.p2] \
        CM1  mim  {c0 g2p c1 rm1} [::wuchop::core::mim $cfg core.cm] \
        CM2  mim  {c0 g2n c1 rm2} [::wuchop::core::mim $cfg core.cm] \
    ]
    lappend d {*}[::wuchop::core::strip $cfg core.rm RM1 rm1 outp vss] {*}[::wuchop::core::strip $cfg core.rm RM2 rm2 outn vss]
    lappend d \
        MCT1 nfet {D csp   G nb    S vss  B vss} [::wuchop::core::mos $cfg core.ct] \
        MCT2 nfet {D csn   G nb    S vss  B vss} [::wuchop::core::mos $cfg core.ct] \
        MS1  nfet {D cx    G outp  S csp  B vss} [::wuchop::core::mos $cfg core.cs] \
        MS2  nfet {D cy    G vocm  S csp  B vss} [::wuchop::core::mos $cfg core.cs] \
        MS3  nfet {D cx    G outn  S csn  B vss} [::wuchop::core::mos $cfg core.cs] \
        MS4  nfet {D cy    G vocm  S csn  B vss} [::wuchop::core::mos $cfg core.cs] \
        MPX  pfet {D cx    G cx    S vdd  B vdd} [::wuchop::core::mos $cfg core.cp] \
        MPY  pfet {D cy    G cy    S vdd  B vdd} [::wuchop::core::mos $cfg core.cp] \
        MPZ  pfet {D cmc   G cy    S vdd  B vdd} [::wuchop::core::mos $cfg core.cp] \
        MNZ  nfet {D cmc   G cmc   S vss  B vss} [::wuchop::core::mos $cfg core.cz]
    return $d
}
