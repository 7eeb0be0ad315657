# wuchop::design -- the sized design: what `wuchop size` writes (build/JOB/size/design.cfg) and
# every later step reads with the configuration (`sized`): every device's W, L, fingers, every
# resistor and capacitor, and the figures the sizer predicted (held by spec/core.tcl).
#
# The file is written in the configuration's syntax (`key value`, SI with a unit) and read with
# the same reader (kind design); its keys are made from the role table below, one place. A design
# records the fingerprint of the configuration it was sized from: a configuration changed since
# is a stale design (an error naming both files), never silently used.
namespace eval ::wuchop::design {
    # Roles: name -> {kind what}. Kinds and the keys they make:
    #   mos     NAME.w (finger width, m)  NAME.l (m)  NAME.nf (fingers)
    #   count   NAME (a whole number)
    #   res     NAME.w NAME.l (of one segment, m)  NAME.n (segments in series)
    #   mim     NAME.w (side of one square unit, m)  NAME.n (units)
    #   value   NAME (a quantity: unit and range in the role)
    variable roles {
        ibias        {value A 1e-8 2e-5 "bias current the PTAT reference sinks out of the core's ibias pin"}
        ota1.pair    {mos pfet "input pair M1, M2 (pfet_01v8; pair.nf fingers each, common centroid)"}
        ota1.pair.dummies {count 1 4 "dummy fingers at each end of the pair's row"}
        ota1.load    {mos nfet "first-stage load of each side (ota1: its mirror M3, M4; the core: fixed plus CMFB-driven parts)"}
        ota1.tail    {mos pfet "tail source MT (a mirror of the bias diode, same finger)"}
        ota1.bias    {mos pfet "bias diode MB that takes ibias"}
        core.ldc     {count 1 16 "fingers of each first-stage load driven by the CMFB (the rest sit on nb)"}
        core.nb      {mos nfet "nfet diode nb that biases the fixed loads and the CMFB tails (the loads' L)"}
        core.pnb     {mos pfet "pfet mirror of the bias diode that feeds nb"}
        core.n2      {mos nfet "second-stage common-source nfets M5, M6 (gm2)"}
        core.p2      {mos pfet "second-stage pfet sources M7, M8 (mirrors of the bias diode)"}
        core.cs      {mos nfet "CMFB sense nfets MS1..MS4 (differential-difference pair)"}
        core.ct      {mos nfet "CMFB tails MCT1, MCT2 (mirrors of nb)"}
        core.cp      {mos pfet "CMFB pfet diodes MPX, MPY and the mirror MPZ"}
        core.cz      {mos nfet "CMFB Z diode MNZ that drives the loads' CMFB parts"}
        core.cm      {mim "Miller capacitor of each side: n MiM units of side w"}
        core.rm      {res "nulling resistor of each side: n res_xhigh_po segments of w x l in series"}
        cap.in       {mim "input capacitor Cin of each side: n units of the array's unit"}
        cap.fb       {mim "feedback capacitor Cfb of each side: n units of the same unit"}
        ptat.r       {res "PTAT resistor R1 (VT ln N / I on res_high_po): n segments of w x l"}
        ptat.n       {count 2 48 "PTAT emitter ratio N (pnp_05v5_W3p40L3p40, m = N against m = 1)"}
        ptat.mp      {mos pfet "PTAT branch sources MP1, MP2 and the output-branch source MP5 (one finger each per unit current)"}
        ptat.mpu     {count 1 8 "PTAT branch sources: fingers of ptat.mp each (branch current = mpu units)"}
        ptat.amp     {mos nfet_lvt "PTAT amplifier pair MN3, MN4 (nfet_01v8_lvt)"}
        ptat.ml      {mos pfet "PTAT amplifier mirror load MP3, MP4"}
        ptat.mt      {mos nfet "PTAT half-branch nfet finger: the amplifier's tail MN5 (one), the output diode MN6 (two), the sink MN7 (2 x out)"}
        ptat.out     {count 1 32 "PTAT output: ibias = out x the branch current (MN7 has 2 x out fingers of ptat.mt)"}
        ptat.cc      {mim "PTAT compensation MiM at vg (to vdd): the loop's dominant pole"}
        ptat.su      {mos pfet "PTAT start-up: MSU lifts vs while x is low"}
        ptat.sd      {mos nfet "PTAT start-up: MSD, the diode on vs that ratios the kick and the hold"}
        ptat.sk      {mos nfet "PTAT start-up: the kick MS1 that pulls vg down (a ratioed current)"}
        ptat.sx      {mos pfet "PTAT start-up: MSX, a 2x copy of the branch current that lifts x"}
        ptat.sh      {mos nfet "PTAT start-up: MXD, which holds x low while vs is high"}
        ptat.sr      {mos nfet "PTAT start-up: MS3 (gate vn), which pulls vs to 0 once the output branch runs"}
        ptat.cx      {mim "PTAT start-up: CX on x (to vss), which holds x low during any supply ramp"}
    }
    # The sizer's predictions the core's spec table holds figures against (spec/core.tcl names
    # them as @sized.KEY), and the values it fed the ripple model at tt (ripple.KEY, read back by
    # `wuchop ripple -run JOB`: ::wuchop::ripple::design_keys): name -> {unit min max what}.
    variable figures {
        sized.gm1        {S 1e-9 1e-2 "gm1 the noise target needs (one input device)"}
        sized.gm1_max    {S 1e-9 1e-2 "highest gm1 the bias may give (budget, CMFB loop): 1.25 x the sized value"}
        sized.gm2        {S 1e-10 1e-2 "gm2 both loops' phase margins need at the worst corner"}
        sized.loop_gain  {dB 0 200 "least differential loop gain the gain error budget allows"}
        sized.noise      {V/rtHz 1e-9 1e-5 "static input noise at fchop the design must stay under (the target)"}
        sized.idd        {A 1e-8 1e-3 "supply current budget of core and bias (the chip's supply_current row)"}
        sized.bw         {Hz 1 1e6 "least closed-loop bandwidth (the chip's bandwidth row)"}
        sized.ota1_idd_min {A 1e-8 1e-3 "ota1's supply current (ibias into the bias diode plus the tail) at its bench, less 10 % (the mirrors' CLM)"}
        sized.ota1_idd_max {A 1e-8 1e-3 "the same, plus 10 %"}
        sized.cin        {F 1e-15 1e-9 "Cin of each side at tt (cap.in units of the unit square): the benches' ideal Cin"}
        sized.cfb        {F 1e-16 1e-9 "Cfb of each side at tt: the benches' ideal Cfb"}
        ripple.gm1       {S 1e-9 1e-2 "ripple model: gm1 of one input device at tt (the table at the sized current)"}
        ripple.gm2       {S 1e-10 1e-2 "ripple model: gm2 of one second-stage device at tt"}
        ripple.cm        {F 1e-15 1e-9 "ripple model: Cm of each side (core.cm's MiM units at tt)"}
        ripple.rm        {ohm 1 1e10 "ripple model: Rm of each side (core.rm's strip at tt)"}
        ripple.cp        {F 0 1e-9 "ripple model: Cp, the input pair's Cgg at tt"}
        ripple.cl        {F 0 1e-6 "ripple model: CL at each output (the chip's table's load)"}
        ripple.ro1       {ohm 1e3 1e15 "ripple model: Ro1 = 1/(gds1 + gds3) at tt"}
        ripple.ro2       {ohm 1e3 1e15 "ripple model: Ro2 = 1/gds2 at tt"}
    }
}

# schema -- the design's key dict (kind design for ::wuchop::config::load), made from `roles`
# and `figures`, plus chip, config (the configuration's path) and config_sha.
proc ::wuchop::design::schema {} {
    variable roles; variable figures
    variable _schema
    if {[info exists _schema]} { return $_schema }
    set g grid
    set k [dict create \
        chip       {word {^[a-z][a-z0-9-]*$} "chip name of the configuration it was sized from"} \
        config     {word {^\S+$} "the configuration file it was sized from"} \
        config_sha {word {^[0-9a-f]{64}$} "sha256 of that configuration's text: a changed configuration makes the design stale"}]
    dict for {name r} [concat $roles [::wuchop::cells::roles]] {
        set what [lindex $r end]
        switch -- [lindex $r 0] {
            mos {
                dict set k $name.w  [list quantity m 0.42e-6 20e-6 $g "$what: width of one finger"]
                dict set k $name.l  [list quantity m 0.15e-6 50e-6 $g "$what: length"]
                dict set k $name.nf [list integer 1 256 "$what: fingers"]
            }
            count { lassign $r - lo hi; dict set k $name [list integer $lo $hi $what] }
            res {
                dict set k $name.w [list quantity m 0.35e-6 5.73e-6 $g "$what: width"]
                dict set k $name.l [list quantity m 0.5e-6 500e-6 $g "$what: length of one segment"]
                dict set k $name.n [list integer 1 64 "$what: segments in series"]
            }
            mim {
                dict set k $name.w [list quantity m 2e-6 50e-6 $g "$what: side of one square unit"]
                dict set k $name.n [list integer 1 1024 "$what: units"]
            }
            value { lassign $r - u lo hi; dict set k $name [list quantity $u $lo $hi $what] }
        }
    }
    dict for {name f} $figures {
        lassign $f u lo hi what
        dict set k $name [list quantity $u $lo $hi $what]
    }
    set _schema $k
    return $k
}

# path JOBDIR -- where a flow's sized design lives.
proc ::wuchop::design::path {jobdir} { return [file join $jobdir size design.cfg] }

# sha TEXT -- sha256 of TEXT (hex).
proc ::wuchop::design::sha {text} {
    package require sha256
    return [::sha2::sha256 -hex -- $text]
}

# text CFGPATH CFG D NOTES -- the design file: a header (where it came from, NOTES), then every
# key of the schema in order with its value written with a unit (::wuchop::schema::fmt).
proc ::wuchop::design::text {cfgpath cfg d notes} {
    set t "# sized design of [dict get $cfg chip], written by `wuchop size` from $cfgpath.\n"
    append t "# Do not edit: change the configuration's targets and size again. The report is size/report.txt.\n"
    foreach n $notes { append t "# $n\n" }
    dict set d chip [dict get $cfg chip]
    dict set d config [file normalize $cfgpath]
    dict set d config_sha [sha [::wuchop::util::read_file $cfgpath]]
    set missing {}
    dict for {k r} [schema] {
        if {![dict exists $d $k]} { lappend missing $k; continue }
        set v [dict get $d $k]
        if {[lindex $r 0] eq "quantity"} { set v [value_text $v [lindex $r 1] [lindex $r 5]] }
        append t [format "%-20s %s\n" $k $v]
    }
    if {[llength $missing]} { ::wuchop::util::die "design of [dict get $cfg chip]: no value for [join $missing {, }] (the sizer must set every key)" SIZE }
    return $t
}

# value_text V UNIT GRID -- V written with a unit and enough digits to read back exactly (a
# drawn length on the 5 nm grid in um).
proc ::wuchop::design::value_text {v u g} {
    if {$u eq "m"} {
        return "[format %.4f [expr {round($v / 5e-9) * 5e-3}]]um"
    }
    if {$u in {dB deg}} { return "[format %.6g $v]$u" }
    return [::wuchop::schema::fmt [format %.6g $v] $u]
}

# write JOBDIR CFGPATH CFG D NOTES -- write the design atomically; returns its path.
proc ::wuchop::design::write {jobdir cfgpath cfg d {notes {}}} {
    return [::wuchop::util::write_atomic [path $jobdir] [text $cfgpath $cfg $d $notes]]
}

# load JOBDIR CFGPATH -- the checked design of this flow: every key of the schema, made from
# the configuration CFGPATH as it is now (else: stale), or an error naming what to run.
proc ::wuchop::design::load {jobdir cfgpath} {
    set p [path $jobdir]
    if {![file exists $p]} {
        ::wuchop::util::die "no sized design $p: run `wuchop size -config $cfgpath -run [file tail $jobdir]` (make size) first" DESIGN
    }
    set d [::wuchop::config::read_design $p]
    set now [sha [::wuchop::util::read_file $cfgpath]]
    if {[dict get $d config_sha] ne $now} {
        ::wuchop::util::die "$p: stale sized design: it was sized from [dict get $d config] as it was\
            (sha [string range [dict get $d config_sha] 0 11]), and $cfgpath is now [string range $now 0 11];\
            expected `wuchop size` (make size) again" DESIGN
    }
    return $d
}

# sized OPTS -- the configuration of OPTS (-config) merged with its flow's sized design
# (build/JOB/size/design.cfg): what every step after `size` works on.
proc ::wuchop::design::sized {opts} {
    set cfgpath [dict get $opts -config]
    set cfg [::wuchop::config::load $cfgpath]
    set jobdir [file dirname [::wuchop::cli::job $opts $cfg size]]
    set d [load $jobdir $cfgpath]
    foreach k {chip config config_sha} { dict unset d $k }
    return [dict merge $cfg $d]
}

# derive SRC DST CHANGES -- a copy of design file SRC at DST with the keys of dict CHANGES given
# new values (text as written, e.g. 2um): planted faults only. The header says so.
proc ::wuchop::design::derive {src dst changes} {
    set out [::wuchop::config::rewrite $src $dst $changes 20]
    set out [linsert $out 2 "# planted fault: [join [lmap {k v} $changes {string cat $k = $v}] {, }] (derived by a test)"]
    return [::wuchop::util::write_atomic $dst [join $out \n]]
}

# seed SRCJOB DSTJOB -- copy a sized design into another run folder (a test's own job reusing a
# design sized once); returns the copy's path.
proc ::wuchop::design::seed {srcjob dstjob} {
    set src [path [::wuchop::util::run_dir $srcjob]]
    set dst [path [::wuchop::util::run_dir $dstjob]]
    if {![file exists $src]} { ::wuchop::util::die "no sized design in $src to seed $dstjob from" DESIGN }
    file mkdir [file dirname $dst]
    ::wuchop::util::write_atomic $dst [::wuchop::util::read_file $src]
    return $dst
}
