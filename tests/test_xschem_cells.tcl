# Generic cells: ::wuchop::xschem::cell_netlists draws a cell of kit devices of every kind of the
# kind table (MOS, res_xhigh_po, cap_mim_m3_1, pnp_05v5) and netlists it with xschem in batch,
# LVS form and simulation form; check_cell holds each netlist to the device list and refuses
# faults planted in copies. The simulation form runs in ngspice. Run folder:
# build/test-xschem-cells.

# The test cell: one device of each kind (and a pfet_lvt with a multiplier). The resistor's top
# has its own pin rt, so its current is the current of the pnp (a diode, emitter at e).
set ::xc_pins {vdd iopin vss iopin in ipin out opin top iopin rt iopin}
set ::xc_devs {
    MN  nfet     {D out G in S vss B vss}  {W 2 L 0.5 nf 2 mult 1}
    MP  pfet_lvt {D out G in S vdd B vdd}  {W 4 L 0.35 nf 1 mult 2}
    R1  res      {P rt M e B vss}          {W 0.69 L 34.42}
    C1  mim      {c0 top c1 vss}           {W 10 L 10 MF 2}
    Q1  pnp      {C vss B vss E e}         {model pnp_05v5_W3p40L3p40 m 8}
}

# xc_netlists -- the dict sch lvs sim of the test cell, netlisted once into the run folder.
proc xc_netlists {} {
    if {![info exists ::xc_n]} {
        set ::xc_n [::wuchop::xschem::cell_netlists tcell "tcell: one device of each kind (test)" \
            $::xc_pins $::xc_devs sky130A [::wuchop::util::run_dir test-xschem-cells]]
    }
    return $::xc_n
}

# xc_line NETLIST DEV -- the netlist line of device DEV (continuations joined).
proc xc_line {netlist dev} {
    set t [::wuchop::util::read_file $netlist]
    regsub -all {\n\+} $t " " t
    foreach l [split $t \n] { if {[string match "X$dev *" $l]} { return $l } }
    return ""
}

# xc_plant NAME RE SUB -- a copy of the LVS netlist with RE replaced by SUB (once; the copy must
# differ), as build/test-xschem-cells/copy-NAME.spice.
proc xc_plant {name re sub} {
    set t [::wuchop::util::read_file [dict get [xc_netlists] lvs]]
    expect {[regsub -line $re $t $sub t] == 1} "fault $name planted"
    return [::wuchop::util::write_atomic [file join [::wuchop::util::run_dir test-xschem-cells] copy-$name.spice] $t]
}

# xc_check NETLIST -- check_cell of the test cell on NETLIST.
proc xc_check {netlist} {
    return [::wuchop::xschem::check_cell $netlist tcell $::xc_pins $::xc_devs sky130A]
}

test xschem-cells-pin-order-read-from-kit-symbols {
    foreach {k want} {nfet {D G S B} pfet {D G S B} nfet_lvt {D G S B} pfet_lvt {D G S B}
                      res {M P B} mim {c0 c1} pnp {C B E}} {
        set got [::wuchop::xschem::pin_order sky130A $k]
        expect {$got eq $want} "$k: pins in xschem's (= the kit subckt's) order $want, got '$got'"
    }
    set s [::wuchop::xschem::symbol sky130A pnp]
    expect {[dict get $s pins emitter] eq {20 -30} && [dict get $s pins base] eq {-20 0}} \
        "pnp pin offsets read from the .sym: [dict get $s pins]"
    expect {"@MF" in [dict get [::wuchop::xschem::symbol sky130A mim] lvs_format]} "mim lvs_format uses @MF"
    expect_error {::wuchop::xschem::kind npn} "device kind 'npn': expected one of nfet, pfet, *"
}

test xschem-cells-netlists-every-kind-both-forms {
    set n [xc_netlists]
    set lvs [dict get $n lvs]; set sim [dict get $n sim]
    expect {[file exists [dict get $n sch]]} "tcell.sch written"
    expect {[string match "*\n*.PININFO vdd:B vss:B in:I out:O top:B rt:B*" [::wuchop::util::read_file $lvs]]} \
        "LVS form has *.PININFO with the pins in order"
    foreach f [list $lvs $sim] {
        lassign [::wuchop::xschem::subckt_of $f tcell] pins devs
        expect {$pins eq "vdd vss in out top rt"} "[file tail [file dirname $f]]: pins in order ($pins)"
        expect {[lsort [dict keys $devs]] eq {C1 MN MP Q1 R1}} "[file tail [file dirname $f]]: the five devices ([dict keys $devs])"
    }
    # one line each, as netgen (LVS) and ngspice (sim) read them
    foreach {f dev pat} [list \
        $lvs MN "XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 m=1" \
        $lvs MP "XMP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 m=2" \
        $lvs R1 "XR1 e rt vss sky130_fd_pr__res_xhigh_po W=0.69 L=34.42 mult=1 m=1" \
        $lvs C1 "XC1 top vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=2" \
        $lvs Q1 "XQ1 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8" \
        $sim MP "XMP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=* mult=2 m=2" \
        $sim R1 "XR1 e rt vss sky130_fd_pr__res_xhigh_po W=0.69 L=34.42 mult=1 m=1" \
        $sim C1 "XC1 top vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=2 mult=2" \
        $sim Q1 "XQ1 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8"] {
        set l [xc_line $f $dev]
        expect {[string match $pat $l]} "[file tail [file dirname $f]] $dev: '$l', expected '$pat'"
    }
    expect {[xc_check $lvs] && [xc_check $sim]} "check_cell accepts both forms"
}

test xschem-cells-sim-form-runs-in-ngspice {
    set n [xc_netlists]
    set dir [file join [::wuchop::util::run_dir test-xschem-cells] ngspice]
    set models [::wuchop::kit::model_file sky130A [::wuchop::util::run_dir test-xschem-cells/models] tt]
    ::wuchop::sim::prepare sky130A $dir [join [list "* tcell: the simulation form in a tiny deck" \
        ".include $models" ".include [dict get $n sim]" "Xt vdd 0 in out top rt tcell" \
        "Vdd vdd 0 1.8" "Vin in 0 0.9" "Vrt rt 0 1.8" "Vtop top 0 0 AC 1" \
        ".control" "set num_threads=1" "op" "let ve = v(xt.e)" "let ir = i(vrt)" "echo @ve \$&ve" \
        "echo @ir \$&ir" "ac lin 1 1e6 1e6" "let ic = mag(i(vtop))" "echo @ic \$&ic" ".endc" ".end"] \n]
    ::wuchop::util::exec_tool $dir [file join $dir ngspice.log] ngspice -b run.sp
    set log [::wuchop::util::read_file [file join $dir ngspice.log]]
    foreach k {ve ir ic} { set $k [expr {[regexp -line "^@$k (\\S+)" $log -> v] ? $v : "none"}] }
    expect {[string is double -strict $ve] && [string is double -strict $ir] && [string is double -strict $ic]} \
        "ngspice ran the deck: ve=$ve ir=$ir ic=$ic (see $dir/ngspice.log)"
    # eight pnp units share ~10 uA: Vbe ~0.69 V (one unit at 10 uA would be ~0.74 V)
    expect {$ve > 0.64 && $ve < 0.72} "pnp m=8 emitter at $ve V, expected 0.64..0.72 V"
    # res W=0.69 L=34.42: ~2 kohm/sq x 50 sq = ~100 kohm (with heads and width bias ~108 kohm)
    set r [expr {(1.8 - $ve) / -$ir}]
    expect {$r > 90e3 && $r < 130e3} "xhigh_po R = [format %.4g $r] ohm, expected 90..130 kohm"
    # mim 10x10 um, MF=2: 2 x ~206 fF
    set c [expr {$ic / (2 * acos(-1) * 1e6)}]
    expect {$c > 380e-15 && $c < 450e-15} "mim C = [format %.4g $c] F, expected 2 x ~206 fF"
}

test xschem-cells-check-refuses-planted-faults {
    set lvs [dict get [xc_netlists] lvs]
    set bad [xc_plant unchanged {^(XR1 .* L=)34\.42} {\134.42}]
    expect {[xc_check $bad]} "an unchanged copy passes"
    foreach {name re sub pat other} {
        res-l      {^(XR1 .* L=)34\.42}         {\130}              "*R1: L=30, expected 34.42*"          {Q1 C1 MN MP}
        pnp-m      {^(XQ1 .*) m=8$}              {\1 m=4}            "*Q1: m=4, expected 8*"               {R1 C1 MN MP}
        mim-nets   {^XC1 top vss }               {XC1 vss top }      "*C1: nets vss top, expected top vss (pins c0 c1)*" {R1 Q1 MN MP}
        lost-pin   {^(\.subckt tcell .*) rt$}    {\1}                "*pins are 'vdd vss in out top', expected 'vdd vss in out top rt'*" {R1 Q1 C1 MN MP}
        extra-dev  {^(XMN .*)$}                  "\\1\nXX9 out in vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1" \
                                                 "*device X9 (sky130_fd_pr__nfet_01v8) is not in the device list of tcell*" {R1 Q1 C1 MN MP}
        mos-lvt    {sky130_fd_pr__pfet_01v8_lvt} {sky130_fd_pr__pfet_01v8} \
                                                 "*MP: model sky130_fd_pr__pfet_01v8, expected sky130_fd_pr__pfet_01v8_lvt*" {R1 Q1 C1 MN}
        mos-mult   {^(XMP .*) m=2$}              {\1 m=1}            "*MP: m=1, expected 2*"               {R1 Q1 C1 MN}
    } {
        set err [expect_error [list xc_check [xc_plant $name $re $sub]] $pat]
        expect {[string match "*copy-$name.spice:*" $err]} "$name: the error names the netlist: $err"
        foreach d $other {
            expect {![string match "*$d\[: \]*" $err]} "$name: only the planted fault is reported, not $d: $err"
        }
    }
}

# The 1e-6 relative limit, on each side: a resistor L just inside passes, just past it fails.
test xschem-cells-check-limit-edges {
    foreach {side f} {plus 1 minus -1} {
        set in  [format %.12g [expr {34.42 * (1 + $f * 0.9e-6)}]]
        set out [format %.12g [expr {34.42 * (1 + $f * 1.1e-6)}]]
        expect {[xc_check [xc_plant edge-in-$side {^(XR1 .* L=)34\.42} "\\1$in"]]} "L=$in (0.9e-6 $side) passes"
        expect_error [list xc_check [xc_plant edge-out-$side {^(XR1 .* L=)34\.42} "\\1$out"]] "*R1: L=$out, expected 34.42*"
    }
}

test xschem-cells-bad-device-list-is-refused {
    set dir [::wuchop::util::run_dir test-xschem-cells]
    expect_error {::wuchop::xschem::cell_sch t "" $::xc_pins {R1 res {P a M b B c} {W 1}}} \
        "cell t: device R1 (res): no L: expected props W L mult"
    expect_error {::wuchop::xschem::cell_sch t "" $::xc_pins {R1 res {P a M b} {W 1 L 2}}} \
        "cell t: device R1 (res): nets '*': expected a dict of the pins P M B"
    expect_error {::wuchop::xschem::cell_sch t "" $::xc_pins {Q1 pnp {C a B b E c} {model pnp_bogus m 1}}} \
        "cell t: device Q1 (pnp): model 'pnp_bogus': expected one of pnp_05v5_W3p40L3p40 pnp_05v5_W0p68L0p68"
    expect_error {::wuchop::xschem::cell_sch t "" $::xc_pins {C1 mim {c0 a c1 b} {W 10 L 10 MF 1.5}}} \
        "cell t: device C1 (mim): MF=1.5: expected a whole number above 0"
    expect_error {::wuchop::xschem::cell_sch t "" $::xc_pins {C1 mim {c0 a c1 b} {W 10 L 10 m 2}}} \
        "cell t: device C1 (mim): prop 'm': expected only W L MF"
    expect_error {::wuchop::xschem::cell_sch t "" {a inout} {C1 mim {c0 a c1 b} {W 10 L 10}}} \
        "cell t: pin 'a inout': expected a plain net name and ipin, opin or iopin"
    expect_error {::wuchop::xschem::check_cell [file join $dir no-such.spice] tcell $::xc_pins $::xc_devs} \
        "*no-such.spice: file not found*"
}
