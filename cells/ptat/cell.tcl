# ptat -- the bias of the CCIA: a delta-VBE (PTAT) reference forced by an lvt-nfet amplifier, its
# output current sunk out of the core's ibias pin (the core's pfet diode MB); R1 in res_high_po; a
# start-up that fires once. Sized by `wuchop size`; held by spec/core.tcl (gm1 over temperature,
# its loop's phase margin, the power-up), simulated with the core (lib/wuchop/corebench.tcl).
namespace eval ::wuchop::cell::ptat {
    variable pins {vdd iopin vss iopin ibias iopin}
    variable roles {}
}

# title CFG -- the schematic's title.
proc ::wuchop::cell::ptat::title {cfg} { return "ptat: PTAT bias of [dict get $cfg chip] (written by wuchop)" }

# devices CFG -- the PTAT reference's devices. The loop: MP1/MP2 (gate vg) feed Q1 at va
# and R1 + Q2 (x N) at vb; an lvt-nfet amplifier (MN3/MN4, mirror load MP3/MP4, tail MN5 at half a
# branch, mirrored from vn) drives vg so that va = vb, I R1 = VT ln N; MP5 -> the diode MN6 -> MN7
# (2 out fingers: out x the branch) sinks ibias; CC at vg (to vdd) is the loop's dominant pole.
# The start-up fires once: at power-up CX holds x low, MSU lifts vs (MSD a diode that ratios it),
# MS1 pulls vg down by a ratioed current, MXD holds x low; a 2x copy of the branch (MSX, gate vg)
# lifts x as the current comes, MS3 (gate vn) pulls vs to 0: MSU, MS1, MXD all at VGS 0 at the
# operating point, and only MXD (gated by vs) could pull x down again.
proc ::wuchop::cell::ptat::devices {cfg} {
    set pnp $::wuchop::core::pnp
    set mpu [dict get $cfg ptat.mpu]
    set out [dict get $cfg ptat.out]
    set d [list \
        MP1  pfet     {D va  G vg  S vdd B vdd} [::wuchop::core::mos $cfg ptat.mp $mpu] \
        MP2  pfet     {D vb  G vg  S vdd B vdd} [::wuchop::core::mos $cfg ptat.mp $mpu] \
        Q1   pnp      {C vss B vss E va}  [dict create model $pnp m 1] \
        Q2   pnp      {C vss B vss E ve2} [dict create model $pnp m [dict get $cfg ptat.n]] \
    ]
    lappend d {*}[::wuchop::core::strip $cfg ptat.r R1 vb ve2 vss res_hp]
    lappend d \
        MN3  nfet_lvt {D vg  G va  S vt  B vss} [::wuchop::core::mos $cfg ptat.amp] \
        MN4  nfet_lvt {D vd  G vb  S vt  B vss} [::wuchop::core::mos $cfg ptat.amp] \
        MN5  nfet     {D vt  G vn  S vss B vss} [::wuchop::core::mos $cfg ptat.mt $mpu] \
        MP3  pfet     {D vd  G vd  S vdd B vdd} [::wuchop::core::mos $cfg ptat.ml] \
        MP4  pfet     {D vg  G vd  S vdd B vdd} [::wuchop::core::mos $cfg ptat.ml] \
        CC   mim      {c0 vg c1 vdd} [::wuchop::core::mim $cfg ptat.cc] \
        MP5  pfet     {D vn  G vg  S vdd B vdd} [::wuchop::core::mos $cfg ptat.mp $mpu] \
        MN6  nfet     {D vn  G vn  S vss B vss} [::wuchop::core::mos $cfg ptat.mt [expr {2 * $mpu}]] \
        MN7  nfet     {D ibias G vn S vss B vss} [::wuchop::core::mos $cfg ptat.mt [expr {2 * $mpu * $out}]] \
        MSU  pfet     {D vs  G x   S vdd B vdd} [::wuchop::core::mos $cfg ptat.su] \
        MSD  nfet     {D vs  G vs  S vss B vss} [::wuchop::core::mos $cfg ptat.sd] \
        MS1  nfet     {D vg  G vs  S vss B vss} [::wuchop::core::mos $cfg ptat.sk] \
        MSX  pfet     {D x   G vg  S vdd B vdd} [::wuchop::core::mos $cfg ptat.sx] \
        MXD  nfet     {D x   G vs  S vss B vss} [::wuchop::core::mos $cfg ptat.sh] \
        MS3  nfet     {D vs  G vn  S vss B vss} [::wuchop::core::mos $cfg ptat.sr] \
        CX   mim      {c0 x c1 vss} [::wuchop::core::mim $cfg ptat.cx]
    return $d
}
