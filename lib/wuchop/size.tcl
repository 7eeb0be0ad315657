# wuchop::size -- the sizer (`wuchop size`): from the configuration's targets and the gm/ID
# tables to every device of the two-stage Miller core, its bias and its capacitors, written as
# the sized design (lib/wuchop/design.tcl) with a report of the hand-analysis chain.
#
# The chain (every step printed in the report, build/JOB/size/report.txt):
#  1. Noise -> gm1 and the first stage. The chopped input noise of the core at 10 Hz
#     (lib/wuchop/noise.tcl): the devices before the demodulating chopper (d1/g2) folded, those
#     after it read at 10 Hz,
#       Sv = NG^2 * 2 [Sv1 + (gm3/gm1)^2 Sv3]_fold + S_post,   S_fold = white + 0.8525 flicker(fchop)
#     (FD pair and loads, both sides; S_post the second stage's 10 Hz noise over A1, step 5), with
#     NG = (Cin + Cfb + Cp)/Cin the noise gain, must stay under target.noise. At a fixed gm/ID and L,
#     a device's gate-referred density scales as 1/ID (white ~ 1/gm, flicker ~ 1/(WL)), so
#       ID1 = 2 NG^2 [s1 i1 + (gmid3/gmid1)^2 s3 i3] / (target^2 - S_post)
#     where s and i are one finger's density and current from the table: closed form. The pair's L
#     is the shortest of the table's lengths whose 1/f corner lies below fchop/2 (chopping then
#     sees white noise) and whose static 10 Hz noise meets the chip's static row if it has one
#     (spec/ota1.tcl noise_10). The loads are long (the table's longest L) and in strong inversion
#     (gmid3) so that gm3/gm1 is small. The current is then checked at the extreme corners with the
#     PTAT's current there (I ~ T), and raised until the worst corner meets the target.
#  2. Bias: the tail is a mirror of the bias diode (same finger), ibias from the PTAT reference;
#     the tail's fingers are rounded up, the pair's fingers up to a multiple of 4 (ABBA common
#     centroid); gm1 follows from the table at the resulting current density.
#  3. Gain -> Cin/Cfb = 10^(gain/20) as unit counts (Cfb one unit); the unit is the smallest MiM
#     square for which Cin >= Cp/(NG - 1 - 1/G) (the noise-gain budget, Cp at fchop); the loop
#     gain's error 20 log(1 + 1/T) is reported against its budget. Cp is the pair's input
#     capacitance with its Miller-multiplied Cgd, |Cgg + Cgd A1(f)|, A1(f) = gm1/(gds1 + gds3 +
#     j 2 pi f Cm) the first stage's gain into its Miller integrator: ~5x Cgg at DC (A1 ~ 500,
#     what the DC loop gain sees), a few % at fchop; taken at DC for the loop gain, at the
#     bandwidth for beta and Cm, at fchop for the noise gain (two passes, Cm from the first).
#  4. Bandwidth -> Cm = beta gm1 / (2 pi BW), beta = Cfb/(Cin + Cfb + Cp(BW)); the ripple's
#     tau/Tcp = fchop/(pi BW) follows.
#  5. Phase margin -> gm2: both loops have one integrator (G/(s Cm)) and the output pole gm2/CL';
#     PM = 90 - atan(fc/p2) - theta, so gm2 >= k G CL'/Cm with k = 1/(r sqrt(1 + r^2)),
#     r = tan(90 - PM - theta). Differential loop: G = beta gm1, theta = 0. Common-mode loop (the
#     CMFB drives the first-stage loads): G = G_cm = 2 (gsx gsy/(gsx + gsy)) (gmZ'/gmY) (gmLC/gmZ),
#     theta = atan(fc/pZ), pZ = gmZ/(2 pi C_Z). The larger gm2 over both loops and the corners
#     sets the second stage's current (a mirror of the bias diode) and its nfet's fingers.
#  5b. Offset -> the second stage's size. The demodulating chopper sits at d1/g2: the second
#     stage's offset Vos2 is outside it and reaches the input as Vos2 (1/A1 + 4 fchop C1/gm1) (A1
#     the first stage's DC gain; the second term the d1 node's charge at each chopper edge, C1
#     its own capacitance), Vos2 = sqrt(2) sqrt(sVT5^2 + (gm7/gm5)^2 sVT7^2) with the kit's own
#     VT mismatch (Pelgrom terms read from its files) at the drawn sizes. The second stage's nfet
#     takes the first of its fingers (n2 fingers, W/L held: the same VGS) whose residual sigma,
#     times the MC's sampling margin (1 + 2/sqrt(2(n - 1))), stays inside the core table's
#     residual_sigma; the pfet sources are the bias diode's fingers (choice bias).
#  6. Rm = 1/gm2 as res_xhigh_po segments, at the corner pair where Rm (R corner, TC) over 1/gm2
#     is least (elsewhere it leads); the residual Rm - 1/gm2 at tt and the ripple it predicts
#     (lib/wuchop/ripple.tcl, step term) are reported, and the Rm x 4 case.
#  7. PTAT: I = VT ln N / R1 per branch; R1 from the table's res_high_po (its own TC makes the
#     current ~T^0.85, what a moderate-inversion gm wants); the output mirror gives ibias. The
#     current at each corner pair follows T/R1 with R1 at the pair's R corner and temperature
#     (`spread`, from the kit): steps 1 and 5 size for it.
#  8. The supply current of core and bias against the chip's supply_current row: at the hottest
#     pair (x the spread) with the `idd` margin.
# Then `close` simulates the sized core with its bias (lib/wuchop/corebench.tcl) at the spec's
# corners and re-sizes from what it measured, at most `iterations` times.
namespace eval ::wuchop::size {
    # Design choices, each with its reason (one place; the configuration holds the targets).
    variable choices {
        pair   {wf 8 gmid 17
                why "moderate inversion: 85 % of the weak-inversion noise efficiency at a third of the width (and of Cp)"}
        load   {wf 1 gmid 6 ldc 0.25
                why "strong inversion and the table's longest L: gm3/gm1 and the loads' flicker small; a quarter of each load on the CMFB covers the fixed part's mismatch (and no more: the CMFB loop's G_cm grows with it), so at least four fingers"}
        bias   {wf 4 l 8 nf 4 ibias 0.5e-6
                why "one finger, 4 um / 8 um, for every pfet mirror of the bias diode (a finger's W sets its current per um by the narrow-width effect: never mix): the second stage's pfet sources are these fingers and their VT mismatch is Vos2's largest term: 4/8 keeps 1/2's W/L (the same inversion, VSG and gm/ID ~13) at 16x its area (kit sVT 1.04 mV against 4.14); 0.5 uA from the PTAT, in eighth-uA steps: every branch but the tail (the diode, nb, the CMFB, the second stage, the PTAT's own) is a multiple of it, and the supply at the hot pair (x1.36 the tt current, step 8) leaves room for the tail the noise needs only when that overhead is 1.5 uA, not 3"}
        n2     {fingers {{1 8} {2 16}} gmid 14
                why "second-stage nfet near weak inversion (VGS, hence node 1, low) with L long enough for its gain; its finger (W L, um) the first of these, W/L held (the same VGS), whose offset over A1 meets the residual budget (step 5b): its VT mismatch is Vos2's other term"}
        cmfb   {cs_wf 4 cs_l 1 cs_nf 4 cp_wf 1 cp_l 2
                why "sense nfets wide and short (weak inversion: the CMFB tails keep their VDS at ss -40 C); the X, Y, Z pfets 1 um / 2 um (diodes and a mirror of their own, not of the bias diode: small, their poles above the loop's crossover); tails, nb and the Z diode at the loads' L and current density"}
        post   {share 0.05
                why "the share of target.noise's power held for the devices after the chopper (read at 10 Hz) in the first pass of step 1; the second pass takes step 5's hand figure instead"}
        offset {sigmas 2
                why "the MC estimates sigma within 1/sqrt(2(n - 1)) (one sigma of the estimate): the hand residual sigma x (1 + 2/sqrt(2(n - 1))) is held inside the row, so the table's fixed-seed sample sigma passes unless it is 2 sigmas of the estimate high"}
        ng     {value 1.1
                why "noise gain (Cin + Cfb + Cp)/Cin <= 1.1 (+0.8 dB of noise) at every corner pair (Cin at the kit's low C corner): sets the smallest Cin"}
        cap    {fb 1 step 0.5 min 4
                why "Cfb one unit, Cin G units of the same square (ratio by construction); side on a 0.5 um step, at least 4 um (MiM rules)"}
        cm     {side 25
                why "Miller capacitor as 25 um MiM squares (about 1.3 pF each)"}
        rm     {w 0.35 seg 40
                why "xhigh_po at its narrowest (7.4 kohm/um): segments of at most 40 um"}
        ptat   {n 8 r_model sky130_fd_pr__res_high_po r_w 0.35 seg 40 out 8 corr 1.0 mp {4 10} amp {10 2 4} ml {1 10} mt {1 8} cc 30
                su {0.42 8} sd {4 2} sk {0.42 3} sx {8 10} sh {0.42 10} sr {1 8 2} cx 7
                why "1:8 pnps (3x3 common centroid), branch current ibias/8 (out = 8): the reference's own current is three branches and the amplifier's half, 3.5 x ibias/8; R1 in res_high_po, not xhigh_po: the current is VT ln N/R1 and a pair in moderate inversion wants ID ~ T^0.85 for a flat gm, i.e. R1 ~ T^0.15 (+5e-4/K near 300 K), which res_high_po's own TC (+0.514e-3, applied by ngspice) gives, where xhigh_po's (-2.47e-3 card, -1.47e-3 ref) doubles the drift (17.7 % measured); 0.35 um wide (929 ohm/um); the closing simulation trims R1 to ibias; mirrors at L 10 (40 um2: matching), the amplifier's load at a quarter branch with the same density; amplifier: wide lvt nfet pair in weak inversion (its inputs sit at VBE, 0.48 V at ff 85 C), tail half a branch from vn; CC 30 um (1.85 pF) at vg: PM ~81 deg; start-up that fires once (CX holds x low at power-up, a ratioed kick of ~0.1 uA, released by a 2x copy of the branch, held off by the cell's own current: no static current at the operating point)"}
        pm     {margin 2
                why "gm2 is sized for the target + 2 deg: the hand rule is 0.3-3 % conservative against simulation"}
        gain   {err_db 0.1
                why "a fifth of the specification's +-0.5 dB gain row for the finite loop gain: T >= 1/(10^(0.1/20) - 1)"}
        gm1    {max 1.25
                why "gm1 above 1.25x the sized value means the bias is off: the tail current (the budget) and the CMFB loop's G_cm grow with it"}
        idd    {margin 0.10
                why "the supply current at the hottest corner pair (the most current: fast MOS, R1 low, 85 C) held 10 % under the chip's budget by hand (step 8): the simulation's mirrors and the PTAT's own branches add a few %"}
    }
    # The re-sizing loop against simulation: at most this many rounds (by count).
    variable iterations 3
    # The tables the sizer reads: nominal, and the corners its checks run at.
    variable nominal tt
    variable corners {tt ss ff}
    # Boltzmann / q.
    variable kq 8.617333262e-5
    # The second stage's nfet finger being sized (an index into choice n2 fingers: `chain`).
    variable n2sel 0
}

# ---------------------------------------------------------------------------- inputs

# tables CFG DIR -- dict corner -> table for the corners of the core's spec table, from DIR
# (build/JOB/gmid, or a fixture folder): the nominal corner's is required (an error names what to
# run); a corner without a table is left out, and the report says its checks were not made.
proc ::wuchop::size::tables {cfg dir} {
    variable nominal
    set t [core_table]
    set out [dict create]
    dict for {run c} [dict get $t conditions corners] {
        set n [::wuchop::gmid::set_name [dict get $c section] [dict get $c temp]]
        set p [file join $dir $n.tcl]
        if {![file exists $p]} {
            if {$run ne $nominal} continue
            ::wuchop::util::die "gm/ID table $p missing: run `wuchop gmid` (make gmid) first, or give -tables DIR" SIZE
        }
        set tab [::wuchop::gmid::load $p]
        if {abs([dict get $tab fchop] - [dict get $cfg fchop]) > 1e-6 * [dict get $cfg fchop]} {
            ::wuchop::util::die "$p: swept for fchop [dict get $tab fchop] Hz, the configuration has [dict get $cfg fchop] Hz: stale table (run `wuchop gmid` again)" SIZE
        }
        if {[dict get $tab kit] ne [dict get $cfg pdk]} {
            ::wuchop::util::die "$p: a table of kit [dict get $tab kit], the configuration's is [dict get $cfg pdk]" SIZE
        }
        dict set out $run $tab
    }
    return $out
}

# core_table -- the core's spec table (its corners are the sizer's).
proc ::wuchop::size::core_table {} {
    return [::wuchop::spec::named core]
}

# chip_facts CFG -- what the sizer reads from the chip's spec tables: load (CL), the supply
# budget (supply_current max), the least bandwidth (bandwidth min) and the static 10 Hz noise
# limit of the first stage (ota1 noise_10 max), each "" when the table has no such row; resid
# (V) and mc_n, the core table's residual offset sigma budget and its MC's count.
proc ::wuchop::size::chip_facts {cfg} {
    set root [::wuchop::util::root]
    set chip [::wuchop::spec::load [file join $root spec [dict get $cfg spec].tcl]]
    set f [dict create cl [dict get $chip conditions load] idd "" bw "" noise10 ""]
    foreach {name r} [dict get $chip rows] {
        if {[dict get $r figure] eq "supply_current" && [dict exists $r max]} { dict set f idd [expr {[dict get $r max] * 1e-6}] }
        if {[dict get $r figure] eq "bandwidth" && [dict exists $r min]} { dict set f bw [expr {[dict get $r min] * 1e3}] }
    }
    set ota [::wuchop::spec::load [file join $root spec ota1.tcl]]
    foreach {name r} [dict get $ota rows] {
        if {[dict get $r figure] eq "noise_10" && [dict exists $r max]} { dict set f noise10 [expr {[dict get $r max] * 1e-9}] }
    }
    # the core's residual offset budget (its sigma row over the MC) and the MC's count
    set core [core_table]
    dict set f resid ""; dict set f mc_n [::wuchop::util::dget [::wuchop::util::dget [dict get $core conditions] mc {}] runs ""]
    foreach {name r} [dict get $core rows] {
        if {[dict get $r figure] eq "residual_sigma" && [dict exists $r max]} { dict set f resid [expr {[dict get $r max] * 1e-6}] }
    }
    if {[dict get $f resid] eq "" || [dict get $f mc_n] eq ""} { ::wuchop::util::die "size: spec/core.tcl has no residual_sigma row with a max or no mc run: no offset budget" SIZE }
    return $f
}

# choice GROUP KEY -- a design choice.
proc ::wuchop::size::choice {group key} {
    variable choices
    return [dict get $choices $group $key]
}

# n2f KEY -- the second stage's nfet finger the chain is sizing with: wf or l (um) of the
# n2 finger `chain` has selected (n2sel, an index into choice n2 fingers).
proc ::wuchop::size::n2f {key} {
    variable n2sel
    lassign [lindex [choice n2 fingers] $n2sel] wf l
    return [dict get [dict create wf $wf l $l] $key]
}

# kelvin RUNTABLE -- the absolute temperature of a table.
proc ::wuchop::size::kelvin {tab} { return [expr {[dict get $tab temp] + 273.15}] }

# ---------------------------------------------------------------------------- the chain

# first_stage TABS CFG FACTS POST ?SCALE? -- step 1 and 2: dict of the first stage (pair L, nf,
# currents, gm1, the noise at every corner, the loads), found as the report describes; POST (dict
# corner -> V^2/Hz, noise gain included) the post-chopper devices' noise at 10 Hz the first stage
# leaves room for; SCALE (the closing simulation's correction) raises the built current by that
# factor.
proc ::wuchop::size::first_stage {tabs cfg facts post {scale 1.0}} {
    variable nominal
    set tt [dict get $tabs $nominal]
    set target [dict get $cfg target.noise]
    set ng [choice ng value]
    set g1 [choice pair gmid]; set g3 [choice load gmid]
    set wf1 [choice pair wf]; set wf3 [choice load wf]
    set l3 [lindex [dict get $tt grid L] end]
    set fchop [dict get $cfg fchop]
    set ibias [choice bias ibias]; set bnf [choice bias nf]
    set log {}
    foreach l1 [dict get $tt grid L] {
        if {$l1 < 1} continue
        # node 1 sits at the second stage's VGS; the pair's VSD = vcm + VSG1 - v(d1)
        set vd1 [n2_vgs $tt]
        set p [::wuchop::gmid::point $tt pfet $wf1 $l1 [vds_pair $tt $cfg $wf1 $l1 $g1 $vd1] $g1]
        set q [::wuchop::gmid::point $tt nfet $wf3 $l3 $vd1 $g3]
        set s1 [folded $p]
        set s3 [folded $q]
        set r3 [expr {($g3 / double($g1)) ** 2 * $s3 * [dict get $q id] / ($s1 * [dict get $p id])}]
        set room [expr {$target ** 2 - [dict get $post $nominal]}]
        if {$room <= 0} { ::wuchop::util::die "size: the devices after the chopper take [format %.3g [expr {sqrt([dict get $post $nominal]) * 1e9}]] nV/rtHz at 10 Hz, all of target.noise" SIZE }
        set id1 [expr {2 * $ng ** 2 * $s1 * [dict get $p id] * (1 + $r3) / $room}]
        set corner [expr {[dict get $p fl1k] * 1e3 / [dict get $p white]}]
        # the gm1 the noise target needs at the nominal corner (the core's gm1 row holds every
        # corner pair to it); then the corners: the same devices at the PTAT's current there
        # (`scale`: T/R1 with R1 at the pair's R corner and temperature), raised until every
        # corner meets the noise target and that gm1
        set need [expr {$id1 * $g1}]
        set fs [dict create]
        for {set k 0} {$k < 8} {incr k} {
            set fs [stage_at $tabs $cfg $l1 $l3 $id1]
            set worst 0
            dict for {c f} $fs {
                set worst [expr {max($worst, (([dict get $f noise] * $ng) ** 2 + [dict get $post $c]) / $target ** 2, $need / [dict get $f gm1])}]
            }
            if {$worst <= 1.0} break
            set id1 [expr {$id1 * $worst * 1.001}]
        }
        # the rounding: tail fingers up, the pair's to an even count; a raise the closing
        # simulation asked for (SCALE, the noise power over the target it measured) applies to
        # the current as built (rounded), and is rounded up again
        set tnf [expr {int(ceil(2 * $id1 / $ibias * $bnf - 1e-9))}]
        if {$scale > 1.0} {
            set id1 [expr {max($id1, $tnf * $ibias / $bnf / 2.0 * $scale)}]
            set tnf [expr {int(ceil(2 * $id1 / $ibias * $bnf - 1e-9))}]
        }
        set id1r [expr {$tnf * $ibias / $bnf / 2.0}]
        # the pair's fingers: a multiple of 4 (ABBA common centroid in the layout), rounded up
        set nf1 [expr {4 * int(ceil($id1r / [dict get $p id] / 4.0 - 1e-9))}]
        # at least 1/ldc fingers: one driven finger is then at most the CMFB's share of the load
        set nf3 [expr {max(int(ceil(1.0 / [choice load ldc] - 1e-9)), int(round($id1r / [dict get $q id])))}]
        set fs [stage_at $tabs $cfg $l1 $l3 $id1r $nf1 $nf3]
        set n10 [dict get $fs $nominal noise10]
        set ok10 [expr {[dict get $facts noise10] eq "" || $n10 <= [dict get $facts noise10]}]
        set okc [expr {$corner <= $fchop / 2.0}]
        lappend log [format "L1 %5.2f um: loads' share r3 = %.2f, ID1 %.3f uA -> %d tail fingers, %.3f uA a side, %d pair fingers; 1/f corner %.0f Hz (<= %.0f: %s), static 10 Hz %.0f nV/rtHz (%s)" \
            $l1 $r3 [expr {$id1 * 1e6}] $tnf [expr {$id1r * 1e6}] $nf1 $corner [expr {$fchop / 2.0}] [expr {$okc ? "ok" : "no"}] \
            [expr {$n10 * 1e9}] [expr {$ok10 ? "ok" : "over [format %.0f [expr {[dict get $facts noise10] * 1e9}]]"}]]
        if {$okc && $ok10} {
            return [dict create l1 $l1 l3 $l3 nf1 $nf1 nf3 $nf3 tnf $tnf id1 $id1r id1_req $id1 r3 $r3 corner $corner \
                corners $fs log $log vd1 $vd1 gm1 [dict get $fs $nominal gm1] gm1_req $need cp [dict get $fs $nominal cp]]
        }
    }
    ::wuchop::util::die "size: no pair length in the table meets both the 1/f corner (<= fchop/2) and the static 10 Hz noise:\n  [join $log "\n  "]" SIZE
}

# stage_at TABS CFG L1 L3 ID1 ?NF1 NF3? -- dict corner -> {gm1 gm3 noise noise10 cp cgd1 a1 c1 id
# ...}: the first stage of these sizes (fingers NF1, NF3, or as many as the nominal gm/ID gives)
# with ID1 at the nominal corner and the PTAT's current elsewhere (ID ~ T), each device looked up
# at its current density. noise: the first stage's chopped input density (folded: `folded`)
# without the noise gain (V/rtHz); noise10 its static 10 Hz one; cp the pair's Cgg, cgd1 its Cgd
# (intrinsic and overlap: `cp_at` multiplies it); a1 the DC gain gm1/(gds1 + gds3); c1 the d1 node's own capacitance
# (the pair's and loads' drains).
proc ::wuchop::size::stage_at {tabs cfg l1 l3 id1 {nf1 ""} {nf3 ""}} {
    variable nominal
    set tt [dict get $tabs $nominal]
    set wf1 [choice pair wf]; set wf3 [choice load wf]
    if {$nf1 eq ""} {
        set p [::wuchop::gmid::point $tt pfet $wf1 $l1 0.5 [choice pair gmid]]
        set nf1 [expr {$id1 / [dict get $p id]}]
        set q [::wuchop::gmid::point $tt nfet $wf3 $l3 0.7 [choice load gmid]]
        set nf3 [expr {$id1 / [dict get $q id]}]
    }
    set out [dict create]
    dict for {c tab} $tabs {
        set id [expr {$id1 * [scale $cfg $c]}]
        set vd1 [n2_vgs $tab]
        set jd1 [expr {$id / ($nf1 * $wf1 * 1e-6)}]
        set vs [vds_pair $tab $cfg $wf1 $l1 $jd1 $vd1 jd]
        set p [::wuchop::gmid::point_jd $tab pfet $wf1 $l1 $vs $jd1]
        set q [::wuchop::gmid::point_jd $tab nfet $wf3 $l3 $vd1 [expr {$id / ($nf3 * $wf3 * 1e-6)}]]
        set gm1 [expr {$nf1 * [dict get $p gm]}]; set gm3 [expr {$nf3 * [dict get $q gm]}]
        set sv1 [expr {[folded $p] / $nf1}]
        set sv3 [expr {[folded $q] / $nf3}]
        set s10 [expr {2 * (([dict get $p white] + [dict get $p fl10]) / $nf1 + ($gm3 / $gm1) ** 2 * ([dict get $q white] + [dict get $q fl10]) / $nf3)}]
        dict set out $c [dict create gm1 $gm1 gm3 $gm3 id $id vds1 $vs vd1 $vd1 \
            noise [expr {sqrt(2 * ($sv1 + ($gm3 / $gm1) ** 2 * $sv3))}] noise10 [expr {sqrt($s10)}] \
            cp [expr {$nf1 * [dict get $p cgg]}] gds1 [expr {$nf1 * [dict get $p gds]}] gds3 [expr {$nf3 * [dict get $q gds]}] \
            cdd1 [expr {$nf1 * [dict get $p cdd]}] cdd3 [expr {$nf3 * [dict get $q cdd]}] \
            cgd1 [expr {$nf1 * ([dict get $p cgd] + [dict get $p cgdo])}] a1 [expr {$gm1 / ($nf1 * [dict get $p gds] + $nf3 * [dict get $q gds])}] \
            c1 [expr {$nf1 * [dict get $p cdd] + $nf3 * [dict get $q cdd]}]]
    }
    return $out
}

# folded P -- the gate-referred density (V^2/Hz) of one finger of table point P (`point`) as the
# chopper leaves it at 10 Hz: white plus its 1/f at fchop times the fold's flicker factor
# (lib/wuchop/noise.tcl; 0.8525 for 1/f).
proc ::wuchop::size::folded {p} {
    return [expr {[dict get $p white] + [::wuchop::noise::flicker_factor] * [dict get $p flchop]}]
}

# cp_at F FC CM -- the pair's input capacitance (F) at frequency F with its Miller-multiplied
# Cgd: |Cgg + Cgd A1(F)|, A1(F) = gm1/(gds1 + gds3 + j 2 pi F CM) (FC: a corner's dict of
# `stage_at`; CM the Miller capacitor, F).
proc ::wuchop::size::cp_at {f fc cm} {
    set g [expr {[dict get $fc gm1] / [dict get $fc a1]}]
    set b [expr {2 * acos(-1) * $f * $cm}]
    set k [expr {[dict get $fc gm1] * [dict get $fc cgd1] / ($g * $g + $b * $b)}]
    return [expr {hypot([dict get $fc cp] + $k * $g, $k * $b)}]
}

# n2_vgs TAB -- the second stage's VGS at its design gm/ID: where node 1 (d1) sits.
proc ::wuchop::size::n2_vgs {tab} {
    set n [::wuchop::gmid::point $tab nfet [n2f wf] [n2f l] 0.9 [choice n2 gmid]]
    return [dict get $n vgs]
}

# vds_pair TAB CFG WF L X VD1 ?BY? -- the pair's |VDS|: its source at vcm + VSG, its drain at
# v(d1); the pair at gm/ID X (BY gmid) or at current density X (BY jd).
proc ::wuchop::size::vds_pair {tab cfg wf l x vd1 {by gmid}} {
    set p [::wuchop::gmid::point $tab pfet $wf $l 0.5 $x $by]
    return [clamp_vds $tab [expr {[dict get $cfg vcm] + [dict get $p vgs] - $vd1}]]
}

# clamp_vds TAB V -- V inside the table's VDS range (a device at the range's edge is read there).
proc ::wuchop::size::clamp_vds {tab v} {
    set g [dict get $tab grid vds]
    return [expr {min(max($v, [lindex $g 0]), [lindex $g end])}]
}

# caps TAB CFG CP ?CPBW? ?CPDC? -- step 3: the unit and the counts of Cin and Cfb, the noise
# gain ng with CP (the pair's input capacitance at fchop) and beta; beta_bw and beta_dc with the
# pair's capacitance at the bandwidth and at DC (default CP).
proc ::wuchop::size::caps {tab cfg cp {cpbw ""} {cpdc ""}} {
    if {$cpbw eq ""} { set cpbw $cp }
    if {$cpdc eq ""} { set cpdc $cp }
    set gain [expr {10 ** ([dict get $cfg target.gain] / 20.0)}]
    set ng [choice ng value]
    set nfb [choice cap fb]
    set nin [expr {int(round($gain * $nfb))}]
    set cin_min [expr {$cp / ($ng - 1 - 1.0 / $gain)}]
    set cu_min [expr {$cin_min / $nin}]
    # the unit at the least C of the corner pairs (the kit's low C corner): the noise gain holds there
    set side [choice cap min]
    while {[::wuchop::gmid::mim_value $tab $side] * [c_low $cfg $side] < $cu_min} {
        set side [expr {$side + [choice cap step]}]
    }
    set cu [::wuchop::gmid::mim_value $tab $side]
    set cin [expr {$nin * $cu}]; set cfb [expr {$nfb * $cu}]
    return [dict create side $side cu $cu nin $nin nfb $nfb cin $cin cfb $cfb cin_min $cin_min cp $cp cp_bw $cpbw cp_dc $cpdc \
        ng [expr {($cin + $cfb + $cp) / $cin}] beta [expr {$cfb / ($cin + $cfb + $cp)}] ratio [expr {double($nin) / $nfb}] \
        beta_bw [expr {$cfb / ($cin + $cfb + $cpbw)}] beta_dc [expr {$cfb / ($cin + $cfb + $cpdc)}]]
}

# cm TAB CFG GM1 BETA -- step 4: the Miller capacitor in units.
proc ::wuchop::size::cm {tab cfg gm1 beta} {
    set want [expr {$beta * $gm1 / (2 * acos(-1) * [dict get $cfg target.bw])}]
    set side [choice cm side]
    set cu [::wuchop::gmid::mim_value $tab $side]
    set n [expr {max(1, int(round($want / $cu)))}]
    return [dict create side $side cu $cu n $n cm [expr {$n * $cu}] want $want]
}

# k_of PM THETA -- the factor of the gm2 rule: gm2 >= k G CL'/Cm for phase margin PM (deg) with
# THETA (deg) of extra lag.
proc ::wuchop::size::k_of {pm theta} {
    set r [expr {tan((90.0 - $pm - $theta) * acos(-1) / 180.0)}]
    if {$r <= 0} { ::wuchop::util::die "size: phase margin $pm deg with $theta deg of extra lag cannot be met by gm2" SIZE }
    return [expr {1.0 / ($r * sqrt(1 + $r * $r))}]
}


# n2_at TAB I2 SC NF2 -- the second stage at corner TAB: I2 (nominal) scaled by SC (the PTAT's
# current there), n2's fingers NF2 ("" = as many as the nominal gm/ID gives): dict gm2 vgs cdd
# cdd_p2 nf2 gds gm_p2 (the pfet source's gm) sv10 (the side's 10 Hz density at g2, V^2/Hz:
# n2's own plus the source's times (gm_p2/gm2)^2) (of one side).
proc ::wuchop::size::n2_at {tab i2 sc {nf2 ""}} {
    set wf [n2f wf]; set l [n2f l]
    if {$nf2 eq ""} {
        set p [::wuchop::gmid::point $tab nfet $wf $l 0.9 [choice n2 gmid]]
        set nf2 [expr {max(1, int(round($i2 / [dict get $p id])))}]
    }
    set i [expr {$i2 * $sc}]
    set n [::wuchop::gmid::point_jd $tab nfet $wf $l 0.9 [expr {$i / ($nf2 * $wf * 1e-6)}]]
    # the pfet source: np fingers of the bias diode's finger, each at ibias/bias.nf
    set bw [choice bias wf]
    set jp [expr {[choice bias ibias] / [choice bias nf] * $sc / ($bw * 1e-6)}]
    set pp [::wuchop::gmid::point_jd $tab pfet $bw [choice bias l] 0.9 $jp]
    set np [expr {$i2 / ([choice bias ibias] / [choice bias nf])}]
    set gm2 [expr {$nf2 * [dict get $n gm]}]; set gmp [expr {$np * [dict get $pp gm]}]
    set sv10 [expr {([dict get $n white] + [dict get $n fl10]) / $nf2 + ($gmp / $gm2) ** 2 * ([dict get $pp white] + [dict get $pp fl10]) / $np}]
    return [dict create nf2 $nf2 gm2 $gm2 vgs [dict get $n vgs] \
        cdd [expr {$nf2 * [dict get $n cdd]}] gds [expr {$nf2 * [dict get $n gds] + $np * [dict get $pp gds]}] \
        cdd_p2 [expr {$np * [dict get $pp cdd]}] cgg2 [expr {$nf2 * [dict get $n cgg]}] gm_p2 $gmp sv10 $sv10 np $np]
}

# cmfb_at TAB CFG SC UNIT LDC JL WNB F -- the CMFB loop at corner TAB: the sense devices (each at
# half its tail, the tails at nb's current UNIT x SC), the Z diode (at the loads' density JL x SC,
# width WNB) and the loads' CMFB part (LDC fingers): dict gcm (the loop's transconductance into
# node 1, the exact chain), pz (Hz), cgg_cs (a sense gate's capacitance on each output),
# vds_ct and vdsat_ct (the tail's headroom).
proc ::wuchop::size::cmfb_at {tab cfg sc unit ldc jl wnb} {
    set pi [expr {acos(-1)}]
    set l3 [lindex [dict get $tab grid L] end]
    set wf3 [choice load wf]
    set it [expr {$unit * $sc}]
    set cw [choice cmfb cs_wf]; set cnf [choice cmfb cs_nf]; set cl [choice cmfb cs_l]
    set s [::wuchop::gmid::point_jd $tab nfet $cw $cl 0.6 [expr {$it / 2.0 / ($cnf * $cw * 1e-6)}]]
    set gs [expr {$cnf * [dict get $s gm]}]
    # X, Y pfet diodes and the Z mirror: one finger each on the bias finger, at the tail's current
    set y [::wuchop::gmid::point_jd $tab pfet [choice cmfb cp_wf] [choice cmfb cp_l] 0.8 [expr {$it / ([choice cmfb cp_wf] * 1e-6)}]]
    # Z diode (width WNB, the loads' L) and the loads' CMFB part, at the loads' density
    set j [expr {$jl * $sc / ($wf3 * 1e-6)}]
    set z [::wuchop::gmid::point_jd $tab nfet $wf3 $l3 0.7 $j]
    set gz [expr {$wnb / $wf3 * [dict get $z gm]}]
    set glc [expr {$ldc * [dict get $z gm]}]
    set gcm [expr {2 * ($gs / 2.0) * 1.0 * ($glc / $gz)}]
    set cz [expr {2 * $ldc * [dict get $z cgg] + $wnb / $wf3 * ([dict get $z cgg] + [dict get $z cdd]) + [dict get $y cdd]}]
    set ct [::wuchop::gmid::point_jd $tab nfet $wf3 $l3 0.3 $j]
    return [dict create gcm $gcm pz [expr {$gz / (2 * $pi * $cz)}] cgg_cs [expr {$cnf * [dict get $s cgg]}] \
        vds_ct [expr {[dict get $cfg vocm] - [dict get $s vgs]}] vdsat_ct [dict get $ct vdsat] gs $gs]
}

# second_stage TABS CFG FS CAP CM FACTS ?PMEXTRA? -- step 5: the second stage's current (np
# fingers on the bias diode: the least for which gm2 meets both loops at every corner), n2's
# fingers, and per corner what each loop needs.
proc ::wuchop::size::second_stage {tabs cfg fs cap cm facts {pmextra 0}} {
    variable nominal
    set tt [dict get $tabs $nominal]
    set pi [expr {acos(-1)}]
    set pm [expr {[dict get $cfg target.pm] + [choice pm margin] + $pmextra}]
    set unit [expr {[choice bias ibias] / [choice bias nf]}]
    set cl [dict get $facts cl]
    set cmv [dict get $cm cm]
    set nf3 [dict get $fs nf3]
    set ldc [expr {max(1, int(round($nf3 * [choice load ldc])))}]
    set jl [expr {[dict get $fs id1] / $nf3}]
    # nb, the CMFB tails and its Z branch carry cmk units: the least for which nb's diode, at the
    # loads' L and current density, is at least the kit's 0.42 um wide
    set cmk [expr {max(1, int(ceil(0.42 * $jl / ([choice load wf] * $unit) - 1e-9)))}]
    set cmu [expr {$cmk * $unit}]
    set wnb [expr {max(0.42, round([choice load wf] * $cmu / $jl / 0.005) * 0.005)}]
    set beta [dict get $cap beta_bw]
    for {set np 1} {$np <= 32} {incr np} {
        set i2 [expr {$np * $unit}]
        set nf2 [dict get [n2_at $tt $i2 1.0] nf2]
        # Rm (res_xhigh_po) moves with its R corner and TC (`r_ratio`, the least over the
        # readings), gm2 with the bias: Rm is drawn so that at no corner it falls below 1/gm2
        # (the zero then leads, atan(2 pi fc Cm (Rm - 1/gm2)), never lags)
        set rmv 0.0
        dict for {c tab} $tabs {
            set rq [expr {1.0 / ([dict get [n2_at $tab $i2 [scale $cfg $c] $nf2] gm2] * [rm_ratio $cfg $c])}]
            set rmv [expr {max($rmv, $rq)}]
        }
        set rows [dict create]
        set lo 1e9; set hi 0; set pmworst 1e9
        dict for {c tab} $tabs {
            set sc [scale $cfg $c]
            set rmc [expr {$rmv * [rm_ratio $cfg $c]}]
            set n [n2_at $tab $i2 $sc $nf2]
            set f [dict get $fs corners $c]
            set g [cmfb_at $tab $cfg $sc $cmu $ldc $jl $wnb]
            set clp [expr {$cl + [dict get $cap cfb] * (1 - $beta) + [dict get $n cdd] + [dict get $n cdd_p2] + [dict get $g cgg_cs]}]
            set req_dm [expr {[k_of $pm 0] * $beta * [dict get $f gm1] * $clp / $cmv}]
            set fc [expr {[dict get $g gcm] / (2 * $pi * $cmv)}]
            set theta [expr {atan(0.9 * $fc / [dict get $g pz]) * 180 / $pi}]
            set req_cm [expr {[k_of $pm $theta] * [dict get $g gcm] * $clp / $cmv}]
            set gm2 [dict get $n gm2]
            # the phase margins these sizes give (one integrator, p2, theta, the Rm zero)
            set p2 [expr {$gm2 / (2 * $pi * $clp)}]
            set fcd [expr {$beta * [dict get $f gm1] / (2 * $pi * $cmv)}]
            set zr [expr {180 / $pi * atan(2 * $pi * $cmv * ($rmc - 1.0 / $gm2) * $fc)}]
            set zd [expr {180 / $pi * atan(2 * $pi * $cmv * ($rmc - 1.0 / $gm2) * $fcd)}]
            set pmd [expr {90 - atan($fcd / $p2) * 180 / $pi + $zd}]
            set pmc [expr {90 - atan($fc / $p2) * 180 / $pi - $theta + $zr}]
            dict set rows $c [dict create gm2 $gm2 req [expr {max($req_dm, $req_cm)}] req_dm $req_dm req_cm $req_cm \
                gcm [dict get $g gcm] pz [dict get $g pz] clp $clp theta $theta vgs [dict get $n vgs] \
                pm_dm $pmd fc_dm $fcd pm_cm $pmc fc_cm $fc zr $zr rm $rmc \
                vds_ct [dict get $g vds_ct] vdsat_ct [dict get $g vdsat_ct] gds2 [dict get $n gds] cgg2 [dict get $n cgg2] \
                gm_p2 [dict get $n gm_p2] sv10 [dict get $n sv10]]
            set lo [expr {min($lo, $gm2)}]; set hi [expr {max($hi, max($req_dm, $req_cm))}]
            set pmworst [expr {min($pmworst, min($pmd, $pmc))}]
        }
        # accepted: the least gm2 over the corners meets the most any corner's loops need (the
        # core table holds every corner against that one number), and the phase margins with
        # the fixed Rm's zero meet the design margin at every corner
        if {$lo >= $hi && $pmworst >= $pm} {
            return [dict create np $np i2 $i2 nf2 $nf2 ldc $ldc wnb $wnb cmk $cmk cmu $cmu corners $rows pm_design $pm unit $unit rm $rmv]
        }
    }
    ::wuchop::util::die "size: no second-stage current up to 32 x [::wuchop::schema::fmt $unit A] meets [format %g $pm] deg in both loops" SIZE
}

# strip TAB MODEL W R SEG -- a kit resistor MODEL of R ohm at width W (um) as n equal segments in
# series of at most SEG um each (R(l) = a + b l of one segment, from the table): dict w l n r.
proc ::wuchop::size::strip {tab model w r seg} {
    set n 1
    while 1 {
        set l [::wuchop::gmid::res_length $tab $model $w [expr {$r / $n}]]
        if {$l <= $seg || $n >= 64} break
        incr n
    }
    set l [expr {round($l / 0.005) * 0.005}]
    return [dict create w $w l $l n $n r [expr {$n * [::wuchop::gmid::res_value $tab $model $w $l]}]]
}

# rm TAB R -- step 6: Rm of R ohm (1/gm2 where it is least, step 5) as res_xhigh_po segments.
proc ::wuchop::size::rm {tab r} {
    return [dict merge [strip $tab sky130_fd_pr__res_xhigh_po [choice rm w] $r [choice rm seg]] [dict create want $r]]
}

# ptat TAB CFG ?TRIM? -- step 7: R1 of the PTAT for its branch current ibias/out, times TRIM
# (the closing simulation's correction).
proc ::wuchop::size::ptat {tab cfg {trim 1.0}} {
    variable kq
    set iu [expr {[choice bias ibias] / [choice ptat out]}]
    set vt [expr {$kq * [kelvin $tab]}]
    set r [expr {$vt * log([choice ptat n]) / $iu * [choice ptat corr] * $trim}]
    set s [strip $tab [choice ptat r_model] [choice ptat r_w] $r [choice ptat seg]]
    return [dict create iu $iu r $r w [dict get $s w] l [dict get $s l] k [dict get $s n] rv [dict get $s r] vt $vt trim $trim]
}

# budget FS SS PT -- step 8: the supply current of core and bias at the nominal corner (A), by branch.
proc ::wuchop::size::budget {fs ss pt} {
    set ib [choice bias ibias]; set unit [dict get $ss cmu]
    set b [dict create \
        "bias diode (ibias)" $ib \
        "tail" [expr {2 * [dict get $fs id1]}] \
        "second stage (2 sides)" [expr {2 * [dict get $ss i2]}] \
        "nb (loads' bias)" $unit \
        "CMFB tails (2)" [expr {2 * $unit}] \
        "CMFB Z branch" $unit \
        "PTAT branches, amplifier, output diode" [expr {3.5 * [dict get $pt iu]}]]
    return $b
}

# design CFG FACTS FS CAP CM SS RM PT -- the design dict (SI) of every role (lib/wuchop/design.tcl).
proc ::wuchop::size::design {cfg facts fs cap cm ss rmv pt} {
    set um 1e-6
    set d [dict create ibias [choice bias ibias]]
    set bw [expr {[choice bias wf] * $um}]; set bl [expr {[choice bias l] * $um}]
    dict set d ota1.pair.w [expr {[choice pair wf] * $um}]
    dict set d ota1.pair.l [expr {[dict get $fs l1] * $um}]
    dict set d ota1.pair.nf [dict get $fs nf1]
    dict set d ota1.pair.dummies 1
    dict set d ota1.load.w [expr {[choice load wf] * $um}]
    dict set d ota1.load.l [expr {[dict get $fs l3] * $um}]
    dict set d ota1.load.nf [dict get $fs nf3]
    foreach {r nf} [list ota1.tail [dict get $fs tnf] ota1.bias [choice bias nf] core.pnb [dict get $ss cmk] core.p2 [dict get $ss np]] {
        dict set d $r.w $bw; dict set d $r.l $bl; dict set d $r.nf $nf
    }
    dict set d core.ldc [dict get $ss ldc]
    set l3 [expr {[dict get $fs l3] * $um}]
    foreach r {core.nb core.ct core.cz} { dict set d $r.w [expr {[dict get $ss wnb] * $um}]; dict set d $r.l $l3; dict set d $r.nf 1 }
    dict set d core.n2.w [expr {[n2f wf] * $um}]; dict set d core.n2.l [expr {[n2f l] * $um}]; dict set d core.n2.nf [dict get $ss nf2]
    dict set d core.cs.w [expr {[choice cmfb cs_wf] * $um}]; dict set d core.cs.l [expr {[choice cmfb cs_l] * $um}]; dict set d core.cs.nf [choice cmfb cs_nf]
    dict set d core.cp.w [expr {[choice cmfb cp_wf] * $um}]; dict set d core.cp.l [expr {[choice cmfb cp_l] * $um}]; dict set d core.cp.nf 1
    dict set d core.cm.w [expr {[dict get $cm side] * $um}]; dict set d core.cm.n [dict get $cm n]
    dict set d core.rm.w [expr {[dict get $rmv w] * $um}]; dict set d core.rm.l [expr {[dict get $rmv l] * $um}]; dict set d core.rm.n [dict get $rmv n]
    dict set d cap.in.w [expr {[dict get $cap side] * $um}]; dict set d cap.in.n [dict get $cap nin]
    dict set d cap.fb.w [expr {[dict get $cap side] * $um}]; dict set d cap.fb.n [dict get $cap nfb]
    dict set d ptat.r.w [expr {[dict get $pt w] * $um}]; dict set d ptat.r.l [expr {[dict get $pt l] * $um}]; dict set d ptat.r.n [dict get $pt k]
    dict set d ptat.n [choice ptat n]
    foreach {r key} {ptat.mp mp ptat.ml ml ptat.mt mt ptat.su su ptat.sd sd ptat.sk sk ptat.sx sx ptat.sh sh ptat.sr sr ptat.amp amp} {
        lassign [choice ptat $key] w l nf
        if {$nf eq ""} { set nf 1 }
        dict set d $r.w [expr {$w * $um}]; dict set d $r.l [expr {$l * $um}]; dict set d $r.nf $nf
    }
    dict set d ptat.mpu 1
    dict set d ptat.out [choice ptat out]
    dict set d ptat.cc.w [expr {[choice ptat cc] * $um}]; dict set d ptat.cc.n 1
    dict set d ptat.cx.w [expr {[choice ptat cx] * $um}]; dict set d ptat.cx.n 1
    # the predictions the core's table holds the simulated figures against
    set worst2 0
    dict for {c r} [dict get $ss corners] { set worst2 [expr {max($worst2, [dict get $r req])}] }
    dict set d sized.gm1 [dict get $fs gm1_req]
    dict set d sized.gm1_max [expr {[choice gm1 max] * [dict get $fs gm1]}]
    dict set d sized.gm2 $worst2
    dict set d sized.loop_gain [expr {20 * log10(1.0 / (10 ** ([choice gain err_db] / 20.0) - 1))}]
    dict set d sized.noise [dict get $cfg target.noise]
    dict set d sized.idd [dict get $facts idd]
    dict set d sized.bw [dict get $facts bw]
    set i1 [expr {[choice bias ibias] + 2 * [dict get $fs id1]}]
    dict set d sized.ota1_idd_min [expr {0.9 * $i1}]
    dict set d sized.ota1_idd_max [expr {1.1 * $i1}]
    dict set d sized.cin [dict get $cap cin]
    dict set d sized.cfb [dict get $cap cfb]
    # what the ripple model is fed (step 6's prediction), for `wuchop ripple -run JOB`
    set rp [ripple_params $cfg $fs $cap $cm $ss $rmv [dict get $facts cl]]
    dict for {k key} $::wuchop::ripple::design_keys {
        if {[string match ripple.* $key]} { dict set d $key [dict get $rp $k] }
    }
    # the other cells' sizes (each cell's own rule, cells/NAME/cell.tcl)
    return [dict merge $d [::wuchop::cells::size $cfg $d]]
}

# chain CFG TABS ?ADJ? -- the whole chain (steps 1-8) on the tables TABS: dict design (the design
# dict), parts (every step's dict) and report (text). ADJ: corrections from the closing
# simulation: noise (power factor on the noise target), pm (deg added to the PM target), r (factor
# on the PTAT's R1).
proc ::wuchop::size::chain {cfg tabs {adj {}}} {
    variable nominal
    set tt [dict get $tabs $nominal]
    set facts [chip_facts $cfg]
    if {[dict get $facts idd] eq ""} { ::wuchop::util::die "size: the chip's spec table has no supply_current row with a max: no budget" SIZE }
    variable n2sel
    set fchop [dict get $cfg fchop]; set bw [dict get $cfg target.bw]
    # step 5b picks the second stage's nfet finger: the first whose residual offset meets the
    # budget; each is sized through the whole chain (table lookups only)
    set tried {}
    for {set n2sel 0} {$n2sel < [llength [choice n2 fingers]]} {incr n2sel} {
        # steps 1-5 twice: the first pass leaves the post-chopper devices a share of the noise
        # (choice post), the second the share the first pass's second stage takes
        set post [dict map {c tab} $tabs {expr {[choice post share] * [dict get $cfg target.noise] ** 2}}]
        foreach pass {1 2} {
            set fs [first_stage $tabs $cfg $facts $post [::wuchop::util::dget $adj noise 1.0]]
            set f0 [dict get $fs corners $nominal]
            # Cp: Cgg alone for a first Cm, then with the Miller term at fchop, the bandwidth and DC
            set cap [caps $tt $cfg [dict get $f0 cp]]
            set cmv [cm $tt $cfg [dict get $fs gm1] [dict get $cap beta]]
            set cm0 [dict get $cmv cm]
            set cap [caps $tt $cfg [cp_at $fchop $f0 $cm0] [cp_at $bw $f0 $cm0] [cp_at 0 $f0 $cm0]]
            set cmv [cm $tt $cfg [dict get $fs gm1] [dict get $cap beta_bw]]
            set ss [second_stage $tabs $cfg $fs $cap $cmv $facts [::wuchop::util::dget $adj pm 0]]
            set post [post_noise $fs $ss $cap]
        }
        set off [offset $cfg $fs $ss $facts]
        lappend tried $off
        if {[dict get $off ok]} break
    }
    if {![dict get $off ok]} {
        ::wuchop::util::die "size: no second-stage finger of [choice n2 fingers] keeps the residual offset inside the budget:\n  [join [lmap o $tried {offset_text $o}] "\n  "]" SIZE
    }
    set gm2 [dict get $ss corners $nominal gm2]
    set rmv [rm $tt [dict get $ss rm]]
    set pt [ptat $tt $cfg [::wuchop::util::dget $adj r 1.0]]
    set bud [budget $fs $ss $pt]
    set d [design $cfg $facts $fs $cap $cmv $ss $rmv $pt]
    set parts [dict create facts $facts fs $fs cap $cap cm $cmv ss $ss rm $rmv ptat $pt budget $bud adj $adj \
        post $post offset $off offsets $tried]
    return [dict create design $d parts $parts report [report $cfg $tabs $parts]]
}

# post_noise FS SS CAP -- dict corner -> the input noise at 10 Hz (V^2/Hz, noise gain included)
# of the devices after the chopper: the second stage's (both sides, `n2_at` sv10 at g2) over A1^2.
# (Rm's and the bias's are orders below it.)
proc ::wuchop::size::post_noise {fs ss cap} {
    set out [dict create]
    dict for {c f} [dict get $fs corners] {
        dict set out $c [expr {[dict get $cap ng] ** 2 * 2 * [dict get $ss corners $c sv10] / [dict get $f a1] ** 2}]
    }
    return $out
}

# mm_models CFG -- the model file of the core table's mismatch run (its MC's section: the kit's
# per-instance mismatch terms), for the hand offset.
proc ::wuchop::size::mm_models {cfg} {
    set c [dict get [core_table] conditions]
    if {![dict exists $c mc]} { ::wuchop::util::die "size: spec/core.tcl declares no mc run: no mismatch section for the residual offset" SIZE }
    return [::wuchop::kit::run_models [dict get $cfg pdk] [file join [::wuchop::util::run_dir kit] models] [dict get $c mc]]
}

# offset CFG FS SS FACTS -- step 5b at the nominal corner: dict finger (n2's wf l), the kit's VT
# sigmas s5 (n2 as drawn, nf2 fingers) and s7 (one pfet source, np bias fingers), ratio
# gm7/gm5, sigma_vos2, a1, dyn (4 fchop C1/gm1), residual (sigma of Vos2 (1/A1 + dyn), V), margin
# (the MC's sampling factor), budget (the core table's residual_sigma), ok.
proc ::wuchop::size::offset {cfg fs ss facts} {
    variable nominal
    set mf [mm_models $cfg]
    set nf2 [dict get $ss nf2]; set np [dict get $ss np]
    set s5 [::wuchop::xcheck::vt_sigma $mf nfet [expr {[n2f wf] * $nf2}] [n2f l] 1]
    set s7 [::wuchop::xcheck::vt_sigma $mf pfet [expr {[choice bias wf] * $np}] [choice bias l] 1]
    set f [dict get $fs corners $nominal]; set r [dict get $ss corners $nominal]
    set ratio [expr {[dict get $r gm_p2] / [dict get $r gm2]}]
    set sv [expr {sqrt(2) * hypot($s5, $ratio * $s7)}]
    set dyn [expr {4 * [dict get $cfg fchop] * [dict get $f c1] / [dict get $f gm1]}]
    set res [expr {$sv * (1.0 / [dict get $f a1] + $dyn)}]
    set margin [expr {1 + [choice offset sigmas] / sqrt(2.0 * ([dict get $facts mc_n] - 1))}]
    set budget [dict get $facts resid]
    return [dict create finger [list [n2f wf] [n2f l]] nf2 $nf2 np $np s5 $s5 s7 $s7 ratio $ratio sigma_vos2 $sv \
        a1 [dict get $f a1] dyn $dyn residual $res margin $margin budget $budget ok [expr {$res * $margin <= $budget}]]
}

# offset_text OFF -- one line of step 5b (OFF: `offset`).
proc ::wuchop::size::offset_text {o} {
    lassign [dict get $o finger] wf l
    return [format "n2 %d x %g/%g um: sVT %.3f mV; sources %d x %g/%g um: sVT %.3f mV, gm7/gm5 %.3f: sigma(Vos2) %.3f mV; A1 %.0f (+ %.1f %% for d1's charge at the edges): sigma %.2f uV x %.3f (the MC's sampling margin) = %.2f uV %s %.2f uV" \
        [dict get $o nf2] $wf $l [expr {1e3 * [dict get $o s5]}] [dict get $o np] [choice bias wf] [choice bias l] [expr {1e3 * [dict get $o s7]}] \
        [dict get $o ratio] [expr {1e3 * [dict get $o sigma_vos2]}] [dict get $o a1] [expr {100 * [dict get $o dyn] * [dict get $o a1]}] \
        [expr {1e6 * [dict get $o residual]}] [dict get $o margin] [expr {1e6 * [dict get $o residual] * [dict get $o margin]}] \
        [expr {[dict get $o ok] ? "<=" : "OVER"}] [expr {1e6 * [dict get $o budget]}]]
}

# report CFG TABS PARTS -- the sizing report: the chain, step by step, with its numbers.
proc ::wuchop::size::report {cfg tabs parts} {
    variable nominal; variable choices
    set F ::wuchop::schema::fmt
    dict with parts {}
    set t "wuchop size: [dict get $cfg chip] (tables: [join [lmap {c tab} $tabs {string cat $c " " [file tail [dict get $tab path]]}] {, }])\n"
    set absent [lmap c [dict keys [dict get [core_table] conditions corners]] {expr {[dict exists $tabs $c] ? [continue] : $c}}]
    if {[llength $absent]} { append t "no tables of [join $absent {, }]: their corner checks are not made\n" }
    if {[dict size $adj]} { append t "corrections from the closing simulation: $adj\n" }
    append t "\ntargets: gain [dict get $cfg target.gain] dB, noise [$F [dict get $cfg target.noise] V/rtHz] chopped at 10 Hz (fchop [$F [dict get $cfg fchop] Hz]),\
        bandwidth [$F [dict get $cfg target.bw] Hz], phase margin [dict get $cfg target.pm] deg; from the chip's tables: CL [$F [dict get $facts cl] F],\
        supply budget [$F [dict get $facts idd] A], static 10 Hz noise of the first stage <= [expr {[dict get $facts noise10] eq "" ? "-" : [$F [dict get $facts noise10] V/rtHz]}]\n"
    append t "\n1. noise -> gm1, the pair and its loads (pair pfet [choice pair wf] um fingers at gm/ID [choice pair gmid];\
        loads nfet [choice load wf] um fingers, L [dict get $fs l3] um, gm/ID [choice load gmid]; noise gain [choice ng value]):\n"
    foreach l [dict get $fs log] { append t "   $l\n" }
    append t "   chosen: pair L [dict get $fs l1] um, [dict get $fs nf1] x [choice pair wf] um; loads [dict get $fs nf3] x [choice load wf] um / [dict get $fs l3] um;\
        node 1 at [format %.3f [dict get $fs vd1]] V (the second stage's VGS)\n"
    append t "   gm1 needed [$F [format %.4g [dict get $fs gm1_req]] S], sized [$F [format %.4g [dict get $fs gm1]] S] ([format %.3f [expr {[dict get $fs id1] * 1e6}]] uA a side)\n"
    append t "   chopped input noise at 10 Hz (x noise gain; the first stage folded: white + [format %.4f [::wuchop::noise::flicker_factor]] x its 1/f at fchop; + the second stage's 10 Hz noise over A1, step 5), with the PTAT's current at each corner:"
    dict for {c f} [dict get $fs corners] {
        set pre [expr {[dict get $f noise] * [dict get $cap ng]}]
        append t [format " %s %.1f nV/rtHz (first stage %.1f, second %.1f; gm1 %.2f uS)" $c [expr {1e9 * sqrt($pre ** 2 + [dict get $post $c])}] \
            [expr {1e9 * $pre}] [expr {1e9 * sqrt([dict get $post $c])}] [expr {[dict get $f gm1] * 1e6}]]
    }
    append t "; static 10 Hz (no noise gain) [format %.0f [expr {[dict get $fs corners $nominal noise10] * 1e9}]] nV/rtHz\n"
    append t "\n2. bias: ibias [$F [choice bias ibias] A] into [choice bias nf] x [choice bias wf]/[choice bias l] um; tail [dict get $fs tnf] fingers = [$F [expr {2 * [dict get $fs id1]}] A]\n"
    append t "\n3. gain -> Cin/Cfb: [dict get $cap nin]:[dict get $cap nfb] units of a [dict get $cap side] um MiM square ([$F [format %.4g [dict get $cap cu]] F]):\
        Cin [$F [format %.4g [dict get $cap cin]] F] (>= [$F [format %.4g [dict get $cap cin_min]] F] for the noise gain), Cfb [$F [format %.4g [dict get $cap cfb]] F];\
        Cp (the pair's Cgg [$F [format %.4g [dict get $fs cp]] F] and its Cgd [$F [format %.4g [dict get $fs corners $nominal cgd1]] F] x (1 + A1(f))): [$F [format %.4g [dict get $cap cp_dc]] F] at DC,\
        [$F [format %.4g [dict get $cap cp_bw]] F] at the bandwidth, [$F [format %.4g [dict get $cap cp]] F] at fchop; noise gain [format %.4f [dict get $cap ng]] (fchop),\
        beta 1/[format %.1f [expr {1.0 / [dict get $cap beta_bw]}]] (bandwidth), 1/[format %.1f [expr {1.0 / [dict get $cap beta_dc]}]] (DC);\
        gain [format %.3f [expr {20 * log10([dict get $cap ratio])}]] dB (target [dict get $cfg target.gain])\n"
    set f [dict get $fs corners $nominal]; set r2 [dict get $ss corners $nominal]
    set a0 [expr {[dict get $f gm1] / ([dict get $f gds1] + [dict get $f gds3]) * [dict get $r2 gm2] / [dict get $r2 gds2]}]
    set t0 [expr {$a0 * [dict get $cap beta_dc]}]
    append t "   loop gain T = A0 beta = [format %.1f [expr {20 * log10($a0)}]] dB - [format %.1f [expr {-20 * log10([dict get $cap beta_dc])}]] dB =\
        [format %.1f [expr {20 * log10($t0)}]] dB (A0 = gm1/(gds1 + gds3) x gm2/gds2 from the tables; beta at DC, Cp with A1's Miller term): gain error\
        20 log(1 + 1/T) = [format %.4f [expr {20 * log10(1 + 1.0 / $t0)}]] dB of its [choice gain err_db] dB budget (T >= [format %.1f [expr {20 * log10(1.0 / (10 ** ([choice gain err_db] / 20.0) - 1))}]] dB)\n"
    set bw [expr {[dict get $cap beta_bw] * [dict get $fs gm1] / (2 * acos(-1) * [dict get $cm cm])}]
    append t "\n4. bandwidth -> Cm = beta gm1/(2 pi BW) = [$F [format %.4g [dict get $cm want]] F]: [dict get $cm n] units of [dict get $cm side] um\
        ([$F [format %.4g [dict get $cm cm]] F]); closed-loop bandwidth [$F [format %.4g $bw] Hz];\
        ripple tau/Tcp = fchop/(pi BW) = [format %.2f [expr {[dict get $cfg fchop] / (acos(-1) * $bw)}]]\n"
    append t "\n5. phase margin -> gm2 (designed for [dict get $ss pm_design] deg): second stage [dict get $ss np] x [$F [dict get $ss unit] A] =\
        [$F [dict get $ss i2] A] a side, n2 [dict get $ss nf2] x [n2f wf] um / [n2f l] um; CMFB: [dict get $ss ldc] load finger(s) driven,\
        nb/tails/Z [format %.3f [dict get $ss wnb]] um wide at [dict get $ss cmk] unit(s) ([$F [dict get $ss cmu] A]: nb's diode at the loads' density no narrower than 0.42 um)\n"
    dict for {c r} [dict get $ss corners] {
        append t [format "   %s: gm2 %.3f uS >= %.3f (differential loop %.3f, CM loop %.3f: G_cm %.2f uS, pZ %.0f kHz, theta %.1f deg); CL' %.3f pF; hand PM: differential %.1f deg at %.0f Hz, CM %.1f deg at %.1f kHz (Rm's zero %+.1f deg, Rm %.1f kohm there against 1/gm2 %.1f); CMFB tail VDS %.0f mV (VDSAT %.0f)\n" \
            $c [expr {[dict get $r gm2] * 1e6}] [expr {[dict get $r req] * 1e6}] [expr {[dict get $r req_dm] * 1e6}] [expr {[dict get $r req_cm] * 1e6}] \
            [expr {[dict get $r gcm] * 1e6}] [expr {[dict get $r pz] / 1e3}] [dict get $r theta] [expr {[dict get $r clp] * 1e12}] \
            [dict get $r pm_dm] [dict get $r fc_dm] [dict get $r pm_cm] [expr {[dict get $r fc_cm] / 1e3}] [dict get $r zr] \
            [expr {[dict get $r rm] / 1e3}] [expr {1e-3 / [dict get $r gm2]}] \
            [expr {[dict get $r vds_ct] * 1e3}] [expr {[dict get $r vdsat_ct] * 1e3}]]
    }
    append t "\n5b. offset -> the second stage's nfet finger (the first of [choice n2 fingers] inside the budget; the core table's residual_sigma over its [dict get $facts mc_n]-run MC):\n"
    foreach o $offsets { append t "   [offset_text $o]\n" }
    set gm2 [dict get $ss corners $nominal gm2]
    append t "\n6. Rm = 1/gm2 where Rm (its R corner and TC) over 1/gm2 is least (step 5) = [$F [format %.4g [dict get $rm want]] ohm]: [dict get $rm n] x res_xhigh_po [dict get $rm w] x [dict get $rm l] um =\
        [$F [format %.4g [dict get $rm r]] ohm] (residual [format %+.2f [expr {100 * ([dict get $rm r] * $gm2 - 1)}]] % of 1/gm2)\n"
    append t [ripple_text $cfg $fs $cap $cm $ss $rm [dict get $facts cl]]
    append t "\n7. PTAT: branch current ibias/[choice ptat out] = [$F [dict get $ptat iu] A]; R1 = VT ln [choice ptat n] / I x [choice ptat corr] x [format %.4f [dict get $ptat trim]] (the closing simulation's trim) =\
        [$F [format %.4g [dict get $ptat r]] ohm] (VT [format %.2f [expr {[dict get $ptat vt] * 1e3}]] mV): [dict get $ptat k] x [string range [choice ptat r_model] 14 end] [dict get $ptat w] x [dict get $ptat l] um\
        ([$F [format %.4g [dict get $ptat rv]] ohm]); a PTAT current keeps gm1 = ID/(n UT) of a weak-inversion pair steady, and R1's own +5e-4/K\
        takes the moderate inversion's T^0.85\n"
    append t "   the bias current at each corner pair over tt, (T/T_tt) R1(tt)/R1(pair, T) from the kit (R1's R corner and TC; least/most over the TC readings):"
    dict for {run x} [spread $cfg] {
        append t [format " %s %.3f/%.3f (T alone %.3f)" $run [dict get $x lo] [dict get $x hi] [dict get $x ideal]]
    }
    append t "\n"
    set tot 0.0
    append t "\n8. supply current at $nominal:\n"
    dict for {k v} $budget { append t [format "   %-40s %6.3f uA\n" $k [expr {$v * 1e6}]]; set tot [expr {$tot + $v}] }
    lassign [hot_factor $cfg] hf hot hrun ideal
    append t [format "   %-40s %6.3f uA\n" "total at $nominal" [expr {$tot * 1e6}]]
    foreach {what f} [list "an ideal bias (~T: x[format %.3f $ideal])" $ideal "temperature-true (~T/R1: x[format %.3f $hf])" $hf] {
        set hi [expr {$tot * $f}]
        append t [format "   %-56s %6.3f uA of %.3f uA (%s)\n" "total at $hrun, $hot C, $what" [expr {$hi * 1e6}] [expr {[dict get $facts idd] * 1e6}] \
            [expr {$hi <= [dict get $facts idd] ? "[format %.1f [expr {100 * (1 - $hi / [dict get $facts idd])}]] % margin" : "OVER the budget"}]]
    }
    append t [format "   the design holds %.0f %% margin at %s (choice idd): %s\n" [expr {100 * [choice idd margin]}] $hrun \
        [expr {$tot * $hf <= (1 - [choice idd margin]) * [dict get $facts idd] ? "met" : "NOT met"}]]
    append t "\ndesign choices (::wuchop::size::choices):\n"
    dict for {k v} $choices { append t "   $k: [dict remove $v why] -- [dict get $v why]\n" }
    return $t
}

# ripple_params CFG FS CAP CM SS RM CL -- the ripple model's parameters of this design at tt,
# without the offset (lib/wuchop/ripple.tcl): the report's prediction and the design's ripple.*
# keys are both made from it.
proc ::wuchop::size::ripple_params {cfg fs cap cm ss rm cl} {
    variable nominal
    return [dict create gm1 [dict get $fs gm1] gm2 [dict get $ss corners $nominal gm2] cm [dict get $cm cm] \
        rm [dict get $rm r] cin [dict get $cap cin] cfb [dict get $cap cfb] cp [dict get $fs cp] cl $cl \
        fchop [dict get $cfg fchop] \
        ro1 [expr {1.0 / ([dict get $fs corners $nominal gds1] + [dict get $fs corners $nominal gds3])}] \
        ro2 [expr {1.0 / [dict get $ss corners $nominal gds2]}]]
}

# ripple_text CFG FS CAP CM SS RM CL -- what the ripple model predicts for this design at the
# offset ::wuchop::ripple::design_vos: regime and peak-to-peak with Rm as sized and with Rm x 4
# (the specification's planted fault).
proc ::wuchop::size::ripple_text {cfg fs cap cm ss rm cl} {
    set vos $::wuchop::ripple::design_vos
    set p [ripple_params $cfg $fs $cap $cm $ss $rm $cl]
    dict set p vos $vos
    set a [::wuchop::ripple::report $p]
    dict set p rm [expr {4 * [dict get $rm r]}]
    set b [::wuchop::ripple::report $p]
    return [format "   ripple at Vos = %g mV: %s, %.2f mV pp (step %.3f mV); with Rm x 4: %.2f mV pp (%+.0f %%, step %.2f mV)\n" \
        [expr {$vos * 1e3}] [dict get $a regime] [expr {[dict get $a exact] * 1e3}] [expr {abs([dict get $a step]) * 1e3}] \
        [expr {[dict get $b exact] * 1e3}] [expr {100 * ([dict get $b exact] / [dict get $a exact] - 1)}] [expr {abs([dict get $b step]) * 1e3}]]
}

# total_idd PARTS -- the budget's total at the nominal corner (A).
proc ::wuchop::size::total_idd {parts} {
    return [tcl::mathop::+ {*}[dict values [dict get $parts budget]]]
}

# spread CFG -- dict run -> {lo hi readings temp ideal}: the bias current at each corner pair of
# the core's table over the nominal one, by hand: every branch mirrors the PTAT reference, whose
# current is VT ln(n)/R1, so the factor is (T/T_nom) R1_nom/R1 with R1 at each pair's R corner
# and temperature-true (heads + body x the card's factor under each TC reading the run declares),
# read from the kit (lib/wuchop/kit.tcl; the model files of the corner pairs, build/kit/models);
# lo and hi the least and most over the readings; ideal T/T_nom alone (a bias whose R held still).
proc ::wuchop::size::spread {cfg} {
    variable nominal
    set c [dict get [core_table] conditions corners]
    set t0 [expr {[dict get $c $nominal temp] + 273.15}]
    set out [dict create]
    dict for {run rc} $c {
        set fs [dict create]
        set ideal [expr {([dict get $rc temp] + 273.15) / $t0}]
        dict for {rd x} [r_ratio $cfg [choice ptat r_model] [choice ptat r_w] [choice ptat seg] $run] {
            dict set fs $rd [expr {$ideal / $x}]
        }
        set v [dict values $fs]
        dict set out $run [dict create lo [tcl::mathfunc::min {*}$v] hi [tcl::mathfunc::max {*}$v] readings $fs temp [dict get $rc temp] ideal $ideal]
    }
    return $out
}

# r_ratio CFG MODEL W L RUN -- dict reading -> R(RUN)/R(nominal) of a kit resistor strip MODEL
# W x L (um): each at its corner pair's R corner and temperature, temperature-true (heads + body
# x the card's factor under each TC reading RUN declares), read from the kit's files (once a
# process for each strip, run and table).
proc ::wuchop::size::r_ratio {cfg model w l run} {
    variable nominal
    variable _rr
    set c [dict get [core_table] conditions corners]
    set kit [dict get $cfg pdk]
    set key [list $kit $model $w $l $run $c]
    if {[info exists _rr] && [dict exists $_rr $key]} { return [dict get $_rr $key] }
    set mdir [file join [::wuchop::util::run_dir kit] models]
    set r {{run rd} {
        upvar c c kit kit mdir mdir model m w w l l
        set rc [dict get $c $run]
        set mf [::wuchop::kit::run_models $kit $mdir $rc]
        expr {[::wuchop::kit::heads_r $mf $m $w $l] + [::wuchop::kit::body_r $mf $m $w $l] * [::wuchop::kit::factor [::wuchop::kit::tc $kit $mf $m $rd] [dict get $rc temp]]}
    }}
    set out [dict create]
    foreach rd [::wuchop::util::dget [dict get $c $run] tc card] {
        dict set out $rd [expr {[apply $r $run $rd] / [apply $r $nominal $rd]}]
    }
    dict set _rr $key $out
    return $out
}

# c_low CFG SIDE -- the least MiM capacitance of a SIDE x SIDE um unit over the core table's corner
# pairs, against the nominal one (the C corner a pair names, read from the kit's files: the
# cap_mim_m3_1 subcircuit's carea at each pair's model file).
proc ::wuchop::size::c_low {cfg side} {
    variable nominal
    variable _cl
    set c [dict get [core_table] conditions corners]
    set kit [dict get $cfg pdk]
    set key [list $kit $side $c]
    if {[info exists _cl] && [dict exists $_cl $key]} { return [dict get $_cl $key] }
    set mdir [file join [::wuchop::util::run_dir kit] models]
    set cell sky130_fd_pr__cap_mim_m3_1
    set val {{run} {
        upvar c c kit kit mdir mdir cell cell side side
        set mf [::wuchop::kit::run_models $kit $mdir [dict get $c $run]]
        set e [dict get [::wuchop::kit::subckt $mf $cell] params carea]
        ::wuchop::kit::value $e [::wuchop::kit::scope $mf $cell [dict create w $side l $side mult 1]]
    }}
    set c0 [apply $val $nominal]
    set out [tcl::mathfunc::min {*}[lmap run [dict keys $c] {expr {[apply $val $run] / $c0}}]]
    dict set _cl $key $out
    return $out
}

# rm_ratio CFG RUN -- Rm's resistance at corner pair RUN over the nominal one, the least over
# the TC readings (`r_ratio` at Rm's width and segment length).
proc ::wuchop::size::rm_ratio {cfg run} {
    return [tcl::mathfunc::min {*}[dict values [r_ratio $cfg sky130_fd_pr__res_xhigh_po [choice rm w] [choice rm seg] $run]]]
}

# scale CFG RUN -- the bias current at corner pair RUN over the nominal one that the sizer designs
# the run for: the reading furthest from 1 (the least current where the pair gives less, the
# most where it gives more).
proc ::wuchop::size::scale {cfg run} {
    set s [dict get [spread $cfg] $run]
    return [expr {abs([dict get $s lo] - 1) >= abs([dict get $s hi] - 1) ? [dict get $s lo] : [dict get $s hi]}]
}

# hot_factor CFG -- {factor temp run ideal}: how much more every current is at the hottest corner
# of the core's table than at the nominal one (`spread`: its most over the readings); ideal is
# T_hot/T_nom alone.
proc ::wuchop::size::hot_factor {cfg} {
    variable nominal
    set c [dict get [core_table] conditions corners]
    set hot $nominal
    dict for {r rc} $c { if {[dict get $rc temp] > [dict get $c $hot temp]} { set hot $r } }
    set s [dict get [spread $cfg] $hot]
    return [list [dict get $s hi] [dict get $c $hot temp] $hot [dict get $s ideal]]
}

# ---------------------------------------------------------------------------- closed by simulation

# flat RES -- dict RUN.READING -> result of each TC reading of each run of core results RES (a
# run with one reading keeps its name).
proc ::wuchop::size::flat {res} {
    set out [dict create]
    dict for {run r} $res {
        dict for {rd x} [::wuchop::spec::readings $r] { dict set out [expr {$rd eq "" ? $run : "$run.$rd"}] $x }
    }
    return $out
}

# base_run NAME -- the run of a RUN.READING name.
proc ::wuchop::size::base_run {name} { return [lindex [split $name .] 0] }

# misses CFG D RES -- what the simulated core (RES: dict run -> core result, every TC reading of
# each run held) misses of the sized design D and the targets: a list of {what corrections text
# row run}, corrections a dict for `chain`'s ADJ (noise: power factor on the noise target; pm: deg
# more; r: factor on R1), empty when no correction of the sizer's can mend it (it would break
# another target), row the core table's row it fails and run where; empty when all hold. A current raise is
# applied only when the most current any run draws, raised as much, stays inside the budget.
proc ::wuchop::size::misses {cfg d res} {
    set out {}
    set target [dict get $cfg target.noise]
    set pmt [dict get $cfg target.pm]
    set budget [dict get [chip_facts $cfg] idd]
    # a raise may use the budget less the design's margin (choice idd)
    set room [expr {(1 - [choice idd margin]) * $budget}]
    set worstn 0; set wn ""
    set worstpm 1e9; set wp ""
    set lowg 1e9; set wg ""
    set hi 0; set wh ""
    dict for {run r} [flat $res] {
        set f [dict get $r figures]
        set n [expr {[dict get $f noise_chop] * 1e-9}]
        if {$n / $target > $worstn} { set worstn [expr {$n / $target}]; set wn $run }
        foreach k {pm pm_cm} {
            if {[dict get $f $k] < $worstpm} { set worstpm [dict get $f $k]; set wp "$run $k" }
        }
        set g [expr {[dict get $f gm1] * 1e-6 / [dict get $d sized.gm1]}]
        if {$g < $lowg} { set lowg $g; set wg $run }
        set i [expr {[dict get $f idd] * 1e-6}]
        if {$i > $hi} { set hi $i; set wh $run }
    }
    # a raise of the first stage's current by F: {corrections text-tail}, or no corrections when
    # the most current drawn would pass the budget
    set raise {{f} {
        upvar hi hi wh wh room room
        if {$hi * $f <= $room} { return [list [dict create noise $f] [format "the first stage's current raised by %.1f %%" [expr {100 * ($f - 1)}]]] }
        return [list {} [format "a raise of %.1f %% would put %s at %.2f uA, over the %.2f uA the budget less its margin allows: not corrected" \
            [expr {100 * ($f - 1)}] $wh [expr {$hi * $f * 1e6}] [expr {$room * 1e6}]]]
    }}
    if {$worstn > 1.0} {
        lassign [apply $raise [expr {$worstn ** 2 * 1.02}]] c tail
        lappend out [list noise $c [format "noise %.1f nV/rtHz at %s over the target %.1f: %s" \
            [expr {$worstn * $target * 1e9}] $wn [expr {$target * 1e9}] $tail] noise [base_run $wn]]
    } elseif {$lowg < 1.0} {
        lassign [apply $raise [expr {1.02 / $lowg}]] c tail
        lappend out [list gm1 $c [format "gm1 at %s %.1f %% under the sized %.2f uS: %s" $wg [expr {100 * (1 - $lowg)}] [expr {[dict get $d sized.gm1] * 1e6}] $tail] gm1 [base_run $wg]]
    }
    if {$worstpm < $pmt} {
        lappend out [list pm [dict create pm [expr {$pmt - $worstpm + 1.0}]] \
            [format "phase margin %.1f deg (%s) under the target %.1f: gm2 sized for %.1f deg more" $worstpm $wp $pmt [expr {$pmt - $worstpm + 1.0}]] \
            [lindex $wp 1] [base_run [lindex $wp 0]]]
    }
    if {$hi > $budget} {
        lappend out [list idd {} [format "supply %.3f uA at %s over the %.2f uA budget: no sizing step lowers it without the noise target (the bias's spread)" \
            [expr {$hi * 1e6}] $wh [expr {$budget * 1e6}]] supply_current [base_run $wh]]
    }
    if {[dict exists $res tt]} {
        set ib [::wuchop::util::dget [dict get $res tt] ibias_A ""]
        if {$ib ne "" && abs($ib / [dict get $d ibias] - 1) > 0.02} {
            lappend out [list r [dict create r [expr {$ib / [dict get $d ibias]}]] \
                [format "the PTAT gives %.3f uA at tt against %.3f uA: R1 scaled by %.4f" [expr {$ib * 1e6}] [expr {[dict get $d ibias] * 1e6}] [expr {$ib / [dict get $d ibias]}]] gm1 tt]
        }
    }
    return $out
}

# measured_text RES D -- the simulated figures of the sized core, a line a run and TC reading.
proc ::wuchop::size::measured_text {res d} {
    set t ""
    dict for {run r} [flat $res] {
        set f [dict get $r figures]
        set sh [::wuchop::util::dget [::wuchop::util::dget $r ctx {}] body_noise_share {}]
        set share [expr {[dict exists $sh fchop] ? [format ", res bodies' 4kTR %s of the noise power at fchop" \
            [join [lmap {c v} [dict get $sh fchop] {format "%s %.2g %%" $c [expr {100 * $v}]}] { }]] : ""}]
        append t [format "   %s: gm1 %.2f uS (sized >= %.2f), gm2 %.3f uS (>= %.3f), PM %.1f deg at %.0f Hz, CMFB PM %.1f deg at %.1f kHz, loop gain %.1f dB, noise chopped %.1f nV/rtHz at 10 Hz (folded first stage %.1f, second stage %.1f; static %.1f at fchop, %.1f at 10 Hz), supply %.3f uA, worst margin %.0f mV%s%s\n" \
            $run [dict get $f gm1] [expr {[dict get $d sized.gm1] * 1e6}] [dict get $f gm2] [expr {[dict get $d sized.gm2] * 1e6}] \
            [dict get $f pm] [dict get $f fc] [dict get $f pm_cm] [expr {[dict get $f fc_cm] / 1e3}] [dict get $f loop_gain] \
            [dict get $f noise_chop] [dict get $r ctx noise_fold pre_nV] [dict get $r ctx noise_fold post_nV] [dict get $f noise_fchop] [dict get $f noise_10] [dict get $f idd] [dict get $f sat_margin] \
            [expr {[dict exists $f gm1_drift] ? [format ", gm1 over -40..85 C within %.2f %% (%s)" [dict get $f gm1_drift] [gm1_temps $r]] : ""}] $share]
    }
    return $t
}

# gm1_temps RES -- "gm1 T1 uS at T1 C, ..." of a core result that measured gm1 at its drift
# temperatures (and at its own).
proc ::wuchop::size::gm1_temps {res} {
    set out {}
    dict for {t d} [::wuchop::util::dget $res drift {}] {
        if {[dict exists $d gm1]} { lappend out [list $t [format "%.2f uS at %g C" [dict get $d gm1] $t]] }
    }
    return [join [lmap x [lsort -real -index 0 $out] {lindex $x 1}] ", "]
}

# unmet CFG -- the unmet list (spec/unmet.txt, ::wuchop::spec::unmet) read against the chip's tables.
proc ::wuchop::size::unmet {cfg} {
    set tables [dict create]
    foreach n [concat $::wuchop::spec::subblocks [list [dict get $cfg spec]]] { dict set tables $n [::wuchop::spec::named $n] }
    return [::wuchop::spec::unmet [::wuchop::spec::unmet_path] $tables]
}

# close CFG CFGPATH JOBDIR TABS R -- the sizer's closing loop: simulate the sized core with its
# bias at the spec's corners (build/JOB/size/iterK), hold it against the targets, re-size with the
# corrections `misses` gives, at most `iterations` rounds; a round whose misses have no correction
# ends it (the next would simulate the same design). Returns R (chain's dict) of the last round
# with its report extended by what each round measured, `closing` (one line) and `missed` (the
# core rows still missed).
proc ::wuchop::size::close {cfg cfgpath jobdir tabs r} {
    variable iterations
    set adj [dict create]
    set log ""
    for {set k 1} {$k <= $iterations} {incr k} {
        set d [dict get $r design]
        set cfgk [dict merge $cfg $d]
        set runs [dict keys [dict get [::wuchop::core::conditions] corners]]
        # the power-up is the flow's (`wuchop sim`): no sizing step corrects it
        set res [::wuchop::core::run $cfgk $jobdir $runs [::wuchop::sim::ncpu] size/iter$k [dict create powerup {}]]
        append log "round $k: simulated ([join [dict keys [flat $res]] { }]):\n[measured_text $res $d]"
        set m [misses $cfg $d $res]
        if {![llength $m]} {
            append log "round $k: every target met; the design stands\n"
            dict set r closing "converged in $k round(s)"
            dict set r measured $res
            dict set r missed {}
            dict set r report "[dict get $r report]\nclosed by simulation (lib/wuchop/corebench.tcl, at most $iterations rounds):\n$log"
            return $r
        }
        set fixable 0
        foreach x $m {
            lassign $x what c text
            append log "   miss: $text\n"
            dict for {ck cv} $c {
                set fixable 1
                set old [::wuchop::util::dget $adj $ck [expr {$ck eq "pm" ? 0 : 1.0}]]
                dict set adj $ck [expr {$ck eq "pm" ? $old + $cv : $old * $cv}]
            }
        }
        if {!$fixable} { append log "round $k: no correction of the sizer's mends these misses; the design stands\n"; break }
        if {$k < $iterations} { set r [chain $cfg $tabs $adj] }
    }
    dict set r closing "NOT met after [expr {min($k, $iterations)}] round(s): [join [lmap x $m {lindex $x 2}] {; }]"
    dict set r measured $res
    dict set r missed [lsort -unique [lmap x $m {list [lindex $x 3] [lindex $x 4]}]]
    dict set r report "[dict get $r report]\nclosed by simulation (lib/wuchop/corebench.tcl, at most $iterations rounds):\n$log"
    return $r
}

# ---------------------------------------------------------------------------- CLI

# size: wuchop size ?-config C? ?-run JOB? ?-tables DIR? ?-close 0|1? -- size the chip from its
# targets and the gm/ID tables (build/JOB/gmid, or DIR); write build/JOB/size/design.cfg and
# report.txt; with -close 1 (the default) simulate the sized core and re-size from what it
# measured (`close`).
proc ::wuchop::cli::size {opts} {
    set cfgpath [dict get $opts -config]
    set cfg [::wuchop::config::load $cfgpath]
    set jobdir [file dirname [job $opts $cfg size]]
    set tdir [expr {[dict exists $opts -tables] ? [dict get $opts -tables] : [file join $jobdir gmid]}]
    set tabs [::wuchop::size::tables $cfg $tdir]
    set r [::wuchop::size::chain $cfg $tabs]
    set close [expr {[dict exists $opts -close] ? [dict get $opts -close] : 1}]
    if {$close ni {0 1}} { ::wuchop::util::die "option -close: '$close'; expected 0 or 1" }
    set notes [list "tables: $tdir"]
    if {$close} {
        set r [::wuchop::size::close $cfg $cfgpath $jobdir $tabs $r]
        lappend notes "closed by simulation: [dict get $r closing]"
    }
    set rep [dict get $r report]
    set budget [dict get $r parts facts idd]
    # the design's own currents must fit the budget with a bias that holds (every branch ~T): the
    # unmet list may hold the bias's spread over the corner pairs, never a design that is over by itself
    lassign [::wuchop::size::hot_factor $cfg] hf hot hrun ideal
    set own [expr {[::wuchop::size::total_idd [dict get $r parts]] * $ideal}]
    # the most current at the hottest corner: simulated when the loop ran, else the chain's hand
    # figure (every branch ~T)
    if {[dict exists $r measured]} {
        set tot [tcl::mathfunc::max {*}[lmap {k x} [::wuchop::size::flat [dict get $r measured]] {expr {1e-6 * [dict get $x figures idd]}}]]
    } else {
        set tot [expr {[::wuchop::size::total_idd [dict get $r parts]] * $hf}]
    }
    # a miss stands only where the one unmet list holds its row (spec/unmet.txt)
    set missed [::wuchop::util::dget $r missed {}]
    if {$tot > $budget && [list supply_current $hrun] ni $missed} { lappend missed [list supply_current $hrun] }
    set u [::wuchop::size::unmet $cfg]
    set open [lmap m $missed {expr {[::wuchop::spec::listed $u core/[lindex $m 0] [lindex $m 1]] ? [continue] : [join $m @]}}]
    if {[llength $missed]} {
        append rep "\nmissed rows of spec/core.tcl: [join [lmap m $missed {join $m @}] {, }]; held in spec/unmet.txt: [expr {[llength $open] ? "not [join $open {, }]" : "all"}]\n"
        lappend notes "missed (core rows): [join [lmap m $missed {join $m @}] {, }]"
    }
    set p [::wuchop::design::write $jobdir $cfgpath $cfg [dict get $r design] $notes]
    ::wuchop::util::write_atomic [file join $jobdir size report.txt] $rep
    puts -nonewline $rep
    puts "size: design $p; report [file join $jobdir size report.txt]"
    if {$own > $budget} {
        ::wuchop::util::die "size: the sized core and bias draw [::wuchop::schema::fmt [format %.4g $own] A] at $hrun ($hot C) even with a bias that holds (~T), over the budget [::wuchop::schema::fmt $budget A] (the chip's supply_current row)" SIZE
    }
    # simulated: the most current any run drew, inside the budget less the margin
    set room [expr {(1 - [::wuchop::size::choice idd margin]) * $budget}]
    if {[dict exists $r measured] && $tot > $room && $tot <= $budget} {
        ::wuchop::util::die "size: the sized core and bias draw [::wuchop::schema::fmt [format %.4g $tot] A] simulated at the hottest corner pair, over [::wuchop::schema::fmt [format %.4g $room] A] (the budget [::wuchop::schema::fmt $budget A] less the [expr {round(100 * [::wuchop::size::choice idd margin])}] % margin of choice idd; design and report written: $p)" SIZE
    }
    # the design's hand figure at the hottest pair (every branch ~T/R1) inside the budget less the margin
    set hand [expr {[::wuchop::size::total_idd [dict get $r parts]] * $hf}]
    set lim [expr {(1 - [::wuchop::size::choice idd margin]) * $budget}]
    if {$hand > $lim} {
        ::wuchop::util::die "size: the sized core and bias draw [::wuchop::schema::fmt [format %.4g $hand] A] at $hrun ($hot C) by hand (x[format %.3f $hf] of tt: the bias's spread), over [::wuchop::schema::fmt [format %.4g $lim] A] (the budget [::wuchop::schema::fmt $budget A] less the [expr {round(100 * [::wuchop::size::choice idd margin])}] % margin; design and report written: $p)" SIZE
    }
    if {[llength $open]} {
        if {[string match NOT* [::wuchop::util::dget $r closing ""]]} {
            ::wuchop::util::die "size: [dict get $r closing] (rows not in spec/unmet.txt: [join $open {, }]; design and report written: $p)" SIZE
        }
        ::wuchop::util::die "size: the sized core and bias draw [::wuchop::schema::fmt [format %.4g $tot] A] at the hottest corner, over the budget [::wuchop::schema::fmt $budget A] (the chip's supply_current row)" SIZE
    }
}
