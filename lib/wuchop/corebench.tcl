# wuchop::corebench -- the CCIA core (.subckt core: two-stage Miller, CMFB inside) with its PTAT
# reference (.subckt ptat) in the closed-loop CCIA bench: one ngspice deck a run (one process,
# one model load, one .control block) measures every figure twice, by two analyses or methods.
#
# The bench (ideal elements live here only): Vdd; vocm; an ideal differential input source Vid
# (E sources split it +-1/2 around the input common mode vcm) into Cin on each side; Cfb from
# each output to the opposite gate (inp -> d1p inverting -> outp inverting: Cfb from outp goes
# to the inn gate); the gates' DC path by 1e18 H inductors to vcm (an exact .op: DC short, open
# at every analysis frequency); CL on each output; the core's ibias pin on the ptat's ibias pin.
# The first-stage outputs d1p/d1n reach the second-stage inputs g2p/g2n through the loop-break
# elements Vbp/Vbn (0 V, series voltage injection) and Ibp/Ibn (0 A, shunt current injection).
# Further bench elements: Vxp/Vxn (0 V, between each output and its Cfb: the second loop-gain
# measurement) and two AC shorts (a 0 V ammeter and a capacitor that is 1e-30 F until the gm
# measurements set it to 1 F) across d1p-d1n and outp-outn.
#
# P (a dict): models (the kit section's expanded model file), section, temp (C), core, ptat (the
# two netlists), supply, vcm (input common mode), vocm, cin, cfb, cl (F, ideal bench caps), fchop
# (Hz), drift_temps (C, a list, may be empty), devices (cell -> {{instance model} ...}: the MOS
# whose .op quantities are echoed; `devices PATH CELL` reads them), gm1_dev, gm2_dev; optional:
# truth {kit K reading R resistors {...}} (the netlists are temperature-true, ::wuchop::kit::
# temperature_true: the deck sets the kit resistors' body factor for its temperature and
# reading, and for each drift temperature) and noise_elements (cell -> the noise-only resistors
# of the bodies: their share of the output noise is echoed).
#
# Figures (units in `units`) and their second measurements (`methods`, tolerances in `tol`):
#   gm1, gm2       .op gm of gm1_dev / gm2_dev     | ac_gm: 2|i_short|/|v_drive| with the stage's
#                                                   outputs AC-shorted (Vid / the gap drives)
#   loop_gain      differential T at t_lf by Middlebrook double injection in the d1/g2 gap
#                                                 | v_out: series injection at the outputs
#   pm, fc         phase margin / crossover of that T | v_out; pm also hand: the two-pole
#                  formula with p2 and the Rm zero from the .op (fc from the main T)
#   pm_cm, fc_cm   the same of the common-mode (CMFB) loop, CM injection in the gap
#                                                 | closed_ac: T = Hn/(1 - Hn) from the closed-
#                                                   loop vocm -> output CM .ac; step: overshoot
#                                                   and peak time of a small vocm step
#   bw             closed-loop -3 dB frequency (.ac, Vid in) | step: ln 9/(2 pi t_10-90)
#   noise_fchop, noise_10   .noise of v(outp,outn), input Vid (referred to the CCIA input
#                  through Cin, noise gain included) | out_over_ac: onoise / |H| of an .ac
#   idd            supply current of core + ptat at the .op | tran: mean over a transient at DC
#   sat_margin     worst |vds| - |vdsat|, sat_exempt left out | node_vds: |V(D) - V(S)| - |vdsat|
#   out_cm         output common mode - vocm at the .op | tran: at the end of that transient
#   gm1_drift      max |gm1(T)/gm1(run temp) - 1| over drift_temps (only with drift_temps)
#                                                 | ac_gm: the same from the AC gm1
#   bias_pm, bias_fc  the PTAT's own loop (with P's bias_break): PM / crossover of T by double
#                  injection at its break point | ti: current injection alone (the load side's
#                  impedance far below the amplifier's output resistance); a current step's
#                  overshoot in ctx bias_step
#   powerup        (`powerup_deck`, its own process) the slowest settling of the supply current
#                  to its band after a supply ramp from 0 V | fine: the same at half the time
#                  step and trtol 1
# `parse` returns them with the .op (devices, nodes, margins), gm1 at every temperature and the
# hand/step inputs; `compare` holds each pair to its tolerance.
namespace eval ::wuchop::corebench {
    # Figures a run reports, with their units.
    variable units {gm1 uS gm2 uS loop_gain dB pm deg fc Hz pm_cm deg fc_cm Hz bw Hz
        noise_fchop nV/rtHz noise_10 nV/rtHz noise_chop nV/rtHz idd uA sat_margin mV out_cm mV gm1_drift %
        bias_pm deg bias_fc Hz powerup us residual_offset uV residual_sigma uV residual_mean uV}
    # figure -> {method tolerance ...}: the second measurements and the `tol` entry each is held
    # to. pm_cm has no `peaking` method: the closed-loop CM .ac of this core has no peak at ff
    # (PM > 65.5 deg) and near 61-64 deg it reads 1.4-1.6 deg high (kept in ctx cm_peaking).
    variable methods {
        gm1         {ac_gm gm_ac}
        gm2         {ac_gm gm_ac}
        loop_gain   {v_out t0_vout}
        pm          {v_out pm_vout hand pm_hand}
        fc          {v_out fc_vout}
        pm_cm       {closed_ac pmcm_closed}
        fc_cm       {closed_ac fccm_closed step fccm_step}
        bw          {step bw_step}
        noise_fchop {out_over_ac noise_cl_ac}
        noise_10    {out_over_ac noise_cl_ac}
        noise_chop  {closed noise_closed}
        residual_offset {dc residual_dc}
        residual_sigma  {dc_samples residual_dc_sigma pelgrom residual_pelgrom}
        idd         {tran idd_tran}
        sat_margin  {node_vds sat_vds_nodes}
        out_cm      {tran outcm_tran}
        gm1_drift   {ac_gm drift_ac}
        bias_pm     {ti biaspm_ti}
        powerup     {fine pu_fine}
    }
    # The cells' pins in order (the bench connects them by these names; core vss and ptat vss
    # go to ground).
    variable pins {
        core {vdd vss inp inn d1p d1n g2p g2n outp outn vocm ibias}
        ptat {vdd vss ibias}
    }
    # Core devices and nets the hand PM formula reads (the names xschem writes): the fixed and
    # CMFB-driven first-stage loads on d1p, the second-stage pfet source on outp, the CMFB
    # sense device whose gate is outp, the p side's MiM (its kit subckt's C element holds the
    # whole value, m included) and the node between it and Rm.
    variable hand_roles {loads {XM3 XM3C} p2 XM7 sense XMS1 cm XCM1 rm rm1}
    # Devices that need not be saturated, per cell (left out of sat_margin): the ptat's
    # start-up (MSU, MSD, MS1 and MXD off at VGS 0 once the reference runs, MSX and MS3 in triode
    # holding x at vdd and vs at 0); the core's pair dummies XMD (every terminal on vdd: off by
    # design).
    variable sat_exempt {ptat {XMSU XMSD XMS1 XMSX XMXD XMS3} core {XMD}}
    # Device quantities echoed at every .op (caps for the hand formula).
    variable devparams {id gm gds vds vdsat cgg cdd}
    # Gate DC path (H): a DC short for an exact .op (1e15 ohm resistors in its place left a 1.7 %
    # KCL error at the .op, measured on this bench), 6e15 ohm at 1 mHz: far above Cin's 8e12 ohm
    # there.
    variable gate_l 1e18
    # Loop-gain sweeps: points by count (40 a decade from 1 mHz to 100 MHz); T's DC plateau is
    # read at t_lf (the open-loop pole is near 3 Hz, the gate inductors are open above 1 uHz).
    variable loop_sweep {dec 40 1e-3 1e8}
    variable t_lf 1e-3
    # The frequency the AC transconductances are read at (Hz): the stage's output caps (Cm, Cgd)
    # carry < 1e-4 of the short-circuit current there, in quadrature. The short's capacitor (F):
    # 0.16 ohm at f_gm against megohms at the shorted nodes.
    variable f_gm 1.0
    variable short_c 1.0
    # The frequency Cm*Rm is read at from the Cm/Rm branch (Hz): |s Cm Rm| ~ 0.2, well resolved.
    variable f_rm 1e3
    # The closed-loop gain's passband reference for bw (Hz): the loop gain is > 55 dB there.
    variable f_ref 1.0
    # Transients, by points (step and stop in s; tmax bounds the step):
    #   dc: at DC from the .op (idd and out_cm second), gear (trapezoidal integration rings in
    #       i(Vdd), ptat report); 1000 points over 100 us (10 CM-loop time constants).
    #   cm: a vocm step of `size` V at `at` (the CM loop's ringing period is ~20 us: 20 ns steps
    #       put the peak within 1e-5 of its height); 2250 points.
    #   dm: a differential input step of `size` V at `at` (output 100x, 50 mV a side: inside
    #       the CMFB's linear range); closed-loop tau ~47 us: 400 us settles to 2e-4; 2100 points.
    variable tran {
        dc {step 100e-9 stop 100e-6 tmax 100e-9}
        cm {step 20e-9 stop 45e-6 tmax 20e-9 at 5e-6 size 2e-3}
        dm {step 200e-9 stop 420e-6 tmax 200e-9 at 20e-6 size 1e-3}
    }
    # Sanity limits (V): the outputs must sit at vocm within out_window (a stuck CMFB latches
    # them to a rail); no node may leave the rails by more than rail_slack (no DC path puts a
    # node of this circuit past a rail; the spurious xhigh_po solution sits at -10 kV).
    variable out_window 0.05
    variable rail_slack 0.05
    # In a power-up the fast ramps couple nodes past a rail until the junctions clamp them
    # (measured: d1 at -0.48 V for a 1 us ramp); past a junction's drop is a spurious solution.
    variable rail_slack_tran 0.6
    # Tolerances: name -> {kind value reason}. kind rel: |main - second| <= value * |second|;
    # abs: |main - second| <= value (in the figure's unit). "Measured" is the largest difference
    # over the fixture at tt 27, ss -40, ff 85 C and tt with CL 9 pF (tests/test_corebench.tcl).
    variable tol {
        gm_ac       {rel 0.002
            "the .op gm is the intrinsic device's; the AC short-circuit current also sees the kit's drain/source resistances (nrd, nrs) and the 0.16 ohm short; Cm and Cgd carry < 1e-4 in quadrature at 1 Hz: measured <= 0.05 % (gm2)"}
        t0_vout     {abs 0.05
            "at 1 mHz Cfb (8e14 ohm) is > 1e6 times the output impedance: voltage injection at the outputs is exact there; measured 0.000 dB"}
        pm_vout     {abs 0.3
            "voltage injection at the outputs ignores the output's loading by Cfb (beta 1/107): measured <= 0.06 deg"}
        fc_vout     {rel 0.005
            "as pm_vout: measured <= 0.07 %"}
        pm_hand     {abs 0.5
            "two-pole formula with the Rm zero; it neglects the pair's Cgd feed-forward and the CMFB's poles: measured <= 0.06 deg"}
        pmcm_step   {abs 1.5
            "second-order overshoot relation on a loop that also has the CMFB's pZ (~820 kHz) and the Rm zero: measured -0.87..+0.15 deg; only for PM 45-76 deg (no answer without overshoot)"}
        pmcm_closed {abs 0.5
            "T = Hn/(1 - Hn) from the vocm -> output CM .ac (Hn normalized at f_ref): the same loop closed; the vocm and sense paths of the diff-diff pair differ only by their slightly unequal bias: measured <= 0.10 deg near 60-80 deg, 0.34 deg at 113 deg (the cold pair, where Rm's zero leads: Hn's phase is read far from -180)"}
        fccm_closed {rel 0.01
            "as pmcm_closed: measured <= 0.17 %"}
        fccm_step   {rel 0.10
            "crossover of a two-pole loop from the step's zeta and peak time; the CMFB's pZ and the Rm zero move the peak: the step reads 2.2-6.4 % high"}
        bw_step     {rel 0.02
            "ln 9/(2 pi t_10-90) holds for one pole; the closed loop adds p2 (~50 x bw) and beta's low-frequency doublet: measured <= 0.37 %"}
        noise_cl_ac {rel 0.001
            "the same small-signal network at the same .op: .noise's own gain against a separate .ac; measured <= 2e-6"}
        idd_tran    {rel 0.001
            "a stable .op is a fixed point of the transient (gear: no trapezoidal ringing in i(Vdd)); the .op converges to reltol 1e-3: measured 0 at 6 digits"}
        sat_vds_nodes {abs 0.5
            "the device's vds is intrinsic; the node difference adds the kit's drain/source series resistances (nrd, nrs) and 1 uV echo rounding: measured <= 0.11 mV"}
        outcm_tran  {abs 0.1
            "a stable .op is a fixed point of the transient: measured 0.000 mV; an unstable CM loop leaves it (quartered second-stage current: 2.7 mV in 100 us)"}
        drift_ac    {abs 0.02
            "the same ratio from the AC short-circuit gm at each temperature (gm_ac's small offset cancels in the ratio): measured 1e-5 % points"}
        biaspm_ti   {abs 3.0
            "current injection alone into the load side of the break (the gates and the compensation capacitor) ignores the amplifier's finite output resistance, which is far above 1/(2 pi fc C) at crossover"}
        pu_fine     {rel 0.10
            "the same power-ups simulated again at half the time step and a seventh of the truncation-error tolerance (trtol 1): a settling that the integrator's step makes (or hides) moves; measured within 1 %"}
        noise_closed {rel 0.01
            "the pre-chopper devices' white and 1/f parts at fchop folded in closed form (white passes, 1/f x 0.8525) against the harmonics summed: it neglects the noise gain's fall with frequency (the pair's Cgd Miller term) and BSIM4's flicker slope (ef ~ 1): measured <= 0.24 % (ecg-lead and the core of tests/cases/bias/core-r1-xhigh.spice, tt and both pairs)"}
        residual_dc {abs 0.05
            "the same sample's Vos2 where a .dc of the gap crosses outp = outn (a quadratic through three points) over A1 from the .dc slope, against the servos' .op and the 1 mHz .ac: the servos leave out x/(k r) = 1e-4 of their state and A1's d1 pole is 1e4 above 1 mHz; 0.05 uV, a hundredth of the residual sigma: measured <= 0.01 uV"}
        residual_dc_sigma {rel 0.01
            "the sigma of the .dc samples against the servos': as residual_dc, measured <= 0.001 %"}
        residual_pelgrom {rel {3.0 / sqrt(2.0 * ($n - 1)) + 0.05}
            "Pelgrom with the kit's own VT mismatch terms at M5's and M7's drawn sizes, gm7/gm5 and A1 the samples' means: n samples estimate sigma within 3/sqrt(2(n-1)) at 3 sigma; 5 % for what VT alone leaves out (the current factor's mismatch, M7's gds at the output): measured 0.5 % (a design with every pfet mirror on 1 um / 2 um fingers, 40 samples)"}
    }
    # The bias's own loop: Middlebrook double injection at the PTAT's loop-break point (P's
    # bias_break: a net every path of its loop passes, and the devices that drive it), written
    # into the bench's copy of the ptat netlist (`break_copy`): Vlb in series between the
    # drivers (net NET_lb) and the rest of NET, Ilb into NET; and a step of bias_step A in Ilb:
    # the current the drivers' side then takes (through Vlb) is the closed loop Ti/(1 + Ti), whose
    # overshoot gives a damping and a PM (kept in ctx bias_step; no overshoot: PM >= 76.3 deg).
    variable bias_step {at 2e-6 size 1e-10 step 2e-9 stop 40e-6}
    # Power-up (`powerup_deck`): the supply, vocm and the input common mode ramped from 0 (uic)
    # in each of P's powerup ramps (s; the core table's conditions), one copy of core + ptat a
    # ramp in one transient to its stop; gear at reltol 1e-4 (at the default 1e-3, and at any
    # tmax down to 0.2 us, gear's error control stepped over the relaxation of the PTAT with R1
    # in res_xhigh_po (tests/cases/bias/ptat-r1-xhigh.spice) and damped it away: it settled in
    # 70 us where reltol 1e-4 shows it firing at 4..83 uA to the end), time step bounded by tmax
    # (the second run: tmax / 2, trtol 1: another error control); settled when the supply
    # current stays within its band of the .op value to the end; the inputs' DC path a bench
    # resistor `rin` to the ramped common mode: the CCIA's inputs sit on pseudo-resistors (GOhm,
    # seconds), which no bench can wait for, and the input common mode
    # moves the core's supply current (10 Mohm, tau 117 us, kept it off by > 1 % for 360 us at ss
    # while the PTAT had settled in 60 us): rin Cin ~ 3.5 us, so the row sees the bias and the
    # core's loops, not the bench's stand-in.
    variable powerup {tmax 2e-6 step 1e-7 rin 3e5}
    # The chopped noise (P's noise_post: cell -> the devices after the demodulating chopper, as
    # glob patterns of their lower-case names): the frequency the specification reads it at (Hz).
    variable fold_f 10.0
}

# ---------------------------------------------------------------------------- netlists


# instances PATH CELL -- the instances of .subckt CELL in netlist PATH: a list of dicts
# {name nets model params} (nets in lower case, model the kit cell name, params the instance's
# name=value pairs with lower-case names). Error naming PATH when the
# cell is missing, its pins are not `pins` in that order, or an instance is no kit device.
proc ::wuchop::corebench::instances {path cell} {
    variable pins
    set in 0; set out {}; set have ""
    foreach line [split [::wuchop::xcheck::joined [::wuchop::util::read_file $path]] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        if {[string equal -nocase [lindex $w 0] .subckt]} {
            if {[string equal -nocase [lindex $w 1] $cell]} {
                set in 1
                set have [string tolower [lsearch -all -inline -not [lrange $w 2 end] *=*]]
            }
            continue
        }
        if {!$in} continue
        if {[string match -nocase .ends* [lindex $w 0]]} break
        if {![string match -nocase x* [lindex $w 0]]} continue
        set k [lsearch -regexp $w {^sky130_fd_pr__}]
        if {$k < 2} { ::wuchop::util::die "$path: .subckt $cell: instance [lindex $w 0] has no sky130_fd_pr__ cell; expected kit devices only" }
        lappend out [dict create name [lindex $w 0] nets [string tolower [lrange $w 1 $k-1]] model [lindex $w $k] \
            params [::wuchop::xcheck::lower [::wuchop::xcheck::assignments [join [lrange $w $k+1 end] " "]]]]
    }
    if {!$in} { ::wuchop::util::die "$path: no .subckt $cell; expected .subckt $cell [dict get $pins $cell]" }
    if {$have ne [dict get $pins $cell]} {
        ::wuchop::util::die "$path: .subckt $cell pins are '$have'; expected '[dict get $pins $cell]' in that order"
    }
    return $out
}

# devices PATH CELL -- the {instance model} list of the MOS devices of CELL in PATH (model
# without the sky130_fd_pr__ prefix, e.g. {XM1 pfet_01v8}): the form P's devices take.
proc ::wuchop::corebench::devices {path cell} {
    set out {}
    foreach i [instances $path $cell] {
        if {[regexp {^sky130_fd_pr__([np]fet_\S+)$} [dict get $i model] -> m]} { lappend out [list [dict get $i name] $m] }
    }
    return $out
}

# top CELL -- the bench's instance name of CELL.
proc ::wuchop::corebench::top {cell} { return x$cell }

# node CELL NET -- the ngspice name of CELL's net NET in the bench: a pin is the bench net of
# its name (vss is ground), an inner net is xCELL.NET.
proc ::wuchop::corebench::node {cell net} {
    variable pins
    if {$net eq "vss"} { return 0 }
    return [expr {$net in [dict get $pins $cell] ? $net : "[top $cell].$net"}]
}

# devref CELL INST MODEL PARAM -- the ngspice reference of PARAM of CELL's kit MOS INST.
proc ::wuchop::corebench::devref {cell inst model param} {
    return "@m.[top $cell].[string tolower $inst].msky130_fd_pr__$model\[$param\]"
}

# terminals P -- dict cell -> inst -> {d s} bench nodes of every device P lists (from the
# netlists: xschem may name nets differently from the devices dict, never the instances).
proc ::wuchop::corebench::terminals {p} {
    set out [dict create]
    foreach cell {core ptat} {
        set insts [dict create]
        foreach i [instances [dict get $p $cell] $cell] { dict set insts [string tolower [dict get $i name]] [dict get $i nets] }
        foreach d [dict get $p devices $cell] {
            lassign $d inst model
            set k [string tolower $inst]
            if {![dict exists $insts $k]} { ::wuchop::util::die "[dict get $p $cell]: no instance $inst in .subckt $cell; expected every device of P's devices $cell" }
            lassign [dict get $insts $k] dn gn sn
            dict set out $cell $inst [list [node $cell $dn] [node $cell $sn]]
        }
    }
    return $out
}

# nodes P -- every net of the bench and of both cells, as ngspice names (sorted, no ground).
proc ::wuchop::corebench::nodes {p} {
    set out {vdd vocm inp inn d1p d1n g2p g2n outp outn ibias vip vin cmi vid xp xn}
    foreach cell {core ptat} {
        foreach i [instances [dict get $p $cell] $cell] {
            foreach n [dict get $i nets] { lappend out [node $cell $n] }
        }
    }
    return [lsort -unique [lsearch -all -inline -not $out 0]]
}

# ---------------------------------------------------------------------------- the deck

# need P KEYS -- error unless P holds every key of KEYS.
proc ::wuchop::corebench::need {p keys} {
    foreach k $keys {
        if {![dict exists $p $k]} { ::wuchop::util::die "corebench: P has no key '$k'; expected [join $keys {, }]" }
    }
}

# circuit P -- the bench netlist (no .control).
proc ::wuchop::corebench::circuit {p} {
    variable gate_l
    set f ::wuchop::sim::fmt
    lassign [lmap k {models section temp core ptat supply vcm vocm cin cfb cl} {dict get $p $k}] \
        models section temp core ptat supply vcm vocm cin cfb cl
    set t "* wuchop corebench: core + ptat in the CCIA bench, section $section, $temp C, $supply V (written by wuchop)\n"
    append t ".include $models\n.include $core\n.include $ptat\n.temp $temp\n"
    if {[dict exists $p truth]} {
        # kit truth: the kit resistors' body TC at this temperature (lib/wuchop/kit.tcl)
        append t [::wuchop::kit::ktc_lines [dict get $p truth kit] $models $temp [dict get $p truth reading] [dict get $p truth resistors]]
    }
    append t "Vdd vdd 0 DC [$f $supply]\n"
    # vocm: a DC source whose step (a PULSE set by alter before the CM transient) is flat until then
    append t "Vocm vocm 0 DC [$f $vocm] AC 0 PULSE([$f $vocm] [$f $vocm] 1 1n 1n 1 2)\n"
    append t "[top core] vdd 0 inp inn d1p d1n g2p g2n outp outn vocm ibias core\n"
    append t "[top ptat] vdd 0 ibias ptat\n"
    append t "* loop break in the d1/g2 gap: series voltage (Vb) and shunt current (Ib) injection\n"
    append t "Vbp g2p d1p DC 0 AC 0\nVbn g2n d1n DC 0 AC 0\nIbp 0 g2p DC 0 AC 0\nIbn 0 g2n DC 0 AC 0\n"
    append t "* input: Vid split +-1/2 around vcm into Cin; Cfb from each output (through Vx) to the opposite gate\n"
    append t "Vcm cmi 0 DC [$f $vcm]\nVid vid 0 DC 0 AC 0 PULSE(0 0 1 1n 1n 1 2)\n"
    append t "Eip vip cmi vid 0 0.5\nEin vin cmi vid 0 -0.5\n"
    append t "Cinp vip inp [$f $cin]\nCinn vin inn [$f $cin]\n"
    append t "Vxp xp outp DC 0 AC 0\nVxn xn outn DC 0 AC 0\n"
    append t "Cfbp xp inn [$f $cfb]\nCfbn xn inp [$f $cfb]\n"
    append t "Lbp inp cmi $gate_l\nLbn inn cmi $gate_l\n"
    append t "CLp outp 0 [$f $cl]\nCLn outn 0 [$f $cl]\n"
    append t "* AC shorts for the gm measurements (1e-30 F until set to 1 F)\n"
    append t "Vs1 d1p s1 DC 0\nCs1 s1 d1n 1e-30\nVs2 outp s2 DC 0\nCs2 s2 outn 1e-30\n"
    return $t
}

# ac_off -- control lines: every AC source of the bench at 0.
proc ::wuchop::corebench::ac_off {} {
    set c ""
    foreach s {vbp vbn ibp ibn vxp vxn vid vocm} { append c "alter @$s\[acmag\] = 0\nalter @$s\[acphase\] = 0\n" }
    return $c
}

# break_copy PATH CELL NET DRIVERS -- the bench's copy PATH of CELL's netlist with the bias
# loop's break at NET: the pins DRIVERS ({device pin ...}, devices as the cell's device list
# names them (the netlist's instance is X<device>), pins D G S B of a MOS, c0 c1 of a MiM) moved
# to NET_lb, and Vlb (NET to NET_lb, 0 V, AC 0) with Ilb (into
# NET, 0 A, AC 0) added inside the subckt. A bench file only (the cell stays as drawn).
proc ::wuchop::corebench::break_copy {path cell net drivers} {
    set pos {D 1 G 2 S 3 B 4 c0 1 c1 2}
    set want [dict create]
    foreach {inst pin} $drivers {
        if {![dict exists $pos $pin]} { ::wuchop::util::die "corebench: bias break: pin '$pin' of $inst; expected one of [dict keys $pos]" }
        dict lappend want x[string tolower $inst] [dict get $pos $pin]
    }
    set out {}; set in 0; set done {}
    foreach line [split [::wuchop::xcheck::joined [::wuchop::util::read_file $path]] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $w 0] .subckt] && [string equal -nocase [lindex $w 1] $cell]} { set in 1 }
        if {$in && [string match -nocase .ends* [lindex $w 0]]} {
            lappend out "* wuchop bench: the bias loop's break at $net (Middlebrook: series voltage, shunt current)" \
                "Vlb $net ${net}_lb DC 0 AC 0" "Ilb 0 $net DC 0 AC 0"
            set in 0
        }
        set k [string tolower [lindex $w 0]]
        if {$in && [dict exists $want $k]} {
            foreach i [dict get $want $k] {
                if {![string equal -nocase [lindex $w $i] $net]} { ::wuchop::util::die "$path: bias break: $k pin $i is on [lindex $w $i], not $net" }
                lset w $i ${net}_lb
            }
            lappend done $k
            set line [join $w " "]
        }
        lappend out $line
    }
    foreach k [dict keys $want] { if {$k ni $done} { ::wuchop::util::die "$path: bias break: no instance $k in .subckt $cell" } }
    return [::wuchop::util::write_atomic $path "[join $out \n]\n"]
}

# bias_loop P -- control lines of the bias loop (with P's bias_break): T by double injection at
# the break (tag bl: `loop_meas`), Ti alone (tag bli), then the current step (`@R blstep_*`).
proc ::wuchop::corebench::bias_loop {p} {
    variable loop_sweep; variable bias_step
    set f ::wuchop::sim::fmt
    set net [dict get $p bias_break net]
    set x "xptat.$net"; set y "xptat.${net}_lb"
    # the break's own sources, on one at a time and off again after (the bench's are off)
    set c "[ac_off]alter @v.xptat.vlb\[acmag\] = 1\n"
    append c "ac $loop_sweep\nlet tv = -v($y)/v($x)\nset p_bl = \"\$curplot\"\n"
    append c "alter @v.xptat.vlb\[acmag\] = 0\nalter @i.xptat.ilb\[acmag\] = 1\n"
    append c "ac $loop_sweep\nlet iy = -i(v.xptat.vlb)\nlet ti = -iy/(1 + iy)\nalter @i.xptat.ilb\[acmag\] = 0\n"
    append c "let tbl = (\{\$p_bl\}.tv*ti - 1)/(\{\$p_bl\}.tv + ti + 2)\n[loop_meas bl tbl][loop_meas bli ti]"
    lassign [lmap k {at size step stop} {dict get $bias_step $k}] at size step stop
    append c "option method=trap\nalter @i.xptat.ilb\[pulse\] = \[ 0 [$f $size] [$f $at] 1n 1n 1 2 \]\n"
    append c "tran [$f $step] [$f $stop] 0 [$f $step]\nlet yv = -i(v.xptat.vlb)\n"
    append c "meas tran y0 find yv at=[$f [expr {0.9 * $at}]]\nlet yf = yv\[length(yv)-1\]\n"
    append c "meas tran ymx max yv from=[$f $at] to=[$f $stop]\nmeas tran ymn min yv from=[$f $at] to=[$f $stop]\n"
    append c "meas tran tmx max_at yv from=[$f $at] to=[$f $stop]\nmeas tran tmn min_at yv from=[$f $at] to=[$f $stop]\n"
    append c "echo \"@R blstep_y0_V \$&y0\"\necho \"@R blstep_yf_V \$&yf\"\necho \"@R blstep_ymax_V \$&ymx\"\necho \"@R blstep_ymin_V \$&ymn\"\n"
    append c "echo \"@R blstep_tmax_s \$&tmx\"\necho \"@R blstep_tmin_s \$&tmn\"\n"
    append c "alter @i.xptat.ilb\[pulse\] = \[ 0 0 1 1n 1n 1 2 \]\n"
    return $c
}

# ac_on SOURCES -- control lines: the AC sources SOURCES ({name mag phase} ...) on, all others off.
proc ::wuchop::corebench::ac_on {sources} {
    set c [ac_off]
    foreach s $sources {
        lassign $s n m ph
        append c "alter @$n\[acmag\] = $m\n"
        if {$ph ne "" && $ph != 0} { append c "alter @$n\[acphase\] = $ph\n" }
    }
    return $c
}

# loop_meas TAG VEC -- control lines: T's plateau (dB at t_lf), crossover and phase margin (the
# phase at crossover wrapped into (-360, 0]: cph's continuous phase may carry whole turns from
# the sweep's start) of the complex vector VEC, echoed as
# `@R TAG_t0_dB`, `@R TAG_fc_Hz`, `@R TAG_pm_deg`.
proc ::wuchop::corebench::loop_meas {tag vec} {
    variable t_lf
    set c "let ${tag}_db = db($vec)\nlet ${tag}_ph = 180/pi*cph($vec)\n"
    append c "meas ac ${tag}_t0 find ${tag}_db at=$t_lf\necho \"@R ${tag}_t0_dB \$&${tag}_t0\"\n"
    append c "meas ac ${tag}_fc when ${tag}_db=0 fall=1\necho \"@R ${tag}_fc_Hz \$&${tag}_fc\"\n"
    append c "meas ac ${tag}_phc find ${tag}_ph at=${tag}_fc\n"
    append c "let ${tag}_pm = 180 + ${tag}_phc - 360*ceil(${tag}_phc/360)\necho \"@R ${tag}_pm_deg \$&${tag}_pm\"\n"
    return $c
}

# op_echo P TAG -- control lines after an .op: supply current, every node voltage (`@V TAG node
# v`) and every listed device's quantities (`@D TAG cell inst param value`).
proc ::wuchop::corebench::op_echo {p tag} {
    variable devparams
    set c "let isup = -i(Vdd)\necho \"@R ${tag}_idd_A \$&isup\"\n"
    foreach n [nodes $p] { append c "echo \"@V $tag $n \$&v($n)\"\n" }
    foreach cell {core ptat} {
        foreach d [dict get $p devices $cell] {
            lassign $d inst model
            foreach q $devparams { append c "echo \"@D $tag $cell $inst $q \$&[devref $cell $inst $model $q]\"\n" }
        }
    }
    return $c
}

# gm_ac TAG SECOND -- control lines: gm1 by AC (d1 pair shorted, Vid driving the gates through Cin)
# at f_gm, echoed as `@R TAG_gm1_ac_S`; with SECOND also gm2 (outputs shorted, the gap's Vb
# driving g2).
proc ::wuchop::corebench::gm_ac {tag second} {
    variable f_gm
    set c [ac_on {{vid 1}}]
    append c "ac lin 1 $f_gm $f_gm\nlet g = 2*mag(i(vs1))/mag(v(inp)-v(inn))\necho \"@R ${tag}_gm1_ac_S \$&g\"\n"
    if {$second} {
        append c [ac_on {{vbp 0.5} {vbn 0.5 180}}]
        append c "ac lin 1 $f_gm $f_gm\nlet g = 2*mag(i(vs2))/mag(v(g2p)-v(g2n))\necho \"@R ${tag}_gm2_ac_S \$&g\"\n"
    }
    return $c
}

# trans P -- control lines of the transients: at DC from the .op (mean supply current, output
# CM at the end), a vocm step (output CM overshoot and peak time), a differential input step
# (10-90 % rise of v(outp,outn)). Each step is set by `alter @src[pulse]` and taken back.
proc ::wuchop::corebench::trans {p} {
    variable tran
    set f ::wuchop::sim::fmt
    set vocm [dict get $p vocm]
    lassign [lmap k {step stop tmax} {dict get $tran dc $k}] step stop tmax
    set c "option method=gear\ntran $step $stop 0 $tmax\n"
    append c "meas tran iavg avg i(Vdd) from=0 to=$stop\nlet iavg = -iavg\necho \"@R tran_idd_A \$&iavg\"\n"
    append c "let ocm = (v(outp)+v(outn))/2\nlet ocme = ocm\[length(ocm)-1\]\necho \"@R tran_ocm_V \$&ocme\"\n"
    append c "option method=trap\n"
    lassign [lmap k {step stop tmax at size} {dict get $tran cm $k}] step stop tmax at size
    append c "alter @vocm\[pulse\] = \[ [$f $vocm] [$f [expr {$vocm + $size}]] $at 1n 1n 1 2 \]\n"
    append c "tran $step $stop 0 $tmax\nlet ocm = (v(outp)+v(outn))/2\n"
    append c "meas tran y0 find ocm at=[$f [expr {0.9 * $at}]]\nlet yf = ocm\[length(ocm)-1\]\n"
    append c "meas tran ypk max ocm from=$at to=$stop\nmeas tran tpk max_at ocm from=$at to=$stop\n"
    append c "echo \"@R cmstep_y0_V \$&y0\"\necho \"@R cmstep_yf_V \$&yf\"\necho \"@R cmstep_ypk_V \$&ypk\"\n"
    append c "let tp = tpk - $at\necho \"@R cmstep_tpk_s \$&tp\"\n"
    append c "alter @vocm\[pulse\] = \[ [$f $vocm] [$f $vocm] 1 1n 1n 1 2 \]\n"
    lassign [lmap k {step stop tmax at size} {dict get $tran dm $k}] step stop tmax at size
    if {[dict exists $p bw_est]} {
        # the step's length and time step from the expected closed-loop bandwidth: 14 time
        # constants after the step (the final value within 1e-6), 200 points a time constant
        set tau [expr {1.0 / (2 * acos(-1) * [dict get $p bw_est])}]
        set at [expr {0.2 * $tau}]; set stop [expr {$at + 14 * $tau}]
        set step [expr {$tau / 200}]; set tmax $step
    }
    append c "alter @vid\[pulse\] = \[ 0 [$f $size] [$f $at] 1n 1n 1 2 \]\n"
    append c "tran $step $stop 0 $tmax\nlet od = v(outp)-v(outn)\n"
    append c "meas tran y0 find od at=[$f [expr {0.9 * $at}]]\nlet yf = od\[length(od)-1\]\n"
    append c "let y10 = y0 + 0.1*(yf-y0)\nlet y90 = y0 + 0.9*(yf-y0)\n"
    append c "meas tran t10 when od=y10 cross=1\nmeas tran t90 when od=y90 cross=1\n"
    append c "let tr = t90 - t10\necho \"@R dmstep_tr_s \$&tr\"\necho \"@R dmstep_y0_V \$&y0\"\necho \"@R dmstep_yf_V \$&yf\"\n"
    append c "alter @vid\[pulse\] = \[ 0 0 1 1n 1n 1 2 \]\n"
    return $c
}

# loops -- control lines of the loop gains: Middlebrook's double injection in the d1/g2 gap,
# differential (tag dm) and common mode (tag cm): T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -vy/vx
# (x = g2 side, y = d1 side), Ti = -iy/ix with iy = -i(Vb) the current from the d1 side and
# ix = 1 + iy (1 A injected in total); then series voltage injection at the outputs (tag vo).
# The Tv run's plot name is kept in p_dm / p_cm for its Ti run. From the DM Tv run also
# Cm Rm = Im(v(Rm)/v(Cm))/omega at f_rm (`@R cmrm_s`).
proc ::wuchop::corebench::loops {} {
    variable loop_sweep; variable f_rm; variable hand_roles
    set c ""
    foreach {tag sign ph} {dm - 180 cm + 0} {
        append c [ac_on [list {vbp 0.5} [list vbn 0.5 $ph]]]
        append c "ac $loop_sweep\nlet tv = -(v(d1p)${sign}v(d1n))/(v(g2p)${sign}v(g2n))\nset p_$tag = \"\$curplot\"\n"
        if {$tag eq "dm"} {
            set rm [node core [dict get $hand_roles rm]]
            append c "let cmrm = imag((v($rm)-v(outp))/(v(g2p)-v($rm)))/(2*pi*real(frequency))\n"
            append c "meas ac cmrm_s find cmrm at=$f_rm\necho \"@R cmrm_s \$&cmrm_s\"\n"
        }
        append c [ac_on [list {ibp 0.5} [list ibn 0.5 $ph]]]
        append c "ac $loop_sweep\nlet iy = -(i(vbp)${sign}i(vbn))\nlet ti = -iy/(1 + iy)\n"
        append c "let t$tag = (\{\$p_$tag\}.tv*ti - 1)/(\{\$p_$tag\}.tv + ti + 2)\n[loop_meas $tag t$tag]"
    }
    append c [ac_on {{vxp 0.5} {vxn 0.5 180}}]
    append c "ac $loop_sweep\nlet tvo = -(v(outp)-v(outn))/(v(xp)-v(xn))\n[loop_meas vo tvo]"
    return $c
}

# closed -- control lines of the closed loop: the differential gain from Vid (at f_ref) and its
# -3 dB frequency; the vocm -> output CM response (passband and peak), and the CM loop gain
# recovered from it, T = Hn/(1 - Hn) with Hn = H/H(f_ref) (tag ccl).
proc ::wuchop::corebench::closed {} {
    variable loop_sweep; variable f_ref
    set c [ac_on {{vid 1}}]
    append c "ac $loop_sweep\nlet hdb = db(v(outp)-v(outn))\nmeas ac h0 find hdb at=$f_ref\nlet h3 = h0 - 3\n"
    append c "meas ac bw when hdb=h3 fall=1\necho \"@R cl_gain_dB \$&h0\"\necho \"@R bw_Hz \$&bw\"\n"
    append c [ac_on {{vocm 1}}]
    append c "ac $loop_sweep\nlet hcm = (v(outp)+v(outn))/2\nlet hcmm = mag(hcm)\nmeas ac hc0 find hcmm at=$f_ref\n"
    append c "meas ac hcpk max hcmm\necho \"@R clcm_h0 \$&hc0\"\necho \"@R clcm_hpk \$&hcpk\"\n"
    append c "let hn = hcm/hc0\nlet tcl = hn/(1 - hn)\n[loop_meas ccl tcl]"
    return $c
}

# noises P -- control lines: .noise of v(outp,outn) with input Vid at 10 Hz and at fchop (tags
# 10, fchop), and |H| of a separate .ac at each. With P's noise_elements (cell -> the noise-only
# resistors kit truth added for the kit resistors' bodies) also their share of the output noise
# power, per cell (`@R noise_K_share_CELL`).
proc ::wuchop::corebench::noises {p} {
    set f ::wuchop::sim::fmt
    set c ""
    variable fold_f
    set ne [::wuchop::util::dget $p noise_elements {}]
    foreach {k fr} [list 10 $fold_f fchop [dict get $p fchop]] {
        append c [ac_on {{vid 1}}]
        # with the noise-only elements, a summary point (1): ngspice keeps every device's share
        set sum [expr {[dict size $ne] ? 1 : ""}]
        append c "noise v(outp,outn) vid lin 1 [$f $fr] [$f $fr] $sum\nlet on = onoise_spectrum\nlet in = inoise_spectrum\nlet ff = frequency\n"
        append c "echo \"@R noise_${k}_f_Hz \$&ff\"\necho \"@R noise_${k}_in_V \$&in\"\necho \"@R noise_${k}_out_V \$&on\"\n"
        dict for {cell els} $ne {
            if {![llength $els]} continue
            set sum [join [lmap e $els {string cat "onoise_r.[top $cell].$e^2"}] " + "]
            append c "let sh = ($sum)/onoise_spectrum^2\necho \"@R noise_${k}_share_$cell \$&sh\"\n"
        }
        append c "ac lin 1 [$f $fr] [$f $fr]\nlet h = mag(v(outp)-v(outn))\necho \"@R noise_${k}_h \$&h\"\n"
    }
    if {[dict exists $p noise_post]} { append c [fold_points $p] }
    return $c
}

# fold_points P -- control lines of the chopped noise (lib/wuchop/noise.tcl): a .noise
# of v(outp,outn) at each frequency of ::wuchop::noise::frequencies (10 Hz and k fchop -+ 10 Hz),
# with the per-device summary, every vector of its spectral plot written to fold_<i>.txt in the run
# folder (`fold_parse` splits the device totals before and after the demodulating chopper).
proc ::wuchop::corebench::fold_points {p} {
    set f ::wuchop::sim::fmt
    set c "[ac_on {{vid 1}}]set wr_singlescale\nset wr_vecnames\n"
    set i 0
    foreach fr [::wuchop::noise::frequencies [dict get $p fchop] $::wuchop::corebench::fold_f] {
        append c "noise v(outp,outn) vid lin 1 [$f $fr] [$f $fr] 1\nwrdata fold_$i.txt all\n"
        incr i
    }
    append c "echo \"@R fold_points $i\"\n"
    return $c
}

# device_totals COLS -- dict name -> value of the device totals among the noise vectors COLS (a
# dict name -> value of one .noise point): a device's total is the vector whose name has a 1/f
# part beside it (`N.1overf` of a MOS, `N_1overf` of a resistor or a bipolar); each is
# {cell device flicker total} with the device as its first name under the cell's instance.
proc ::wuchop::corebench::device_totals {cols} {
    set out [dict create]
    dict for {n v} $cols {
        set fl ""
        foreach sep {. _} { if {[dict exists $cols $n${sep}1overf]} { set fl [dict get $cols $n${sep}1overf] } }
        if {$fl eq ""} continue
        if {![regexp {^onoise(?:_[a-z])?\.(?:[a-z]\.)?x(core|ptat)\.([^.]+)} $n -> cell dev]} {
            ::wuchop::util::die "corebench: noise vector $n belongs to no cell of the bench (expected onoise...xcore.DEV or xptat.DEV)"
        }
        # a noise-only element of a kit resistor's body (rn_X) is that resistor's
        regsub {^rn_} $dev {} dev
        dict set out $n [list $cell $dev $fl $v]
    }
    return $out
}

# post_device P CELL DEV -- is device DEV (lower case, as the noise vectors name it) of CELL
# after the demodulating chopper (P's noise_post: cell -> glob patterns)?
proc ::wuchop::corebench::post_device {p cell dev} {
    foreach pat [::wuchop::util::dget [dict get $p noise_post] $cell {}] {
        if {[string match $pat $dev]} { return 1 }
    }
    return 0
}

# fold_parse DIR P -- the chopped noise from the fold points' files in DIR: dict figure (V/rtHz,
# ::wuchop::noise::chopped of the pre- and post-chopper spectra, input-referred through |H| of
# each point), the noise dict, whole (the whole static spectrum folded: the contrast that
# ::wuchop::noise::whole_fold keeps), pre_white pre_flicker (the pre-chopper devices' white and
# 1/f at fchop + f, output, V^2/Hz), post_out (the post-chopper output at f, V^2/Hz), devices
# ("CELL DEV" -> its share of the pre-chopper noise power at fchop + f, the largest first). An
# error names the file when a point is missing or its device totals do not add up to the output
# noise.
proc ::wuchop::corebench::fold_parse {dir p} {
    variable fold_f
    set fchop [dict get $p fchop]; set f0 $fold_f
    set freqs [::wuchop::noise::frequencies $fchop $f0]
    set pre {}; set post {}; set tot {}
    set share [dict create]
    set i 0
    foreach fr $freqs {
        set path [file join $dir fold_$i.txt]
        if {![file exists $path]} { ::wuchop::util::die "$path: missing; expected the fold point at [format %g $fr] Hz" }
        set cols [dict map {k v} [pu_columns $path] {lindex $v 0}]
        foreach k {frequency onoise_spectrum inoise_spectrum} {
            if {![dict exists $cols $k]} { ::wuchop::util::die "$path: no $k; expected the spectral plot of a .noise" }
        }
        set ff [dict get $cols frequency]
        if {abs($ff / $fr - 1) > 1e-6} { ::wuchop::util::die "$path: at $ff Hz; expected $fr Hz" }
        set on [dict get $cols onoise_spectrum]
        set h2 [expr {($on / [dict get $cols inoise_spectrum]) ** 2}]
        set sp 0.0; set so 0.0; set wp 0.0; set fp 0.0; set sum 0.0
        dict for {n d} [device_totals $cols] {
            lassign $d cell dev fl v
            set sum [expr {$sum + $v * $v}]
            if {[post_device $p $cell $dev]} {
                set so [expr {$so + $v * $v}]
            } else {
                set sp [expr {$sp + $v * $v}]
                set fp [expr {$fp + $fl * $fl}]
                set wp [expr {$wp + $v * $v - $fl * $fl}]
                if {$i == 2} { dict set share "$cell [string toupper $dev]" [expr {[::wuchop::util::dget $share "$cell [string toupper $dev]" 0.0] + $v * $v}] }
            }
        }
        if {abs($sum / ($on * $on) - 1) > 1e-6} {
            ::wuchop::util::die "$path: the device totals add to [format %.6g [expr {sqrt($sum)}]] V/rtHz, the output noise is [format %.6g $on]: a device the split misses"
        }
        lappend pre $fr [expr {sqrt($sp / $h2)}]
        lappend post $fr [expr {sqrt($so / $h2)}]
        lappend tot $fr [expr {$on / sqrt($h2)}]
        # fchop + f (index 2): the pre-chopper white and 1/f, output-referred (the closed form)
        if {$i == 2} { set pw $wp; set pf $fp }
        if {$i == 0} { set po $so }
        incr i
    }
    set r [::wuchop::noise::chopped $pre $post $fchop $f0]
    set devs [lsort -stride 2 -index 1 -real -decreasing [dict map {k v} $share {expr {$v / ($pw + $pf)}}]]
    return [dict create figure [dict get $r chop] noise $r whole [::wuchop::noise::whole_fold $tot $fchop $f0] \
        pre_white $pw pre_flicker $pf post_out $po devices $devs]
}

# drifts P -- control lines: at each drift temperature (tag tK, K its index) `option temp`
# (equal to a .temp run in ngspice 45), the .op echoes and gm1 by AC. The AC shorts are on.
# With P's truth the kit resistors' body TC is set for each temperature first (::wuchop::kit::
# retemp: alterparam and reset, which takes back every alter: the shorts are set again).
proc ::wuchop::corebench::drifts {p} {
    variable short_c
    set f ::wuchop::sim::fmt
    set c ""; set k 0
    foreach t [dict get $p drift_temps] {
        if {[dict exists $p truth]} {
            append c [::wuchop::kit::retemp [dict get $p truth kit] [dict get $p models] $t [dict get $p truth reading] [dict get $p truth resistors]]
            append c "alter Cs1 = $short_c\nalter Cs2 = $short_c\n"
        } else {
            append c "option temp=[$f $t]\n"
        }
        append c "op\necho \"@R t${k}_temp_C [$f $t]\"\n[op_echo $p t$k][gm_ac t$k 0]"
        incr k
    }
    return $c
}

# control P -- the .control block: .op, transients, loop gains, closed loop, noise, the AC
# transconductances (the shorts stay on from there), then the drift temperatures.
proc ::wuchop::corebench::control {p} {
    variable short_c; variable hand_roles
    set c ".control\nset num_threads=1\nset noaskquit\nop\n[op_echo $p op]"
    append c "echo \"@R cm_F \$&@c.[top core].[string tolower [dict get $hand_roles cm]].c1\[capacitance\]\"\n"
    append c [trans $p][loops][closed][noises $p]
    if {[dict exists $p bias_break]} { append c [bias_loop $p] }
    append c "alter Cs1 = $short_c\nalter Cs2 = $short_c\n[gm_ac ac 1]"
    append c [drifts $p]
    append c "echo \"@R done 1\"\n.endc\n.end\n"
    return $c
}

# deck P -- the text of one ngspice deck for one run (see the file's head for P's keys).
proc ::wuchop::corebench::deck {p} {
    need $p {models section temp core ptat supply vcm vocm cin cfb cl fchop drift_temps devices gm1_dev gm2_dev}
    foreach cell {core ptat} {
        if {![dict exists $p devices $cell]} { ::wuchop::util::die "corebench: P's devices has no cell '$cell'; expected core and ptat" }
    }
    terminals $p
    return "[circuit $p][control $p]"
}

# ---------------------------------------------------------------------------- power-up

# powerup_deck P -- the power-up deck of one run (P as for `deck`): one copy of core + ptat for
# each ramp of `powerup` (tag k = 1..n), its supply, vocm and input common mode ramped from 0 to
# their values in that ramp (PWL), the inputs through Cin and a bench resistor rin to the ramped
# common mode, Cfb and CL as in the closed-loop bench, d1 on g2 (the chopper's place), the PTAT's
# output through a 0 V ammeter Vib_k; `tran ... uic` from all nodes at 0, twice (gear, reltol
# 1e-4 at tmax, then at tmax / 2 and trtol 1), each writing the supply and ibias currents of every copy
# (pu1.txt, pu2.txt)
# and, for the first, the least and most voltage every node of every copy reached (`@U`).
proc ::wuchop::corebench::powerup_deck {p} {
    variable powerup
    set f ::wuchop::sim::fmt
    need $p {models section temp core ptat supply vcm vocm cin cfb cl powerup}
    lassign [lmap k {models section temp core ptat supply vcm vocm cin cfb cl} {dict get $p $k}] \
        models section temp core ptat supply vcm vocm cin cfb cl
    set pu [dict get $p powerup]
    set t "* wuchop corebench power-up: core + ptat from 0 V (uic), supply ramps [join [dict get $pu ramps] {, }] s to [dict get $pu stop] s, section $section, $temp C (written by wuchop)\n"
    append t ".include $models\n.include $core\n.include $ptat\n.temp $temp\n"
    if {[dict exists $p truth]} {
        append t [::wuchop::kit::ktc_lines [dict get $p truth kit] $models $temp [dict get $p truth reading] [dict get $p truth resistors]]
    }
    set rin [dict get $powerup rin]
    set k 0; set isup {}; set ibs {}; set nodes {}
    foreach tr [dict get $pu ramps] {
        incr k
        set pwl {{v} { upvar tr tr f f; return "PWL(0 0 [$f $tr] [$f $v])" }}
        append t "* copy $k: ramps in [$f $tr] s\n"
        append t "Vdd_$k vdd_$k 0 [apply $pwl $supply]\nVocm_$k vocm_$k 0 [apply $pwl $vocm]\nVcm_$k cmi_$k 0 [apply $pwl $vcm]\n"
        append t "xcore_$k vdd_$k 0 inp_$k inn_$k d1p_$k d1n_$k d1p_$k d1n_$k outp_$k outn_$k vocm_$k ibc_$k core\n"
        append t "Vib_$k ibc_$k ibp_$k DC 0\nxptat_$k vdd_$k 0 ibp_$k ptat\n"
        append t "Cinp_$k cmi_$k inp_$k [$f $cin]\nCinn_$k cmi_$k inn_$k [$f $cin]\nRinp_$k inp_$k cmi_$k [$f $rin]\nRinn_$k inn_$k cmi_$k [$f $rin]\n"
        append t "Cfbp_$k outp_$k inn_$k [$f $cfb]\nCfbn_$k outn_$k inp_$k [$f $cfb]\nCLp_$k outp_$k 0 [$f $cl]\nCLn_$k outn_$k 0 [$f $cl]\n"
        lappend isup "isup_$k"; lappend ibs "ibias_$k"
        foreach n [list vdd_$k inp_$k inn_$k d1p_$k d1n_$k outp_$k outn_$k ibc_$k ibp_$k] { lappend nodes $n }
        foreach cell {core ptat} {
            foreach i [instances [dict get $p $cell] $cell] {
                foreach n [dict get $i nets] {
                    if {$n eq "vss" || $n in [dict get $::wuchop::corebench::pins $cell]} continue
                    lappend nodes x${cell}_$k.$n
                }
            }
        }
    }
    set nodes [lsort -unique $nodes]
    lassign [lmap x {step tmax} {dict get $powerup $x}] step tmax
    set stop [dict get $pu stop]
    # the currents as vectors of their own (wrdata reads "-i(a) -i(b)" as one difference)
    set lets ""
    for {set i 1} {$i <= $k} {incr i} { append lets "let isup_$i = -i(vdd_$i)\nlet ibias_$i = abs(i(vib_$i))\n" }
    append t ".control\nset num_threads=1\nset noaskquit\nset wr_singlescale\nset wr_vecnames\noption method=gear reltol=1e-4\n"
    append t "tran [$f $step] [$f $stop] 0 [$f $tmax] uic\n${lets}wrdata pu1.txt [join $isup { }] [join $ibs { }]\n"
    foreach n $nodes { append t "let mx = vecmax(v($n))\nlet mn = vecmin(v($n))\necho \"@U $n \$&mn \$&mx\"\n" }
    append t "option trtol=1\ntran [$f [expr {$step / 2}]] [$f $stop] 0 [$f [expr {$tmax / 2}]] uic\n${lets}wrdata pu2.txt [join $isup { }] [join $ibs { }]\n"
    append t "echo \"@R done 1\"\n.endc\n.end\n"
    return $t
}

# pu_columns PATH -- the columns of a wrdata file (vector names on its first line): dict name ->
# list of values, with the time under "time".
proc ::wuchop::corebench::pu_columns {path} {
    set lines [split [string trim [::wuchop::util::read_file $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set cols [dict create]
    foreach n $names { dict set cols $n {} }
    foreach line [lrange $lines 1 end] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != [llength $names]} continue
        foreach n $names v $w { dict lappend cols $n $v }
    }
    return $cols
}

# settle TIMES VALUES TARGET BAND -- {t ok}: the time after which VALUES stay within BAND (relative)
# of TARGET to the end (ok 1), or the last time (ok 0) when the last value is outside.
proc ::wuchop::corebench::settle {times values target band} {
    set lim [expr {$band * abs($target)}]
    set n [llength $values]
    if {!$n} { return [list 0 0] }
    if {abs([lindex $values end] - $target) > $lim} { return [list [lindex $times end] 0] }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $values $i] - $target) > $lim} { return [list [lindex $times [expr {min($i + 1, $n - 1)}]] 1] }
    }
    return [list [lindex $times 0] 1]
}

# kick_share P DEVICES -- the start-up kick's current over a branch's at the .op (P's bias_kick:
# {kick INST branch INST frac F}; DEVICES the .op's cell -> inst -> param -> value), "" when P
# names none or the netlist has no such devices (a planted earlier cell).
proc ::wuchop::corebench::kick_share {p devices} {
    if {![dict exists $p bias_kick]} { return "" }
    set k X[dict get $p bias_kick kick]; set b X[dict get $p bias_kick branch]
    if {![dict exists $devices ptat $k id] || ![dict exists $devices ptat $b id]} { return "" }
    return [expr {abs([dict get $devices ptat $k id]) / max(abs([dict get $devices ptat $b id]), 1e-30)}]
}

# powerup_parse DIR P IDD IBIAS ?KICK? -- the power-up's figures from the run folder DIR: dict powerup
# (us: the slowest copy's settling of the supply current to `band` of IDD (A, the .op's), after
# its ramp ended; 0 when it settled before), second (the same from the second run: half the
# time step, trtol 1), ctx (per ramp: settle times, the PTAT's own (its output current
# to IBIAS), final currents, node extremes; a copy that does not settle, or whose nodes left
# the rails by rail_slack_tran, counts the whole time after its ramp; so does every copy when
# KICK, the start-up kick's share of a branch at the .op (`kick_share`), is over P's bias_kick
# frac: a start-up that keeps firing).
proc ::wuchop::corebench::powerup_parse {dir p idd ibias {kick ""}} {
    variable powerup; variable rail_slack_tran
    set log [file join $dir ngspice.log]
    set sup [dict get $p supply]
    set ext [dict get [lines $log] U]
    set pu [dict get $p powerup]
    set ramps [dict get $pu ramps]; set stop [dict get $pu stop]; set band [dict get $pu band]
    set a [pu_columns [file join $dir pu1.txt]]; set b [pu_columns [file join $dir pu2.txt]]
    set worst 0.0; set worst2 0.0; set per {}
    set k 0
    foreach tr $ramps {
        incr k
        set cs isup_$k; set ci ibias_$k
        foreach {x nm} [list $a pu1.txt $b pu2.txt] {
            foreach col [list time $cs $ci] {
                if {![dict exists $x $col] || ![llength [dict get $x $col]]} { ::wuchop::util::die "$dir/$nm: no column $col; expected time, isup_K and ibias_K of every copy" }
            }
        }
        lassign [settle [dict get $a time] [dict get $a $cs] $idd $band] ts ok
        lassign [settle [dict get $b time] [dict get $b $cs] $idd $band] ts2 ok2
        lassign [settle [dict get $a time] [dict get $a $ci] $ibias $band] tb okb
        # the copy's nodes: none may leave the rails (a spurious solution)
        set bad {}
        dict for {n mm} $ext {
            if {![regexp "^(x(core|ptat)_$k\\.|\[a-z0-9\]+_$k\$)" $n]} continue
            lassign $mm lo hi
            if {![string is double -strict $lo] || ![string is double -strict $hi] || $lo < -$rail_slack_tran || $hi > $sup + $rail_slack_tran} { lappend bad "$n $lo..$hi V" }
        }
        if {[llength $bad]} { set ok 0; set ts $stop }
        # a start-up still firing at the operating point has not settled to the design's state
        set firing [expr {$kick ne "" && $kick > [dict get $p bias_kick frac]}]
        if {$firing} { set ok 0; set ts $stop; set ok2 0 }
        # settled before the ramp ended (a slow ramp the bias follows) counts 0
        set t1 [expr {max(0.0, 1e6 * (($ok ? $ts : $stop) - $tr))}]
        set t2 [expr {max(0.0, 1e6 * (($ok2 ? $ts2 : $stop) - $tr))}]
        set tb [expr {max(0.0, 1e6 * (($okb ? $tb : $stop) - $tr))}]
        set worst [expr {max($worst, $t1)}]; set worst2 [expr {max($worst2, $t2)}]
        lappend per [dict create ramp_s $tr settle_us $t1 settled $ok settle2_us $t2 settled2 $ok2 settle_ibias_us $tb settled_ibias $okb \
            idd_end_A [lindex [dict get $a $cs] end] ibias_end_A [lindex [dict get $a $ci] end] off_rails $bad]
    }
    return [dict create powerup $worst second $worst2 ctx [dict create ramps $per idd_op_A $idd ibias_op_A $ibias stop_s $stop band $band kick_share $kick]]
}

# ---------------------------------------------------------------------------- parsing

# lines LOG -- dict R (key -> value), V (tag -> node -> volts), D (tag -> cell -> inst -> param
# -> value), U (node -> {least most} volts of a power-up) of what the deck echoed; an error naming
# LOG when ngspice did not finish.
proc ::wuchop::corebench::lines {log} {
    set o [dict create R {} V {} D {} U {}]
    foreach line [split [::wuchop::util::read_file $log] \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            @R { if {[llength $w] == 3} { dict set o R [lindex $w 1] [lindex $w 2] } }
            @V { if {[llength $w] == 4} { dict set o V [lindex $w 1] [lindex $w 2] [lindex $w 3] } }
            @D { if {[llength $w] == 6} { dict set o D {*}[lrange $w 1 5] } }
            @U { if {[llength $w] == 4} { dict set o U [lindex $w 1] [lrange $w 2 3] } }
        }
    }
    if {![dict exists $o R done]} {
        set tail [lrange [split [string trim [::wuchop::util::read_file $log]] \n] end-5 end]
        ::wuchop::util::die "$log: ngspice did not finish the corebench deck (no '@R done' line); last lines:\n  [join $tail "\n  "]"
    }
    return $o
}

# num LOG R KEY -- the echoed value KEY as a number, or an error naming the log and the key.
proc ::wuchop::corebench::num {log r key} {
    if {![dict exists $r $key] || ![string is double -strict [dict get $r $key]]} {
        set v [expr {[dict exists $r $key] ? "'[dict get $r $key]'" : "nothing"}]
        ::wuchop::util::die "$log: $key is $v; expected a number (its measurement failed: see the log)"
    }
    return [dict get $r $key]
}

# dev LOG O TAG CELL INST PARAM -- a device quantity echoed after the .op TAG (O: `lines`).
proc ::wuchop::corebench::dev {log o tag cell inst param} {
    if {![dict exists $o D $tag $cell $inst $param] || ![string is double -strict [dict get $o D $tag $cell $inst $param]]} {
        ::wuchop::util::die "$log: no value of $param of $cell $inst after the .op '$tag'; expected a number"
    }
    return [dict get $o D $tag $cell $inst $param]
}

# sane LOG O TAG P -- error unless the .op TAG has the outputs at vocm within out_window (else
# a stuck CMFB) and every node within the rails by rail_slack (else a spurious solution).
proc ::wuchop::corebench::sane {log o tag p} {
    variable out_window; variable rail_slack
    if {![dict exists $o V $tag]} { ::wuchop::util::die "$log: no node voltages of the .op '$tag'" }
    set vocm [dict get $p vocm]; set sup [dict get $p supply]
    foreach n {outp outn} {
        set v [dict get $o V $tag $n]
        if {![string is double -strict $v] || abs($v - $vocm) > $out_window} {
            ::wuchop::util::die "$log: .op '$tag': $n = $v V, expected vocm $vocm V within [expr {1e3 * $out_window}] mV (a stuck CMFB or a rail solution)"
        }
    }
    dict for {n v} [dict get $o V $tag] {
        if {![string is double -strict $v] || $v < -$rail_slack || $v > $sup + $rail_slack} {
            ::wuchop::util::die "$log: .op '$tag': node $n = $v V, outside the rails 0..$sup V (+-$rail_slack V): a spurious solution"
        }
    }
}

# margins LOG P O TAG -- dict cell -> inst -> {dev nodes}: the saturation margin (mV) of every
# listed device not in sat_exempt (or P's own sat_exempt), from the device's vds and from its node voltages (|V(D) -
# V(S)|), each minus |vdsat|.
proc ::wuchop::corebench::margins {log p o tag} {
    variable sat_exempt
    set term [terminals $p]
    set out [dict create]
    # the cells' own exemptions when P brings other cells (a planted earlier PTAT)
    set exempt [::wuchop::util::dget $p sat_exempt $sat_exempt]
    foreach cell {core ptat} {
        set ex [::wuchop::util::dget $exempt $cell {}]
        foreach d [dict get $p devices $cell] {
            set inst [lindex $d 0]
            if {$inst in $ex} continue
            set vdsat [expr {abs([dev $log $o $tag $cell $inst vdsat])}]
            lassign [dict get $term $cell $inst] dn sn
            set vd [expr {$dn eq "0" ? 0.0 : [dict get $o V $tag $dn]}]
            set vs [expr {$sn eq "0" ? 0.0 : [dict get $o V $tag $sn]}]
            dict set out $cell $inst [list [expr {1e3 * (abs([dev $log $o $tag $cell $inst vds]) - $vdsat)}] \
                [expr {1e3 * (abs($vd - $vs) - $vdsat)}]]
        }
    }
    return $out
}

# pm_of_zeta Z -- the phase margin (deg) of the two-pole loop wu/(s (1 + s/p2)) whose closed
# loop has damping Z; wc_of_wn Z -- its crossover over the closed loop's natural frequency.
proc ::wuchop::corebench::pm_of_zeta {z} {
    return [expr {atan(2 * $z / sqrt(sqrt(1 + 4 * $z**4) - 2 * $z**2)) * 180 / acos(-1)}]
}
proc ::wuchop::corebench::wc_of_wn {z} { return [expr {sqrt(sqrt(1 + 4 * $z**4) - 2 * $z**2)}] }

# zeta_of_overshoot MP -- the damping of a second-order step response that overshoots by MP (> 0).
proc ::wuchop::corebench::zeta_of_overshoot {mp} {
    set x [expr {log($mp)}]
    return [expr {-$x / sqrt(acos(-1)**2 + $x * $x)}]
}

# hand_pm P O R FC -- dict of the hand phase margin of the differential loop at crossover FC
# (Hz, from the main T): 90 - atan(fc/p2) + atan(2 pi fc Cm (Rm - 1/gm2)), with
# p2 = gm2 Cm / (2 pi (C1 CL' + Cm (C1 + CL'))), CL' = CL + Cfb (Cin + Cp)/(Cin + Cfb + Cp) +
# Cgg(sense) + Cdd(gm2_dev) + Cdd(p2), C1 = Cdd(gm1_dev) + Cdd(loads) + Cgg(gm2_dev), Cp =
# Cgg(gm1_dev), Cm the MiM's value and Cm Rm from the Cm/Rm branch's AC ratio; all from the .op.
proc ::wuchop::corebench::hand_pm {log p o r fc} {
    variable hand_roles
    set pi [expr {acos(-1)}]
    set g {{q inst} { upvar log log o o; expr {abs([::wuchop::corebench::dev $log $o op core $inst $q])} }}
    set gm2 [apply $g gm [dict get $p gm2_dev]]
    set cp [apply $g cgg [dict get $p gm1_dev]]
    set cin [dict get $p cin]; set cfb [dict get $p cfb]
    set clp [expr {[dict get $p cl] + $cfb * ($cin + $cp) / ($cin + $cfb + $cp) + [apply $g cgg [dict get $hand_roles sense]] +
                   [apply $g cdd [dict get $p gm2_dev]] + [apply $g cdd [dict get $hand_roles p2]]}]
    set c1 [expr {[apply $g cdd [dict get $p gm1_dev]] + [apply $g cgg [dict get $p gm2_dev]]}]
    foreach l [dict get $hand_roles loads] { set c1 [expr {$c1 + [apply $g cdd $l]}] }
    set cm [num $log $r cm_F]
    set cmrm [num $log $r cmrm_s]
    set p2 [expr {$gm2 * $cm / (2 * $pi * ($c1 * $clp + $cm * ($c1 + $clp)))}]
    set pm [expr {90 - atan($fc / $p2) * 180 / $pi + atan(2 * $pi * $fc * ($cmrm - $cm / $gm2)) * 180 / $pi}]
    return [dict create pm $pm p2_Hz $p2 CLp_F $clp C1_F $c1 Cm_F $cm Rm_ohm [expr {$cmrm / $cm}] Rm_gm2 [expr {$gm2 * $cmrm / $cm}] Cp_F $cp fc_Hz $fc]
}

# step_cm LOG R -- dict of the vocm step: overshoot, zeta, pm (deg) and fc (Hz, crossover of
# the two-pole loop with that zeta and the step's peak time); pm and fc are empty without
# overshoot (zeta >= 1: the relation has no answer).
proc ::wuchop::corebench::step_cm {log r} {
    set y0 [num $log $r cmstep_y0_V]; set yf [num $log $r cmstep_yf_V]
    set yp [num $log $r cmstep_ypk_V]; set tp [num $log $r cmstep_tpk_s]
    set mp [expr {($yp - $yf) / ($yf - $y0)}]
    set out [dict create overshoot $mp zeta "" pm "" fc ""]
    if {$mp > 0} {
        set z [zeta_of_overshoot $mp]
        set wn [expr {acos(-1) / ($tp * sqrt(1 - $z * $z))}]
        dict set out zeta $z
        dict set out pm [pm_of_zeta $z]
        dict set out fc [expr {$wn * [wc_of_wn $z] / (2 * acos(-1))}]
    }
    return $out
}

# step_bias LOG R -- dict of the bias loop's current step: overshoot, zeta, pm (deg) and bound (1
# when there is no overshoot: the step then says only PM >= 76.3 deg, and pm is that bound).
proc ::wuchop::corebench::step_bias {log r} {
    variable bias_step
    set y0 [num $log $r blstep_y0_V]; set yf [num $log $r blstep_yf_V]
    # the peak on the side the step settles to
    set up [expr {$yf >= $y0}]
    set pk [num $log $r [expr {$up ? "blstep_ymax_V" : "blstep_ymin_V"}]]
    set tp [expr {[num $log $r [expr {$up ? "blstep_tmax_s" : "blstep_tmin_s"}]] - [dict get $bias_step at]}]
    set dyf [expr {abs($yf - $y0)}]
    if {$dyf <= 0} { ::wuchop::util::die "$log: the bias loop's step moved nothing (y0 $y0, yf $yf)" }
    set mp [expr {abs($pk - $y0) / $dyf - 1}]
    set out [dict create overshoot $mp zeta "" pm [pm_of_zeta 1.0] bound 1 tpk_s $tp]
    if {$mp > 1e-4} {
        set z [zeta_of_overshoot $mp]
        dict set out zeta $z
        dict set out pm [pm_of_zeta $z]
        dict set out bound 0
    }
    return $out
}

# peaking LOG R -- dict of the closed-loop CM .ac peaking: mr (peak over the passband) and the
# pm of a two-pole loop with that peaking (empty when there is none: PM > 65.5 deg).
proc ::wuchop::corebench::peaking {log r} {
    set mr [expr {[num $log $r clcm_hpk] / [num $log $r clcm_h0]}]
    set out [dict create mr $mr pm ""]
    if {$mr > 1.0} {
        set z [expr {sqrt((1 - sqrt(1 - 1 / ($mr * $mr))) / 2)}]
        dict set out pm [pm_of_zeta $z]
    }
    return $out
}

# worst MARGINS -- {cell inst} of the least margin (by the device's own vds) in MARGINS (the
# dict of `margins`).
proc ::wuchop::corebench::worst {m} {
    set w ""
    dict for {cell ds} $m {
        dict for {inst v} $ds {
            if {$w eq "" || [lindex $v 0] < [lindex $w 2]} { set w [list $cell $inst [lindex $v 0]] }
        }
    }
    return [lrange $w 0 1]
}

# drift LOG P O HERE -- dict temperature -> {gm1 gm1_ac (uS) idd (uA)}: HERE at the run's own
# temperature, and each drift .op (checked like the main one: outputs at vocm, nodes in rails).
proc ::wuchop::corebench::drift {log p o here} {
    set r [dict get $o R]
    set out [dict create [dict get $p temp] $here]
    set k 0
    foreach t [dict get $p drift_temps] {
        if {abs([num $log $r t${k}_temp_C] - $t) > 1e-9} { ::wuchop::util::die "$log: drift .op t$k at [dict get $r t${k}_temp_C] C; expected $t C" }
        sane $log $o t$k $p
        dict set out $t [dict create gm1 [expr {1e6 * abs([dev $log $o t$k core [dict get $p gm1_dev] gm])}] \
            gm1_ac [expr {1e6 * [num $log $r t${k}_gm1_ac_S]}] idd [expr {1e6 * [num $log $r t${k}_idd_A]}]]
        incr k
    }
    return $out
}

# parse LOG P -- the run's result: dict figures (units: `units`), second (figure -> method ->
# value), op (devices: cell -> inst -> param -> value; nodes; margins; worst_device), drift
# (temperature -> gm1 and gm1_ac in uS, idd in uA), ctx (the inputs of the hand and the
# transient relations). Errors name LOG: an unfinished run, a failed measurement, outputs away
# from vocm, a node outside the rails.
proc ::wuchop::corebench::parse {log p} {
    variable units
    set o [lines $log]
    set r [dict get $o R]
    sane $log $o op $p
    set fig [dict create]; set sec [dict create]; set ctx [dict create]
    set g1 [dict get $p gm1_dev]; set g2 [dict get $p gm2_dev]
    # transconductances
    dict set fig gm1 [expr {1e6 * abs([dev $log $o op core $g1 gm])}]
    dict set sec gm1 ac_gm [expr {1e6 * [num $log $r ac_gm1_ac_S]}]
    dict set fig gm2 [expr {1e6 * abs([dev $log $o op core $g2 gm])}]
    dict set sec gm2 ac_gm [expr {1e6 * [num $log $r ac_gm2_ac_S]}]
    # differential loop
    dict set fig loop_gain [num $log $r dm_t0_dB]
    dict set fig pm [num $log $r dm_pm_deg]
    dict set fig fc [num $log $r dm_fc_Hz]
    dict set sec loop_gain v_out [num $log $r vo_t0_dB]
    dict set sec pm v_out [num $log $r vo_pm_deg]
    dict set sec fc v_out [num $log $r vo_fc_Hz]
    set h [hand_pm $log $p $o $r [dict get $fig fc]]
    dict set sec pm hand [dict get $h pm]
    dict set ctx hand $h
    # common-mode loop
    dict set fig pm_cm [num $log $r cm_pm_deg]
    dict set fig fc_cm [num $log $r cm_fc_Hz]
    dict set ctx cm_t0_dB [num $log $r cm_t0_dB]
    set st [step_cm $log $r]
    dict set ctx cm_step $st
    dict set sec pm_cm step [dict get $st pm]
    dict set sec fc_cm step [dict get $st fc]
    dict set sec pm_cm closed_ac [num $log $r ccl_pm_deg]
    dict set sec fc_cm closed_ac [num $log $r ccl_fc_Hz]
    dict set ctx cm_closed [dict create h0 [num $log $r clcm_h0] fc_Hz [num $log $r ccl_fc_Hz] pm [num $log $r ccl_pm_deg]]
    dict set ctx cm_peaking [peaking $log $r]
    # closed loop
    dict set fig bw [num $log $r bw_Hz]
    set tr [num $log $r dmstep_tr_s]
    dict set sec bw step [expr {log(9) / (2 * acos(-1) * $tr)}]
    dict set ctx dm_step [dict create t10_90_s $tr gain [expr {([num $log $r dmstep_yf_V] - [num $log $r dmstep_y0_V]) / [dict get $::wuchop::corebench::tran dm size]}]]
    dict set ctx cl_gain_dB [num $log $r cl_gain_dB]
    # noise (V/rtHz -> nV/rtHz), at the frequencies asked for
    foreach {k fr} [list 10 $::wuchop::corebench::fold_f fchop [dict get $p fchop]] {
        set ff [num $log $r noise_${k}_f_Hz]
        if {abs($ff / $fr - 1) > 1e-6} { ::wuchop::util::die "$log: noise_$k at $ff Hz; expected $fr Hz" }
        dict set fig noise_$k [expr {1e9 * [num $log $r noise_${k}_in_V]}]
        dict set sec noise_$k out_over_ac [expr {1e9 * [num $log $r noise_${k}_out_V] / [num $log $r noise_${k}_h]}]
    }
    # supply and output common mode
    dict set fig idd [expr {1e6 * [num $log $r op_idd_A]}]
    dict set sec idd tran [expr {1e6 * [num $log $r tran_idd_A]}]
    set vocm [dict get $p vocm]
    dict set fig out_cm [expr {1e3 * (([dict get $o V op outp] + [dict get $o V op outn]) / 2.0 - $vocm)}]
    dict set sec out_cm tran [expr {1e3 * ([num $log $r tran_ocm_V] - $vocm)}]
    # saturation: the worst device by its own vds, and the same device from the node voltages
    set m [margins $log $p $o op]
    lassign [worst $m] wc wi
    dict set fig sat_margin [lindex [dict get $m $wc $wi] 0]
    dict set sec sat_margin node_vds [lindex [dict get $m $wc $wi] 1]
    # drift: gm1 at the run temperature and at each drift temperature, by .op and by AC
    set drift [drift $log $p $o [dict create gm1 [dict get $fig gm1] gm1_ac [dict get $sec gm1 ac_gm] idd [dict get $fig idd]]]
    if {[llength [dict get $p drift_temps]]} {
        set a 0.0; set b 0.0
        foreach t [dict get $p drift_temps] {
            set a [expr {max($a, 100 * abs([dict get $drift $t gm1] / [dict get $fig gm1] - 1))}]
            set b [expr {max($b, 100 * abs([dict get $drift $t gm1_ac] / [dict get $sec gm1 ac_gm] - 1))}]
        }
        dict set fig gm1_drift $a
        dict set sec gm1_drift ac_gm $b
    }
    # the bias's own loop: Middlebrook at its break; second the closed loop's step
    if {[dict exists $p bias_break]} {
        dict set fig bias_pm [num $log $r bl_pm_deg]
        dict set fig bias_fc [num $log $r bl_fc_Hz]
        dict set ctx bias_t0_dB [num $log $r bl_t0_dB]
        dict set sec bias_pm ti [num $log $r bli_pm_deg]
        dict set ctx bias_ti [dict create pm [num $log $r bli_pm_deg] fc_Hz [num $log $r bli_fc_Hz]]
        dict set ctx bias_step [step_bias $log $r]
    }
    # the chopped noise: the devices before the demodulating chopper folded, those after it at
    # fold_f (read last: its files sit beside the log); second: the pre-chopper white and 1/f at
    # fchop folded in closed form, with |H| of the separate .acs
    if {[dict exists $p noise_post]} {
        set fo [fold_parse [file dirname $log] $p]
        dict set fig noise_chop [expr {1e9 * [dict get $fo figure]}]
        set hf [num $log $r noise_fchop_h]; set h0 [num $log $r noise_10_h]
        dict set sec noise_chop closed [expr {1e9 * [::wuchop::noise::closed [expr {[dict get $fo pre_white] / $hf ** 2}] \
            [expr {[dict get $fo pre_flicker] / $hf ** 2}] [expr {[dict get $fo post_out] / $h0 ** 2}]]}]
        dict set ctx noise_fold [dict create pre_nV [expr {1e9 * [dict get $fo noise pre]}] post_nV [expr {1e9 * [dict get $fo noise post]}] \
            factor [dict get $fo noise factor] kmax [dict get $fo noise kmax] static_10_nV [expr {1e9 * [dict get $fo noise static_f]}] \
            whole_fold_nV [expr {1e9 * [dict get $fo whole]}] devices [lrange [dict get $fo devices] 0 11]]
    }
    set op [dict create devices [dict get $o D op] nodes [dict get $o V op] margins $m worst_device [list $wc $wi]]
    # kit truth: the kit resistors' bodies' share of the output noise power, per cell
    foreach {k fr} {10 10 fchop fchop} {
        foreach cell [dict keys [::wuchop::util::dget $p noise_elements {}]] {
            if {[dict exists $r noise_${k}_share_$cell]} { dict set ctx body_noise_share $k $cell [num $log $r noise_${k}_share_$cell] }
        }
    }
    return [dict create figures $fig second $sec op $op drift $drift ctx $ctx units $units log $log]
}

# ---------------------------------------------------------------------------- comparison

# compare RES -- one line a pair: dict figure method main second unit tol kind diff limit
# status (pass, FAIL, missing), each second measurement of `methods` held to its `tol` entry.
proc ::wuchop::corebench::compare {res} {
    variable methods; variable tol; variable units
    set out {}
    dict for {fig ms} $methods {
        if {![dict exists $res figures $fig]} continue
        set mv [dict get $res figures $fig]
        foreach {method tn} $ms {
            # a tolerance may be an expression of the run's context (n: the MC's samples)
            set tv [::wuchop::xcheck::tolerance $tn [::wuchop::util::dget $res ctx {}] $tol]
            set kind [dict get $tv kind]; set value [dict get $tv value]
            set sv [::wuchop::util::dget [::wuchop::util::dget [dict get $res second] $fig {}] $method ""]
            set l [dict create figure $fig method $method main $mv second $sv unit [dict get $units $fig] \
                tol $tn kind $kind diff "" limit "" status missing]
            if {[string is double -strict $mv] && [string is double -strict $sv] && $value ne ""} {
                set d [expr {$mv - $sv}]
                set lim [expr {$kind eq "rel" ? $value * abs($sv) : $value}]
                set ok [expr {abs($d) <= $lim}]
                dict set l diff $d
                dict set l limit $lim
                dict set l status [expr {$ok ? "pass" : "FAIL"}]
            }
            lappend out $l
        }
    }
    return $out
}

# table LINES -- the comparison, one printed line a pair.
proc ::wuchop::corebench::table {lines} {
    set fmt "%-12s %-12s %12s %12s %-8s %11s %11s  %s"
    set t [format $fmt figure method main second unit difference limit status]\n
    foreach l $lines {
        set n {{v} { expr {[string is double -strict $v] ? [format %.6g $v] : ($v eq "" ? "-" : $v)} }}
        append t [format $fmt [dict get $l figure] [dict get $l method] [apply $n [dict get $l main]] [apply $n [dict get $l second]] \
            [dict get $l unit] [apply $n [dict get $l diff]] [apply $n [dict get $l limit]] [dict get $l status]] \n
    }
    return $t
}

# ---------------------------------------------------------------------------- the second stage's offset (MC)

# The residual offset of the chopped CCIA from the unchopped second stage: the
# demodulating chopper sits at d1/g2, so the second stage's input offset Vos2 is outside the
# chopper, and the first stage (chopped, its own offset moved to fchop) must hold it: the input
# sees Vos2/A1. The MC bench (one ngspice process, `offset_circuit` sourced then reloaded by
# mc_source for each sample of P's runs at P's seed) holds both stages at their balance points
# with two bench servos (ideal elements, the bench's only): the input servo x1 drives the input
# difference (Vid rides on it) until d1p = d1n (the first stage balanced: its own offset is taken
# up at the input), the gap servo x2 drives g2 - d1 (E sources, +-x2v/2 on each side) until outp =
# outn. Then Vos2 = v(g2p) - v(g2n), and A1 = |v(d1p) - v(d1n)| / |v(inp) - v(inn)| from an .ac
# of Vid at offset_f (the d1 node's pole, 1/(2 pi Rout1 C1), lies far above it; the servos'
# crossings, k A/(2 pi C) ~ 1e-6 Hz, far below). Each sample's residual is Vos2/A1 (uV).
# Second, by .dc: the gap servo off, the gap swept (Vsw) around the servo's point: Vos2 where
# outp - outn crosses 0 (a quadratic through three points, ::wuchop::xcheck::crossing); the
# input servo off and Vid swept around its point: A1 as the slope of v(d1p,d1n) over
# v(inp,inn) (both servos' states held: x1 through Vid, x2 still on).
namespace eval ::wuchop::corebench {
    # .ac frequency of A1 (Hz); the .dc steps (V) and points each side (three points each: every
    # .dc point of this circuit takes ~60 ms of gmin stepping in the kit's hsa mode) of the gap
    # (Vos2) and the input (A1): the gap sweep reaches the output through A2 ~ 200 (0.2 mV a step:
    # 40 mV at the output, inside the second stage's linear range); the input sweep through
    # A1 ~ 500 (2 uV a step: 1 mV at d1). The servos are the ota1 bench's (::wuchop::sim::servo:
    # DC gain k r = 1e4, crossing ~1e-6 Hz).
    variable offset {f 1e-3 gap_step 2e-4 gap_n 1 in_step 2e-6 in_n 1}
}

# offset_circuit P -- the MC bench's netlist (no .control): core + ptat, the two servos, Vid.
proc ::wuchop::corebench::offset_circuit {p} {
    variable offset
    set f ::wuchop::sim::fmt
    lassign [lmap k {models section temp core ptat supply vcm vocm cl} {dict get $p $k}] models section temp core ptat supply vcm vocm cl
    lassign [lmap k {k c r} {dict get $::wuchop::sim::servo $k}] k c r
    set t "* wuchop corebench offset MC: core + ptat, the second stage's offset over A1, section $section, $temp C, $supply V (written by wuchop)\n"
    append t ".include $models\n.include $core\n.include $ptat\n.temp $temp\n"
    if {[dict exists $p truth]} {
        append t [::wuchop::kit::ktc_lines [dict get $p truth kit] $models $temp [dict get $p truth reading] [dict get $p truth resistors]]
    }
    # the .op converged tightly (in the netlist: mc_source reloads it): Vos2 ~ mV at g2, out ~ A2 x
    append t ".options reltol=1e-6 vntol=1e-9 abstol=1e-14\n"
    append t "Vdd vdd 0 DC [$f $supply]\nVocm vocm 0 DC [$f $vocm]\n"
    append t "[top core] vdd 0 inp inn d1p d1n g2p g2n outp outn vocm ibias core\n[top ptat] vdd 0 ibias ptat\n"
    append t "* input: inp/inn = vcm +- (x1 + Vid)/2; the input servo x1 integrates v(d1p) - v(d1n)\n"
    append t "Vcm cmi 0 DC [$f $vcm]\nVid vidn x1 DC 0 AC 0\nEip inp cmi vidn 0 0.5\nEin inn cmi vidn 0 -0.5\n"
    append t "Gs1 0 x1 d1p d1n [$f $k]\nCs1 x1 0 [$f $c]\nRs1 x1 0 [$f $r]\n"
    append t "* gap: g2 = d1 +- (x2 + Vsw)/2; the gap servo x2 integrates v(outp) - v(outn)\n"
    append t "Vsw x2v x2 DC 0\nEbp g2p d1p x2v 0 0.5\nEbn g2n d1n x2v 0 -0.5\n"
    append t "Gs2 0 x2 outp outn [$f $k]\nCs2 x2 0 [$f $c]\nRs2 x2 0 [$f $r]\n"
    append t "CLp outp 0 [$f $cl]\nCLn outn 0 [$f $cl]\n.end\n"
    return $t
}

# offset_control P CIRCUIT -- the MC's .control (::wuchop::sim::mc_deck: setseed, source CIRCUIT,
# P's runs samples at P's seed); each sample:
# .op (`@O k vos2 vin vd1 isup gm5 gm7 gm1`: gm of gm2_dev, the second stage's pfet source and
# gm1_dev), the .ac of A1 (`@A k a1`), the gap sweep (`@G k g2d...` and `@H k od...`: v(g2p,g2n)
# and v(outp,outn) at each point) and the input sweep (`@I k vin...`, `@J k d1d...`). The sweep
# limits are taken from the .op into shell variables (vectors live in their analysis's plot).
proc ::wuchop::corebench::offset_control {p circuit} {
    variable offset; variable hand_roles
    set f ::wuchop::sim::fmt
    set m2 [devref core [dict get $p gm2_dev] nfet_01v8 gm]
    set mp [devref core [dict get $hand_roles p2] pfet_01v8 gm]
    set m1 [devref core [dict get $p gm1_dev] pfet_01v8 gm]
    lassign [lmap k {f gap_step gap_n in_step in_n} {dict get $offset $k}] fa gs gn is in
    set k [dict get $::wuchop::sim::servo k]
    set c "  op\n  let vos2 = v(g2p) - v(g2n)\n  let vin = v(inp) - v(inn)\n  let vd1 = v(d1p) - v(d1n)\n  let isup = -i(Vdd)\n"
    append c "  let g2 = $m2\n  let g7 = $mp\n  let g1 = $m1\n"
    append c "  echo \"@O \$&k \$&vos2 \$&vin \$&vd1 \$&isup \$&g2 \$&g7 \$&g1\"\n"
    foreach {var node sc st} [list lo2 x2 [expr {-$gn}] $gs hi2 x2 [expr {$gn + 0.5}] $gs lo1 x1 [expr {-$in}] $is hi1 x1 [expr {$in + 0.5}] $is] {
        append c "  let t = v($node) + [$f [expr {$sc * $st}]]\n  set $var = \"\$&t\"\n"
    }
    append c "  alter @vid\[acmag\] = 1\n  ac lin 1 [$f $fa] [$f $fa]\n  let a1 = mag(v(d1p) - v(d1n)) / mag(v(inp) - v(inn))\n  echo \"@A \$&k \$&a1\"\n  alter @vid\[acmag\] = 0\n"
    # the gap sweep: the gap servo off (x2 falls to 0 through Rs2), Vsw around the servo's x2
    append c "  alter @gs2\[gain\] = 0\n  dc vsw \$lo2 \$hi2 [$f $gs]\n  let g2d = v(g2p) - v(g2n)\n  let od = v(outp) - v(outn)\n"
    append c "  echo \"@G \$&k \$&g2d\"\n  echo \"@H \$&k \$&od\"\n  alter @gs2\[gain\] = [$f $k]\n  alter @vsw\[dc\] = 0\n"
    # the input sweep: the input servo off (x1 falls to 0), Vid around the servo's x1
    append c "  alter @gs1\[gain\] = 0\n  dc vid \$lo1 \$hi1 [$f $is]\n  let vi = v(inp) - v(inn)\n  let d1d = v(d1p) - v(d1n)\n"
    append c "  echo \"@I \$&k \$&vi\"\n  echo \"@J \$&k \$&d1d\"\n"
    return [::wuchop::sim::mc_deck "corebench offset MC" $circuit [dict get $p runs] [dict get $p seed] k $c]
}

# offset_parse LOG P -- the MC's result: dict figures (residual_sigma, uV: the sample sigma of
# Vos2/A1), samples (residual_offset: every sample's Vos2/A1, uV), second (residual_offset dc:
# every sample's by the .dc sweeps; residual_sigma dc_samples: their sigma, and pelgrom: the
# kit's VT mismatch of the second stage's devices, sqrt(2) sqrt(sVT(gm2_dev)^2 + (gm7/gm5)^2
# sVT(p2)^2) over A1), ctx (n, each sample's Vos2 (mV), A1 and input offset (mV), the means, the
# VT sigmas). Errors name LOG: a sample missing a line or a sweep without a crossing.
proc ::wuchop::corebench::offset_parse {log p} {
    variable hand_roles
    set o [dict create O {} A {} G {} H {} I {} J {}]
    foreach line [split [::wuchop::util::read_file $log] \n] {
        # ngspice quotes an echo that expands a vector of several values
        set w [regexp -all -inline {\S+} [string trim $line "\" "]]
        switch -- [lindex $w 0] {
            @O { if {[llength $w] == 9} { dict set o O [expr {int([lindex $w 1])}] [lrange $w 2 end] } }
            @A { if {[llength $w] == 3} { dict set o A [expr {int([lindex $w 1])}] [lindex $w 2] } }
            @G - @H - @I - @J { if {[llength $w] >= 4} { dict set o [string index [lindex $w 0] 1] [expr {int([lindex $w 1])}] [lrange $w 2 end] } }
            @R { if {[lindex $w 1] eq "done"} { dict set o done 1 } }
        }
    }
    if {![dict exists $o done]} {
        set tail [lrange [split [string trim [::wuchop::util::read_file $log]] \n] end-5 end]
        ::wuchop::util::die "$log: ngspice did not finish the offset MC (no '@R done' line); last lines:\n  [join $tail "\n  "]"
    }
    set n [dict get $p runs]
    set res {}; set res2 {}; set vos {}; set a1s {}; set vins {}; set r27 {}; set g2s {}
    for {set s 0} {$s < $n} {incr s} {
        foreach k {O A G H I J} {
            if {![dict exists $o $k $s]} { ::wuchop::util::die "$log: sample $s has no @$k line; expected $n samples" }
        }
        foreach {a b} {G H I J} {
            if {[llength [dict get $o $a $s]] != [llength [dict get $o $b $s]]} { ::wuchop::util::die "$log: sample $s: @$a and @$b have different lengths" }
        }
        lassign [lmap x [dict get $o O $s] {::wuchop::xcheck::num $log $x}] vos2 vin vd1 isup g2 g7 g1
        set a1 [::wuchop::xcheck::num $log [dict get $o A $s]]
        # .dc: Vos2 where outp - outn crosses 0; A1 the least-squares slope of d1 over the input
        set pts [lmap x [dict get $o G $s] y [dict get $o H $s] {list [::wuchop::xcheck::num $log $x] [::wuchop::xcheck::num $log $y] 0 0}]
        lassign [::wuchop::xcheck::crossing $pts "$log sample $s (gap sweep)"] v2 -
        set a1d [slope [lmap x [dict get $o I $s] y [dict get $o J $s] {list [::wuchop::xcheck::num $log $x] [::wuchop::xcheck::num $log $y]}]]
        if {$a1d >= 0} { ::wuchop::util::die "$log: sample $s: v(d1p,d1n) rises with v(inp,inn) (slope $a1d): the first stage's gain has the wrong sign" }
        lappend res [expr {1e6 * $vos2 / $a1}]
        lappend res2 [expr {1e6 * $v2 / abs($a1d)}]
        lappend vos [expr {1e3 * $vos2}]; lappend a1s $a1; lappend vins [expr {1e3 * $vin}]
        lappend r27 [expr {abs($g7 / $g2)}]; lappend g2s [expr {abs($g2)}]
    }
    lassign [::wuchop::util::mean_sigma $res] mean sigma
    lassign [::wuchop::util::mean_sigma $res2] - sigma2
    lassign [::wuchop::util::mean_sigma $a1s] a1m
    lassign [::wuchop::util::mean_sigma $r27] rm
    # Pelgrom: the kit's VT mismatch of one gm2_dev and one p2 device at their drawn sizes
    set sv [dict create]
    foreach {role inst} [list n2 [dict get $p gm2_dev] p2 [dict get $hand_roles p2]] {
        set i [lindex [lmap x [instances [dict get $p core] core] {expr {[string equal -nocase [dict get $x name] $inst] ? $x : [continue]}}] 0]
        set q [dict get $i params]
        foreach k {w l} { if {![dict exists $q $k]} { ::wuchop::util::die "[dict get $p core]: $inst has no $k=; expected the drawn size" } }
        regexp {([np]fet)_} [dict get $i model] -> kind
        dict set sv $role [::wuchop::xcheck::vt_sigma [dict get $p models] $kind [dict get $q w] [dict get $q l] [::wuchop::util::dget $q mult 1]]
    }
    set s2 [expr {sqrt(2) * sqrt([dict get $sv n2] ** 2 + ($rm * [dict get $sv p2]) ** 2)}]
    set pel [expr {1e6 * $s2 / $a1m}]
    return [dict create figures [dict create residual_sigma $sigma residual_mean $mean] \
        samples [dict create residual_offset $res] \
        second [dict create residual_offset [dict create dc $res2] residual_sigma [dict create dc_samples $sigma2 pelgrom $pel]] \
        ctx [dict create n $n vos2_mV $vos a1 $a1s vin_mV $vins a1_mean $a1m gm7_over_gm5 $rm sigma_vt_V $sv \
            sigma_vos2_pelgrom_mV [expr {1e3 * $s2}] residual_dc_uV $res2] log $log]
}

# slope PTS -- the least-squares slope of {x y} points.
proc ::wuchop::corebench::slope {pts} {
    set n [llength $pts]
    if {$n < 2} { ::wuchop::util::die "corebench: a slope of $n points" }
    set sx 0.0; set sy 0.0
    foreach q $pts { set sx [expr {$sx + [lindex $q 0]}]; set sy [expr {$sy + [lindex $q 1]}] }
    set mx [expr {$sx / $n}]; set my [expr {$sy / $n}]
    set sxy 0.0; set sxx 0.0
    foreach q $pts {
        set dx [expr {[lindex $q 0] - $mx}]
        set sxy [expr {$sxy + $dx * ([lindex $q 1] - $my)}]; set sxx [expr {$sxx + $dx * $dx}]
    }
    return [expr {$sxy / $sxx}]
}

