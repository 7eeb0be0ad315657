# wuchop::core -- the benches' side of the two-stage Miller core and its PTAT bias (cells core and
# ptat: what each is made of lives in cells/core/cell.tcl and cells/ptat/cell.tcl): the device-list
# helpers both cells use (mos, mim, strip), their schematics (written by the generic cell writer,
# ::wuchop::xschem::cell_netlists) and the benches `wuchop sim` and the sizer's closing loop run
# on them (lib/wuchop/corebench.tcl), with the facts those benches need (the PTAT's loop break and
# start-up kick, the devices after the demodulating chopper).
namespace eval ::wuchop::core {
    # The pnp of the PTAT (a fixed-size kit device; m sets the ratio).
    variable pnp pnp_05v5_W3p40L3p40
    # The temperatures at which the tt run measures gm1 again (gm1 over -40..85 C, the bias).
    variable drift_temps {-40 85}
    # The PTAT's loop-break point (the benches' Middlebrook injection, lib/wuchop/corebench.tcl):
    # a net every path of its loop passes, and the device pins that drive it (they move to the
    # break's other side in the bench's copy only).
    variable ptat_break {net vg drivers {MN3 D MP4 D}}
    # The PTAT's start-up kick and the branch it is held against: the start-up has fired once and
    # is off when, at the operating point, the kick carries under `frac` of a branch's current (the
    # power-up row counts a start-up still firing as never settled).
    variable ptat_kick {kick MS1 branch MP1 frac 0.01}
    # The devices after the demodulating chopper (it sits at d1/g2 in the CCIA): their noise is not
    # modulated and reaches the output at 10 Hz as with the choppers static; the rest of the core
    # sits before it and is folded (the chopped noise, lib/wuchop/noise.tcl). Lower-case
    # glob patterns of the device names in ngspice's noise vectors: the second stage (M5-M8), Rm
    # (its heads and its body's noise element; Cm has none), and the whole bias reference (its
    # noise enters both stages as common mode: read at 10 Hz, where its 1/f is largest).
    variable noise_post {core {xm5 xm6 xm7 xm8 xrm*} ptat {*}}
}

# um CFG KEY -- a length of the design in microns, as the netlists want it.
proc ::wuchop::core::um {cfg key} { return [format %.4f [expr {[dict get $cfg $key] * 1e6}]] }

# mos CFG ROLE ?NF? -- the props of a MOS of ROLE: W (total, um) L nf mult; NF fingers of the
# role's finger (default the role's nf).
proc ::wuchop::core::mos {cfg role {nf ""}} {
    if {$nf eq ""} { set nf [dict get $cfg $role.nf] }
    set w [format %.4f [expr {[dict get $cfg $role.w] * 1e6 * $nf}]]
    return [dict create W $w L [um $cfg $role.l] nf $nf mult 1]
}

# devices CELL CFG -- the device list of CELL (core or ptat): {name kind nets props ...}, nets a
# dict pin -> net (MOS: D G S B; res: P M B; mim: c0 c1; pnp: C B E).
proc ::wuchop::core::devices {cell cfg} {
    if {$cell ni {core ptat}} { ::wuchop::util::die "no cell '$cell'; expected core or ptat" CORE }
    return [::wuchop::cells::devices $cell $cfg]
}


# mim CFG ROLE -- the props of a MiM of ROLE: W L (the unit's side) and MF (units).
proc ::wuchop::core::mim {cfg role} {
    set a [um $cfg $role.w]
    return [dict create W $a L $a MF [dict get $cfg $role.n]]
}

# strip CFG ROLE NAME FROM TO SUB ?KIND? -- the kit resistor segments (device kind KIND: res,
# res_xhigh_po; res_hp, res_high_po) of ROLE in series from net FROM to net TO (substrate SUB):
# NAME, or NAME_1 .. NAME_n with nets FROM_1 .. between them.
proc ::wuchop::core::strip {cfg role name from to sub {kind res}} {
    set n [dict get $cfg $role.n]
    set p [dict create W [um $cfg $role.w] L [um $cfg $role.l] mult 1]
    if {$n == 1} { return [list $name $kind [dict create P $from M $to B $sub] $p] }
    set out {}
    set a $from
    for {set i 1} {$i <= $n} {incr i} {
        set b [expr {$i == $n ? $to : "${from}_$i"}]
        lappend out ${name}_$i $kind [dict create P $a M $b B $sub] $p
        set a $b
    }
    return $out
}

# ---------------------------------------------------------------------------- netlists

# netlists CFG DIR -- both cells written as xschem schematics from CFG and netlisted into DIR
# (DIR/core.sch, DIR/lvs/core.spice, DIR/sim/core.spice; the same for ptat), each LVS netlist
# checked against its device list. Returns dict cell -> {sch lvs sim}.
proc ::wuchop::core::netlists {cfg dir} {
    set out [dict create]
    foreach cell {core ptat} {
        set title [::wuchop::cell::${cell}::title $cfg]
        dict set out $cell [::wuchop::xschem::cell_netlists $cell $title [::wuchop::cells::pins $cell] \
            [devices $cell $cfg] [dict get $cfg pdk] $dir]
    }
    return $out
}

# ---------------------------------------------------------------------------- benches

# conditions -- the core table's conditions (supply, load, corners).
proc ::wuchop::core::conditions {} {
    return [dict get [::wuchop::spec::named core] conditions]
}

# runs -- every run of the core table: its corner pairs, then mc when it declares one.
proc ::wuchop::core::runs {} {
    set c [conditions]
    return [concat [dict keys [dict get $c corners]] [expr {[dict exists $c mc] ? "mc" : ""}]]
}

# params CFG NETS RUN MODELS -- the bench parameters of run RUN (a corner of spec/core.tcl) for
# ::wuchop::corebench::deck: the corner's section and temperature, the sized capacitors (their
# values at tt, sized.cin and sized.cfb), the chip's load, and the drift temperatures at tt.
proc ::wuchop::core::params {cfg nets run models} {
    variable drift_temps; variable ptat_break; variable ptat_kick; variable noise_post
    set c [conditions]
    set rc [::wuchop::spec::run_conditions $c $run]
    if {![dict size $rc]} { ::wuchop::util::die "core: unknown run '$run'; expected a corner of spec/core.tcl ([dict keys [dict get $c corners]])" CORE }
    set mc [expr {[dict exists $rc runs] ? [dict create runs [dict get $rc runs] seed [dict get $rc seed]] : {}}]
    return [dict create {*}$mc models $models section [dict get $rc section] temp [dict get $rc temp] \
        core [dict get $nets core sim] ptat [dict get $nets ptat sim] \
        supply [dict get $c supply] vcm [dict get $cfg vcm] vocm [dict get $cfg vocm] \
        cin [dict get $cfg sized.cin] cfb [dict get $cfg sized.cfb] cl [dict get $c load] fchop [dict get $cfg fchop] \
        drift_temps [expr {$run eq "tt" ? $drift_temps : {}}] bw_est [dict get $cfg target.bw] \
        powerup [::wuchop::util::dget $c powerup {}] \
        devices [dict create core [::wuchop::corebench::devices [dict get $nets core sim] core] \
            ptat [::wuchop::corebench::devices [dict get $nets ptat sim] ptat]] gm1_dev XM1 gm2_dev XM5 \
        bias_break $ptat_break bias_kick $ptat_kick noise_post $noise_post]
}

# run CFG JOBDIR RUNS NJOBS ?SUB? ?OVER? -- the core benches of RUNS (corners of spec/core.tcl):
# netlists into JOBDIR/SUB/sch; for each run its corner pair's model file (JOBDIR/models,
# ::wuchop::kit::model_file) and, for each TC reading the run declares (tc), one ngspice process in
# JOBDIR/SUB/sim/core-RUN.READING on temperature-true copies of the netlists there
# (::wuchop::kit::temperature_true); results written to JOBDIR/SUB/results/core/RUN.tcl (SUB "" for
# the flow's own folders): the first reading's result with every reading's in `readings`; beside
# each, its power-up deck (core-RUN.READING.pu, ::wuchop::corebench::powerup_deck) held to that
# run's .op. OVER (a dict of bench parameters, e.g. cl, powerup, bias_break; or netlists: cell ->
# a netlist to simulate instead of the design's) overrides the table's conditions: planted faults
# only. Returns dict run -> result.
proc ::wuchop::core::run {cfg jobdir runs njobs {sub ""} {over {}}} {
    set base [expr {$sub eq "" ? $jobdir : [file join $jobdir $sub]}]
    set kit [dict get $cfg pdk]
    set nets [netlists $cfg [file join $base sch]]
    # planted: other cells' netlists (cell -> simulation netlist), e.g. an earlier design's
    if {[dict exists $over netlists]} {
        dict for {cell path} [dict get $over netlists] { dict set nets $cell sim $path }
        set over [dict remove $over netlists]
        set planted_nets 1
    }
    set used [::wuchop::kit::used_resistors [list [dict get $nets core sim] [dict get $nets ptat sim]]]
    set mdir [file join $jobdir models]
    set pool [dict create]; set ps [dict create]; set plan [dict create]
    foreach r $runs {
        set rc [::wuchop::spec::run_conditions [conditions] $r]
        if {![dict size $rc]} { ::wuchop::util::die "core: unknown run '$r'; expected a corner of spec/core.tcl ([dict keys [dict get [conditions] corners]])" CORE }
        set mf [::wuchop::kit::run_models $kit $mdir $rc]
        set rds [::wuchop::util::dget $rc tc {}]
        if {[llength $used] && ![llength $rds]} {
            ::wuchop::util::die "core: run $r of spec/core.tcl declares no TC reading (tc); the core's kit resistors ([join $used {, }]) need one: ngspice drops their TC (lib/wuchop/kit.tcl)" CORE
        }
        foreach rd $rds {
            set name $r.$rd
            set dir [file join $base sim core-$name]
            ::wuchop::util::fresh_dir $dir
            set tn [dict create]; set ne [dict create]
            foreach cell {core ptat} {
                dict set tn $cell [::wuchop::kit::temperature_true $mf [dict get $nets $cell sim] [file join $dir $cell.spice]]
                dict set ne $cell [::wuchop::kit::noise_elements [dict get $tn $cell]]
            }
            set p [dict merge [params $cfg $nets $r $mf] [dict create core [dict get $tn core] ptat [dict get $tn ptat] \
                truth [dict create kit $kit reading $rd resistors $used] noise_elements $ne] $over]
            ::wuchop::sim::spiceinit $kit $dir
            dict set pool $name $dir
            dict set ps $name $p
            dict lappend plan $r $rd
            # the MC: the second stage's offset over A1 (its own bench, sampled by mc_source)
            if {[dict exists $p runs]} {
                ::wuchop::util::write_atomic [file join $dir offset.cir] [::wuchop::corebench::offset_circuit $p]
                ::wuchop::util::write_atomic [file join $dir run.sp] [::wuchop::corebench::offset_control $p [file join $dir offset.cir]]
                continue
            }
            # the bench's copy of the ptat carries the bias loop's break (Middlebrook injection)
            ::wuchop::corebench::break_copy [dict get $tn ptat] ptat [dict get $p bias_break net] [dict get $p bias_break drivers]
            ::wuchop::util::write_atomic [file join $dir run.sp] [::wuchop::corebench::deck $p]
            # the power-up of the same netlists: its own process (none when P's powerup is empty:
            # the sizer's closing rounds, which cannot correct it)
            if {[dict size [dict get $p powerup]]} {
                set pdir [file join $base sim core-$name.pu]
                ::wuchop::util::fresh_dir $pdir
                ::wuchop::sim::spiceinit $kit $pdir
                ::wuchop::util::write_atomic [file join $pdir run.sp] [::wuchop::corebench::powerup_deck $p]
                dict set pool $name.pu $pdir
            }
        }
    }
    set done [::wuchop::sim::pool $pool $njobs]
    set out [dict create]; set errs {}
    dict for {r rds} $plan {
        set rc [::wuchop::spec::run_conditions [conditions] $r]
        set readings [dict create]; set first ""
        foreach rd $rds {
            set name $r.$rd
            lassign [dict get $done $name] rc_ secs
            set log [file join [dict get $pool $name] ngspice.log]
            if {$rc_} { lappend errs "core run $name: ngspice exited $rc_ (see $log)"; continue }
            if {[dict exists $ps $name runs]} {
                if {[catch {::wuchop::corebench::offset_parse $log [dict get $ps $name]} res]} { lappend errs $res; continue }
                dict set res seconds $secs
                dict set readings $rd $res
                if {$first eq ""} { set first $name }
                continue
            }
            if {[catch {::wuchop::corebench::parse $log [dict get $ps $name]} res]} { lappend errs $res; continue }
            # the bias current the PTAT delivers (the core's bias diode carries it)
            dict set res ibias_A [expr {abs([dict get $res op devices core XMB id])}]
            # the power-up, held to this run's .op
            if {[dict exists $pool $name.pu]} {
                lassign [dict get $done $name.pu] rcp secp
                set plog [file join [dict get $pool $name.pu] ngspice.log]
                if {$rcp} { lappend errs "core power-up $name: ngspice exited $rcp (see $plog)"; continue }
                if {[catch {::wuchop::corebench::powerup_parse [dict get $pool $name.pu] [dict get $ps $name] \
                        [expr {1e-6 * [dict get $res figures idd]}] [dict get $res ibias_A] \
                        [::wuchop::corebench::kick_share [dict get $ps $name] [dict get $res op devices]]} pu]} { lappend errs $pu; continue }
                dict set res figures powerup [dict get $pu powerup]
                dict set res second powerup fine [dict get $pu second]
                dict set res ctx powerup [dict get $pu ctx]
                set secs [expr {$secs + $secp}]
            }
            dict set res seconds $secs
            dict set readings $rd $res
            if {$first eq ""} { set first $name }
        }
        if {[dict size $readings] != [llength $rds]} continue
        set p [dict get $ps $first]
        set res [dict merge [lindex [dict values $readings] 0] [dict create run $r chip [dict get $cfg chip] \
            section [dict get $p section] res [::wuchop::util::dget $rc res ""] cap [::wuchop::util::dget $rc cap ""] tc $rds \
            models [dict get $p models] temp_C [dict get $p temp] supply_V [dict get $p supply] load_F [dict get $p cl] powerup [dict get $p powerup] \
            netlist [dict get $nets core sim] config $cfg]]
        dict set res readings [dict map {rd x} $readings {
            dict filter $x key figures samples second op drift ctx ibias_A log seconds
        }]
        if {[dict exists $p runs]} { dict set res mc_runs [dict get $p runs]; dict set res mc_seed [dict get $p seed] }
        if {[dict size $over]} { dict set res planted $over }
        if {[info exists planted_nets]} { dict set res planted netlists [dict map {c x} $nets {dict get $x sim}] }
        set path [::wuchop::sim::result_path $base core $r]
        ::wuchop::sim::write_result [file dirname $path] $r $res
        dict set out $r $res
    }
    if {[llength $errs]} { ::wuchop::util::die [join $errs \n] CORE }
    return $out
}
